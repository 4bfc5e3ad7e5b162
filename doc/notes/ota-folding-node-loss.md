# Integrator OTA short of its transconductance and gain

The first OTA gave 165 uS at ff_hot and 185 uS at ss_cold against the plan's 200 uS, and 57.2 dB of open-loop gain at VCM + 0.6 V at ss_cold (`ota_loop`, schematic).

Cause: the recycling mirrors were pfet_01v8_lvt at about 0.18 V across them, where that device's output conductance is about 0.47 uS per uA, three times that of the regular-threshold pfet_01v8 at the same voltage.
At each folding node the mirror and the input device took 13 to 16 % of the signal current from the cascode, and at VCM + 0.6 V at ss_cold only 0.07 V was left for the output cascode, so the gain collapsed.
At ff_hot the input pair also runs at a gm/ID of 24, so even a lossless fold would have given only 190 uS at 9 uA of tail current.

Fix: the recycling mirrors are pfet_01v8 at L=1 with a ratio of 1:6, the input pair is twice as wide, the tail has 49 fingers (9.8 uA) and the compensation capacitor at WE is 20 pF.
The OTA now takes 12.75 uA at tt against 11.48 uA (both with its 1 uA bias). `ota_loop` reads:

| Corner | gm (uS) | Gain at VCM - 0.6 V (dB) | Gain at VCM + 0.6 V (dB) | Phase margin (degrees) |
|---|---|---|---|---|
| tt | 228.9 | 81.8 | 70.6 | 62.5 |
| ss_cold | 242.6 | 81.6 | 64.9 | 62.6 |
| ff_hot | 209.3 | 80.2 | 73.3 | 62.3 |

The regular-threshold mirror has a larger gate capacitance and more 1/f noise for its area. At L=2 it cost 7 degrees of phase margin, so we kept L=1 and accepted about 10 pA more input noise.
