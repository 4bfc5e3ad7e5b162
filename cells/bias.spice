* swelta bias distribution

.subckt bias ibias vbn vbnc vbp vbpc ib_ota ib_cmp ib_dump vdd vss

* IBIAS diode, 12.5 units
* IBIAS enters on the cascode gate and drops across r_shift to the unit gates, so the unit
* drains sit at VBN + IBIAS R - VGS of the cascode, and every array cascode at the same
* 40 nA/um puts its unit drains at the same voltage.
xr_shift ibias vbn vss sky130_fd_pr__res_high_po_0p35 l=200 $ 0.2 V at 1 uA, unit drains about 0.5 V, above the stacks' 0.35 V overdrive
xm_cascode vbn ibias diode vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 40 nA/um, as every NMOS cascode of the array
xm_diode1 diode vbn diode_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12 $ 12 unit stacks as one set; mult scales the mismatch with the area
xm_diode2 diode_1 vbn diode_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12
xm_diode3 diode_2 vbn diode_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12
xm_diode4 diode_3 vbn diode_4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12
xm_diode5 diode_4 vbn diode_5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12
xm_diode6 diode_5 vbn diode_6 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12
xm_diode7 diode_6 vbn diode_7 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12
xm_diode8 diode_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12
xm_half1 diode vbn half_1 vss sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612 $ half unit: the unit stack at twice its length, 1.6 % wider for its ratio at tt
xm_half2 half_1 vbn half_2 vss sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm_half3 half_2 vbn half_3 vss sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm_half4 half_3 vbn half_4 vss sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm_half5 half_4 vbn half_5 vss sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm_half6 half_5 vbn half_6 vss sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm_half7 half_6 vbn half_7 vss sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm_half8 half_7 vbn half_8 vss sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm_half9 half_8 vbn half_9 vss sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm_half10 half_9 vbn half_10 vss sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm_half11 half_10 vbn half_11 vss sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm_half12 half_11 vbn half_12 vss sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm_half13 half_12 vbn half_13 vss sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm_half14 half_13 vbn half_14 vss sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm_half15 half_14 vbn half_15 vss sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm_half16 half_15 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612

* VBNC line
* The pin sits at the VBNC level itself. We feed the line through a resistor that carries
* no current, so the pad's capacitance and pickup stay behind an RC.
xr_vbnc ibias vbnc vss sky130_fd_pr__res_high_po_0p35 l=50 $ about 50 kOhm

* NMOS to PMOS mirror, 20 units
* The source units copy the PMOS diode, so its current and the mirror that sets it are
* averaged over 20 units each.
xm_sink_cascode vbp vbnc sink vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 cascode units of 2/1
xm_sink1 sink vbn sink_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
xm_sink2 sink_1 vbn sink_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
xm_sink3 sink_2 vbn sink_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
xm_sink4 sink_3 vbn sink_4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
xm_sink5 sink_4 vbn sink_5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
xm_sink6 sink_5 vbn sink_6 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
xm_sink7 sink_6 vbn sink_7 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
xm_sink8 sink_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20

* PMOS diode, 20 units
* The cascode's drain is the diode's gate, so VBP is the unit's VSG below VDD and the
* mirror's drain sits there, 0.67 V above VSS at ss_cold.
xm_pcascode vbp vbpc pdiode vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=4 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 20 cascode units of 8/4
xm_pdiode1 pdiode vbp pdiode_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=20 mult=20
xm_pdiode2 pdiode_1 vbp pdiode_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=20 mult=20
xm_pdiode3 pdiode_2 vbp pdiode_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=20 mult=20
xm_pdiode4 pdiode_3 vbp pdiode_4 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=20 mult=20
xm_pdiode5 pdiode_4 vbp pdiode_5 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=20 mult=20
xm_pdiode6 pdiode_5 vbp pdiode_6 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=20 mult=20
xm_pdiode7 pdiode_6 vbp pdiode_7 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=20 mult=20
xm_pdiode8 pdiode_7 vbp pdiode_8 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=20 mult=20
xm_pdiode9 pdiode_8 vbp pdiode_9 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=20 mult=20
xm_pdiode10 pdiode_9 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=20 mult=20

* VBPC, the PMOS cascode gate
* It needs no precision. A regular-threshold diode puts it one VSG below VDD, which leaves
* each PMOS unit about its own overdrive across it at every corner.
xm_vbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular threshold, so VBPC sits 0.16 to 0.26 V below VBP over the corners
xm_vbpc_sink1 vbpc vbn vbpc_sink vss sky130_fd_pr__nfet_01v8 w=0.5 l=11 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.3 uA at tt; a single 0.42/20 gate finds no operating point in the supply ramp at ss_cold
xm_vbpc_sink2 vbpc_sink vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=11 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias currents for the other blocks
* These need no match to the array, so they take less gate area off VBN than unit stacks.
xm_ota_cascode ib_ota vbnc ota vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 40 nA/um
xm_ota1 ota vbn ota_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=12 mult=12 $ about 1 uA at tt
xm_ota2 ota_1 vbn ota_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=12 mult=12
xm_ota3 ota_2 vbn ota_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=12 mult=12
xm_ota4 ota_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=12 mult=12
xm_cmp_cascode ib_cmp vbnc cmp vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 40 nA/um
xm_cmp1 cmp vbn cmp_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 mult=6 $ half of the OTA sink
xm_cmp2 cmp_1 vbn cmp_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 mult=6
xm_cmp3 cmp_2 vbn cmp_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 mult=6
xm_cmp4 cmp_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 mult=6
xm_dump_cascode ib_dump vbnc dump vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 40 nA/um
xm_dump1 dump vbn dump_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 mult=6 $ half of the OTA sink
xm_dump2 dump_1 vbn dump_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 mult=6
xm_dump3 dump_2 vbn dump_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 mult=6
xm_dump4 dump_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 mult=6

* wire-load estimates
cw_diode diode vss 1f
cw_sink sink vss 1f
cw_pdiode pdiode vss 1f
cw_ota ota vss 1f
cw_cmp cmp vss 1f
cw_dump dump vss 1f
cw_ib_ota ib_ota vss 20f
cw_ib_cmp ib_cmp vss 20f
cw_ib_dump ib_dump vss 20f
cw_ibias ibias vss 5f
cw_vbn vbn vss 10f
cw_vbnc vbnc vss 10f
cw_vbp vbp vss 10f
cw_vbpc vbpc vss 10f
.ends bias
