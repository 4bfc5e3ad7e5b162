swelta VCM level with reset released, DC

* Between resets VCM keeps only the DC paths of the vcm cell, so its operating point with RST_N
* high is where leakage leaves it. The 0.1 fA tolerance lets the operating point resolve
* picoampere leakage on the filter node.
.option abstol=1e-16 reltol=1e-6 vntol=1e-9

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}

iibias vdd ibias 1u
ribias vdd ibias 10G

* host pins: reset released, clock stopped, code 0 and both references off
xhost_reset vdd 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
xbrst rst_n 0 0 vdd vdd rst_core sky130_fd_sc_hd__buf_1
xirst rst_core 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1
xbclk 0 0 0 vdd vdd clk_core sky130_fd_sc_hd__clkbuf_2
xb_off 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_1

* electrode
bre re 0 v = v(vdd) / 2
rsolution re layer 10k
cdouble layer we 1n

* analog core of the channel top
xbias ibias vbn vbnc vbp vbpc ib_ota ib_cmp ib_dump vdd 0 bias
xvcm vcm tap rst vdd 0 vcm
xota vcm we vout ib_ota vdd 0 ota
xcmp vcm vout clk_core comp ib_cmp vdd 0 comparator
xdump vcm dump ib_dump vdd 0 dump
xdac we dump off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off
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
cw_rst rst 0 20f
cw_rst_core rst_core 0 20f

* bench-only DC path across the integrating capacitor
* The dual-slope loop holds VOUT near VCM. A 1 TH inductor stands in for it at DC.
lhold vout we 1T

.control
set num_threads=1
op
let vcm_offset_mv = 1e3 * (v(vcm) - v(vdd) / 2)
let tap_offset_mv = 1e3 * (v(tap) - v(vdd) / 2)
let we_offset_mv = 1e3 * (v(we) - v(vcm))
echo "vcm_offset_mv = $&vcm_offset_mv"
echo "tap_offset_mv = $&tap_offset_mv"
echo "we_offset_mv = $&we_offset_mv"
.endc
.end
