# Simulation time

The channel bench simulates the whole channel from 0 V supply through the 80 us reset to the fifth conversion, once for each ramp polarity, in two ngspice processes of one thread each.
It prints the CPU time of both together as `cpu_minutes`.

## Where the time goes

After reset every 200 ns clock period takes about 65 time points, evenly over the run (64 to 66 in every stretch from 78 us to 490 us of the tt run below).
About 26 of them fall in the 10 ns after the rising clock edge and about 31 in the 20 ns after the falling edge, where the comparator decides.
Matrix loading dominates, so the cost grows with the device count as much as with the time points.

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
| `.ci/run` on a clean clone, commit 900efbe | tt | extracted DAC, other blocks schematic | 82.3 | 8 cores, the whole CI at once |
| the same | ss_cold | the same | 73.6 | the same |
| the same | ff_hot | the same | 78.4 | the same |
| `signoff sim` of the channel bench | tt | first-cut schematic with the comparator's state-node capacitors | 90.9 | 8 cores, load 7 to 12 from other runs |
| the same | ss_cold | the same | 79.9 | the same |
| the same | ff_hot | the same | 83.5 | the same |

The extracted DAC costs no more than its schematic did: after reset both ran at about 10 us of simulated time a CPU minute at tt.
CPU time on a loaded machine runs high, because the cores are shared with hyper-threads, so these figures are upper bounds for an idle machine.

That whole `.ci/run` took 52 minutes of wall time and 266 CPU minutes (user and system), of which the channel bench took 234, while the crossing runs of doc/crossings.md shared the machine for its first 15 minutes.
At about 40 CPU minutes a polarity the bench is nearly three times the 15 minutes aimed at, and CI is past both its 30 minutes and its 100 CPU minutes; on a 2-core machine it would need about 135 minutes, over CI's 120.
This is listed in the pending list as `ci_time`.

## Levers not yet taken

- VALID from the second conversion. With the reset clock gated, the conversions after reset are the whole cost, and conversions 2 and 3 would save 40 % if they read like 4 and 5. At tt they do not yet (92, 63, 54 and 52 reference clocks in the first four frames), because RE starts its ramp only when reset ends and the double layer's current rises through its 10 us time constant while the DAC already cancels 400 nA. RE ramping through reset, as it does in use, removes that transient. Moving VALID changes the architecture and needs its own review.
- Fewer devices. The DAC and its bias hold half of the channel's transistors, and a unit device drawn as a stack of long gates multiplies them (see the note on matching by stacked units).
