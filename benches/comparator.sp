swelta comparator decisions with the channel's clock path and solver settings

* supply and bias
* supply from 0 V, as in the channel, so that no latch starts from a metastable operating point
vdd vdd 0 pwl(0 0 2u {vdd})
vbench bench 0 pwl(0 0 2u {vdd})
vss vss 0 0
ibias bench ibias 1u
rbias bench ibias 10G
xbias ibias vbn vbnc vbp vbpc ib_ota ib_cmp ib_dump vdd vss bias

* OTA and dump bias inputs
xm_ota ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_dump ib_dump ib_dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock, as the logic gates it for the comparator in the channel
* The gate passes two periods in every five, and none from 26.5 us to 36.9 us, so decisions
* follow idle gaps of three and of 52 periods, the last one on the slow ramp back to the threshold.
vclock clock 0 pulse(0 {vdd} 1u 1n 1n 99n 200n)
venable enable 0 pulse(0 {vdd} 2.95u 1n 1n 399n 1u)
vwindow window 0 pwl(0 {vdd} 26.5u {vdd} 26.501u 0 36.9u 0 36.901u {vdd})
aclock_in [clock enable window] [d_clock d_enable d_window] sample_in
agate [d_clock d_enable d_window] d_cmp_clk clock_gate
aclock_out [d_cmp_clk] [l_cmp_clk] clock_out
xbclk l_cmp_clk vss vss vdd vdd clk_core sky130_fd_sc_hd__clkbuf_2
cw_clk_core clk_core vss 30f
.model clock_gate d_and(rise_delay=1e-9 fall_delay=1e-9)
.model clock_out dac_bridge out_low=0 out_high={vdd} t_rise=0.5e-9 t_fall=0.5e-9

* VCM stand-in: mid-supply of the bench rail behind 10 kOhm and the filter's 30 pF
emid mid 0 bench 0 0.5
rmid mid vcm 10k
cvcm vcm 0 30p

* integrator output stand-in: threshold plus the test signal, through 1 kOhm onto C_f
* Ramps of 30 mV/us, the steepest slope of the integrator (300 nA on 10 pF), both ways through
* the threshold, then +-2 mV steps, a 300 mV overload each way with the ramp back, and +-2 mV again.
bsignal signal 0 v = v(mid) + v(offset)
voffset offset 0 pwl(0 30m 4u 30m 6u -30m 7u -30m 9u 30m 10u 30m
+ 10.01u 2m 11u 2m 11.01u -2m 12u -2m 12.01u 2m 13u 2m 13.01u -2m 14u -2m
+ 14.01u 300m 15u 300m 25.07u -2m 26u -2m
+ 26.01u -300m 27u -300m 37.07u 2m 38u 2m
+ 38.01u -2m 39u -2m 39.01u 2m 40u 2m)
rsignal signal vout 1k
ccf vout 0 10p
cw_vout vout vss 60f

xcmp vcm vout clk_core comp ib_cmp vdd vss comparator
cw_comp comp vss 10f

* the logic's sampling of COMP on the ungated clock, through the same bridge as the channel
abridge [comp] [d_comp] sample_in
asample d_comp d_clock null null sampled null sample_flop
.model sample_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10
.model sample_flop d_dff

.control
set num_threads=1
* channel deck settings
option klu
set xtrtol=3
save v(clk_core) v(comp) v(vout) v(vcm) v(clock)
tran 50n 40.2u 0 100n
wrdata comparator_waveform.txt v(clk_core) v(comp) v(vout) v(vcm) v(clock)
.endc
.end
