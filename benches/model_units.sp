swelta DAC units and de-integration references one at a time, DC

vdd vdd 0 {vdd}

* IBIAS from the bench
iibias 0 ibias 1u
ribias ibias 0 10g

xbias ibias vbn vbnc vbp vbpc ib_ota ib_cmp ib_dump vdd 0 bias

* bias inputs of the OTA, comparator and dump buffer
xm_ota ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_cmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_dump ib_dump ib_dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* instrument on WE and DUMP
vwe we 0 {vdd/2}
vdump dump 0 {vdd/2}

* step 0: every unit on DUMP; steps 1 to 15: sink unit k alone; 16 to 30: source unit k - 15;
* 31: reference sink; 32: reference source
vstep step 0 0
bsink1 sink1 0 v = {vdd} * (abs(v(step) - 1) < 0.5)
bsink2 sink2 0 v = {vdd} * (abs(v(step) - 2) < 0.5)
bsink3 sink3 0 v = {vdd} * (abs(v(step) - 3) < 0.5)
bsink4 sink4 0 v = {vdd} * (abs(v(step) - 4) < 0.5)
bsink5 sink5 0 v = {vdd} * (abs(v(step) - 5) < 0.5)
bsink6 sink6 0 v = {vdd} * (abs(v(step) - 6) < 0.5)
bsink7 sink7 0 v = {vdd} * (abs(v(step) - 7) < 0.5)
bsink8 sink8 0 v = {vdd} * (abs(v(step) - 8) < 0.5)
bsink9 sink9 0 v = {vdd} * (abs(v(step) - 9) < 0.5)
bsink10 sink10 0 v = {vdd} * (abs(v(step) - 10) < 0.5)
bsink11 sink11 0 v = {vdd} * (abs(v(step) - 11) < 0.5)
bsink12 sink12 0 v = {vdd} * (abs(v(step) - 12) < 0.5)
bsink13 sink13 0 v = {vdd} * (abs(v(step) - 13) < 0.5)
bsink14 sink14 0 v = {vdd} * (abs(v(step) - 14) < 0.5)
bsink15 sink15 0 v = {vdd} * (abs(v(step) - 15) < 0.5)
bsource1 source1 0 v = {vdd} * (abs(v(step) - 16) < 0.5)
bsource2 source2 0 v = {vdd} * (abs(v(step) - 17) < 0.5)
bsource3 source3 0 v = {vdd} * (abs(v(step) - 18) < 0.5)
bsource4 source4 0 v = {vdd} * (abs(v(step) - 19) < 0.5)
bsource5 source5 0 v = {vdd} * (abs(v(step) - 20) < 0.5)
bsource6 source6 0 v = {vdd} * (abs(v(step) - 21) < 0.5)
bsource7 source7 0 v = {vdd} * (abs(v(step) - 22) < 0.5)
bsource8 source8 0 v = {vdd} * (abs(v(step) - 23) < 0.5)
bsource9 source9 0 v = {vdd} * (abs(v(step) - 24) < 0.5)
bsource10 source10 0 v = {vdd} * (abs(v(step) - 25) < 0.5)
bsource11 source11 0 v = {vdd} * (abs(v(step) - 26) < 0.5)
bsource12 source12 0 v = {vdd} * (abs(v(step) - 27) < 0.5)
bsource13 source13 0 v = {vdd} * (abs(v(step) - 28) < 0.5)
bsource14 source14 0 v = {vdd} * (abs(v(step) - 29) < 0.5)
bsource15 source15 0 v = {vdd} * (abs(v(step) - 30) < 0.5)
bref_sink ref_sink 0 v = {vdd} * (abs(v(step) - 31) < 0.5)
bref_source ref_source 0 v = {vdd} * (abs(v(step) - 32) < 0.5)

xdac we dump sink1 sink2 sink3 sink4 sink5 sink6 sink7 sink8 sink9 sink10 sink11 sink12
+ sink13 sink14 sink15 source1 source2 source3 source4 source5 source6 source7 source8 source9
+ source10 source11 source12 source13 source14 source15 vbn vbnc vbp vbpc vdd 0 dac
xdeint we dump ref_sink ref_source vbn vbnc vbp vbpc vdd 0 deint

.control
set num_threads=1
save vwe#branch
dc vstep 0 32 1

* current taken from WE by each step, against step 0 (sinks positive, sources negative)
let into_we = -i(vwe)
let index = 1
while index < 33
  let taken = 1e9 * (into_we[index] - into_we[0])
  echo "swelta step$&index = $&taken"
  let index = index + 1
end
let idle = 1e9 * into_we[0]
echo "swelta idle = $&idle"
.endc

.end
