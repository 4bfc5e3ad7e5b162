# VCM without a DC point, and a leaking reset leg

The noise bench took its operating point with VCM tied to the main divider only through the pseudo-resistor, which carries under 1 fA.
VCM then sat wherever junction and switch leakage put it (0.884 V at ff_hot against 0.945 V), and the bench checked the integrator output against that level.

Cause of the largest leak: the reset leg's PMOS switch (xmt, 10/0.15) leaked 20 nA at ff_hot once open, which lifted the main divider's tap by 8 mV.
In the channel, VCM keeps the level that the reset divider left, so the tap then pulls it along with the filter's time constant of seconds.

Fix: both reset-leg switches are at L=0.5 (PMOS 20/0.5, NMOS 4.2/0.5), which leak a few pA at ff_hot and stay within 0.1 kOhm of each other at every corner.
The open divider's tap then sat within 0.4 mV of VCM at tt, ss_cold and ff_hot (`noise`, tap_offset_mv).
The noise and charge benches then gave VCM its DC point from a copy of the vcm cell held in reset, through a 1 TH inductor, and the noise bench printed VCM's distance from VDD/2 (vcm_error_mv, within 0.4 mV).
VCM has since had a DC point of its own with reset released (the note on VCM left mid-supply between resets), and the noise bench takes it from there.
A transient of the cell alone (supply ramped in 5 us, reset released at 80 us, 0.5 pF of load) had VCM within 0.15 mV of the reset divider's level by 20 us, a step of under 0.03 mV at release and under 2 uV of drift in the following 220 us, at tt, ss_cold and ff_hot.
