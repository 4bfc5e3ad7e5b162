swelta start-up: DAC and reference currents

* The early run ramps the supply from 0 V over 5 us with IBIAS at 1 uA from the start, as the
* channel bench does, and gives the rows. The late run, with late = 1 (make startup-late), ramps
* the supply over 20 us and IBIAS in from 30 to 40 us, for the reset time that the datasheet asks
* after IBIAS is valid. It stays out of CI: with the bias absent and sign-off's HSPICE
* compatibility mode, the solver crawls through the first 30 us at tt (15 minutes of a loaded
* machine in the .ci/run at be5ec10, against 2 minutes without that mode).
.param late = 0
vlate late_flag 0 {late}
.param t_supply = 5u
.param i_start = 1u
.param t_ibias_start = 1u
.param t_ibias_end = 2u

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply and bench rail, both from 0 V
vsupply vdd 0 pwl(0 0 {t_supply} {vdd})
vbench bench 0 pwl(0 0 {t_supply} {vdd})

* DAC and reference groups, WE and DUMP held at VDD/2 through meters
* Two copies of the channel's bias, DAC and reference: copy a steers five sink units and the
* reference sink to WE, copy b five source units and the reference source. The reference has
* its own meters, so each copy gives two groups in one run.
xsink_side we_a dump_a ref_we_a ref_dump_a vdd bench vdd 0 vdd 0 startup_array
xsource_side we_b dump_b ref_we_b ref_dump_b vdd bench 0 vdd 0 vdd startup_array
vwe_a half we_a 0
vdump_a half dump_a 0
vref_we_a half ref_we_a 0
vref_dump_a half ref_dump_a 0
vwe_b half we_b 0
vdump_b half dump_b 0
vref_we_b half ref_we_b 0
vref_dump_b half ref_dump_b 0
vhalf half 0 pwl(0 0 {t_supply} {vdd/2})

.subckt startup_array we dump ref_we ref_dump vdd bench sink_level source_level ref_sink_level ref_source_level
iibias bench ibias pwl(0 {i_start} {t_ibias_start} {i_start} {t_ibias_end} 1u)
ribias bench ibias 10G
xbias ibias vbn vbnc vbp vbpc ib_ota ib_cmp ib_dump vdd 0 bias

* bias inputs of the OTA, comparator and dump buffer
xm_ota ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_cmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_dump ib_dump ib_dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enables through kit buffers, as the logic drives them
xb_sink sink_level 0 0 vdd vdd sink sky130_fd_sc_hd__buf_1
xb_source source_level 0 0 vdd vdd source sky130_fd_sc_hd__buf_1
xb_ref_sink ref_sink_level 0 0 vdd vdd ref_sink sky130_fd_sc_hd__buf_1
xb_ref_source ref_source_level 0 0 vdd vdd ref_source sky130_fd_sc_hd__buf_1
xb_off 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_1

xdac we dump sink sink sink sink sink off off off off off off off off off off
+ source source source source source off off off off off off off off off off
+ vbn vbnc vbp vbpc vdd 0 dac
xdeint ref_we ref_dump ref_sink ref_source vbn vbnc vbp vbpc vdd 0 deint

* wire loads of the channel
cw_vbn vbn 0 40f
cw_vbnc vbnc 0 40f
cw_vbp vbp 0 40f
cw_vbpc vbpc 0 40f
.ends startup_array

* Gear integration: with the trapezoidal rule the reference sink's meter current alternated by
* 0.9 % from one step to the next at ff_hot, and its last point then fell outside the band.
.option reltol=1e-4 method=gear

.control
set num_threads=1
option klu
save vwe_a#branch vref_we_a#branch vwe_b#branch vref_we_b#branch
tran 50n 300u 0 250n

* last time that each group leaves a 0.1 % band around its value at the end of the run
let current = i(vwe_a)
let final = current[length(current) - 1]
let startup_sink_us = 1e6 * vecmax(time * (abs(current - final) gt 1e-3 * abs(final)))
echo "startup_sink_us = $&startup_sink_us"
let current = i(vwe_b)
let final = current[length(current) - 1]
let startup_source_us = 1e6 * vecmax(time * (abs(current - final) gt 1e-3 * abs(final)))
echo "startup_source_us = $&startup_source_us"
let current = i(vref_we_a)
let final = current[length(current) - 1]
let startup_ref_sink_us = 1e6 * vecmax(time * (abs(current - final) gt 1e-3 * abs(final)))
echo "startup_ref_sink_us = $&startup_ref_sink_us"
let current = i(vref_we_b)
let final = current[length(current) - 1]
let startup_ref_source_us = 1e6 * vecmax(time * (abs(current - final) gt 1e-3 * abs(final)))
echo "startup_ref_source_us = $&startup_ref_source_us"
destroy all

* late run: supply over 20 us, IBIAS ramped in from 30 to 40 us, times from 40 us
let late_run = @vlate[dc]
if late_run > 0.5
alterparam t_supply = 20u
alterparam i_start = 0
alterparam t_ibias_start = 30u
alterparam t_ibias_end = 40u
reset
* reset re-loads the circuit with the default sparse solver, which takes far longer on two DAC copies
option klu
* The step is held to 1 us, as in the start-up reset bench. With the bias absent and a 250 ns
* limit, the sink copy's solver rejected one step in four and the first 30 us took 650 s at ff_hot.
save vwe_a#branch vref_we_a#branch vwe_b#branch vref_we_b#branch
tran 50n 300u 0 1u
let current = i(vwe_a)
let final = current[length(current) - 1]
let startup_sink_after_bias_us = 1e6 * vecmax(time * (abs(current - final) gt 1e-3 * abs(final))) - 40
echo "startup_sink_after_bias_us = $&startup_sink_after_bias_us"
let current = i(vwe_b)
let final = current[length(current) - 1]
let startup_source_after_bias_us = 1e6 * vecmax(time * (abs(current - final) gt 1e-3 * abs(final))) - 40
echo "startup_source_after_bias_us = $&startup_source_after_bias_us"
let current = i(vref_we_a)
let final = current[length(current) - 1]
let startup_ref_sink_after_bias_us = 1e6 * vecmax(time * (abs(current - final) gt 1e-3 * abs(final))) - 40
echo "startup_ref_sink_after_bias_us = $&startup_ref_sink_after_bias_us"
let current = i(vref_we_b)
let final = current[length(current) - 1]
let startup_ref_source_after_bias_us = 1e6 * vecmax(time * (abs(current - final) gt 1e-3 * abs(final))) - 40
echo "startup_ref_source_after_bias_us = $&startup_ref_source_after_bias_us"
end
.endc
.end
