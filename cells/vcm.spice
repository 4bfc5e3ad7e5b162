* swelta mid-supply reference
.subckt vcm vcm rst vdd vss

* main divider, 1 uA
xrt vdd mid vss sky130_fd_pr__res_high_po_0p35 l=896 $ 0.9 MOhm at 1.0 kOhm/um
xrb mid vss vss sky130_fd_pr__res_high_po_0p35 l=896

* pseudo-resistor low-pass
* Back-to-back diodes in weak inversion give some 100 GOhm around zero volts, so R C is seconds with 30 pF.
xmpa link link mid mid sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpb link link vcm vcm sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=61 l=61 $ 4 x 7.5 pF
xc2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xc3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xc4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=61 l=61

* reset divider, 0.2 mA while rst is high
* WE is tied to VCM through reset and the preloaded DAC code's 400 nA flows into this divider, so
* its legs are 4.5 kOhm and move VCM by about 1 mV. Regular-threshold switches at the rails, both
* at L=0.5: at L=0.15 the PMOS leaked 20 nA at ff_hot once open and lifted the tap by 8 mV, and
* at 0.5 um it leaks a few pA per um. Their 50 Ohm stay within 8 Ohm of each other over the
* corners, which holds the tap within 1 mV of VDD/2. The legs take their gates two and three
* inverters after RST, so the bypass below is open before either leg lets go of the tap. With
* all four on RST and its inverse, the tap ran 85 mV high for 150 ns at release and left VCM
* 10 mV high.
xmi rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmk leg_n rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delayed copy of rst for the legs
xml leg_n rstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmo leg_p leg_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 1 pF gate of xmt
xmq leg_p leg_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt top leg_p vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=10 ad=29 as=29 pd=204.58 ps=204.58 $ five times the NMOS width for the same 50 Ohm
xrft top mid vss sky130_fd_pr__res_high_po_1p41 l=17.4 $ 4.5 kOhm; 1.41 um wide for matching at this length
xrfb mid bottom vss sky130_fd_pr__res_high_po_1p41 l=17.4
xmb bottom leg_n vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.5 nf=2 ad=6.09 as=6.09 pd=44.9 ps=44.9 $ about 1 % of a leg

* filter bypass
* Shorting the pseudo-resistor from the tap leaves no voltage across this switch once it opens, so it cannot leak into the filter.
xmsn mid rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ with xmsp 0.7 kOhm at ss_cold for the 400 nA from WE
xmsp mid rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate area matched to xmsn, so their charge at release largely cancels

.ends vcm
