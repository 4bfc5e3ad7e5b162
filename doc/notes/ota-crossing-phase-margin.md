# OTA phase margin with low capacitors at ss

At the ss_low_passives crossing (ss, 1.71 V, 0 C, low resistors and capacitors) the integrator loop with the electrode open had 57.7 degrees of phase margin against 60.
The sign-off corners never showed it, because ss_cold pairs the slow transistors with high capacitors.

## Cause

We reran the `ota_loop` deck of commit a4e7c64 at ss, 1.71 V, 0 C with the resistor and capacitor corners taken apart (scratch copies of the deck in build/work/pm-cause, DAC extracted, other blocks schematic).

| Resistors | Capacitors | Crossover (MHz) | Phase margin (degrees) |
|---|---|---|---|
| low | low | 1.688 | 57.7 |
| high | low | 1.691 | 57.7 |
| low | high | 1.417 | 62.7 |

The resistor corner plays no part.
The loop phase at a fixed frequency is the same for both capacitor corners within 0.1 degree (-117.3 degrees at 1.417 MHz, -122.3 degrees at 1.688 MHz), so the transistors' poles do not move.
What moves is the loop gain. The MIM corner scales the 20 pF compensation capacitor at WE (17.8 pF low, 22.4 pF high) and C_f (8.9 and 11.2 pF) together, which leaves the feedback factor alone and raises gm over the capacitance at WE.
The crossover then rises by 19 % into the folding and mirror poles, which ss keeps low.
At ff_hot the capacitors are low as well, but the fast transistors' poles are higher, so only the pairing of ss with low capacitors misses.

## Fix

The compensation capacitor is now 115 by 115 um (26.5 pF typical, 23.6 pF low) instead of 100 by 100 um.
We kept it a MIM capacitor. A MOS capacitor would not follow the MIM corner, but it is one more MOSFET for the channel transient to evaluate at every iteration.
With the electrode connected the capacitor sits in parallel with 1 nF, so that loop keeps 91 to 102 degrees of phase margin at every corner.
The larger capacitor also pays for the 2.3 degrees that the longer output cascode costs (see the note "OTA gain at the top of the swing at 1.71 V and 70 C").
At commit e39627a the phase margin at ss_low_passives is 62.9 degrees at a crossover of 1.33 MHz. The Results section of "Crossing runs" gives every corner.
