* swelta current DAC, 15 sink and 15 source units of 80 nA

.subckt dac we dump sink1 sink2 sink3 sink4 sink5 sink6 sink7 sink8 sink9 sink10 sink11 sink12
+ sink13 sink14 sink15 source1 source2 source3 source4 source5 source6 source7 source8 source9
+ source10 source11 source12 source13 source14 source15 vbn vbnc vbp vbpc vdd vss

* sink units
xsink1 we dump sink1 vbn vbnc vdd vss dac_sink
xsink2 we dump sink2 vbn vbnc vdd vss dac_sink
xsink3 we dump sink3 vbn vbnc vdd vss dac_sink
xsink4 we dump sink4 vbn vbnc vdd vss dac_sink
xsink5 we dump sink5 vbn vbnc vdd vss dac_sink
xsink6 we dump sink6 vbn vbnc vdd vss dac_sink
xsink7 we dump sink7 vbn vbnc vdd vss dac_sink
xsink8 we dump sink8 vbn vbnc vdd vss dac_sink
xsink9 we dump sink9 vbn vbnc vdd vss dac_sink
xsink10 we dump sink10 vbn vbnc vdd vss dac_sink
xsink11 we dump sink11 vbn vbnc vdd vss dac_sink
xsink12 we dump sink12 vbn vbnc vdd vss dac_sink
xsink13 we dump sink13 vbn vbnc vdd vss dac_sink
xsink14 we dump sink14 vbn vbnc vdd vss dac_sink
xsink15 we dump sink15 vbn vbnc vdd vss dac_sink

* source units
xsource1 we dump source1 vbp vbpc vdd vss dac_source
xsource2 we dump source2 vbp vbpc vdd vss dac_source
xsource3 we dump source3 vbp vbpc vdd vss dac_source
xsource4 we dump source4 vbp vbpc vdd vss dac_source
xsource5 we dump source5 vbp vbpc vdd vss dac_source
xsource6 we dump source6 vbp vbpc vdd vss dac_source
xsource7 we dump source7 vbp vbpc vdd vss dac_source
xsource8 we dump source8 vbp vbpc vdd vss dac_source
xsource9 we dump source9 vbp vbpc vdd vss dac_source
xsource10 we dump source10 vbp vbpc vdd vss dac_source
xsource11 we dump source11 vbp vbpc vdd vss dac_source
xsource12 we dump source12 vbp vbpc vdd vss dac_source
xsource13 we dump source13 vbp vbpc vdd vss dac_source
xsource14 we dump source14 vbp vbpc vdd vss dac_source
xsource15 we dump source15 vbp vbpc vdd vss dac_source
.ends dac

* NMOS unit: two unit devices under one cascode
.subckt dac_sink we dump enable vbn vbnc vdd vss
xunit1 drain vbn vss vss dac_unit_nmos $ unit device, as in the IBIAS diode
xunit2 drain vbn vss vss dac_unit_nmos
xm_cascode steer vbnc drain vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two cascode units of 1/1
xsteer we dump steer enable vdd vss dac_steer
.ends dac_sink

* PMOS unit
.subckt dac_source we dump enable vbp vbpc vdd vss
xunit1 drain vbp vdd vdd dac_unit_pmos $ unit device, as in the PMOS diode
xunit2 drain vbp vdd vdd dac_unit_pmos
xm_cascode steer vbpc drain vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two cascode units of 4/4
xsteer we dump steer enable vdd vss dac_steer
.ends dac_source

* 40 nA unit devices of the whole array
.subckt dac_unit_nmos d g s b
xm1 d g s b sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 100 um2 for 0.75 % sigma at gm/ID 22
.ends dac_unit_nmos

.subckt dac_unit_pmos d g s b
xm1 d g s b sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 9, VSG 0.75 V at ss_cold
.ends dac_unit_pmos

* switch pair, dummies and gate drivers of one unit
* Both unit types steer through NMOS switches: WE and DUMP sit at VCM, where a gate at
* VDD still passes 200 nA at ss_cold, and one switch type lets the dummies match.
.subckt dac_steer we dump steer enable vdd vss

* gate drivers
xm_inv1n to_dump enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm_inv1p to_dump enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for even edges
xm_inv2n to_we to_dump vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_inv2p to_we to_dump vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch pair
xm_we we to_we steer vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the minimum, so the dummies can be half
xm_dump dump to_dump steer vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* half-width dummies on the opposite phase
xm_dummy_we we to_dump we vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dummy_we_steer steer to_dump steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dummy_dump dump to_we dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dummy_dump_steer steer to_we steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_steer
