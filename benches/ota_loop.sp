ota_loop: integrator loop gain of the OTA
vdd vdd 0 {vdd}
vdd_aux vdd_aux 0 {vdd}
vcm vcm 0 {vdd/2}

* bias block, from the bench's 1 uA with 10 GOhm in parallel
isource vdd bias_in 1u
rsource vdd bias_in 10G
xbias bias_in vbn vbnc vbp vbpc ib_ota ib_cmp ib_dump vdd 0 bias

* integrator, electrode open, with its own supply and bias current measured
vota_supply vdd vdd_ota 0
vota_bias ibias ib_ota 0
xota vcm inn out ibias vdd_ota 0 ota
xcf out we sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
cwe we 0 0.5p
cpreamp out 0 30f
cwire out 0 50f

* Bench-only DC path across C_f. WE is open and draws no DC current, so the
* inductor carries none and the output sits at VCM plus the OTA's offset.
lfb out we 1e12

* Tian probe between WE and the OTA input
vprobe we inn dc 0 ac 0
iprobe 0 inn dc 0 ac 0

* Bias sinks of the copies below. Each is set to the current that the bias block sinks from the
* main copy before the analyses, since five bias blocks in one deck leave ngspice without an
* operating point at ss_cold and ff_hot.
ibias_e ib_e 0 1u
rbias_e ib_e 0 10G
ibias_low ib_low 0 1u
rbias_low ib_low 0 10G
ibias_mid ib_mid 0 1u
rbias_mid ib_mid 0 10G
ibias_high ib_high 0 1u
rbias_high ib_high 0 10G
ibias_g ib_g 0 1u
rbias_g ib_g 0 10G

* the same loop with the electrode connected, RE held at VCM
xota_e vcm inn_e out_e ib_e vdd_aux 0 ota
xcf_e out_e we_e sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
cwe_e we_e 0 0.5p
cpreamp_e out_e 0 30f
cwire_e out_e 0 50f
lfb_e out_e we_e 1e12
rsolution_e vcm re_e 10k
cdl_e re_e we_e 1n
vprobe_e we_e inn_e dc 0 ac 0
iprobe_e 0 inn_e dc 0 ac 0

* open-loop gain at three output levels, each held by a slow servo on inn
* The servo's pole sits near 1e-13 Hz, so at 1 Hz the OTA runs open loop into C_f and its wiring.
.param swing = 0.6
.subckt olgain vcm target ib vdd
vin inp vcm dc 0 ac 1
x1 inp inn out ib vdd 0 ota
cload out 0 10.08p
gservo 0 s out target 1
rservo s 0 1
cservo s 0 1e12
eservo inn vcm s 0 1
.ends
vlow tlow 0 {vdd/2 - swing}
vhigh thigh 0 {vdd/2 + swing}
xol_low vcm tlow ib_low vdd_aux olgain
xol_mid vcm vcm ib_mid vdd_aux olgain
xol_high vcm thigh ib_high vdd_aux olgain

* transconductance with the output held at VCM
vin_g inp_g vcm dc 0 ac 1
xota_g inp_g vcm out_g ib_g vdd_aux 0 ota
vout_g out_g vcm 0

.control
set num_threads=1

op
let ota_bias = i(vota_bias)
alter ibias_e dc = $&ota_bias
alter ibias_low dc = $&ota_bias
alter ibias_mid dc = $&ota_bias
alter ibias_high dc = $&ota_bias
alter ibias_g dc = $&ota_bias
op
let supply = -i(vdd) * 1e6
let ota_supply = i(vota_supply) * 1e6
let ota_bias_ua = i(vota_bias) * 1e6
let offset = (v(out) - v(vcm)) * 1000
echo "supply_ua = $&supply"
echo "ota_supply_ua = $&ota_supply"
echo "ota_bias_ua = $&ota_bias_ua"
echo "vout_offset_mv = $&offset"
if abs(offset) > 50
  echo "ota_loop: output is not within VCM +- 50 mV, no loop figures"
  quit 1
end

* each gain copy must sit at its target, or its gain belongs to another level
let miss_low = abs(v(xol_low.out) - v(tlow)) * 1000
let miss_mid = abs(v(xol_mid.out) - v(vcm)) * 1000
let miss_high = abs(v(xol_high.out) - v(thigh)) * 1000
let miss_mv = max(max(miss_low, miss_mid), miss_high)
echo "gain_level_error_mv = $&miss_mv"
if miss_mv > 5
  echo "ota_loop: a gain copy is not at its output level, no gain figures"
  quit 1
end

* Tian's method, run 1: voltage injection
alter vprobe ac = 1
alter vprobe_e ac = 1
ac dec 40 1 1g
let v1 = v(inn)
let i1 = i(vprobe)
let v1_e = v(inn_e)
let i1_e = i(vprobe_e)
set injected = $curplot

* run 2: current injection
alter vprobe ac = 0
alter vprobe_e ac = 0
alter iprobe ac = 1
alter iprobe_e ac = 1
ac dec 40 1 1g
let d = 2 * ({$injected}.v1 * i(vprobe) - {$injected}.i1 * v(inn)) + {$injected}.v1 + i(vprobe)
let t = -d / (1 + d)
let tmag = mag(t)
let tph = cph(t) * 180 / pi
let d_e = 2 * ({$injected}.v1_e * i(vprobe_e) - {$injected}.i1_e * v(inn_e)) + {$injected}.v1_e + i(vprobe_e)
let t_e = -d_e / (1 + d_e)
let tmag_e = mag(t_e)
let tph_e = cph(t_e) * 180 / pi
wrdata loop_gain.txt tmag tph tmag_e tph_e

* unity_gain_hz is where the integrator loop gain crosses 1
meas ac unity_gain_hz when tmag=1 fall=last
meas ac loop_phase_deg find tph when tmag=1 fall=last
meas ac unity_gain_electrode_hz when tmag_e=1 fall=last
meas ac loop_phase_electrode_deg find tph_e when tmag_e=1 fall=last
let phase_margin_deg = 180 + loop_phase_deg
let phase_margin_electrode_deg = 180 + loop_phase_electrode_deg
echo "phase_margin_deg = $&phase_margin_deg"
echo "phase_margin_electrode_deg = $&phase_margin_electrode_deg"

* open-loop gain at 1 Hz, transconductance at 10 kHz
let gain_low = db(v(xol_low.out))
let gain_mid = db(v(xol_mid.out))
let gain_high = db(v(xol_high.out))
let gm = mag(i(vout_g)) * 1e6
meas ac dc_gain_db find gain_mid at=1
meas ac dc_gain_low_db find gain_low at=1
meas ac dc_gain_high_db find gain_high at=1
meas ac gm_us find gm at=10k
.endc
.end
