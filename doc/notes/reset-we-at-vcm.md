# WE held at VCM through power-up and reset

In reset, WE is now tied to VCM by its own switch, and VCM is held stiff by the reset divider, so WE no longer depends on what the integrator's output does while the bias comes up.
The OTA still sits in unity feedback through the old reset switch, so it leaves reset with C_f discharged and its output at WE.

## Cause

In the channel bench WE and VOUT rose to 1.32 V at tt (1.371 V at ss_cold, 1.261 V at ff_hot) within 10 us of power-up.
Nothing held WE while the OTA and VCM were coming up: VCM lagged VDD/2 by up to 0.37 V behind its 30 pF filter, and the electrode charge left by the faradic current and the supply ramp stayed on WE through the closed reset switch.
Once biased, the OTA pulled the 1 nF electrode back at about 10 uA and then settled it with a time constant near 13 us, so WE was still 4 mV above VCM at the end of an 80 us reset at tt.
With IBIAS late, the OTA held nothing until 30 us and conversions 4 and 5 read OVERRANGE.

Even settled, the OTA alone cannot hold WE within 1 mV of VCM in reset.
It carries the preloaded code's 400 nA at gm of about 220 uS, so WE sits 1.8 mV from VCM (tt), and after release, with the RE ramp cancelling the code, it moves to within 0.2 mV.

## Circuit

| Device | Cell | Size | Role |
|---|---|---|---|
| xmwn, xmwp | channel | lvt 10/0.5 and 10/0.35 | WE to VCM in reset, 0.73 kOhm at ss_cold |
| xmrn, xmrp | channel | regular 2/0.5 and 4/0.5 | VOUT to WE in reset (was lvt 10/0.5 and 10/0.35) |
| xrft, xrfb | vcm | 4.5 kOhm each | reset divider, 0.2 mA in reset (was 100 kOhm, 9 uA) |
| xmt, xmb | vcm | 200/0.5 and 42/0.5 | rail switches of the reset divider, about 50 Ohm |
| xmk, xml, xmo, xmq | vcm | minimum inverters | delay the rail switches behind the bypass |
| xmsn, xmsp | vcm | lvt 8/0.15 and 4/0.35 | filter bypass, 0.7 kOhm at ss_cold |

The WE switch takes the switch sizes that the reset switch had, because it now carries the DAC's current.
The feedback switch carries only the OTA's share, and it had to shrink for leakage: the lvt pair leaked up to 64 nA into WE at ff_hot with VOUT near VDD, where the regular pair leaks 5 pA.

The 400 nA from WE reaches the reset divider through the bypass, and with the old 45 kOhm it would have moved VCM by 18 mV.
At 4.5 kOhm a leg, VCM moves by 0.9 mV (tt) and 1.05 mV (ss_cold) between the two preload polarities.
The price is 0.2 mA of supply current while reset is asserted, which the datasheet states with RST_N.

The rail switches open two and three inverter delays after the bypass.
With all of them on RST and its inverse, the tap ran 85 mV high for 150 ns at release and VCM kept 10 mV of it, which the OTA then carried onto the electrode.
With the delay, VCM moves by 0.05 mV at release.

## Runs

`benches/startup_reset.sp` holds two copies of the channel's analog core in reset, one with five sink units preloaded and one with five source units, and an open-switch leakage sweep (schematic runs, `build/signoff/helper_startup_*`).

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| Last time WE is more than 1 mV from VCM, supply in 5 us (us) | 10.6 | 15.8 | 7.7 | at most 80 |
| WE - VCM at 80 us, worse polarity (mV) | 0.18 | 0.25 | 0.15 | |
| VCM move from the preload (mV) | 0.89 | 1.05 | 0.78 | |
| Last time outside 1 mV, supply in 20 us, IBIAS 30 to 40 us (us) | 28.7 | 36.0 | 23.1 | |
| Open-switch leakage into WE (pA) | 0.76 | 0.61 | 4.99 | at most 100 |

In the late case WE is within 1 mV before IBIAS is valid, so the WE figure asks for no reset time after IBIAS.
The DAC does: `benches/startup.sp` finds the five source units within 0.1 % only 157 us (tt), 150 us (ss_cold) and 169 us (ff_hot) after IBIAS is valid, and the sink units after 84 to 89 us.

The channel bench at tt on the schematic reads 39.92 nA (rising) and -40.00 nA (falling), 22.1 uA, in 18.3 CPU minutes for both polarities.
WE peaks at 0.921 V after power-up, against 1.156 V in the same deck before the change.
At the end of reset WE is 0.15 mV below VCM in the rising run (a shorter copy of the same deck that records VCM), and it dips to 1.1 mV below VCM for about 1 us after release while the OTA takes over the code's current.

## Open

The source units and the reference source miss their start-up rows: 118.7 us (tt), 112.1 us (ss_cold) and 129.6 us (ff_hot) against 70 us, while the sink units and the reference sink settle in 57 to 62 us.
VBP carries about 22500 um2 of gate and its 1.6 uA diode settles it with a time constant near 15 us.
On top of that, VBN starts 0.1 V high after the supply ramp, as the NMOS stacks release their channel charge once their drains come up, and the source side follows that decay through the VBP loop.
A start-up circuit that pulled VBP down until one PMOS unit matched one NMOS unit (2 % margin) brought the source units within 3 % by 25 us but still settled at 88 to 92 us, and at ff_hot it left a slowly decaying pull on VBP, so it was not kept.
Meeting 70 us looks like it needs VBN driven harder during the supply ramp as well as VBP.
The two start-up benches take 115 s (tt) and 100 s (ss_cold) of CPU time together, but 551 s at ff_hot, where the late run of `startup_reset` needs about 24 Newton iterations a step while IBIAS ramps in (1600 of its 3000 steps fall between 30 and 40 us); it took about 100 s before the rail-switch delay was added, and the cause is not found yet.
