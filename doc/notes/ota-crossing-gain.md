# OTA gain at the top of the swing at 1.71 V and 70 C

At the ff_low_hot crossing (ff, 1.71 V, 70 C, low resistors and capacitors) the open-loop gain with the output at VCM + 0.6 V was 58.1 dB against 60.
The sign-off corners pair the hot end with 1.89 V, so they never showed it.

## Cause

With VCM at half of 1.71 V, the output at VCM + 0.6 V is 0.255 V below VDD, and the recycling mirror (xmp3) and the output cascode (xm6) share that voltage.
The cascode bias gave the mirror 0.173 V and left xm6 with 0.083 V, under three times kT/q at 70 C, so xm6 was close to leaving saturation.
The operating point of the gain copies in `ota_loop` at commit a4e7c64 (scratch copy in build/work/gain-cause, DAC extracted, other blocks schematic) shows it:

| Output | xmp3 VSD (V) | xm6 VSD (V) | xm6 gm (uS) | xm6 gds (uS) | Gain (dB) |
|---|---|---|---|---|---|
| VCM | 0.183 | 0.672 | 18.2 | 0.17 | 82.1 |
| VCM + 0.6 V | 0.173 | 0.083 | 17.4 | 3.74 | 58.1 |

The cascode's own gain fell from about 100 to 5, and the output resistance on the PMOS side fell with it to a few megaohms.
At ss_cold the same 0.255 V was enough, because kT/q is 20 % smaller at 0 C, and at ff_hot the 1.89 V supply leaves 0.345 V.

## Fix

No device was added. We resized these, one step at a time (scratch runs of `ota_loop` in build/work/sweep on top of a4e7c64, DAC extracted, other blocks schematic):

| Step | Gain at VCM + 0.6 V, ff_low_hot (dB) | gm, ff_low_hot (uS) | Phase margin, ss_low_passives (degrees) | OTA supply, tt (uA) |
|---|---|---|---|---|
| first cut | 58.1 | 206.8 | 57.7 | 12.75 |
| output cascodes and cascoded diodes at W=40 L=2 instead of W=80 L=2 | 60.1 | 201.0 | 62.3 | 12.69 |
| xm6 alone at W=80 L=4, tail 51 fingers | 60.9 | 208.2 | 59.9 | 13.16 |
| input pair at L=3 instead of L=2, tail 49 fingers | 61.5 | 204.2 | 63.0 | 13.23 |
| tail 50 fingers (commit e39627a) | 61.4 | 207.8 | 62.9 | 13.48 |

The first row has the 20 pF compensation capacitor, the next two 24 pF and the last two the 26.5 pF of the phase margin fix, which is worth about 1.8 degrees over 24 pF.

Half the W/L raises the cascodes' VSG and moves 35 mV from the mirror to xm6 (0.138 and 0.118 V at ff_low_hot). Going on to W=20 overshoots: the mirror's drain conductance then costs more than the cascode gains, and the gain fell back to 58.4 dB with gm at 191 uS.
The longer xm6 adds 4 to 5 dB at VCM as well. The longer input pair takes the input devices' drain conductance at the folding nodes from 0.88 to 0.64 uS, and it also lets the small branch of each side keep more of its current, which raises the supply current by about half a microampere.
The extra tail finger wins back the gm that the lower mirror VSD costs.

Two other tries did not work. Mirror devices at L=1.5 cost 4 degrees of phase margin and added nothing at the top of the swing. A longer input pair on the large devices only (W=480 L=3) upset the 4:1 split so badly that the cascodes starved at ss (gm 17 uS).

The OTA now takes 13.48 uA at tt against 12.75 uA, both with its 1 uA bias.
The noise bench reads about 3 pA more than at 900efbe at each crossing (98 to 109 pA, see "Crossing runs"), well inside the 250 pA row and still under the 120 pA stretch goal.
