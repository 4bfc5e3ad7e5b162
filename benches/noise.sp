swelta input-referred noise, .noise estimate
* The integrator front end as it converts on the rising ramp: code +5, sink reference on WE.
* The reference is on for 40 nA / 200 nA of each frame; counting it as always on is pessimistic.

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 1u
rbias vdd ibias 10G

xbias ibias vbn vbnc vbp vbpc ib_ota ib_cmp ib_dump vdd vss bias
* reset released, as while converting
xvcm vcm tap vss vdd vss vcm
xota vcm we vout ib_ota vdd vss ota
xdump vcm dump ib_dump vdd vss dump
xdac we dump vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vbn vbnc vbp vbpc vdd vss dac
xdeint we dump vdd vss vbn vbnc vbp vbpc vdd vss deint
xcf1 we vout sky130_fd_pr__cap_mim_m3_1 w=35.25 l=35.25
xcf2 we vout sky130_fd_pr__cap_mim_m3_1 w=35.25 l=35.25
xcf3 we vout sky130_fd_pr__cap_mim_m3_1 w=35.25 l=35.25
xcf4 we vout sky130_fd_pr__cap_mim_m3_1 w=35.25 l=35.25
cw_we we vss 100f
cw_vout vout vss 60f

* bench-only DC path across the integrating capacitor
* 1 TH and 10 pF resonate near 0.05 Hz, below the band, and an inductor adds no noise.
lhold vout we 1T

* background that the ramp drives through the double layer, balanced at DC
ibackground vss we 600n

* electrode
vre re 0 {vdd/2}
rsolution re layer 10k
cdouble layer we 1n
ifaradic layer we dc 0 ac 1

* integrating capacitor alone, to read its value at this corner
xcm1 cf_probe 0 sky130_fd_pr__cap_mim_m3_1 w=35.25 l=35.25
xcm2 cf_probe 0 sky130_fd_pr__cap_mim_m3_1 w=35.25 l=35.25
xcm3 cf_probe 0 sky130_fd_pr__cap_mim_m3_1 w=35.25 l=35.25
xcm4 cf_probe 0 sky130_fd_pr__cap_mim_m3_1 w=35.25 l=35.25
vcf cf_probe 0 dc 0 ac 1

* comparator at its threshold, clock high so the preamp is live
xcmp vcm threshold vdd crossing ib_cmp vdd vss comparator
vthreshold threshold vcm_copy dc 0 ac 1
ecopy vcm_copy 0 vcm 0 1
cw_crossing crossing vss 10f

.control
set num_threads=1
op
let vcm_error_mv = (v(vcm) - v(vdd) / 2) * 1000
echo "vcm_error_mv = $&vcm_error_mv"
let tap_offset_mv = (v(tap) - v(vcm)) * 1000
echo "tap_offset_mv = $&tap_offset_mv"
let offset_mv = (v(vout) - v(vcm)) * 1000
echo "vout_offset_mv = $&offset_mv"
if abs(offset_mv) < 50
  ac lin 1 1k 1k
  let cf = mag(i(vcf)) / (2 * pi * 1k)
  let cf_pf = cf * 1e12
  echo "integrator_cap_pf = $&cf_pf"
  set cf_value = "$&cf"

  * The count averages the current that reaches C_f, so the output noise is turned into current
  * through C_f. Referring it to the faradic source instead would divide by the electrode's
  * 16 kHz pole and count noise that never reaches the integrator.
  noise v(vout) ifaradic dec 20 1 10meg
  setplot noise1
  let current_density = onoise_spectrum * 2 * pi * frequency * $cf_value
  wrdata integrator_noise.txt current_density
  noise v(xcmp.pre_p, xcmp.pre_n) vthreshold dec 20 1 1g
  setplot noise3
  let gain = onoise_spectrum[0] / inoise_spectrum[0]
  let threshold_density = onoise_spectrum / gain
  wrdata comparator_noise.txt threshold_density
else
  echo "the integrator output is more than 50 mV off VCM; no noise figure"
end
.endc
.end
