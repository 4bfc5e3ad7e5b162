# swelta

swelta is a SKY130 readout channel for an implantable dopamine sensor.
It digitizes one carbon-fibre working electrode at 10 kS/s during fast-scan cyclic voltammetry (a -0.4 V to 1.3 V triangle at 400 V/s, repeated at 10 Hz).
A bipolar current DAC removes most of the 400 nA double-layer current near the redox potentials, and a continuous dual-slope converter digitizes the residual of up to ±100 nA.
The electrode is never switched away from the integrator's virtual ground, so every coulomb that enters it is counted.

```
                 RE (bench)
                  |
               10 kOhm        bias <-- IBIAS 1 uA       vcm (VDD/2)
                  |             |  gate lines              |
        1 nF || faradic          |                          |
                  |             v                          v
   WE ------------+----+---- dac (15 + 15 units of 80 nA) ---- DUMP <-- dump buffer
                       +---- deint (200 nA sink / source) ----'
                       |
                       +--||-- 10 pF (C_f) --+
                       |                     |
                       +--[-  ota      ]-----+--- vout --[comparator]-- comp
                          [+ VCM      ]                    ^ CLK          |
                                                                          v
               DAC_CODE, DAC_SIGN, DAC_LOAD, TEST_MODE -->  control (SystemVerilog, d_cosim)
                                                            --> COUNT_REF, COUNT_TOT, NEGATIVE,
                                                                VALID, OVERRANGE
```

At clock 0 and clock 250 of each 500-clock frame (5 MHz clock, 100 us frame), the logic steers the 200 nA reference that opposes the charge on C_f onto WE, and steers it away at the clock edge after the comparator sees the crossing.
Between two turn-off edges of the firing that was on at clock 0, the input current is

    I_in = 200 nA * N_ref / N_tot        (one count = 0.4 nA)

where N_ref counts the reference clocks, with the sign of the reference, and N_tot all clocks.
Both crossings use the same threshold, so comparator and OTA offsets cancel, and the charge left at a turn-off carries into the next conversion.

## Results

Every figure below comes from the whole `signoff run signoff/swelta.toml` and `signoff run signoff/dac.toml` of `.ci/run` at commit 900efbe on a clean clone.
The rows of the control logic's flow are the exception: they come from `python3 flow/run.py` at commit 7eed501, outside CI (doc/control_logic.md).

The DAC is drawn (`layout/dac.py`) and simulated from its extracted netlist (capacitance only) in every bench; the other blocks are schematics with estimated wire loads.
In the channel bench the other polarity read -39.72 nA (tt), -39.96 nA (ss_cold) and 39.64 nA (ff_hot); the table gives the polarity that lies farther from 40 nA.
Noise is a .noise estimate, as ngspice has no periodic noise analysis.
The two model rows come from `signoff sim` of their own bench, not from `.ci/run`, and doc/model.md describes the model and its records.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Converted residual, 40 nA after 400 nA subtraction, worse polarity (nA) | 37 to 43 | 39.35 | 40.70 | 39.48 | `channel` |
| Supply current of the transistor blocks, two-frame average (uA) | at most 40 (tt) | 21.49 | | | `channel` |
| Input-referred noise per conversion, .noise estimate (pA rms) | at most 250 (stretch 120) | 99.6 | 95.2 | 106.6 | `noise` |
| DAC DNL before trim, worst of 30 mismatch samples (LSB) | at most 0.5 | 0.049 | | | `dnl` |
| Charge into WE at a code or polarity change (fC) | at most 20 | 4.02 | 2.67 | 5.79 | `charge` |
| Charge into WE, drawn DAC's own configuration (fC) | at most 20 | 3.84 | 2.79 | 5.68 | `dac_charge` |
| Integrator OTA phase margin, electrode open (degrees) | at least 60 | 62.5 | 62.6 | 62.3 | `ota_loop` |
| Integrator OTA gm (uS) and gain at VCM -0.6 V and +0.6 V (dB) | at least 200 and 60 | 228.9; 81.8, 70.6 | 242.6; 81.6, 64.9 | 209.3; 80.2, 73.3 | `ota_loop` |
| Dump buffer phase margin with its load (degrees) | at least 60 | 65.9 | 65.0 | 67.2 | `dump_loop` |
| Wrong comparator decisions, and narrowest margin to the sampling edge (ns) | 0, at least 5 | 0, 94.7 | 0, 82.3 | 0, 96.8 | `comparator` |
| Five-unit sums, 3-sigma bound of 30 samples, sink and source (nA) | at most 2 | 3.14, 11.52 (missed) | | | `mismatch` |
| References, 3-sigma bound of 30 samples, sink and source (%) | at most 1 | 1.09, 3.38 (missed) | | | `mismatch` |
| Model against transistors, conversions 4 and 5 of both polarities (counts) | at most 2 (tt) | 2 | | | `model` (`signoff sim` at 4eeecc0) |
| Largest conversion error over a voltammetry cycle, model, noise excluded (nA) | at most 1.5 | 0.72 | 0.76 | 0.88 | `model_cycle` (`signoff sim` at 4c24c64) |
| Logic bench failures and unknown outputs after reset | 0 | 0, 0 | | | `logic` (Icarus) |
| Control logic after the OpenROAD flow: worst setup and hold slack at slow and fast, 5% derate (ns) | at least 0 | slow 77.29, 0.264; fast 79.04, 0.072 | | | `flow` (7eed501) |
| Control logic routing violations, and logic bench failures on the routed netlist | 0 | 0, 0 | | | `flow` (7eed501) |
| Control logic supply current at 5 MHz, routed netlist, workload VCD (uA) | at most 13 | 7.32 (13.18 uW) | | | `flow` (7eed501) |
| DAC layout: KLayout and Magic DRC, netgen LVS (213.2 by 87.7 um, 2234 fF of wiring) | clean, match | clean, match | | | `signoff/dac.toml` |

![The drawn DAC: source units at the top, sink units at the bottom, each row in common-centroid order with a dummy at each end, cascodes and steering cells towards the WE and DUMP buses in the middle](doc/dac_layout.png)

Rows that are not met, and parts that are not built yet, are listed in `signoff/pending` with their figures and reasons.
Outside CI, each block's shortest bench was also run at the crossings of the supply, temperature and passive ranges (see "Crossing runs").
At 900efbe the OTA missed two rows there (57.7 degrees of phase margin with low passives at ss, and 58.1 dB of gain at VCM + 0.6 V at ff, 1.71 V, 70 C).
The OTA was resized at e39627a and now meets every `ota_loop` row at the crossings and at the sign-off corners (DAC extracted, other blocks schematic). The table's OTA figures predate that change, and the channel bench has not been run on the resized OTA yet.
The mismatch rows of the project's own are the main open design item: the first-cut unit devices give a 3-sigma spread of 11.5 nA on five source units, which the residual would take one for one, and the stacked units that met those rows were not adopted (see the note on DAC unit mismatch).

## Using it

The tools are the ones on a `chip` machine: ngspice 45 with d_cosim, Icarus Verilog, Magic, netgen and KLayout for the drawn DAC, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification.
Python 3.11 or newer runs the measurement code; `.ci/run` makes a virtual environment in `build/venv` with pytest, NumPy and gdstk, because a system Python may refuse pip.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

| Command | What it does | Time (8 cores) |
|---|---|---|
| `make layout` | draws the DAC into `build/gds/dac.gds` with `layout/dac.py` | a few seconds |
| `make channel` | the channel bench at tt, both ramp polarities, printing the converted residual | 71 CPU minutes in two parallel runs (tt, `.ci/run` at 2678599) |
| `make bench BENCH=comparator CORNER=ff_hot` | one bench at one corner | seconds (comparator, ota_loop, dump_loop, noise) to 10 minutes (charge) |
| `make test` | unit tests, then `signoff run` of `signoff/swelta.toml`, `signoff/dac.toml` and `signoff/ota_crossings.toml`, whole | 42.5 minutes, 226 CPU minutes (the channel bench 199 of them), `.ci/run` at 2678599 |
| `make flow` | the control logic through the OpenROAD flow, with its slack, routing, gate-level bench and power (doc/control_logic.md) | 3 CPU minutes on two threads (7eed501) |
| `make model` | the model bench at tt: block runs, the channel run and the comparison, then the cycle | 85 CPU minutes, nearly all in the channel run (4eeecc0) |
| `make model-records` | the cycle bench at each corner, then DAC linearity, long noise records and the calibration from the model (doc/model.md) | about 5 minutes |
| `make layout-png` | the picture of the drawn DAC in `doc/dac_layout.png` | seconds |

Other targets: `make gmid` regenerates the gm/ID tables in `tables/gmid` from ngspice, `make crossings` runs the crossing benches (most of their time goes to the charge bench), and `make cases` runs the three extra channel cases (5 nA input, DAC code step, residual step) at tt (doc/channel_cases.md).

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `channel.spice` is the top |
| `layout/` | the gdstk script that draws the DAC, and the script for its picture |
| `rtl/` | conversion control (`control.sv`) and its d_cosim shell |
| `tb/` | self-checking Icarus bench of the control logic |
| `flow/` | the OpenROAD flow script of the control logic, its configuration and SDC |
| `benches/` | ngspice benches and the channel bench runner |
| `swelta/` | measurement code (conversion read-back, noise weighting, comparator decisions, event comparison), and the channel model in `swelta/model/` |
| `scripts/` | gm/ID table generator, DNL evaluation |
| `signoff/` | sign-off configurations (`swelta.toml`, and `dac.toml` for the drawn DAC), the locked limits and the pending list |
| `doc/` | design review table, simulation time, notes on design failures |
