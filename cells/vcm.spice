* swelta mid-supply reference
.subckt vcm vcm tap rst vdd vss

* main divider, 1 uA
xrt vdd tap vss sky130_fd_pr__res_high_po_0p35 l=896 $ 0.9 MOhm at 1.0 kOhm/um
xrb tap vss vss sky130_fd_pr__res_high_po_0p35 l=896
xctap tap vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, the reset switches' charge at release moves the tap by about 10 mV

* pseudo-resistor low-pass
* Back-to-back diodes in weak inversion give some 100 GOhm around zero volts, so R C is seconds
* with 30 pF. A junction from VCM to a rail would leak a few pA at 70 C, which that resistance
* turns into hundreds of millivolts, so every well under a VCM junction is tied to the tap.
xmpa link link tap tap sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpb link link vcm tap sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=61 l=61 $ 4 x 7.5 pF
xc2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xc3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xc4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=61 l=61

* reset divider, 0.2 mA while rst is high
* The preloaded code's 400 nA flows from WE into this divider through reset, so its legs are
* 4.5 kOhm. Only the top leg opens, so the reset tap rests at VSS between resets and is never
* left floating next to the tap.
xmi rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmk leg_n rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the leg opens after the switches below
xml leg_n rstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmo leg_p leg_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 1 pF gate of xmt
xmq leg_p leg_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt top leg_p vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=10 ad=29 as=29 pd=204.58 ps=204.58 $ 50 Ohm like xmb; at L=0.15 it would leak 20 nA at ff_hot once open
xrft top reset_tap vss sky130_fd_pr__res_high_po_1p41 l=17.4 $ 4.5 kOhm; 1.41 um wide for matching at this length
xrfb reset_tap bottom vss sky130_fd_pr__res_high_po_1p41 l=17.4
xmb bottom vdd vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.5 nf=2 ad=6.09 as=6.09 pd=44.9 ps=44.9 $ always on, within 8 Ohm of xmt over the corners

* reset tap to tap
xmtn reset_tap rst tap vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ regular threshold, holds off 0.9 V at Vgs = 0 once open
xmtp reset_tap rstb tap vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries most of the 400 nA from WE, 0.4 mV at ss_cold

* filter bypass
* Both bodies sit on the tap, the NMOS in a p-well inside a deep n-well at VDD, so once open
* the switch has no voltage across any junction on VCM. The p-well and deep n-well diodes land
* on the tap and the rails, and the netlist leaves them out.
xmsn tap rst vcm tap sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ with xmsp holds VCM within 0.2 mV of the tap as the OTA's input kicks it in reset
xmsp tap rstb vcm tap sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate area matched to xmsn

.ends vcm
