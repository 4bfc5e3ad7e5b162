# Crossing runs

The sign-off corners pair slow transistors with the cold end, the low supply and high passives, and fast transistors with the hot end, the high supply and low passives.
The specification's ranges also allow the other pairings, so each block's shortest bench was run once, outside CI, at four crossings with `make crossings` (scripts/crossings.py, which adds these corners to a copy of the main configuration under build/crossings and runs `signoff sim` for each bench).
The figures below are copied from that run's output at commit 900efbe, with the DAC extracted and every other block a schematic.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_low_cold | ss | 1.71 V | 0 C | high |
| ff_low_hot | ff | 1.71 V | 70 C | low |
| ss_low_passives | ss | 1.71 V | 0 C | low |
| ff_high_passives | ff | 1.89 V | 70 C | high |

ss_low_cold is the ss_cold sign-off corner itself, run again here so that the table is complete.

## Results

| Bench (block) | Figure | ss_low_cold | ff_low_hot | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|
| comparator | wrong decisions, margin to the sampling edge | 0, 82.3 ns | 0, 95.9 ns | 0, 86.0 ns | 0, 96.0 ns |
| ota_loop (OTA) | phase margin, electrode open | 62.6 deg | 62.2 deg | **57.7 deg, missed** | 66.8 deg |
| ota_loop (OTA) | gm | 242.6 uS | 206.8 uS | 242.2 uS | 209.6 uS |
| ota_loop (OTA) | gain at VCM - 0.6 V and VCM + 0.6 V | 81.6, 64.9 dB | 73.5, **58.1 dB, missed** | 81.6, 65.0 dB | 80.2, 73.3 dB |
| dump_loop (dump buffer) | phase margin | 65.0 deg | 66.7 deg | 62.3 deg | 69.6 deg |
| noise (VCM and front end) | input-referred noise, .noise estimate | 95.2 pA | 106.4 pA | 94.9 pA | 106.8 pA |
| noise (VCM and front end) | VCM against VDD/2 | -0.21 mV | 0.25 mV | -0.29 mV | 0.30 mV |
| charge (DAC and reference) | worst charge at a code change | 2.67 fC | 4.18 fC | not run | not run |

The charge bench at ss_low_passives and ff_high_passives was stopped unfinished to leave the machine to a CI run, so those two cells are open.

## Misses

Two OTA rows miss at a crossing, and both stand in the pending list under `crossing_runs`.

- At ss_low_passives the phase margin with the electrode open is 57.7 degrees. The likely cause, not yet checked, is that the low capacitor corner shrinks the 20 pF compensation capacitor at WE along with C_f and lifts the loop's crossover, while the slow transistors keep the folding poles low.
- At ff_low_hot the gain at VCM + 0.6 V is 58.1 dB. The likely cause, not yet checked, is that at 1.71 V the PMOS output cascode has too little headroom at the top of the swing.

Neither has been mended yet. A compensation capacitor built partly from a capacitor that does not track the MIM corner, and a little more headroom for the PMOS output cascode, are the first things to try.
