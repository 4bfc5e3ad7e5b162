# Crossing runs

The sign-off corners pair slow transistors with the cold end, the low supply and high passives, and fast transistors with the hot end, the high supply and low passives.
The specification's ranges also allow the other pairings, so each block's shortest bench is run, outside CI, at four crossings with `make crossings` (scripts/crossings.py, which adds these corners to a copy of the main configuration under build/crossings and runs `signoff sim` for each bench).

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_low_cold | ss | 1.71 V | 0 C | high |
| ff_low_hot | ff | 1.71 V | 70 C | low |
| ss_low_passives | ss | 1.71 V | 0 C | low |
| ff_high_passives | ff | 1.89 V | 70 C | high |

ss_low_cold is the ss_cold sign-off corner itself, run again here so that the table is complete.

## Results

The figures below are copied from the output of `make crossings` at commit e39627a (build/crossings.log), with the DAC extracted and every other block a schematic.

| Bench (block) | Figure | ss_low_cold | ff_low_hot | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|
| comparator | wrong decisions, margin to the sampling edge | 0, 82.3 ns | 0, 95.9 ns | 0, 86.0 ns | 0, 96.0 ns |
| ota_loop (OTA) | phase margin, electrode open | 67.3 deg | 64.7 deg | 62.9 deg | 68.9 deg |
| ota_loop (OTA) | gm | 244.8 uS | 207.8 uS | 244.4 uS | 209.9 uS |
| ota_loop (OTA) | gain at VCM - 0.6 V and VCM + 0.6 V | 80.2, 68.6 dB | 70.8, 61.4 dB | 80.2, 68.6 dB | 79.1, 74.8 dB |
| ota_loop (OTA) | supply current with its 1 uA bias | 13.57 uA | 13.48 uA | 13.55 uA | 13.56 uA |
| dump_loop (dump buffer) | phase margin | 65.0 deg | 66.7 deg | 62.3 deg | 69.6 deg |
| noise (VCM and front end) | input-referred noise, .noise estimate | 98.4 pA | 109.1 pA | 98.5 pA | 109.0 pA |
| noise (VCM and front end) | VCM against VDD/2 | -0.21 mV | 0.25 mV | -0.29 mV | 0.30 mV |
| charge (DAC and reference) | worst charge at a code change | 2.67 fC | 4.18 fC | 2.66 fC | 5.82 fC |

The charge bench holds no OTA, so its figures do not depend on the resize. Each of its runs took about 4 minutes.

The OTA of the sign-off corners is the same circuit. `signoff sim signoff/swelta.toml` at commit e39627a (run folders under build/work/signoff-corners, DAC extracted, other blocks schematic) gives:

| Corner | Phase margin | gm | Gain at VCM - 0.6 V and VCM + 0.6 V | OTA supply current | Noise |
|---|---|---|---|---|---|
| tt | 66.0 deg | 229.8 uS | 80.7, 73.1 dB | 13.48 uA | 102.5 pA |
| ss_cold | 67.3 deg | 244.8 uS | 80.2, 68.6 dB | 13.57 uA | 98.4 pA |
| ff_hot | 64.7 deg | 209.6 uS | 79.1, 74.8 dB | 13.54 uA | 109.2 pA |

## Misses

No row misses at e39627a.
The first run, at commit 900efbe, missed two OTA rows: 57.7 degrees of phase margin at ss_low_passives and 58.1 dB of gain at VCM + 0.6 V at ff_low_hot.
Each came from a pairing that the sign-off corners leave out, and both were mended by resizing the OTA, which now takes 13.48 uA at tt against 12.75 uA.
The notes "OTA phase margin with low capacitors at ss" and "OTA gain at the top of the swing at 1.71 V and 70 C" give the cause and the fix of each.
The channel bench has not been run on the resized OTA yet.

## Keeping the crossings in sign-off

A project configuration may add corners of its own, and a row may name its corners with a reason, but every row without a list of corners runs at every corner.
In the main configuration the locked rows (the channel's residual among them) have no such list, so adding ss_low_passives and ff_low_hot there would cost the channel bench at each of them, about 80 CPU minutes a corner.
The two OTA rows are therefore best kept in a small configuration of their own, with only the bias and OTA cells, the two crossings and the `ota_loop` bench. A trial of such a configuration passed `signoff run` in 6 s at e39627a with these rows:

| Row | Figure | Limit | Corner |
|---|---|---|---|
| phase_margin_low_capacitors | ota_loop.phase_margin_deg | at least 60 deg | ss_low_passives |
| ota_gain_high_low_supply_hot | ota_loop.dc_gain_high_db | at least 60 dB | ff_low_hot |

The `signoff` target of the Makefile would then run it beside the DAC's configuration.
