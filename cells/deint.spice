* swelta de-integration reference, 200 nA each way

.subckt deint we dump sink source vbn vbnc vbp vbpc vdd vss

* 200 nA sink, two units and a half unit
xm_sink1 sink_drain vbn sink_1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ two array units as one set
xm_sink2 sink_1 vbn sink_2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xm_sink3 sink_2 vbn sink_3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xm_sink4 sink_3 vbn sink_4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xm_sink5 sink_4 vbn sink_5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xm_sink6 sink_5 vbn sink_6 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xm_sink7 sink_6 vbn sink_7 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xm_sink8 sink_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xsink_half sink_drain vbn vss vss dac_half_nmos
xm_sink_cascode sink_steer vbnc sink_drain vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 40 nA/um
xsink_steer we dump sink_steer sink vdd vss dac_steer_n

* 200 nA source, two units and a half unit
xm_source1 source_drain vbp source_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 $ two array units as one set
xm_source2 source_1 vbp source_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
xm_source3 source_2 vbp source_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
xm_source4 source_3 vbp source_4 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
xm_source5 source_4 vbp source_5 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
xm_source6 source_5 vbp source_6 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
xm_source7 source_6 vbp source_7 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
xm_source8 source_7 vbp source_8 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
xm_source9 source_8 vbp source_9 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
xm_source10 source_9 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
xsource_half source_drain vbp vdd vdd dac_half_pmos
xm_source_cascode source_steer vbpc source_drain vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 nA/um
xsource_steer we dump source_steer source vdd vss dac_steer_p

* wire-load estimates
cw_sink_drain sink_drain vss 1f
cw_source_drain source_drain vss 1f
cw_we we vss 50f
cw_dump dump vss 50f
cw_vbn vbn vss 20f
cw_vbnc vbnc vss 20f
cw_vbp vbp vss 20f
cw_vbpc vbpc vss 20f
.ends deint
