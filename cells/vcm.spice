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

* reset divider, 9 uA while rst is high
* Regular-threshold switches at the rails, both at L=0.5: at L=0.15 the PMOS leaked 20 nA at ff_hot
* once open and lifted the tap by 8 mV, and at 0.5 um it leaks a few pA. The PMOS is about five times
* as wide as the NMOS, so the two legs' switches stay within 0.1 kOhm of each other at every corner.
xmi rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmt top rstb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrft top mid vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm, 1.5 us with the filter cap
xrfb mid bottom vss sky130_fd_pr__res_high_po_0p35 l=100
xmb bottom rst vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.5 ad=1.218 as=1.218 pd=8.98 ps=8.98

* filter bypass
* Shorting the pseudo-resistor from the tap leaves no voltage across this switch once it opens, so it cannot leak into the filter.
xmsn mid rst vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp mid rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends vcm
