# swelta readout channel

swelta digitizes the current of one carbon-fibre working electrode during fast-scan cyclic voltammetry in the SKY130 process.
The electrode stays on the virtual ground of an integrator at all times.
A bipolar current DAC of 15 units of 80 nA for each polarity removes most of the electrode's double-layer current, and a continuous dual-slope converter digitizes what is left, up to ±100 nA, at 10 kS/s.

The integrator is a folded-cascode OTA with 10 pF of MIM capacitance (C_f) from WE to its output.
Its virtual ground, VCM, is a poly divider's VDD/2 behind a pseudo-resistor low-pass of seconds on 30 pF. Every junction on VCM sits in a well tied to the divider's tap, so leakage cannot pull VCM off mid-supply between resets, and in reset a 4.5 kOhm divider holds VCM and WE.
At clock 0 and clock 250 of each 500-clock frame (5 MHz clock, 100 us frame), the control logic steers a 200 nA reference of the sign that opposes the charge on C_f onto WE.
The reference stays on until the comparator sees the integrator output cross its threshold again, and the logic turns it off at the next clock edge.
Between two turn-offs of the firing that started at clock 0, the input current is

    I_in = 200 nA * N_ref / N_tot

where N_ref counts the clocks with a reference on, signed by the reference, and N_tot all clocks.
One count is 0.4 nA.
Both crossings use the same threshold, so the comparator's and the OTA's offsets cancel, and the charge left at a turn-off is carried into the next conversion, so no charge is lost from one conversion to the next.

The comparator is a preamplifier with a clocked latch, an SR hold stage and a Schmitt output.
It is clocked only in the periods that end at an edge where the logic reads COMP (clock 0, clock 250, and every clock while a reference is on), through a clock gate in the logic, so it idles in about three clock periods of four at 40 nA.

Every current of the DAC and the references is built from one 80 nA unit on gate lines from the bias cell, which takes 1 uA at IBIAS, so the background that the DAC cancels and the reference that measures the residual keep their ratio at every corner.
A unit is one long stack of gates under a cascode (eight NMOS gates of 1/20, or ten low-threshold PMOS gates of 3/20), which keeps five units within 2 nA of their share at 3 sigma.
The unit that switches is steered between WE and a DUMP node that a buffer holds at VCM, so it never turns off. Sink units steer through NMOS switches and source units through PMOS switches, so neither depends on how far WE and DUMP sit from the rails.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 V to 1.89 V |
| WE | analog | working electrode, held at VCM (VDD / 2); a positive input current flows into WE |
| IBIAS | analog in | 1 uA sunk by the channel from a source of at least 10 GOhm |
| CLK | digital in | 5 MHz; it clocks the logic only |
| RST_N | digital in | low: WE tied to VCM, integrator shorted, logic cleared, VALID low; the supply takes about 0.2 mA more while RST_N is low. The logic leaves reset on the third rising CLK edge after RST_N rises |
| DAC_CODE[3:0], DAC_SIGN | digital in | number of units to cancel (0 to 15) and their polarity; DAC_SIGN = 1 sinks current from WE. Held from the edge before DAC_LOAD rises until two edges after it falls |
| DAC_LOAD | digital in | sampled on each rising CLK edge, in reset too; the code and sign on the bus are taken two edges after the sampling edge. Reset clears the code once DAC_LOAD has been low for two edges, so a code for the start of the scan needs DAC_LOAD high until RST_N rises (it may fall together with RST_N) |
| TEST_MODE | digital in | the code selects one unit alone (code k turns on unit k of the polarity DAC_SIGN names; code 0 turns on unit 1 of both polarities) |
| COUNT_REF[9:0], COUNT_TOT[9:0] | digital out | N_ref (magnitude) and N_tot of the last conversion |
| NEGATIVE | digital out | the reference of the last conversion was the source, so the input was negative |
| VALID | digital out | high for one clock after each conversion, from the fourth conversion after reset |
| OVERRANGE | digital out | the reference was still on at clock 0, so the frame closed with N_ref = N_tot = 500 |

The outputs change on the rising CLK edge and are stable for the whole clock period in which VALID is high.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.71 V to 1.89 V |
| Temperature | 0 C to 70 C |
| Clock | 5 MHz, 50% duty cycle |
| Bias current | 1 uA into IBIAS, source resistance at least 10 GOhm |
| Electrode | up to 1 nF of double layer behind up to 10 kOhm of solution resistance |
| Residual input after subtraction | ±100 nA |
| DAC range | ±15 units of 80 nA (±1.2 uA) |

## Host procedure

### Reset and code loading

Hold RST_N low while the supply and the bias settle, for at least 180 us after IBIAS is valid, and give at least a few clock edges in reset.
WE is held at VCM from power-up whatever the bias does, and it is within 1 mV of VCM before a late IBIAS arrives (the start-up reset bench), but the source units of the DAC and the reference source come within 0.1 % of their current only 170.8 us after IBIAS is valid at ff_hot, the worst corner (`make startup-late`, DAC extracted, IBIAS ramped in from 30 to 40 us after a 20 us supply ramp); the sink units and the reference sink take 89.8 us.
With IBIAS present from the start, the source side settles 113 to 130 us after the supply ramp begins.
Load the DAC code for the start of the scan during reset: set DAC_CODE and DAC_SIGN, raise DAC_LOAD at least one rising CLK edge before RST_N rises, keep it high until RST_N rises (or drop it together with RST_N), and keep the bus until two edges after DAC_LOAD falls.
Reset clears the code once DAC_LOAD has been low for two edges, so a code whose DAC_LOAD falls earlier in reset is lost, and the scan would start at code 0.
The clock may be stopped in reset, as long as it runs for the load.
Start the triangle at RST_N's release.
The first three conversions after reset carry the electrode's start-up lag and are not flagged VALID.

### DAC schedule

During the sweep the double-layer current is close to 400 nA (1 nF at 400 V/s), so the host keeps code 5 on the polarity of the sweep.
At each turnaround of the triangle the background reverses through the electrode's 10 us time constant, and the host steps the code by one unit at each half-unit crossing of that exponential (about 0.5, 1.6, 2.9, 4.3, 6, 8, 10.5, 14, 19 and 30 us after the corner), which keeps the residual within range.
A code change reaches the DAC two edges after the edge that samples DAC_LOAD (400 ns), and at most 20 fC enters WE at any code or polarity change.

### Reading a conversion

On each rising CLK edge where VALID is high, read COUNT_REF, COUNT_TOT and NEGATIVE.
The current over that conversion is

    I = (DAC current) + 200 nA * (NEGATIVE ? -1 : 1) * COUNT_REF / COUNT_TOT

where the DAC current is the code times the unit current, positive for sink units, and I is positive for current into WE.
Conversions tile the time axis without gaps, so the mean over several conversions is the sum of the signed N_ref over the sum of N_tot.
When OVERRANGE is high, the residual exceeded the range for the whole frame, and the conversion only bounds it (N_ref = N_tot = 500).

### Test mode and calibration

With the electrode open and TEST_MODE high, the DAC code turns on one unit alone, and the converter measures it.
Reading each unit of each polarity with one-hot codes, and code 0 with one unit of each polarity together, gives every unit current and the two references' difference in counts.
The model's calibration uses these readings, as the model section below describes.

## Model

A Python model of the channel (swelta/model/, described in doc/model.md) takes every unit current, both references, the OTA's transconductance and gain, the comparator's offset and delay and the front end's noise spectra from block simulations at the same corner.
It replays a whole voltammetry cycle with the host's DAC schedule and faradic peaks near the redox potentials, and reconstructs each VALID conversion as the DAC's share plus 200 nA × N_ref / N_tot.
In test mode it reads every unit and both references from counts, as a tester would, and calibrates them.

![One voltammetry cycle from the model at tt: applied and reconstructed current, and the error of each conversion](model_cycle.png)

## Results

Every figure below comes from the whole `signoff run` of the `.ci/run` at commit 36839fc on a clean clone, except where the table names another run.
In the main configuration the DAC is simulated from its extracted layout (capacitance only) and every other block from its schematic with estimated wire loads; the logic runs in Icarus through d_cosim.
Sign-off's table calls such a row "met on the schematic", because not every block is extracted.
Noise is a .noise estimate, because ngspice has no periodic noise analysis.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Converted residual, 40 nA after 400 nA subtraction, two frames, rising and falling ramp (nA) | 37 to 43 | 39.96, -40.00 | 39.96, -40.04 | 39.92, -39.64 | `channel`, extracted DAC |
| Supply current of the transistor blocks, two-frame average (uA) | | 22.07 | 20.96 | 23.98 | `channel`, extracted DAC |
| Supply current of the control logic at 5 MHz, routed netlist, logic bench VCD (uA) | | 6.05 | | | `flow`, tt Liberty |
| Total supply current of the channel (uA) | at most 40 (tt) | 28.12 | | | sum of the two rows above |
| Input-referred noise per conversion, quantization excluded, electrode 1 nF behind 10 kOhm (pA rms) | at most 250 (stretch 120) | 87.19 | 82.38 | 94.98 | `noise`, .noise estimate |
| DAC DNL before trim, worst of 30 mismatch samples (LSB) | at most 0.5 | 0.0059 | | | `dnl`, extracted DAC |
| Charge into WE at a code or polarity change (fC) | at most 20 | 5.69 | 3.39 | 7.90 | `charge`, extracted DAC |
| The same, the drawn DAC's own configuration (fC) | at most 20 | 5.53 | 3.27 | 7.78 | `signoff/dac.toml`, extracted DAC |
| Five DAC sink units against 400 nA, mean and 3 sigma of 30 samples (nA) | -2 to 2 | -1.24 to 1.17 | -1.35 to 1.16 | -1.10 to 1.16 | `mismatch`, extracted DAC; ss_cold and ff_hot from `make mismatch-corners` at 5860e00 |
| Five DAC source units against 400 nA, the same (nA) | -2 to 2 | -1.35 to 0.99 | -1.54 to 1.01 | -1.15 to 0.95 | the same |
| Reference sink against 200 nA, the same (%) | -1 to 1 | -0.25 to 0.50 | -0.22 to 0.55 | -0.28 to 0.42 | the same |
| Reference source against 200 nA, the same (%) | -1 to 1 | -0.38 to 0.31 | -0.76 to 0.02 | 0.00 to 0.60 | the same |
| Largest change of five sink units, five source units, reference sink and reference source with WE and DUMP at VCM +-0.15 V (nA) | 0.4, 0.4, 0.2, 0.2 | 0.0052, 0.0071, 0.0022, 0.0035 | 0.0054, 0.0072, 0.0021, 0.0031 | 0.0053, 0.0113, 0.0023, 0.0056 | `headroom`, extracted DAC |
| Start-up of five sink units, five source units, reference sink and reference source to within 0.1 %, supply ramped in 5 us, IBIAS from the start (us) | at most 70 | 59.3, 119.6, 59.8, 119.6 | 57.7, 113.0, 58.2, 112.7 | 62.5, 130.0, 63.0, 130.0 | `startup`, extracted DAC; the two source groups missed |
| The same, IBIAS ramped in from 30 to 40 us, time after IBIAS is valid (us) | | 86.0, 159.0, 86.0, 158.0 | 84.9, 150.9, 84.9, 150.9 | 89.8, 170.8, 89.8, 170.8 | `make startup-late` on the cells of be5ec10, extracted DAC |
| WE within 1 mV of VCM in reset, time from the start of the supply ramp: IBIAS from the start, and IBIAS ramped in from 30 to 40 us (us) | at most 80 | 10.7, 27.4 | 17.0, 36.8 | 7.0, 20.9 | `startup_reset`, extracted DAC |
| Leakage of the open reset switches into WE, VOUT from VSS to VDD, WE at VCM +-0.15 V (pA) | at most 100 | 0.76 | 0.61 | 4.99 | `startup_reset` |
| VCM against VDD/2 with reset released, operating point; at ff_hot also at 1.71 V (mV) | -2 to 2 | 0.0006 | 0.0039 | -0.0065, -0.0063 | `vcm_level`, extracted DAC |
| Integrator OTA phase margin, electrode open (degrees) | at least 60 | 66.1 | 67.5 | 64.7 | `ota_loop` |
| Integrator OTA gm (uS), gain at VCM - 0.6 V and VCM + 0.6 V (dB) | 200, 60 | 221.8; 80.7, 73.2 | 223.4; 80.4, 69.2 | 212.8; 79.1, 74.8 | `ota_loop` |
| Dump buffer phase margin with its load (degrees) | at least 60 | 66.0 | 65.2 | 67.2 | `dump_loop` |
| Wrong comparator decisions; decision delay (ns); narrowest margin to the sampling edge (ns) | 0; ; at least 5 | 0; 5.5; 92.7 | 0; 22.3; 75.8 | 0; 3.0; 95.2 | `comparator`, gated clock |
| Model against transistors, conversions 4 and 5 of both ramps (counts) | at most 2 (tt) | 1 | | | `model`, on the channel bench's run at tt |
| Largest conversion error over a voltammetry cycle, noise excluded, before calibration (nA) | at most 1.5 | 0.83 | 1.16 | 0.91 | `model_cycle`, model |
| The same with noise, and after calibration (nA) | | 1.10, 0.62 | 1.11, 1.19 | 1.08, 1.23 | `model_cycle`, model |
| Logic bench failures and unknown outputs after reset, RTL and routed netlist | 0 | 0, 0; 0, 0 | | | `logic`, `flow` |
| Logic setup and hold slack at slow and fast Liberty corners, 5% derate (ns); routing violations | at least 0; 0 | 77.26, 0.118; 0 | | | `flow` |
| DAC layout: KLayout and Magic DRC, netgen LVS | clean, match | clean, match | | | `signoff/dac.toml` |
| DAC area (um2) | | 40536 (162.0 by 250.2 um) | | | `signoff/dac.toml` |

The total supply current adds the flow's figure for the logic to the transistors' figure at tt.
The noise row holds with the 10 kOhm of solution resistance that the noise bench puts in series with the 1 nF electrode. With no series resistance, which the operating conditions allow, the figure rises by about 40 % and misses the 120 pA stretch goal at tt and ff_hot, while the 250 pA limit still holds at every corner (a .noise estimate of the whole analog channel in its converting state, run outside the project's benches and not rerun here, its netlist view not recorded).
The start-up of the source units and of the reference source, at 113 to 130 us against the 70 us rows, are the rows not met: VBP carries about 22500 um2 of stacked PMOS gate, which its 1.6 uA diode settles with a time constant near 15 us (the note on DAC unit mismatch, attempt 4).
In the channel bench the source side is therefore still settling when the 80 us reset ends; the residual rows hold at every corner, because the first VALID conversion ends about 390 us after power-up, and the host procedure above asks for the longer reset.
Every open item and its reason is listed in `signoff/pending`.

![The conversion sequence of the channel bench at tt, rising ramp: the integrator output, WE, the reference firings and VALID from the fourth conversion](channel_conversions.png)

![The input-referred noise density of the front end and the comparator, and the same densities with the frame-average weighting that gives the figure per conversion](noise_spectrum.png)

![The DAC's transfer over the 31 codes and its DNL, 30 mismatch samples at tt](dac_dnl.png)

![The integrator's loop gain, magnitude and phase, with the phase margin marked](loop_gain.png)

![The drawn DAC](dac_layout.png)
