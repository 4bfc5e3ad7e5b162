# Five DAC source units off by up to 6.6 nA

A 30-sample mismatch run of the dnl bench at ff_hot gave five source units from 393.4 to 405.9 nA (sigma 3.4 nA) against their 400 nA share of IBIAS, and five sink units from 398.4 to 402.2 nA (sigma 1.0 nA).
The channel's residual moves one for one with that sum, so the source side alone used up the 3 nA of the residual row three times over.

Cause: the unit devices were 1/20 (PMOS) and 5/20 (NMOS), about 2.2 % and 0.75 % sigma each, and the source units also carried the mismatch of a 10-unit NMOS mirror and a 10-unit PMOS diode.
The kit's models give mismatch as a threshold shift only, so a unit's current error is gm/ID times that shift, and the PMOS threshold constant (10.9 mV um) is three times the NMOS one.

Attempt 1: every 40 nA unit as a series stack of L=20 gates (the models stop at L=20), W=1 L=160 for the NMOS and W=2.5 L=200 for the PMOS.
The long channel puts both in strong inversion (gm/ID 8 and 5.4 at tt), which for a given area matches better than a wide device in weak inversion.
The PMOS width was set by headroom, since VSG reaches 0.94 V at ss_cold and VBP must stay 0.7 V above VSS.
The mirror and the PMOS diode carried all of IBIAS in 25 units each, as the IBIAS diode does.
A stack averages its segments less well than one device of the same area, because the segments next to the drain carry most of the voltage and little of the charge, so the measured unit sigma came out near 0.3 %, about 1.3 times the estimate.
The mismatch bench met all four of its rows with these units: in 30 samples at tt on the schematic, mean plus or minus 3 sigma spanned -1.59 to 1.46 nA (sink units), -1.48 to 1.41 nA (source units), -0.46 to 0.37 % and -0.45 to 0.40 % (references), and at ss_cold at most 1.68 nA and 0.50 %.
No 30-sample run was made at ff_hot with these sizes.

The stacks were not kept, for two reasons found in the same runs.
They added about 1200 MOSFETs to the bias, DAC and reference, and the charge bench at tt took 507 s against 109 s with the same 42k Newton iterations; a piece of the channel bench at tt ran 3.5 times slower than with the first-cut units, which puts one channel polarity near 150 CPU minutes.
The larger gate area also slowed start-up, and in a start-up bench of the bias and the schematic DAC the source units were still about 100 nA short when the 80 us reset ended and settled to 0.4 nA only 206 to 237 us after the supply ramp, against 38 us before.

The array is therefore back on the first-cut units (5/20 NMOS, 1/20 PMOS), and the mismatch rows stand as unmet in the pending list, with 3-sigma bounds of 3.14 nA (sink units), 11.52 nA (source units), 1.09 % and 3.38 % (references) in 30 samples at tt (`.ci/run` at commit 900efbe, DAC extracted, bias and reference schematic).
A matched array needs units that start up within reset and a channel bench that can afford them, for example a start-up boost of the gate lines during reset together with the earlier VALID that Simulation time describes under "Levers not yet taken".
