* control logic through d_cosim at 440 nA with code -5, run from the repository root

* Bench inputs
vclk clk 0 pulse(0 1.8 0 1n 1n 99n 200n)
vrst rst_n 0 pwl(0 0 1.15u 0 1.151u 1.8)
vload dac_load 0 pwl(0 1.8 1.35u 1.8 1.351u 0)
vsign dac_sign 0 1.8
vcode3 code3 0 0
vcode2 code2 0 1.8
vcode1 code1 0 0
vcode0 code0 0 1.8
vtest test_mode 0 0
vcm vcm 0 0.9

* Integrator and comparator stand-in
* Not the product: an ideal capacitor, a behavioural reset short and an
* unclocked comparator, only to close the loop around the logic. The 0.5 mV
* offset keeps the comparator low, not on its threshold, while reset shorts
* the integrator.
cint integ vcm 10p
bwe integ vcm i = 440n - 80n * (v(s1) + v(s2) + v(s3) + v(s4) + v(s5) + v(s6) + v(s7)
+ + v(s8) + v(s9) + v(s10) + v(s11) + v(s12) + v(s13) + v(s14) + v(s15)) / 1.8
+ + 80n * (v(p1) + v(p2) + v(p3) + v(p4) + v(p5) + v(p6) + v(p7)
+ + v(p8) + v(p9) + v(p10) + v(p11) + v(p12) + v(p13) + v(p14) + v(p15)) / 1.8
+ - 200n * v(ref_sink) / 1.8 + 200n * v(ref_source) / 1.8
brst integ vcm i = (v(integ) - v(vcm)) * 1m * (1 - v(rst_n) / 1.8)
bcmp comp 0 v = 0.9 + 0.9 * tanh(2k * (v(vcm) - v(integ) - 0.5m))

* Logic
aadc [test_mode dac_load dac_sign code3 code2 code1 code0 comp rst_n clk]
+ [d_test d_load d_sign d_code3 d_code2 d_code1 d_code0 d_comp d_rst_n d_clk] adcb
.model adcb adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-10 fall_delay=1e-10

adut [d_test d_load d_sign d_code3 d_code2 d_code1 d_code0 d_comp d_rst_n d_clk]
+ [d_cmp_clk d_over d_valid d_neg
+ d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0
+ d_ref_source d_ref_sink
+ d_p15 d_p14 d_p13 d_p12 d_p11 d_p10 d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1
+ d_s15 d_s14 d_s13 d_s12 d_s11 d_s10 d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["build/rtl/control.vvp"]

adac [d_over d_valid d_neg
+ d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0
+ d_ref_source d_ref_sink
+ d_p15 d_p14 d_p13 d_p12 d_p11 d_p10 d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1
+ d_s15 d_s14 d_s13 d_s12 d_s11 d_s10 d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1]
+ [over valid neg
+ t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+ ref_source ref_sink
+ p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1
+ s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1] dacb
.model dacb dac_bridge out_low=0 out_high=1.8 out_undef=0.9
+ input_load=1e-15 t_rise=1e-9 t_fall=1e-9

* Results as numbers
bref n_ref 0 v = (1 - 2 * v(neg) / 1.8) * (v(r0) + 2 * v(r1) + 4 * v(r2) + 8 * v(r3)
+ + 16 * v(r4) + 32 * v(r5) + 64 * v(r6) + 128 * v(r7) + 256 * v(r8) + 512 * v(r9)) / 1.8
btot n_tot 0 v = (v(t0) + 2 * v(t1) + 4 * v(t2) + 8 * v(t3) + 16 * v(t4) + 32 * v(t5)
+ + 64 * v(t6) + 128 * v(t7) + 256 * v(t8) + 512 * v(t9)) / 1.8
bunits units 0 v = (v(s1) + v(s2) + v(s3) + v(s4) + v(s5) + v(s6) + v(s7) + v(s8)
+ + v(s9) + v(s10) + v(s11) + v(s12) + v(s13) + v(s14) + v(s15)) / 1.8

.options noinit

.control
set num_threads=1
save v(integ) v(valid) v(over) v(n_ref) v(n_tot) v(units)
tran 20n 801u

* Conversions 4 to 7 are the first four valid ones
meas tran sink_units find v(units) at=100u
let sum_ref = 0
let sum_tot = 0
let last = 0
let k = 1
while k <= 4
  meas tran fall_time when v(valid)=0.9 fall=$&k
  if fall_time <= last
    echo cosim_smoke: valid pulse $&k missing
    quit 1
  end
  let last = fall_time
  meas tran conv_ref find v(n_ref) at=$&last
  meas tran conv_tot find v(n_tot) at=$&last
  meas tran conv_over find v(over) at=$&last
  let over_flag = conv_over / 1.8
  echo conversion $&k n_ref $&conv_ref n_tot $&conv_tot overrange $&over_flag
  let sum_ref = sum_ref + conv_ref
  let sum_tot = sum_tot + conv_tot
  let k = k + 1
end
let host_na = 200 * sum_ref / sum_tot
echo cosim_smoke: sink_units $&sink_units sum_ref $&sum_ref sum_tot $&sum_tot input_na $&host_na
quit 0
.endc

.end
