* swelta de-integration reference, 200 nA each way

.subckt deint we dump sink source vbn vbnc vbp vbpc vdd vss

* 200 nA sink
xsink1 sink_drain vbn vss vss dac_unit_nmos $ array unit
xsink2 sink_drain vbn vss vss dac_unit_nmos
xsink3 sink_drain vbn vss vss dac_unit_nmos
xsink4 sink_drain vbn vss vss dac_unit_nmos
xsink5 sink_drain vbn vss vss dac_unit_nmos
xm_sink_cascode sink_steer vbnc sink_drain vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ five cascode units of 1/1
xsink_steer we dump sink_steer sink vdd vss dac_steer

* 200 nA source
xsource1 source_drain vbp vdd vdd dac_unit_pmos $ array unit
xsource2 source_drain vbp vdd vdd dac_unit_pmos
xsource3 source_drain vbp vdd vdd dac_unit_pmos
xsource4 source_drain vbp vdd vdd dac_unit_pmos
xsource5 source_drain vbp vdd vdd dac_unit_pmos
xm_source_cascode source_steer vbpc source_drain vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ five cascode units of 4/4
xsource_steer we dump source_steer source vdd vss dac_steer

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

