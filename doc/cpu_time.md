# Simulation time

The channel bench simulates the whole channel from 0 V supply through the 80 us reset to the fifth conversion, once for each ramp polarity, in two ngspice processes of one thread each.
It prints the CPU time of both together as `cpu_minutes`.

## Where the time goes

Every clocked comparator period takes about 67 time points, most of them in the 10 ns after each edge of the comparator's clock, where the latch resets and decides.
The comparator is clocked only in the period before an edge where the logic reads COMP, and CLK is a digital pin of the logic, so a period in which the comparator idles has no analog edge and takes about 3 time points (2 in most such periods, with the bench's 100 ns step limit).
In a scratch run of the rising ramp at tt from 80 us to 250 us (logic of d2deeb7, before the reset synchronizer; extracted DAC, other blocks schematic), 412 periods were clocked and 431 idle; from conversion 3 on, a reference is on in about one period of five, so about a quarter of the periods are clocked.
Matrix loading dominates, so the cost grows with the device count as much as with the time points.

Before the clock gate every period took about 65 points, because the analog clock's edges and the kit buffers on CLK set breakpoints even when nothing else moved, and the bench took about three times as long.

## The bench on the gated comparator

The events of the rising ramp at tt on the circuit of commit 48a2b48 (comparator clock gate, reset synchronizer; extracted DAC, other blocks schematic) were compared clock by clock from 79 us to 495 us, through conversion 5, with `python3 -m swelta.events`.

| Run | Settings | Events against the tight run | Conversions 4 and 5 | Time |
|---|---|---|---|---|
| tight | reltol 1e-4, default XSPICE truncation tolerance | | 101/506, 100/501 (39.92 nA) | 34 minutes |
| default truncation tolerance | reltol 1e-3, default XSPICE truncation tolerance | identical (20 events) | the same | 21 minutes |
| the bench's own | KLU, XSPICE truncation tolerance 3 | identical (20 events) | the same | about 15 minutes |

The runs were single ngspice processes on a machine with four to six other runs; the times are wall minutes.
The bench's own settings therefore keep every event of the tight run through both measured conversions, which they no longer did on the ungated circuit. Only this polarity and corner were compared with a tight run. The later change of the code bus leaves the channel bench's events alone, since its bus never moves.

The channel bench (`signoff sim` at 48a2b48, both polarities, extracted DAC, other blocks schematic) took these CPU minutes:

| Corner | Gated comparator | Before |
|---|---|---|
| tt | 24.0 | 70.8 |
| ss_cold | 31.5 | 61.6 |
| ff_hot | 15.7 | 67.0 |

The rising ramp costs more than the falling one at every corner, because after release the electrode's lag keeps a reference on for about 70 us, in which every period is clocked.

With the logic ahead of the analog solver across a rejected time step, ngspice prints "XSPICE time is behind vtime" and the Icarus shim "time reversal".
A host input or a COMP change inside such a gap would reach the logic late, so the bench reads each gap from the log and fails if a COMP crossing or a host edge falls inside one (`logic_ahead_rising` and `logic_ahead_falling` give their count).
The gaps were at most one time step long (15 to 37 ns), and none held an input change in the runs above.

## Settings and what each was judged against

Every setting below was judged on the events of the run (each reference firing's first and last clock, and VALID), compared clock by clock with `python3 -m swelta.events`.
The reference is a run of the rising ramp at tt with reltol 1e-4, the default XSPICE truncation tolerance and the clock running through reset, from 0 to 250 us (reset and the first two conversions), which took 59.8 CPU minutes.

| Setting | Kept | Events against the reference, 81 to 249 us |
|---|---|---|
| KLU solver, XSPICE truncation tolerance 3, print step 50 ns | yes | identical |
| Clock gated during reset (a burst of 50 periods for the DAC load, then the clock again from 78 us on the same grid) | yes | identical |
| Run stopped when VALID of conversion 5 falls (`stop when`, `resume`) | yes | not in the window; conversions 4 and 5 read 39.43 nA with it |
| `option bypass=1` | no | parted at the second firing after reset, a source firing that ended at clock 681 against 669; the working electrode then drifted by 4.4 mV over 400 us and the residual read 31.4 nA against 39.43 nA |

With the clock gated, the 78 us before the clock returns hold 3,603 time points in the tt run, where a running clock would put about 25,000 there.

## Measured runs

| Run | Corner | Circuit | CPU minutes (both polarities) | Machine |
|---|---|---|---|---|
| `.ci/run` on a clean clone, commit 36839fc (VCM's junctions on the divider's tap) | tt | extracted DAC, other blocks schematic | 26.3 | 8 cores, the whole CI at once, a slower machine than the runs below |
| the same | ss_cold | the same | 26.8 | the same |
| the same | ff_hot | the same | 25.0 | the same |
| `signoff sim` of the channel bench, the cells of 5c76075 and of 0ddf358 side by side | tt | the same | 24.7 and 25.2 | the same machine as 36839fc, four ngspice runs at once |
| `.ci/run` on a clean clone, commit 3fffed4 (the decks of 7920ae1) | tt | extracted DAC, other blocks schematic | 19.1 | 8 cores, the whole CI at once |
| the same | ss_cold | the same | 19.2 | the same |
| the same | ff_hot | the same | 18.1 | the same |
| `.ci/run` on a clean clone, commit 7920ae1 (the start-up bench's late run outside CI) | tt | extracted DAC, other blocks schematic | 23.4 | 8 cores, the whole CI at once |
| the same | ss_cold | the same | 24.1 | the same |
| the same | ff_hot | the same | 21.7 | the same |
| `.ci/run` on a clean clone, commit be5ec10 (matched DAC units, WE held at VCM in reset) | tt | extracted DAC, other blocks schematic | 31.9 | 8 cores, the whole CI at once |
| the same | ss_cold | the same | 33.5 | the same |
| the same | ff_hot | the same | 30.7 | the same |
| `.ci/run` on a clean clone, commit 5860e00 (the same circuit) | tt | the same | 35.5 | the same |
| the same | ss_cold | the same | 39.7 | the same |
| the same | ff_hot | the same | 37.7 | the same |
| `.ci/run` on a clean clone, commit 7e0c923 (gated comparator) | tt | extracted DAC, other blocks schematic | 27.7 | 8 cores, the whole CI at once |
| the same | ss_cold | the same | 33.5 | the same |
| the same | ff_hot | the same | 20.5 | the same |
| `.ci/run` on a clean clone, commit 2678599 (OTA of e39627a) | tt | extracted DAC, other blocks schematic | 70.8 | 8 cores, the whole CI at once |
| the same | ss_cold | the same | 61.6 | the same |
| the same | ff_hot | the same | 67.0 | the same |
| `.ci/run` on a clean clone, commit 900efbe | tt | extracted DAC, other blocks schematic | 82.3 | 8 cores, the whole CI at once |
| the same | ss_cold | the same | 73.6 | the same |
| the same | ff_hot | the same | 78.4 | the same |
| `signoff sim` of the channel bench | tt | first-cut schematic with the comparator's state-node capacitors | 90.9 | 8 cores, load 7 to 12 from other runs |
| the same | ss_cold | the same | 79.9 | the same |
| the same | ff_hot | the same | 83.5 | the same |

The extracted DAC costs no more than its schematic did: after reset both ran at about 10 us of simulated time a CPU minute at tt.
CPU time on a loaded machine runs high, because the cores are shared with hyper-threads, so these figures are upper bounds for an idle machine.

The `.ci/run` at 36839fc took 21.9 minutes of wall time and 140.6 CPU minutes (user and system), of which the channel bench took 78.1.
On that machine the channel bench at tt took 24.7 CPU minutes on the cells of 5c76075 and 25.2 on those of 0ddf358, run side by side, against 18.8 at 5319bbd, so the machine accounts for most of the rise and the redrawn vcm cell for about 2 %.
On a 2-core machine it would take about 70 minutes, inside CI's 120, but the CPU time is above 120.

The `.ci/run` at 5319bbd, whose channel bench no longer checks a stored log twice, took 16.2 minutes and 104.8 CPU minutes (the channel bench 18.8, 19.4 and 18.1 at tt, ss_cold and ff_hot), with every figure equal to those below.
The `.ci/run` at 3fffed4, which changed only documents after 7920ae1, took 16.3 minutes of wall time and 105.5 CPU minutes (user and system), of which the channel bench took 56.4 and the model bench 2.0, with every figure equal to those of 7920ae1, mismatch samples included.
The same work therefore took 105.5 and 126.8 CPU minutes in two runs on the same machine, so the 120 CPU minutes aimed at hold with no margin against the machine's load, and `ci_time` stays listed until the next lever is taken.

The `.ci/run` at 7920ae1 took 19.8 minutes of wall time and 126.8 CPU minutes (user and system), of which the channel bench took 69.2 and the model bench 2.3, on the same cells and with the same figures as the one at be5ec10 below.
Its channel runs, on the same decks, took a quarter less CPU time than at be5ec10, where the start-up bench's late run shared the machine with them; CPU time rises with the load, as said above.
On a 2-core machine it would take about 65 minutes, inside CI's 120, and the wall time is within 30 minutes, but the CPU time is above 120.

The `.ci/run` at be5ec10 took 33.8 minutes of wall time and 190.2 CPU minutes (user and system), of which the channel bench took 96.1 and the model bench 3.1, since it took the channel bench's run at tt.
The one at 5860e00, on the same circuit, took 51 minutes and 252.8 CPU minutes: its model bench ran its own channel run at tt (39.5 CPU minutes), and its start-up bench at ff_hot ran into sign-off's 30-minute limit (the note on the start-up bench's late run).
The matched DAC raised the channel bench from 81.7 CPU minutes at 7e0c923 to 96.1, with 833 MOSFETs in the analog blocks on the schematic against 574 at 870447b, and on a 2-core machine the `.ci/run` at be5ec10 would take about 95 minutes, inside CI's 120 but not the 120 CPU minutes aimed at, so `ci_time` stays listed.

The `.ci/run` at 7e0c923 took 30.6 minutes of wall time and 151 CPU minutes (user and system), of which the channel bench took 81.7 and the model bench's own channel run at tt 28.5.
On a 2-core machine that is about 76 minutes, inside CI's 120, but still above the 100 to 120 CPU minutes aimed at, so `ci_time` stays listed.

The `.ci/run` at 2678599 took 42.5 minutes of wall time and 226 CPU minutes (user and system), of which the channel bench took 199, with no other runs on the machine.
At 31 to 35 CPU minutes a polarity the bench is still about twice the 15 aimed at, CI is past its 30 minutes and 100 CPU minutes, and a 2-core machine would need about 115 minutes, too close to CI's 120.

The earlier `.ci/run` at 900efbe took 52 minutes of wall time and 266 CPU minutes (user and system), of which the channel bench took 234, while the crossing runs of doc/crossings.md shared the machine for its first 15 minutes.
At about 40 CPU minutes a polarity that bench was nearly three times the 15 minutes aimed at, and on a 2-core machine it would have needed about 135 minutes.
The bench's time stands in the pending list as `ci_time`.

## Levers tried after the first cut

Each was run on the rising ramp at tt with one ngspice thread, in scratch copies of the channel deck, while other runs shared the machine.
Rates are CPU seconds per microsecond of simulated time after reset, compared between runs that shared the same minutes of the machine.

| Lever | Rate or count | Events | Kept |
|---|---|---|---|
| RE ramping from 10 us, through reset, with VALID from conversion 2 (OTA of commit a4e7c64) | would save the two frames before conversion 4 | conversion 2 read 138.7 nA (rising) and -78.2 nA (falling), conversion 3 27.0 and -41.2 nA, against 39.8 and -39.8 nA at conversion 5 | no |
| 32 kit buffers between the logic and the DAC's switch inputs removed | 4.24 to 4.36 against 5.30 s/us | not judged | no, see the design review's row 28 |
| comparator held in its reset phase (an estimate of clocking it only before edges that read it) | 46 against 62 time points a clock period, 3.48 against 5.14 s/us | not a working circuit | built as the clock gate described above |
| raised-cosine bench clock, no breakpoints | 6.11 against 4.24 s/us | not judged | no |
| `option abstol=1e-10` | 52,087 against 52,121 Newton iterations from 0 to 100 us | not judged | no |
| the bench's own settings, XSPICE truncation tolerance 3 (OTA of commit e39627a) | 16.8 CPU minutes from 0 to 320 us | first turn-off after release one clock early against the tight run | kept, as the bench's setting, with this listed |
| XSPICE truncation tolerance 7 (OTA of commit e39627a) | 27.3 CPU minutes from 0 to 500 us | first turn-off after release one clock early against the tight run | no |
| the same with `option chgtol=1e-13` | 24.3 CPU minutes from 0 to 500 us, 98,047 against 129,904 time points | the same turn-off one clock early, and a later turn-off moved as well | no |
| the same with `option reltol=2e-3` | 7.9 CPU minutes from 0 to 320 us | the same turn-off one clock early | no |
| the same with 0.5 ns clock edges | 10.2 CPU minutes from 0 to 320 us | the same turn-off one clock early | no |

The tight run for the last four rows is the rising ramp at tt with reltol 1e-4 and the default XSPICE truncation tolerance, from 0 to 320 us, on the OTA of commit e39627a (43.3 CPU minutes).
Its first turn-off after release falls at clock 1048, 210.6 us, where the integrator crosses the threshold by about 3 mV a clock.
Every looser run carried about 0.75 mV more on C_f by then, so it turned off one clock earlier, and the conversions before conversion 4 then differ by a count.
The rule is that a setting is kept only if every event is identical, so none of the new settings was kept.
The bench's own settings, which matched a tight run on the OTA before its resize, move the same turn-off on the resized OTA, so that match no longer holds either.
The tight run stopped at 320 us, so conversions 4 and 5 were not compared, and this stands in the pending list as `channel_numerics`.

With the RE ramp running through reset, WE was still 4.8 mV above its final level when reset ended, because it settles from about 1.2 V after power-up with the electrode's 14.5 us time constant, and the reviewed analysis of the first firing after release (the design review's row 25) shows that conversion 2 would carry the transit charge of that short firing in any case.
VALID therefore stays from the fourth conversion, and the triangle starts when reset ends, as the plan has it.

## One channel run at tt for two benches

The model bench compares the model with the channel run at tt, which is the channel bench's own run at tt.
Both benches now find a run by a SHA-256 of everything that ngspice reads for it: the deck, each file that it includes (the models, the cells, the kit cells), the logic that d_cosim loads, the clock edges and the start-up file, each path counted by its content and comment lines left out.
The first bench to reach a run simulates it and stores its log and waveform under build/channel_runs; the other waits on a lock for the same key and takes the stored files, so a shared run is the same simulation, event for event, and a bench that finds no stored run simulates its own.
Each bench prints `channel_rising_simulated` and `channel_falling_simulated`, 1 where it simulated the polarity and 0 where it took the stored run.

In `signoff sim signoff/swelta.toml channel model --corner tt` (DAC extracted, other blocks schematic, 8 cores shared with one start-up run), the channel bench simulated both polarities in 27.4 CPU minutes and read 39.799 and -39.839 nA; the model bench took both runs from it and spent 2.5 CPU minutes on its block runs, where it spent 39.5 on its own channel run in the `.ci/run` at 5860e00.
The model's agreement read 1 count, as in that `.ci/run`.

## The start-up bench's late run

The start-up bench ramps the supply a second time over 20 us with IBIAS absent until 30 us.
With the bias absent every current of the bias cell and the array is a leakage current, and with the time step held to 250 ns the solver rejected about one step in four on the sink copy: the first 30 us took 650 s of a scratch copy at ff_hot (schematic), and the whole bench did not finish within sign-off's 30 minutes at ff_hot with the DAC extracted in the `.ci/run` at 5860e00.
Held to 1 us, as the start-up reset bench holds its runs, the first 32 us take 4 s, and the whole late run 40 s at ff_hot (schematic, scratch copies of the bench's deck).
With gear integration in both runs (the note on the start-up bench's late run), the whole bench took 1.9 CPU minutes at ff_hot on the schematic and 2.3 with the DAC extracted, against 11.0 on the schematic before.
Under sign-off's start-up file, which selects ngspice's HSPICE compatibility mode, the late run still crawled while the bias was absent (15 minutes at tt in the `.ci/run` at be5ec10), so it now runs outside CI, through `make startup-late`.

## The charge benches

The charge bench of the channel and the drawn DAC's own charge bench step every DAC code change and both references across 38.7 us of transient with gear integration and reltol 1e-5.
With the step held to the 1 ns print step, each run of the array of stacked units took about 8 CPU minutes a corner, three times over in each configuration.
Between the edges nothing moves but the settling tails, so the benches now hold the step to 10 ns there and keep the 1 ns print step.

| Bench | Corner | Largest change of any charge against the 1 ns run (fC) | Worst charge, 10 ns and 1 ns (fC) | Time, 10 ns and 1 ns run |
|---|---|---|---|---|
| `dac_charge` (signoff/dac.toml) | tt | 0.027 | 5.553, 5.549 | 47 s, about 8 min (CPU) |
| the same | ss_cold | 0.079 | 3.248, 3.327 | 44 s, about 8 min (CPU) |
| the same | ff_hot | 0.026 | 7.855, 7.830 | 44 s, about 8 min (CPU) |
| `charge` (signoff/swelta.toml) | ff_hot | 0.026 | 8.074, 8.052 | 48 s, 4.0 min (wall, one thread each) |

The `dac_charge` rows are scratch copies of the decks of `signoff run signoff/dac.toml` with the drawn array of the matched units, run with sign-off's own start-up file; the `charge` row is two `signoff sim` runs at ff_hot on the same cells (DAC extracted, other blocks schematic).
Every change stays below 0.1 fC against the 20 fC limit, so the 10 ns step was kept.

## Levers not yet taken

- The dnl bench's DC sweeps. Under sign-off's start-up file (HSPICE compatibility mode) 17 of its 30 mismatch samples fall back to dynamic gmin stepping at every one of the 31 codes, and such a sample takes about 40 s against 3 to 7 s (sample 30 of the `.ci/run` at 7920ae1, 23,843 Newton iterations against 787 for sample 1, one ngspice thread on an idle machine). A larger `itl2` made it worse (167,465 iterations at 1000), `option gminsteps=100` saved a third with the same figures, and source stepping gave a transfer up to 0.5 nA away. The B-sources that turn the enables on from the swept code are what the solver trips on: with the enables as fixed sources one operating point took 48 Newton iterations where the same point behind the B-sources took 769 with gmin stepping, but a loop of one operating point a code on fixed sources, which gave the same transfer to 1e-13 A, still needed gmin stepping at 24 of the 31 codes of that sample (32 s), so none was kept yet.
- Fewer devices. The DAC and its bias hold half of the channel's transistors, and a unit device drawn as a stack of long gates multiplies them (see the note on DAC unit mismatch).
- The start-up after release. Before WE was held at VCM through reset, the rising ramp's first firing after release lasted about 70 us with the comparator clocked in every period, a third of that polarity's time. In the channel bench at tt of the shared run above it lasts 13.2 us (80.6 to 93.8 us, rising) and 8.8 us (falling), and each later firing 4 to 14 us, so what remains is the clocked periods of the firings that every frame needs and the device count.
