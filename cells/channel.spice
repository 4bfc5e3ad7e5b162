* swelta readout channel
.subckt channel we clk rst_n dac_code0 dac_code1 dac_code2 dac_code3 dac_sign dac_load test_mode
+ count_ref0 count_ref1 count_ref2 count_ref3 count_ref4 count_ref5 count_ref6 count_ref7 count_ref8 count_ref9
+ count_tot0 count_tot1 count_tot2 count_tot3 count_tot4 count_tot5 count_tot6 count_tot7 count_tot8 count_tot9
+ negative valid overrange ibias vdd vss

* analog core
xbias ibias vbn vbnc vbp vbpc ib_ota ib_cmp ib_dump vdd vss bias
xvcm vcm vcm_tap rst vdd vss vcm
xota vcm we vout ib_ota vdd vss ota
xcmp vcm vout clk_core comp ib_cmp vdd vss comparator
xdump vcm dump ib_dump vdd vss dump
xdac we dump sink1 sink2 sink3 sink4 sink5 sink6 sink7 sink8 sink9 sink10 sink11 sink12 sink13 sink14 sink15
+ source1 source2 source3 source4 source5 source6 source7 source8 source9 source10 source11 source12 source13 source14 source15
+ vbn vbnc vbp vbpc vdd vss dac
xdeint we dump ref_sink ref_source vbn vbnc vbp vbpc vdd vss deint

* integrating capacitor, 10 pF
* Bottom plates face the OTA output, which drives their substrate capacitance.
xcf1 we vout sky130_fd_pr__cap_mim_m3_1 w=35.25 l=35.25
xcf2 we vout sky130_fd_pr__cap_mim_m3_1 w=35.25 l=35.25
xcf3 we vout sky130_fd_pr__cap_mim_m3_1 w=35.25 l=35.25
xcf4 we vout sky130_fd_pr__cap_mim_m3_1 w=35.25 l=35.25

* reset switches
* During reset WE is tied to the vcm cell's tap, where VCM is held, whatever the OTA's output does
* while its bias comes up, and the OTA sits in unity feedback through a second switch. The DAC's
* 400 nA flows through the WE switch into the reset divider, and every millivolt left on WE at
* release is 1 pC on the electrode, so that switch keeps the low-threshold devices. Its far side
* is the tap, so once open it leaks into the divider and not into VCM's filter. The feedback switch
* carries only the OTA's share and sees VOUT anywhere between the rails once open, where a
* low-threshold device leaks up to 64 nA at ff_hot, so it is a small regular-threshold pair.
xmwn we rst vcm_tap vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ with xmwp 0.73 kOhm at mid-supply at ss_cold, 0.3 mV at 400 nA
xmwp we rst_core vcm_tap vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ open, WE and VCM stay 0.7 V inside both gates
xmrn vout rst we vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few pA with VOUT at either rail at ff_hot
xmrp vout rst_core we vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 31 kOhm at mid-supply at ss_cold; at W=1 and 2 the pair is 254 kOhm

* comparator clock and reset buffers
* The logic's clock gate drives the comparator through a kit clock buffer.
xbclk l_cmp_clk vss vss vdd vdd clk_core sky130_fd_sc_hd__clkbuf_2
xbrst rst_n vss vss vdd vdd rst_core sky130_fd_sc_hd__buf_1
xirst rst_core vss vss vdd vdd rst sky130_fd_sc_hd__inv_1

* control logic
* CLK is a digital pin, because it feeds only the logic and its clock tree.
aclk_in [test_mode dac_load dac_sign dac_code3 dac_code2 dac_code1 dac_code0 comp rst_core]
+ [d_test_mode d_dac_load d_dac_sign d_dac_code3 d_dac_code2 d_dac_code1 d_dac_code0 d_comp d_rst_n] swelta_logic_in
alogic [d_test_mode d_dac_load d_dac_sign d_dac_code3 d_dac_code2 d_dac_code1 d_dac_code0 d_comp d_rst_n clk]
+ [q_cmp_clk q_overrange q_valid q_negative q_count_tot9 q_count_tot8 q_count_tot7 q_count_tot6 q_count_tot5 q_count_tot4 q_count_tot3 q_count_tot2 q_count_tot1 q_count_tot0 q_count_ref9 q_count_ref8 q_count_ref7 q_count_ref6 q_count_ref5 q_count_ref4 q_count_ref3 q_count_ref2 q_count_ref1 q_count_ref0
+ q_ref_source q_ref_sink q_source15 q_source14 q_source13 q_source12 q_source11 q_source10 q_source9 q_source8 q_source7 q_source6 q_source5 q_source4 q_source3 q_source2 q_source1 q_sink15 q_sink14 q_sink13 q_sink12 q_sink11 q_sink10 q_sink9 q_sink8 q_sink7 q_sink6 q_sink5 q_sink4 q_sink3 q_sink2 q_sink1] swelta_control
alogic_out [q_cmp_clk q_overrange q_valid q_negative q_count_tot9 q_count_tot8 q_count_tot7 q_count_tot6 q_count_tot5 q_count_tot4 q_count_tot3 q_count_tot2 q_count_tot1 q_count_tot0 q_count_ref9 q_count_ref8 q_count_ref7 q_count_ref6 q_count_ref5 q_count_ref4 q_count_ref3 q_count_ref2 q_count_ref1 q_count_ref0
+ q_ref_source q_ref_sink q_source15 q_source14 q_source13 q_source12 q_source11 q_source10 q_source9 q_source8 q_source7 q_source6 q_source5 q_source4 q_source3 q_source2 q_source1 q_sink15 q_sink14 q_sink13 q_sink12 q_sink11 q_sink10 q_sink9 q_sink8 q_sink7 q_sink6 q_sink5 q_sink4 q_sink3 q_sink2 q_sink1]
+ [l_cmp_clk overrange valid negative count_tot9 count_tot8 count_tot7 count_tot6 count_tot5 count_tot4 count_tot3 count_tot2 count_tot1 count_tot0 count_ref9 count_ref8 count_ref7 count_ref6 count_ref5 count_ref4 count_ref3 count_ref2 count_ref1 count_ref0
+ l_ref_source l_ref_sink l_source15 l_source14 l_source13 l_source12 l_source11 l_source10 l_source9 l_source8 l_source7 l_source6 l_source5 l_source4 l_source3 l_source2 l_source1 l_sink15 l_sink14 l_sink13 l_sink12 l_sink11 l_sink10 l_sink9 l_sink8 l_sink7 l_sink6 l_sink5 l_sink4 l_sink3 l_sink2 l_sink1] swelta_logic_out
.model swelta_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10
* The result pins come straight from the bridge, since nothing analog follows them.
.model swelta_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.5e-9 t_fall=0.5e-9

* switch drivers
xb_ref_source l_ref_source vss vss vdd vdd ref_source sky130_fd_sc_hd__buf_1
xb_ref_sink l_ref_sink vss vss vdd vdd ref_sink sky130_fd_sc_hd__buf_1
xb_source15 l_source15 vss vss vdd vdd source15 sky130_fd_sc_hd__buf_1
xb_source14 l_source14 vss vss vdd vdd source14 sky130_fd_sc_hd__buf_1
xb_source13 l_source13 vss vss vdd vdd source13 sky130_fd_sc_hd__buf_1
xb_source12 l_source12 vss vss vdd vdd source12 sky130_fd_sc_hd__buf_1
xb_source11 l_source11 vss vss vdd vdd source11 sky130_fd_sc_hd__buf_1
xb_source10 l_source10 vss vss vdd vdd source10 sky130_fd_sc_hd__buf_1
xb_source9 l_source9 vss vss vdd vdd source9 sky130_fd_sc_hd__buf_1
xb_source8 l_source8 vss vss vdd vdd source8 sky130_fd_sc_hd__buf_1
xb_source7 l_source7 vss vss vdd vdd source7 sky130_fd_sc_hd__buf_1
xb_source6 l_source6 vss vss vdd vdd source6 sky130_fd_sc_hd__buf_1
xb_source5 l_source5 vss vss vdd vdd source5 sky130_fd_sc_hd__buf_1
xb_source4 l_source4 vss vss vdd vdd source4 sky130_fd_sc_hd__buf_1
xb_source3 l_source3 vss vss vdd vdd source3 sky130_fd_sc_hd__buf_1
xb_source2 l_source2 vss vss vdd vdd source2 sky130_fd_sc_hd__buf_1
xb_source1 l_source1 vss vss vdd vdd source1 sky130_fd_sc_hd__buf_1
xb_sink15 l_sink15 vss vss vdd vdd sink15 sky130_fd_sc_hd__buf_1
xb_sink14 l_sink14 vss vss vdd vdd sink14 sky130_fd_sc_hd__buf_1
xb_sink13 l_sink13 vss vss vdd vdd sink13 sky130_fd_sc_hd__buf_1
xb_sink12 l_sink12 vss vss vdd vdd sink12 sky130_fd_sc_hd__buf_1
xb_sink11 l_sink11 vss vss vdd vdd sink11 sky130_fd_sc_hd__buf_1
xb_sink10 l_sink10 vss vss vdd vdd sink10 sky130_fd_sc_hd__buf_1
xb_sink9 l_sink9 vss vss vdd vdd sink9 sky130_fd_sc_hd__buf_1
xb_sink8 l_sink8 vss vss vdd vdd sink8 sky130_fd_sc_hd__buf_1
xb_sink7 l_sink7 vss vss vdd vdd sink7 sky130_fd_sc_hd__buf_1
xb_sink6 l_sink6 vss vss vdd vdd sink6 sky130_fd_sc_hd__buf_1
xb_sink5 l_sink5 vss vss vdd vdd sink5 sky130_fd_sc_hd__buf_1
xb_sink4 l_sink4 vss vss vdd vdd sink4 sky130_fd_sc_hd__buf_1
xb_sink3 l_sink3 vss vss vdd vdd sink3 sky130_fd_sc_hd__buf_1
xb_sink2 l_sink2 vss vss vdd vdd sink2 sky130_fd_sc_hd__buf_1
xb_sink1 l_sink1 vss vss vdd vdd sink1 sky130_fd_sc_hd__buf_1

* wire-load estimates
cw_we we vss 100f
cw_vout vout vss 60f
cw_vcm vcm vss 60f
cw_dump dump vss 40f
cw_clk_core clk_core vss 30f
cw_comp comp vss 10f
cw_rst rst vss 20f
cw_rst_core rst_core vss 20f
cw_vbn vbn vss 40f
cw_vbnc vbnc vss 40f
cw_vbp vbp vss 40f
cw_vbpc vbpc vss 40f
cw_ib_ota ib_ota vss 10f
cw_ib_cmp ib_cmp vss 10f
cw_ib_dump ib_dump vss 10f
cw_ref_source ref_source vss 5f
cw_ref_sink ref_sink vss 5f
cw_source15 source15 vss 5f
cw_source14 source14 vss 5f
cw_source13 source13 vss 5f
cw_source12 source12 vss 5f
cw_source11 source11 vss 5f
cw_source10 source10 vss 5f
cw_source9 source9 vss 5f
cw_source8 source8 vss 5f
cw_source7 source7 vss 5f
cw_source6 source6 vss 5f
cw_source5 source5 vss 5f
cw_source4 source4 vss 5f
cw_source3 source3 vss 5f
cw_source2 source2 vss 5f
cw_source1 source1 vss 5f
cw_sink15 sink15 vss 5f
cw_sink14 sink14 vss 5f
cw_sink13 sink13 vss 5f
cw_sink12 sink12 vss 5f
cw_sink11 sink11 vss 5f
cw_sink10 sink10 vss 5f
cw_sink9 sink9 vss 5f
cw_sink8 sink8 vss 5f
cw_sink7 sink7 vss 5f
cw_sink6 sink6 vss 5f
cw_sink5 sink5 vss 5f
cw_sink4 sink4 vss 5f
cw_sink3 sink3 vss 5f
cw_sink2 sink2 vss 5f
cw_sink1 sink1 vss 5f

.ends channel
