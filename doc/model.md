# Channel model

The model in `swelta/model/` steps the channel one 5 MHz clock at a time.
It is small enough to replay a whole 100 ms voltammetry cycle in a few seconds, and every number in it that belongs to a block comes from a simulation of that block at the same corner.

## How it works

The front end is a linear state-space model with five states: the RE voltage, the node between the 10 kOhm solution resistance and the 1 nF double layer, WE, VOUT and the charge that has flowed through the solution resistance.
The node equations (currents into each node) are

    layer:  (v_re - v_layer) / R_s - i_f = C_dl d(v_layer - v_we)/dt
    WE:     i_f + i_dac = C_dl d(v_we - v_layer)/dt + C_f d(v_we - v_out)/dt + C_we dv_we/dt
    VOUT:   gm (v_cm - v_we) - (gm / A) (v_out - v_cm) = C_f d(v_out - v_we)/dt + C_out dv_out/dt

so the OTA is its transconductance gm and gain A, and the virtual ground moves by the current over gm.
Because C_dl is a hundred times C_f, that movement is what makes the channel slow: every change of the current into WE leaves C_dl ΔI / gm in transit on the electrode, which reaches C_f with a time constant of C_dl (R_s + 1/gm), about 14 us.
Inputs are held over each half clock, and the model steps exactly with the matrix exponential, so the stiff poles on WE and VOUT cost nothing.
The RE ramp is a state of its own, so a ramp is followed exactly too.

Each of the 15 sink and 15 source units and each of the two references is its own current.
The comparator decides on the falling clock edge with its offset, and the logic sees the decision at the next rising edge (or one edge later if the decision takes longer than half a clock).
`swelta/model/logic.py` is `rtl/control.sv` written out in Python: firings at clocks 0 and 250 of the 500-clock frame, turn-off at the edge after the crossing, N_ref and N_tot between the turn-offs of the firing that was on at clock 0, VALID from the fourth conversion, OVERRANGE, and the test-mode decode.

Noise is drawn with a fixed seed from the noise bench's spectra.
The front-end density is the current that reaches C_f, so it is integrated on C_f and added to VOUT where the comparator looks at it.
The comparator's threshold density is integrated over its whole band and drawn white, one value a decision, which counts more than a latch sees.

Not modelled: the power-up and reset (VCM's settling and the charge that it leaves on the electrode), limits of the OTA's output swing, the OTA's second pole, charge injected by the switches and the comparator's kickback.

## Parameters

The model benches run these decks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and write `model_parameters.json` into the run folder, which the model reads back.
A missing or garbled file, a missing field or a value that is no finite number stops the bench.

| Parameter | Block run | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Five sink units (nA) | `benches/model_units.sp`, DC, each unit and reference alone, with the bias cell | 400.11 | 399.97 | 400.24 |
| Five source units (nA) | same | 400.07 | 399.94 | 400.32 |
| Reference sink, source (nA) | same | 200.01, 200.05 | 199.97, 199.99 | 200.07, 200.17 |
| gm (uS), gain (dB) | `benches/ota_loop.sp` | 229.83, 84.71 | 244.78, 85.54 | 209.57, 83.04 |
| Comparator offset (mV), delay (ns) | `benches/comparator.sp` with a 0.25 mV/us ramp in place of its test signal | -0.030, 7.1 | 0.000, 19.4 | -0.427, 3.4 |
| C_f, VCM, noise spectra | `benches/noise.sp` | | | |

These come from the `model_cycle` runs of `make model-parameters` at 4c24c64 (DAC extracted, other blocks schematic).
The units are nominal (no mismatch sample), so each unit of one polarity has the same current.
Near the threshold the comparator changes its mind a few times within a band (0.50 mV at tt, 1.28 mV at ff_hot), and the offset is the middle of those changes.

## Against the transistors

The `model` bench runs the channel at tt through `benches/channel.py` (the channel bench's own deck, both polarities) and compares conversions 4 and 5.
The model follows the transistors' COMP from release until conversion 3 closes, takes VOUT from the transistors one clock later and then converts on its own.
We do it this way because the start-up is not modelled, and the rising run saturates the integrator near 0.04 V after release.
The model's logic is also run on the transistors' COMP alone, and `logic_replay_counts` shows whether it gives the transistors' counts.

The `model` bench takes that run from the channel bench when both run at tt on the same cells (see Simulation time, "One channel run at tt for two benches"), so the comparison is with the very run that the residual rows judge.

On the matched DAC units, with WE held at VCM through reset (`signoff sim signoff/swelta.toml channel model --corner tt` on the cells of 5860e00, model against schematic blocks with the extracted DAC):

| Conversion | Transistors N_ref/N_tot | Model N_ref/N_tot |
|---|---|---|
| Rising, 4 | 99/497 | 99/498 |
| Rising, 5 | 99/498 | 100/499 |
| Falling, 4 | -98/495 | -98/496 |
| Falling, 5 | -100/499 | -100/498 |

`error_counts` is 1, so model_agreement is met, and `logic_replay_counts` is 0.

On the circuit with the comparator's clock gate and the reset synchronizer, before the matched units (`signoff sim signoff/swelta.toml model --corner tt` at 632be6d, model against schematic blocks with the extracted DAC):

| Conversion | Transistors N_ref/N_tot | Model N_ref/N_tot |
|---|---|---|
| Rising, 4 | 101/506 | 100/509 |
| Rising, 5 | 100/501 | 99/499 |
| Falling, 4 | -101/502 | -100/503 |
| Falling, 5 | -100/501 | -99/499 |

`error_counts` was 3, so model_agreement was missed, and `logic_replay_counts` was 0.
The model closes the rising ramp's conversion 4 three clocks after the transistors.

On the circuit before the clock gate the counts were these:

| Conversion | Transistors N_ref/N_tot | Model N_ref/N_tot |
|---|---|---|
| Rising, 4 | 94/485 | 92/486 |
| Rising, 5 | 98/496 | 98/494 |
| Falling, 4 | -100/501 | -99/502 |
| Falling, 5 | -100/501 | -100/500 |

There `error_counts` was 2 against the specification's 2 (model against schematic blocks with the extracted DAC, `signoff sim signoff/swelta.toml model --corner tt` at 4eeecc0), and `logic_replay_counts` is 0.
The same counts came from the stored channel run of `.ci/run` at 2678599.
That run met the row with no margin.
The rising run's transistors integrate about 0.8 nA more than the model while the reference is off (3% on the slope of VOUT), and the falling run about 0.4 nA.
We have not found the cause. One candidate is the comparator's kickback into VCM, which the model leaves out, because VCM sits on 30 pF behind a pseudo-resistor and C_dl turns any drift of WE into current.

## Voltammetry cycle

The cycle starts six frames into the hold at -0.4 V, scans to 1.3 V and back at 400 V/s (85 frames) and holds again to the end of the 100 ms period.
The host loads code +5 (sink) for the forward scan and -5 for the reverse, and steps one unit at each half-unit crossing of the background as it moves through R_s C_dl = 10 us at the turnarounds.
Faradic peaks of 30 nA at +0.6 V on the forward scan and -20 nA at -0.2 V on the reverse are Gaussians 80 mV wide.
Each VALID conversion is reconstructed as the DAC's share (the code of every clock of the conversion times 80 nA) plus 200 nA × N_ref/N_tot, and compared with the charge that the electrode delivered in the same clocks.

| Figure (model, `model_cycle` runs at 4c24c64) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest conversion error, noise excluded (nA) | 0.72 | 0.76 | 0.88 |
| Rms conversion error, noise excluded (nA) | 0.060 | 0.061 | 0.098 |
| Largest conversion error, noise included (nA) | 0.85 | 1.15 | 0.88 |
| Rms conversion error, noise included (nA) | 0.157 | 0.162 | 0.181 |
| Error of the whole cycle's charge, as a current (nA) | -0.0003 | -0.0003 | 0.005 |
| Largest conversion error after calibration, noise excluded (nA) | 0.72 | 0.76 | 0.84 |

The largest errors are the conversions that hold a code step near a turnaround, where the charge in transit on the electrode lands in the next conversion.
The sum over the cycle stays exact.
The row `model_cycle_error` holds the first line to 1.5 nA at every corner.

![One cycle from the model at tt: applied and reconstructed current, and the error of each conversion](model_cycle.png)

## Test mode and calibration

In test mode the model opens the electrode and converts one unit at a time (one-hot codes of each polarity), and code 0 with sink and source unit 1 together.
Each read sums 10 VALID conversions, so one count is 0.04 nA of an 80 nA unit.
A sink unit is converted against the source reference and a source unit against the sink reference, and code 0 ties the two references to each other.
Counts give no absolute scale, so the calibration puts the mean of the two references at 200 nA, and a common error of every current (from IBIAS and the mirror ratio) stays.
Note that a unit above 100 nA overranges in test mode and can't be read.

| Figure (model, `make model-calibration` at 4c24c64) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest unit error after calibration (nA) | 0.022 | 0.011 | 0.056 |
| Largest reference error after calibration (nA) | 0.051 | 0.035 | 0.148 |
| Cycle error before, after (nA) | 0.72, 0.72 | 0.76, 0.76 | 0.88, 0.84 |

With nominal units the calibration has little to correct, and the cycle error is the converter's own.

## Records outside CI

`make model-parameters` runs the `model_cycle` bench at each corner and keeps its parameter file and cycle table in `build/model_records/CORNER/`.
`make model-linearity`, `make model-noise` and `make model-calibration` (or `make model-records` for all three) then use the model, and `make model-png` draws the picture above from the tt table.
The picture needs matplotlib, which `.ci/run` does not install (`build/venv/bin/python -m pip install matplotlib`).

Linearity is read through the converter: each code from -15 to +15 converts a faradic current of code × 80 nA for 20 conversions, and the residual gives the DAC's transfer.

| Figure (model, `make model-records` at 4c24c64) | tt | ss_cold | ff_hot |
|---|---|---|---|
| DAC DNL, end-point LSB | 0.0003 | 0.0004 | 0.0004 |
| DAC INL, end-point LSB | 0.0007 | 0.0006 | 0.0016 |
| Transfer read through the converter against the units' own sum (nA) | 0.016 | 0.026 | 0.025 |
| Noise of one conversion, zero input, 2000 conversions, quantization excluded (pA rms) | 149 | 139 | 163 |
| Same record without noise (pA rms) | 16 | 14 | 23 |
| .noise estimate of the same spectra (`swelta.noise`, pA rms) | 102 | 99 | 109 |

Quantization is taken out of each reading with the integrator's own residue at its two turn-off edges.
The model's noise is about 45% above the .noise estimate.
Drawn alone, the front-end noise averaged over fixed 100 us windows gives 103 pA at tt, as the estimate does, so the rest comes from the conversion itself: noise moves the turn-off edges, and each moved edge changes the charge in transit on the electrode at the close.
The records are still under the specification's 250 pA and above its stretch goal of 120 pA.
Note that this is a model figure; the noise row of the specification is the .noise estimate.

## Benches

| Bench | What it runs | Corners | CPU minutes |
|---|---|---|---|
| `model` | the four block decks, the channel at tt (both polarities), the comparison and the cycle | tt (its row is at tt only) | 84.9 at 4eeecc0, of which the channel takes all but about 2 |
| `model_cycle` | the four block decks and the cycle, no channel | every corner | 1.0 to 1.3 |
