# Five DAC source units off by up to 6.6 nA

A 30-sample mismatch run of the dnl bench at ff_hot gave five source units from 393.4 to 405.9 nA (sigma 3.4 nA) against their 400 nA share of IBIAS, and five sink units from 398.4 to 402.2 nA (sigma 1.0 nA).
The channel's residual moves one for one with that sum, so the source side alone used up the 3 nA of the residual row three times over.

Cause: the unit devices were 1/20 (PMOS) and 5/20 (NMOS), about 2.2 % and 0.75 % sigma each, and the source units also carried the mismatch of a 10-unit NMOS mirror and a 10-unit PMOS diode.
The kit's models give mismatch as a threshold shift only, so a unit's current error is gm/ID times that shift, and the PMOS threshold constant (10.9 mV um) is three times the NMOS one.

Fix: every 40 nA unit is now a series stack of L=20 gates (the models stop at L=20), W=1 L=160 for the NMOS and W=2.5 L=200 for the PMOS.
The long channel puts both in strong inversion (gm/ID 8 and 5.4 at tt), which for a given area matches better than a wide device in weak inversion.
The PMOS W/L of 1/80 is set by headroom, since VSG reaches 0.94 V at ss_cold and VBP must stay 0.7 V above VSS, and its length by matching.
The mirror and the PMOS diode now carry all of IBIAS in 25 units each, as the IBIAS diode does.

A stack averages its segments less well than one device of the same area, because the segments next to the drain carry most of the voltage and little of the charge.
The measured unit sigma came out near 0.3 %, about 1.3 to 1.5 times what the stack's area and gm/ID predict, so the sizes were checked with the mismatch bench rather than taken from the Pelgrom estimate.

The cost is 1186 more MOSFETs in the bias, DAC and reference (1662 against 476), so every bench that holds them runs longer.
The charge bench at tt took 507 s against 109 s with the same 42k Newton iterations, and one dnl sample takes about 90 s.
The larger PMOS gate area (30000 um2 on VBP, slewed by the 1 uA mirror) also slows start-up.
In a scratch start-up bench with a 5 us supply ramp the five source units are still about 100 nA short at 80 us and come within 0.4 nA of their final current at 206 to 237 us, against 38 us before.
The sink units settle within 0.4 nA by 65 us at every corner.
