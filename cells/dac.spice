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

* NMOS unit
.subckt dac_sink we dump enable vbn vbnc vdd vss
xunit drain vbn vss vss dac_unit_nmos
xm_cascode steer vbnc drain vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 nA/um, as the IBIAS cascode
xsteer we dump steer enable vdd vss dac_steer_n
.ends dac_sink

* PMOS unit
.subckt dac_source we dump enable vbp vbpc vdd vss
xunit drain vbp vdd vdd dac_unit_pmos
xm_cascode steer vbpc drain vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 nA/um, as the PMOS diode's cascode
xsteer we dump steer enable vdd vss dac_steer_p
.ends dac_source

* 80 nA unit stacks of the whole array
* The models stop at L=20, so a long gate is a series stack. In strong inversion the current
* error falls with the stack's length and hardly with its width.
.subckt dac_unit_nmos d g s b
xm1 d g n1 b sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=160: 0.22 % sigma at ss_cold, VGS 0.93 V
xm2 n1 g n2 b sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 n2 g n3 b sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 n3 g n4 b sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 n4 g n5 b sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 n5 g n6 b sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 n6 g n7 b sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 n7 g s b sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_unit_nmos

.subckt dac_unit_pmos d g s b
xm1 d g n1 b sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ L=200: 0.20 % sigma at ss_cold, VSG 1.04 V leaves VBP 0.67 V
xm2 n1 g n2 b sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3 n2 g n3 b sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 n3 g n4 b sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5 n4 g n5 b sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6 n5 g n6 b sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm7 n6 g n7 b sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm8 n7 g n8 b sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm9 n8 g n9 b sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm10 n9 g s b sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends dac_unit_pmos

* 40 nA half units, for the references
* The PMOS half unit keeps the unit's length, because a stack of twice the length settles
* four times slower. The NMOS one is the unit at twice its length, since a half-width NMOS
* stack moves by -5.6 to +2.6 % against the unit over the corners.
.subckt dac_half_nmos d g s b
xm1 d g n1 b sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612 $ the unit at twice its length, 1.6 % wider for its ratio at tt
xm2 n1 g n2 b sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm3 n2 g n3 b sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm4 n3 g n4 b sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm5 n4 g n5 b sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm6 n5 g n6 b sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm7 n6 g n7 b sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm8 n7 g n8 b sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm9 n8 g n9 b sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm10 n9 g n10 b sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm11 n10 g n11 b sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm12 n11 g n12 b sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm13 n12 g n13 b sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm14 n13 g n14 b sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm15 n14 g n15 b sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
xm16 n15 g s b sky130_fd_pr__nfet_01v8 w=1.016 l=20 ad=0.2946 as=0.2946 pd=2.612 ps=2.612
.ends dac_half_nmos

.subckt dac_half_pmos d g s b
xm1 d g n1 b sky130_fd_pr__pfet_01v8_lvt w=1.473 l=20 ad=0.4272 as=0.4272 pd=3.526 ps=3.526 $ half the unit's width, 1.8 % narrower for its ratio at tt
xm2 n1 g n2 b sky130_fd_pr__pfet_01v8_lvt w=1.473 l=20 ad=0.4272 as=0.4272 pd=3.526 ps=3.526
xm3 n2 g n3 b sky130_fd_pr__pfet_01v8_lvt w=1.473 l=20 ad=0.4272 as=0.4272 pd=3.526 ps=3.526
xm4 n3 g n4 b sky130_fd_pr__pfet_01v8_lvt w=1.473 l=20 ad=0.4272 as=0.4272 pd=3.526 ps=3.526
xm5 n4 g n5 b sky130_fd_pr__pfet_01v8_lvt w=1.473 l=20 ad=0.4272 as=0.4272 pd=3.526 ps=3.526
xm6 n5 g n6 b sky130_fd_pr__pfet_01v8_lvt w=1.473 l=20 ad=0.4272 as=0.4272 pd=3.526 ps=3.526
xm7 n6 g n7 b sky130_fd_pr__pfet_01v8_lvt w=1.473 l=20 ad=0.4272 as=0.4272 pd=3.526 ps=3.526
xm8 n7 g n8 b sky130_fd_pr__pfet_01v8_lvt w=1.473 l=20 ad=0.4272 as=0.4272 pd=3.526 ps=3.526
xm9 n8 g n9 b sky130_fd_pr__pfet_01v8_lvt w=1.473 l=20 ad=0.4272 as=0.4272 pd=3.526 ps=3.526
xm10 n9 g s b sky130_fd_pr__pfet_01v8_lvt w=1.473 l=20 ad=0.4272 as=0.4272 pd=3.526 ps=3.526
.ends dac_half_pmos

* gate drivers of one unit
.subckt dac_drive enable to_we to_dump vdd vss
xm_inv1n to_dump enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm_inv1p to_dump enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for even edges
xm_inv2n to_we to_dump vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_inv2p to_we to_dump vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dac_drive

* NMOS switch pair and dummies, for the sink units
* The switch's source is the cascode's drain, which falls until the switch passes the unit,
* so its drive does not depend on where WE and DUMP sit.
.subckt dac_steer_n we dump steer enable vdd vss
xdrive enable to_we to_dump vdd vss dac_drive
xm_we we to_we steer vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the minimum, so the dummies can be half
xm_dump dump to_dump steer vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* half-width dummies on the opposite phase
xm_dummy_we we to_dump we vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dummy_we_steer steer to_dump steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dummy_dump dump to_we dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dummy_dump_steer steer to_we steer vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_steer_n

* PMOS switch pair and dummies, for the source units
* An NMOS switch with VDD on its gate stops passing a source unit once WE rises about 0.1 V
* above VCM at ss_cold. Here the switch's source is the cascode's drain, which rises until
* the switch passes the unit.
.subckt dac_steer_p we dump steer enable vdd vss
xdrive enable to_we to_dump vdd vss dac_drive
xm_we we to_dump steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the NMOS pair, so the dummies can be half
xm_dump dump to_we steer vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* half-width dummies on the opposite phase
xm_dummy_we we to_we we vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dummy_we_steer steer to_we steer vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dummy_dump dump to_dump dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dummy_dump_steer steer to_dump steer vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_steer_p
