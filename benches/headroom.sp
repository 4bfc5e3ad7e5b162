swelta DAC and reference currents with WE and DUMP away from VCM, DC

* A change of 0.1 % is 0.4 nA: the solver's own tolerance on the meter currents must sit
* well below it, or the figure is the solver's noise.
.option reltol=1e-6 abstol=1e-16 vntol=1e-9 gmin=1e-15

vdd vdd 0 {vdd}

* IBIAS from the bench
iibias 0 ibias 1u
ribias ibias 0 10g

xbias ibias vbn vbnc vbp vbpc ib_ota ib_cmp ib_dump vdd 0 bias

* bias inputs of the OTA, comparator and dump buffer
xm_ota ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_cmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_dump ib_dump ib_dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WE and DUMP forced, through meters
* One sweep walks nine WE and DUMP levels (together, apart, each alone) and, at each level,
* five steering states: 0 all to DUMP, 1 sink units 1 to 5, 2 source units 1 to 5,
* 3 reference sink, 4 reference source.
vstep step 0 0
bpoint point 0 v = floor(v(step) / 5 + 0.01)
bstate state 0 v = v(step) - 5 * v(point)
bwe we_drive 0 v = {vdd/2} + pwl(v(point), 0, 0, 1, 0.15, 2, -0.15, 3, 0.15, 4, -0.15, 5, 0.15, 6, -0.15, 7, 0, 8, 0)
bdump dump_drive 0 v = {vdd/2} + pwl(v(point), 0, 0, 1, 0.15, 2, -0.15, 3, -0.15, 4, 0.15, 5, 0, 6, 0, 7, 0.15, 8, -0.15)
vwe we_drive we 0
vdump dump_drive dump 0

bsink_five sink_five 0 v = {vdd} * (abs(v(state) - 1) < 0.5)
bsource_five source_five 0 v = {vdd} * (abs(v(state) - 2) < 0.5)
bref_sink ref_sink 0 v = {vdd} * (abs(v(state) - 3) < 0.5)
bref_source ref_source 0 v = {vdd} * (abs(v(state) - 4) < 0.5)

xdac we dump sink_five sink_five sink_five sink_five sink_five 0 0 0 0 0 0 0
+ 0 0 0 source_five source_five source_five source_five source_five 0 0 0 0
+ 0 0 0 0 0 0 vbn vbnc vbp vbpc vdd 0 dac

xdeint we dump ref_sink ref_source vbn vbnc vbp vbpc vdd 0 deint

.control
set num_threads=1
save vwe#branch vdump#branch
dc vstep 0 44 1

* sinks positive: each group on WE, and each group parked on DUMP
let into_we = i(vwe)
let into_dump = i(vdump)
let on_we = vector(36)
let on_dump = vector(36)
let point = 0
while point < 9
  let base = 5 * point
  let on_we[4 * point] = into_we[base + 1] - into_we[base]
  let on_we[4 * point + 1] = into_we[base] - into_we[base + 2]
  let on_we[4 * point + 2] = into_we[base + 3] - into_we[base]
  let on_we[4 * point + 3] = into_we[base] - into_we[base + 4]
  let on_dump[4 * point] = into_dump[base] - into_dump[base + 1]
  let on_dump[4 * point + 1] = into_dump[base + 2] - into_dump[base]
  let on_dump[4 * point + 2] = into_dump[base] - into_dump[base + 3]
  let on_dump[4 * point + 3] = into_dump[base + 4] - into_dump[base]
  let point = point + 1
end

* largest change against the group on WE with both at VCM
let shift = vector(4)
let group = 0
while group < 4
  let worst = 0
  let point = 0
  while point < 9
    let worst = max(worst, abs(on_we[4 * point + group] - on_we[group]))
    let worst = max(worst, abs(on_dump[4 * point + group] - on_we[group]))
    let point = point + 1
  end
  let shift[group] = 1e9 * worst
  let group = group + 1
end
let sink_five_shift_na = shift[0]
let source_five_shift_na = shift[1]
let ref_sink_shift_na = shift[2]
let ref_source_shift_na = shift[3]
echo sink_five_shift_na = $&sink_five_shift_na
echo source_five_shift_na = $&source_five_shift_na
echo ref_sink_shift_na = $&ref_sink_shift_na
echo ref_source_shift_na = $&ref_source_shift_na
.endc

.end
