swelta start-up: WE in reset

* Each run ramps the supply from 0 V and keeps reset asserted throughout. The early run has
* IBIAS from the start and the supply over 5 us, as the channel bench does. The late run
* ramps the supply over 20 us and IBIAS in from 30 to 40 us.
.param t_supply = 5u
.param i_start = 1u
.param t_ibias_start = 1u
.param t_ibias_end = 2u

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply and bench rail, both from 0 V
vsupply vdd 0 pwl(0 0 {t_supply} {vdd})
vbench bench 0 pwl(0 0 {t_supply} {vdd})

* channel core in reset
* The analog core of cells/channel.spice with its reset devices and wire loads: copy s holds
* five sink units on WE through reset, copy p five source units. The logic is left out, so
* RST_N, the enables and the comparator clock come from sources through the kit cells that
* the channel uses. RE sits at VDD/2 through the supply ramp.
xcore_sink we_s vout_s vcm_s vdd bench vdd 0 startup_core
xcore_source we_p vout_p vcm_p vdd bench 0 vdd startup_core

.subckt startup_core we vout vcm vdd bench sink_level source_level
iibias bench ibias pwl(0 {i_start} {t_ibias_start} {i_start} {t_ibias_end} 1u)
ribias bench ibias 10G

vreset reset_source 0 0
xhost_reset reset_source 0 0 bench bench rst_n sky130_fd_sc_hd__buf_1
xbrst rst_n 0 0 vdd vdd rst_core sky130_fd_sc_hd__buf_1
xirst rst_core 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1
xbclk 0 0 0 vdd vdd clk_core sky130_fd_sc_hd__clkbuf_2
xb_sink sink_level 0 0 vdd vdd sink sky130_fd_sc_hd__buf_1
xb_source source_level 0 0 vdd vdd source sky130_fd_sc_hd__buf_1
xb_off 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_1

* electrode
bre re 0 v = v(vdd) / 2
rsolution re layer 10k
cdouble layer we 1n

xbias ibias vbn vbnc vbp vbpc ib_ota ib_cmp ib_dump vdd 0 bias
xvcm vcm tap rst vdd 0 vcm
xota vcm we vout ib_ota vdd 0 ota
xcmp vcm vout clk_core comp ib_cmp vdd 0 comparator
xdump vcm dump ib_dump vdd 0 dump
xdac we dump sink sink sink sink sink off off off off off off off off off off
+ source source source source source off off off off off off off off off off
+ vbn vbnc vbp vbpc vdd 0 dac
xdeint we dump off off vbn vbnc vbp vbpc vdd 0 deint

xcf1 we vout sky130_fd_pr__cap_mim_m3_1 w=35.25 l=35.25
xcf2 we vout sky130_fd_pr__cap_mim_m3_1 w=35.25 l=35.25
xcf3 we vout sky130_fd_pr__cap_mim_m3_1 w=35.25 l=35.25
xcf4 we vout sky130_fd_pr__cap_mim_m3_1 w=35.25 l=35.25

xmwn we rst tap 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwp we rst_core tap vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrn vout rst we 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrp vout rst_core we vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

cw_we we 0 100f
cw_vout vout 0 60f
cw_vcm vcm 0 60f
cw_dump dump 0 40f
cw_clk_core clk_core 0 30f
cw_comp comp 0 10f
cw_rst rst 0 20f
cw_rst_core rst_core 0 20f
cw_vbn vbn 0 40f
cw_vbnc vbnc 0 40f
cw_vbp vbp 0 40f
cw_vbpc vbpc 0 40f
cw_ib_ota ib_ota 0 10f
cw_ib_cmp ib_cmp 0 10f
cw_ib_dump ib_dump 0 10f
.ends startup_core

.option reltol=1e-4

* open reset switches, as in the channel, with VOUT swept between the rails
* Each WE level has its own meter: VCM - 0.15 V, and VCM + 0.15 V.
vleak_vdd leak_vdd 0 {vdd}
vleak_vcm leak_vcm 0 {vdd/2}
vleak_sweep leak_sweep 0 0
bleak_out leak_out 0 v = v(leak_sweep) * {vdd}
vleak_low leak_low_drive leak_low 0
vleak_high leak_high_drive leak_high 0
vleak_low_level leak_low_drive 0 {vdd/2 - 0.15}
vleak_high_level leak_high_drive 0 {vdd/2 + 0.15}
xleak_low leak_low leak_out leak_vcm leak_vdd startup_open_switches
xleak_high leak_high leak_out leak_vcm leak_vdd startup_open_switches

.subckt startup_open_switches we vout vcm vdd
xmwn we 0 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmwp we vdd vcm vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrn vout 0 we 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrp vout vdd we vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends startup_open_switches

.control
set num_threads=1
option klu

* leakage into WE once reset has ended
dc vleak_sweep 0 1 0.05
let leak = vecmax(abs(i(vleak_low)))
let leak = max(leak, vecmax(abs(i(vleak_high))))
let reset_leak_pa = 1e12 * leak
echo "reset_leak_pa = $&reset_leak_pa"
destroy all

* early run: supply over 5 us, IBIAS from the start
save we_s vcm_s we_p vcm_p
tran 50n 100u 0 1u

* WE in reset, both preloads: last time WE is more than 1 mV from VCM
let offset_sink = we_s - vcm_s
let offset_source = we_p - vcm_p
let outside = (abs(offset_sink) gt 1e-3) + (abs(offset_source) gt 1e-3)
let reset_we_settle_us = 1e6 * vecmax(time * (outside gt 0))
echo "reset_we_settle_us = $&reset_we_settle_us"
meas tran we_sink_80 find offset_sink at = 80u
meas tran we_source_80 find offset_source at = 80u
meas tran vcm_sink_80 find vcm_s at = 80u
meas tran vcm_source_80 find vcm_p at = 80u
let reset_we_offset_mv = 1e3 * max(abs(we_sink_80), abs(we_source_80))
let reset_vcm_shift_mv = 1e3 * abs(vcm_sink_80 - vcm_source_80) / 2
echo "reset_we_offset_mv = $&reset_we_offset_mv"
echo "reset_vcm_shift_mv = $&reset_vcm_shift_mv"
destroy all

* late run: supply over 20 us, IBIAS ramped in from 30 to 40 us
alterparam t_supply = 20u
alterparam i_start = 0
alterparam t_ibias_start = 30u
alterparam t_ibias_end = 40u
reset
* reset re-loads the circuit with the default sparse solver, which takes far longer on two DAC copies
option klu
save we_s vcm_s we_p vcm_p
tran 50n 120u 0 1u
let offset_sink = we_s - vcm_s
let offset_source = we_p - vcm_p
let outside = (abs(offset_sink) gt 1e-3) + (abs(offset_source) gt 1e-3)
let reset_we_settle_late_us = 1e6 * vecmax(time * (outside gt 0))
let reset_after_bias_us = reset_we_settle_late_us - 40
echo "reset_we_settle_late_us = $&reset_we_settle_late_us"
echo "reset_after_bias_us = $&reset_after_bias_us"
.endc
.end
