swelta channel, 40 nA residual on a 400 nA background
* Completed by benches/channel.py with the models, the cells, the logic model and
* .param polarity = 1 (rising ramp, code +5, +40 nA) or -1 (falling ramp, code -5, -40 nA).
* The case runs also set faradic, faradic_after, t_faradic_step, code_before, code_after and t_code_step.

.param faradic = {polarity * 40n}
.param faradic_after = {faradic}
.param t_faradic_step = 1
.param code_before = 5
.param code_after = code_before
.param t_code_step = 1

* supply through 1 Ohm, from 0 V
* The bench's own cells and the bias source hang on a separate rail, so that the supply
* current is the channel's alone.
vsupply vdd_source 0 pwl(0 0 5u {vdd})
rsupply vdd_source vdd 1
vbench bench 0 pwl(0 0 5u {vdd})
vground vss 0 0

* bias current with 10 GOhm in parallel
ibias bench ibias 1u
rbias bench ibias 10G

* clock, 5 MHz, digital
* The clock is gated during reset, as a host may do: a burst of 50 periods captures the DAC load,
* and the clock runs again 2 us before reset ends, on the same grid of edges. benches/channel.py
* writes the edges.
aclock [clk] clock_edges
.model clock_edges d_source(input_file="clock.txt")

* host inputs through kit buffers
* The integrator follows VCM with 1 nF on its input through reset and settles with about
* 14 us; reset ends once WE is within a millivolt, since each millivolt left is 1 pC on C_f.
* The reset edge sits between two clock edges, so that no run depends on which of two
* coincident edges ngspice takes first.
.param t_reset = 80.05u
.param code_sign = {polarity > 0 ? 1 : 0}
vreset reset_source 0 pwl(0 0 {t_reset} 0 {t_reset + 2n} {vdd})
* The load spans the end of reset; two reset samples in a row without DAC_LOAD would clear the code.
vload load_source 0 pwl(0 0 10u 0 10.002u {vdd} {t_reset + 1u} {vdd} {t_reset + 1.002u} 0
+ {t_code_step} 0 {t_code_step + 2n} {vdd} {t_code_step + 1u} {vdd} {t_code_step + 1.002u} 0)
.param t_bits = {t_code_step - 0.5u}
vcode0 code0_source 0 pwl(0 {vdd * bit0_before} {t_bits} {vdd * bit0_before} {t_bits + 2n} {vdd * bit0_after})
vcode1 code1_source 0 pwl(0 {vdd * bit1_before} {t_bits} {vdd * bit1_before} {t_bits + 2n} {vdd * bit1_after})
vcode2 code2_source 0 pwl(0 {vdd * bit2_before} {t_bits} {vdd * bit2_before} {t_bits + 2n} {vdd * bit2_after})
vcode3 code3_source 0 pwl(0 {vdd * bit3_before} {t_bits} {vdd * bit3_before} {t_bits + 2n} {vdd * bit3_after})
.param bit0_before = {code_before - 2 * floor(code_before / 2)}
.param bit1_before = {floor(code_before / 2) - 2 * floor(code_before / 4)}
.param bit2_before = {floor(code_before / 4) - 2 * floor(code_before / 8)}
.param bit3_before = {floor(code_before / 8) - 2 * floor(code_before / 16)}
.param bit0_after = {code_after - 2 * floor(code_after / 2)}
.param bit1_after = {floor(code_after / 2) - 2 * floor(code_after / 4)}
.param bit2_after = {floor(code_after / 4) - 2 * floor(code_after / 8)}
.param bit3_after = {floor(code_after / 8) - 2 * floor(code_after / 16)}
vsign sign_source 0 {vdd * code_sign}
vtest test_source 0 0
xhost_reset reset_source vss vss bench bench rst_n sky130_fd_sc_hd__buf_1
xhost_load load_source vss vss bench bench dac_load sky130_fd_sc_hd__buf_1
xhost_code0 code0_source vss vss bench bench dac_code0 sky130_fd_sc_hd__buf_1
xhost_code1 code1_source vss vss bench bench dac_code1 sky130_fd_sc_hd__buf_1
xhost_code2 code2_source vss vss bench bench dac_code2 sky130_fd_sc_hd__buf_1
xhost_code3 code3_source vss vss bench bench dac_code3 sky130_fd_sc_hd__buf_1
xhost_sign sign_source vss vss bench bench dac_sign sky130_fd_sc_hd__buf_1
xhost_test test_source vss vss bench bench test_mode sky130_fd_sc_hd__buf_1

* electrode: RE, 10 kOhm, 1 nF double layer with the faradic source, WE
* RE sits at VDD/2 through the supply ramp, so the double layer holds no charge at power-up.
bre re 0 v = v(vdd_source) / 2 + polarity * 400 * max(time - t_reset, 0)
rsolution re layer 10k
cdouble layer we 1n
ifaradic layer we pwl(0 {faradic} {t_faradic_step} {faradic} {t_faradic_step + 2n} {faradic_after})

xchannel we clk rst_n dac_code0 dac_code1 dac_code2 dac_code3 dac_sign dac_load test_mode
+ count_ref0 count_ref1 count_ref2 count_ref3 count_ref4 count_ref5 count_ref6 count_ref7 count_ref8 count_ref9
+ count_tot0 count_tot1 count_tot2 count_tot3 count_tot4 count_tot5 count_tot6 count_tot7 count_tot8 count_tot9
+ negative valid overrange ibias vdd vss channel

* host output load
.param pin_load = 20f
cload_valid valid 0 {pin_load}
cload_negative negative 0 {pin_load}
cload_overrange overrange 0 {pin_load}

.control
set num_threads=1
save v(valid) v(vdd) i(vsupply) v(xchannel.vout) v(we) v(xchannel.comp) v(xchannel.ref_sink) v(xchannel.ref_source)
save v(count_ref0) v(count_ref1) v(count_ref2) v(count_ref3) v(count_ref4) v(count_ref5) v(count_ref6) v(count_ref7) v(count_ref8) v(count_ref9) v(count_tot0) v(count_tot1) v(count_tot2) v(count_tot3) v(count_tot4) v(count_tot5) v(count_tot6) v(count_tot7) v(count_tot8) v(count_tot9) v(negative) v(overrange)
* KLU saves a third of the CPU time; the clock edges set the step.
* ngspice drops the truncation tolerance to 1 when XSPICE devices are present. We raise it to 3,
* which saves a quarter of the time steps; at 5 and above a step across a clock edge can flip
* the comparator's latch, a numerical decision that a tight run never shows.
option klu
set xtrtol=3
* The run stops when VALID of conversion 5 falls, 200 ns after the last pins are valid.
stop when v(valid) > 0.8
tran 50n 600u 0 100n
delete all
stop when v(valid) < 0.8
resume
delete all
stop when v(valid) > 0.8
resume
delete all
stop when v(valid) < 0.8
resume
delete all

* pins read 100 ns into VALID of conversions 4 and 5
* A measure that fails keeps an older value, so each level is preset to -1, which is no logic level.
meas tran supply_level find v(vdd) at = 40u
let threshold = supply_level / 2
meas tran t_first when v(valid) = $&threshold rise = 1
meas tran t_second when v(valid) = $&threshold rise = 2
let t_read_first = t_first + 100n
let t_read_second = t_second + 100n
foreach pin count_ref0 count_ref1 count_ref2 count_ref3 count_ref4 count_ref5 count_ref6 count_ref7 count_ref8 count_ref9 count_tot0 count_tot1 count_tot2 count_tot3 count_tot4 count_tot5 count_tot6 count_tot7 count_tot8 count_tot9 negative overrange
  let level = -1
  meas tran {$pin}_first find v($pin) at = $&t_read_first
  let level = {$pin}_first
  echo "swelta {$pin}_first = $&level"
  let level = -1
  meas tran {$pin}_second find v($pin) at = $&t_read_second
  let level = {$pin}_second
  echo "swelta {$pin}_second = $&level"
end

* supply over the two frames that end at conversion 5
let t_window = t_second - 200u
meas tran supply_current avg i(vsupply) from = $&t_window to = $&t_second
meas tran vout_max max v(xchannel.vout) from = 81u to = $&t_second
meas tran vout_min min v(xchannel.vout) from = 81u to = $&t_second
echo "swelta t_first = $&t_first"
echo "swelta t_second = $&t_second"
echo "swelta supply_current = $&supply_current"
echo "swelta vout_max = $&vout_max"
echo "swelta vout_min = $&vout_min"
wrdata waveform.txt v(xchannel.vout) v(valid) v(we) v(xchannel.ref_sink) v(xchannel.ref_source) v(xchannel.comp)
.endc
.end
