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

The results table, with every row of the specification, its corner, its run and whether it comes from the schematic, the extracted DAC or the model, is in the datasheet (doc/datasheet.md), together with the ports, the operating conditions and the host's procedure.
The DAC is drawn (`layout/dac.py`) and simulated from its extracted netlist (capacitance only) in every bench; the other blocks are schematics with estimated wire loads.

![The drawn DAC: source units at the top, sink units at the bottom, each row in common-centroid order with a dummy at each end, cascodes and steering cells towards the WE and DUMP buses in the middle](doc/dac_layout.png)

Rows that are not met, and parts that are not built yet, are listed in `signoff/pending` with their figures and reasons.
Outside CI, each block's shortest bench was also run at the crossings of the supply, temperature and passive ranges (see "Crossing runs").
At 900efbe the OTA missed two rows there; it was resized at e39627a and now meets every `ota_loop` row at the crossings and at the sign-off corners (doc/crossings.md).
Each DAC unit is one long stack of gates, so that the five units that the residual takes one for one match to well within 2 nA on every die, and the source units steer through PMOS switches that keep their current wherever WE and DUMP sit.
The start-up of the source side, at 113 to 130 us against 70 us, is the main open design item (see the note on DAC unit mismatch).

## Using it

The tools are the ones on a `chip` machine: ngspice 45 with d_cosim, Icarus Verilog, Magic, netgen and KLayout for the drawn DAC, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification.
Python 3.11 or newer runs the measurement code in a virtual environment, `build/venv`, with pytest, NumPy and gdstk, because a system Python may refuse pip.
Every make target makes that environment, the RTL and the GDS that it needs, so `make channel` and `make test` work on a fresh clone.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

| Command | What it does | Time (8 cores) |
|---|---|---|
| `make layout` | draws the DAC into `build/gds/dac.gds` with `layout/dac.py` | a few seconds |
| `make channel` | the channel bench at tt, both ramp polarities, printing the converted residual | 19 to 26 CPU minutes in two parallel runs (tt, `.ci/run` at 3fffed4 and 36839fc) |
| `make bench BENCH=comparator CORNER=ff_hot` | one bench at one corner | seconds (comparator, ota_loop, dump_loop, noise) to 10 minutes (charge) |
| `make test` | unit tests, then `signoff run` of `signoff/swelta.toml`, `signoff/dac.toml` and `signoff/ota_crossings.toml`, whole | 21.9 minutes, 140.6 CPU minutes (the channel bench 78 of them), `.ci/run` at 36839fc; 16.2 minutes and 104.8 CPU minutes at 5319bbd, on an earlier machine |
| `make flow` | the control logic through the OpenROAD flow, with its slack, routing, gate-level bench and power (doc/control_logic.md) | 3 CPU minutes on two threads (7eed501) |
| `make model` | the model bench at tt: block runs, the channel run and the comparison, then the cycle | 3 CPU minutes where `make channel` has stored the same channel run in `build/channel_runs`, about 19 to 26 more where it has not (tt, `.ci/run` at 3fffed4 and 36839fc) |
| `make model-records` | the cycle bench at each corner, then DAC linearity, long noise records and the calibration from the model (doc/model.md) | about 5 minutes |
| `make plots RUN=build/signoff/swelta/spec LABEL=...` | the datasheet's plots of the conversion sequence, noise spectrum, DAC transfer and loop gain from a whole sign-off run (needs matplotlib in `build/venv`) | seconds |
| `make layout-png` | the picture of the drawn DAC in `doc/dac_layout.png` | seconds |

Other targets: `make mismatch-corners` runs the mismatch bench's 30 samples at ss_cold and ff_hot with the DAC extracted (recorded in the note on DAC unit mismatch), `make startup-late` runs the start-up bench with IBIAS ramped in late at every corner (the datasheet's reset time after IBIAS; about 11 minutes, most of it the tt run), `make gmid` regenerates the gm/ID tables in `tables/gmid` from ngspice, `make crossings` runs the crossing benches (most of their time goes to the charge bench), and `make cases` runs the three extra channel cases (5 nA input, DAC code step, residual step) at tt (doc/channel_cases.md).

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
| `doc/` | the datasheet, design review table, simulation time, model, logic, notes on design failures |
