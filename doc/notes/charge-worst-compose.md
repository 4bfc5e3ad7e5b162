# Worst charge read low by compose

On the drawn DAC's charge bench at ss_cold the changes printed up to 3.3538 fC (-15 to +15), but the bench reported a worst charge of 3.2797 fC.

Cause: the deck collected the twelve charges with `compose charges values $&q_0_1_fc ...` and took `vecmax(abs(charges))`.
ngspice parses that list as expressions, so a value followed by a negative one ("3.3538 -0.0741") became their difference, and the negative change dropped out of the list.
A short ngspice deck with the values 0.5, 3.3538 and -0.0741 printed 3.2797 in the same way.
The schematic charge bench, from which the drawn DAC's deck was copied, takes its worst the same way.

Fix: the deck now compares the charges one by one in a `foreach` loop over the change names, which printed 4.2 for the same short deck with -4.2 added.
