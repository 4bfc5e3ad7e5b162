# Channel cases at tt

Besides the channel bench's 40 nA residual, three channel runs check how the converter behaves at a small input, after a DAC code step and after a step of the residual itself.
They run at tt on the rising ramp with the whole channel as transistors (the DAC extracted with its capacitance, the other blocks schematic) and the control logic through d_cosim, on the channel bench's circuit and solver settings.
`make cases` runs them outside CI. It writes build/cases/cases.toml with the main configuration's cells and one command bench, and runs `signoff sim build/cases/cases.toml cases --corner tt`.

## Cases

| Case | Faradic current | DAC code | Run to | Conversions read |
|---|---|---|---|---|
| small | 5 nA | +5 on the 400 nA background | 510 us | 4 and 5 |
| step | 40 nA | +5, then +6 from 520.2 us | 810 us | 4 to 8 |
| residual_step | 0 nA, then 100 nA from 380.3 us | +5 | 710 us | 4 to 7 |

Conversion k closes in frame k - 1 after reset, about 10 to 20 us after that frame's clock 0, and VALID rises first at conversion 4.
The code step's load rises in frame 4 after conversion 5 has closed and before the second firing at clock 250, so no reference is on when unit 6 turns on.
The residual step comes 100 ns after the clock 0 of frame 3, while that clock's firing is on, and leaves 100 nA to integrate until clock 250.

A conversion's window runs from the VALID rise before it to its own, and the reading is 200 nA times the signed N_ref over N_tot.
The nominal current is the faradic current plus the 400 nA background less 80 nA for each unit of code, averaged over the window.

## Results

These come from the run of `make cases` at commit 7c22034 (build/signoff/cases.sim.cases), with the solver settings of the channel bench.

| Case | Conversion | N_ref | N_tot | Reading (nA) | Nominal (nA) | Error (nA) |
|---|---|---|---|---|---|---|
| small | 4 | 16 | 501 | 6.387 | 5.000 | 1.387 |
| small | 5 | 12 | 502 | 4.781 | 5.000 | -0.219 |
| step | 4 | 94 | 485 | 38.763 | 40.000 | -1.237 |
| step | 5 | 98 | 496 | 39.516 | 40.000 | -0.484 |
| step | 6 | -71 | 534 | -26.592 | -17.828 | -8.764 |
| step | 7 | -92 | 474 | -38.819 | -40.000 | 1.181 |
| step | 8 | -98 | 492 | -39.837 | -40.000 | 0.163 |
| residual_step | 4 | 0 | 501 | 0.000 | 1.299 | -1.299 |
| residual_step | 5 | 238 | 517 | 92.070 | 100.000 | -7.930 |
| residual_step | 6 | 243 | 481 | 101.040 | 100.000 | 1.040 |
| residual_step | 7 | 247 | 498 | 99.197 | 100.000 | -0.803 |

The small case reads 5.583 nA over conversions 4 and 5, within 3 nA of its 5 nA.
After the code step, the conversion that holds the step reads 8.8 nA past its nominal, and the next two are within 1.2 nA.
After the residual step, the conversion that follows reads 7.9 nA low and the next two are within 1.1 nA.
Both match the electrode's transit charge that the plan describes (C_dl times the change of current over gm, 0.5 pC for 100 nA at 200 uS), which the following conversion returns.
No conversion of any case raised OVERRANGE.
In the residual step the integrator output moved at most 0.408 V below and 0.005 V above VCM, within the 0.6 V swing that the OTA's gain rows hold.

The sum of the conversions against the charge that actually entered WE was not measured in this run.
The bench reads the DAC's share from the current of each unit's WE switch, and the extracted DAC is flat, with no named switch devices, so that part of each deck failed and the bench stopped before writing its table.
The table above was read from the three simulation logs with the bench's own analysis (swelta/cases.py), which now reports the charge balance as not measured in that case and ends the bench with a failure.
This stays in the pending list under `channel_cases`.
