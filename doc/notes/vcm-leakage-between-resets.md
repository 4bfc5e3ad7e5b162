# VCM left mid-supply between resets at 70 C

With reset released, the operating point of the channel's analog core put VCM 333.87 mV below VDD/2 at ff_hot and 333.74 mV below at ff, 1.71 V, 70 C, 3.64 mV below at tt and 0.10 mV below at ss_cold (`signoff sim signoff/swelta.toml vcm_level` on the cells of 5c76075, DAC extracted, other blocks schematic).
A transient of the same core at ff_hot (DAC extracted, run outside the project's benches when the fault was found), with one 20 us reset and 10 MOhm across C_f, moved VCM by -0.63 mV in 10 ms, -6.3 mV in 100 ms and -58 mV in 1 s, and WE followed it within 0.21 mV.
The host resets the channel once before the scan, so after some seconds of voltammetry at 70 C the electrode and the integrator's virtual ground would sit about 0.3 V low.
The converter itself kept reading within 0.3 nA of the input there (whole channel on transistors with VCM set 0.31 to 0.33 V low, the same outside run), so no residual row was missed.

## Cause

Between resets the only DC path to VCM was the pseudo-resistor of about 100 GOhm.
The bypass switches' junctions (their bodies at the rails), the n-well of the pseudo-resistor's VCM side (on the substrate) and the WE reset switches' junctions all sat on VCM with about 0.9 V across them, and their few pA at 70 C set its level.
Reset refreshed VCM from the divider, but nothing did between resets.
No bench looked at VCM with reset released for longer than a few hundred microseconds, and the noise and charge benches took VCM from a copy of the cell held in reset.

## Fix

Every junction on VCM now sits in a well tied to the main divider's tap, so none has a voltage across it once reset is released.
The pseudo-resistor's n-well and the bypass PMOS's n-well are on the tap, and the bypass NMOS sits in a p-well on the tap inside a deep n-well at VDD.
The WE reset switch and the reset divider reach VCM through the tap, so their leakage lands on the 450 kOhm divider and moves the tap by microvolts.
The reset divider has a tap of its own, joined to the main tap by a switch pair in reset, and only its top leg opens, so that tap rests at VSS between resets.
The tap carries 2 pF, which keeps the switches' charge at release to about 10 mV there.

## Attempts

The attempts ran as scratch variants of the schematic vcm cell in the channel's analog core; which DAC view those runs used was not recorded.
A single tap, with the bypass reduced to one low-threshold PMOS on the tap, met the DC rows at every corner (within 0.031 mV), but in reset it let the OTA's input kick VCM 2.2 mV off the tap at tt, against 0.25 mV before.
With both legs of the reset divider opening, its tap floated for about 100 ns at release and ran to 2.08 V at ff_hot, which turned on the low-threshold bypass and stepped VCM by up to 1.1 mV.
The kit's models of the p-well to deep n-well and deep n-well to substrate diodes stopped the operating point from converging (gmin and source stepping failed), and in a DC sweep of 0.3 to 1.8 V of reverse bias they gave no current, so the netlist leaves them out. Both land on the tap and the rails, not on VCM.

## Runs

Every run below is `signoff sim` with the DAC extracted and the other blocks from their schematics, unless it says otherwise.

`vcm_level` at tt, ss_cold and ff_hot, and at ff_hot with `--at vdd=1.71`: VCM within 0.0065 mV of VDD/2 everywhere (0.0006, 0.0039 and -0.0065 mV, and -0.0063 mV at 1.71 V), and WE within 0.046 mV of VCM.

A scratch transient of the vcm_level deck (supply ramped in 5 us, RST_N released at 80 us, 10 MOhm across C_f in place of the inductor, run to 300 us) stepped VCM at release by -0.16, -0.11 and -0.08 mV at tt, ss_cold and ff_hot and -0.07 mV at ff, 1.71 V, 70 C, against +0.05, -0.33 and +0.88 mV for the cell of 5c76075 in the same deck.
From 20 to 79 us VCM stayed within 0.17 mV of the tap (ss_cold, 0.13 mV at tt, 0.05 mV at ff_hot) and was within 0.1 uV of it at 79 us, and after release it keeps the reset divider's level, within 1 mV of VDD/2, and moves to the main tap over seconds.

`startup_reset` put WE within 1 mV of VCM in reset at 10.7, 17.0 and 7.0 us (tt, ss_cold, ff_hot), against 10.5, 16.1 and 7.6 us before, with the leakage into WE unchanged at 0.76, 0.61 and 4.99 pA.
`noise` gave 87.19, 82.38 and 94.98 pA, as before, with VCM now at its own operating point with reset released.
`charge`, also with reset released now, gave 5.69, 3.39 and 7.90 fC (5.70, 3.32 and 8.07 fC before, held in reset).
`channel` at tt read 39.96 and -40.00 nA and took 22.07 uA, and the cells of 5c76075, run alongside it, read 39.80 and -39.84 nA, in 24.7 CPU minutes against 25.2.

The `.ci/run` at 36839fc on a clean clone gave the same figures at every corner, and read 39.96 and -40.04 nA at ss_cold and 39.92 and -39.64 nA at ff_hot.

With 8 mismatch samples a corner (`signoff sim signoff/swelta.toml vcm_level --samples 8`, seed 1), VCM sat on the tap within 6 uV on every sample at tt, ss_cold and ff_hot, so the fix holds on each die, but the tap itself spread with a sigma of 0.81, 0.77 and 0.85 mV from the main divider's resistor mismatch.
At 3 sigma a die sits 2.3 to 2.6 mV from VDD/2, outside the 2 mV of the `vcm_level` rows, which judge the typical die (signoff/pending, `vcm_divider_mismatch`).
