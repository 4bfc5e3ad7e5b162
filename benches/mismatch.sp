swelta DAC five-unit sums and de-integration references against IBIAS, DC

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

* steps: 0 all to DUMP, 1 sink units 1 to 5, 2 source units 1 to 5,
* 3 reference sink, 4 reference source
vstep step 0 0
bsink_five sink_five 0 v = {vdd} * (abs(v(step) - 1) < 0.5)
bsource_five source_five 0 v = {vdd} * (abs(v(step) - 2) < 0.5)
bref_sink ref_sink 0 v = {vdd} * (abs(v(step) - 3) < 0.5)
bref_source ref_source 0 v = {vdd} * (abs(v(step) - 4) < 0.5)

xdac we dump sink_five sink_five sink_five sink_five sink_five 0 0 0 0 0 0 0
+ 0 0 0 source_five source_five source_five source_five source_five 0 0 0 0
+ 0 0 0 0 0 0 vbn vbnc vbp vbpc vdd 0 dac

xdeint we dump ref_sink ref_source vbn vbnc vbp vbpc vdd 0 deint

.control
set num_threads=1
save vwe#branch ibias vdd vbp xdac.xsink1.drain xdac.xsink1.steer xdac.xsource1.drain xdac.xsource1.steer
dc vstep 0 4 1

* current into WE (sinks positive) against shares of the IBIAS that the channel takes
let into_we = -i(vwe)
let taken = 1u - v(ibias)[0] / 10g
let sink_five_error_na = 1e9 * (into_we[1] - into_we[0] - 0.4 * taken)
let source_five_error_na = 1e9 * (into_we[0] - into_we[2] - 0.4 * taken)
let ref_sink_error_pct = 100 * ((into_we[3] - into_we[0]) / (0.2 * taken) - 1)
let ref_source_error_pct = 100 * ((into_we[0] - into_we[4]) / (0.2 * taken) - 1)
echo sink_five_error_na = $&sink_five_error_na
echo source_five_error_na = $&source_five_error_na
echo ref_sink_error_pct = $&ref_sink_error_pct
echo ref_source_error_pct = $&ref_source_error_pct

* headroom of a steered unit
let vbp_v = v(vbp)[1]
let sink_unit_vds_v = v(xdac.xsink1.drain)[1]
let sink_cascode_vds_v = v(xdac.xsink1.steer)[1] - v(xdac.xsink1.drain)[1]
let source_unit_vsd_v = v(vdd)[2] - v(xdac.xsource1.drain)[2]
let source_cascode_vsd_v = v(xdac.xsource1.drain)[2] - v(xdac.xsource1.steer)[2]
echo vbp_v = $&vbp_v
echo sink_unit_vds_v = $&sink_unit_vds_v
echo sink_cascode_vds_v = $&sink_cascode_vds_v
echo source_unit_vsd_v = $&source_unit_vsd_v
echo source_cascode_vsd_v = $&source_cascode_vsd_v
.endc

.end
