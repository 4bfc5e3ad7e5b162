swelta charge into WE at DAC code changes

* array supply, and the kit buffers' own
vdd vdd 0 {vdd}
vlogic logic 0 {vdd}

* IBIAS from the bench
iibias 0 ibias 1u
ribias ibias 0 10g

xbias ibias vbn vbnc vbp vbpc ib_ota ib_cmp ib_dump vdd 0 bias

* bias inputs of the OTA and comparator
xm_ota ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_cmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input held at mid-supply
vwe we 0 {vdd/2}

* VCM with reset released, as while converting, and the dump buffer on DUMP
xvcm vcm tap 0 vdd 0 vcm
xdump vcm dump ib_dump vdd 0 dump

* code sequence 0 1 -1 1 0 15 -15 15 14 15 0 7 8 7 from 1 us, then the de-integration sink
* on and off and the source on and off; one command source for each group of enables that
* move together, 1 ns edges
* After a change of 14 or more units the dump buffer needs 2.5 us to bring DUMP back to VCM,
* so those steps are 3 us apart and the rest 1.9 us.
vsink_1 sink_1_cmd 0 pwl(0n 0 999.5n 0 1000.5n {vdd} 2899.5n {vdd} 2900.5n 0 4799.5n 0 4800.5n {vdd} 6699.5n {vdd} 6700.5n 0 8599.5n 0 8600.5n {vdd} 11599.5n {vdd} 11600.5n 0 14599.5n 0 14600.5n {vdd} 21399.5n {vdd} 21400.5n 0 24399.5n 0 24400.5n {vdd})
vsink_2to7 sink_2to7_cmd 0 pwl(0n 0 8599.5n 0 8600.5n {vdd} 11599.5n {vdd} 11600.5n 0 14599.5n 0 14600.5n {vdd} 21399.5n {vdd} 21400.5n 0 24399.5n 0 24400.5n {vdd})
vsink_8 sink_8_cmd 0 pwl(0n 0 8599.5n 0 8600.5n {vdd} 11599.5n {vdd} 11600.5n 0 14599.5n 0 14600.5n {vdd} 21399.5n {vdd} 21400.5n 0 27399.5n 0 27400.5n {vdd} 29299.5n {vdd} 29300.5n 0)
vsink_9to14 sink_9to14_cmd 0 pwl(0n 0 8599.5n 0 8600.5n {vdd} 11599.5n {vdd} 11600.5n 0 14599.5n 0 14600.5n {vdd} 21399.5n {vdd} 21400.5n 0)
vsink_15 sink_15_cmd 0 pwl(0n 0 8599.5n 0 8600.5n {vdd} 11599.5n {vdd} 11600.5n 0 14599.5n 0 14600.5n {vdd} 17599.5n {vdd} 17600.5n 0 19499.5n 0 19500.5n {vdd} 21399.5n {vdd} 21400.5n 0)
vsource_1 source_1_cmd 0 pwl(0n 0 2899.5n 0 2900.5n {vdd} 4799.5n {vdd} 4800.5n 0 11599.5n 0 11600.5n {vdd} 14599.5n {vdd} 14600.5n 0)
vsource_2to15 source_2to15_cmd 0 pwl(0n 0 11599.5n 0 11600.5n {vdd} 14599.5n {vdd} 14600.5n 0)
vdeint_sink deint_sink_cmd 0 pwl(0n 0 31199.5n 0 31200.5n {vdd} 33099.5n {vdd} 33100.5n 0)
vdeint_source deint_source_cmd 0 pwl(0n 0 34999.5n 0 35000.5n {vdd} 36899.5n {vdd} 36900.5n 0)

* source resistance
rsink_1 sink_1_cmd sink_1_in 1k
rsink_2to7 sink_2to7_cmd sink_2to7_in 1k
rsink_8 sink_8_cmd sink_8_in 1k
rsink_9to14 sink_9to14_cmd sink_9to14_in 1k
rsink_15 sink_15_cmd sink_15_in 1k
rsource_1 source_1_cmd source_1_in 1k
rsource_2to15 source_2to15_cmd source_2to15_in 1k
rdeint_sink deint_sink_cmd deint_sink_in 1k
rdeint_source deint_source_cmd deint_source_in 1k

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* kit buffers, one for each enable
xbuf_sink1 sink_1_in 0 0 logic logic sink1 sky130_fd_sc_hd__buf_1
xbuf_sink2 sink_2to7_in 0 0 logic logic sink2 sky130_fd_sc_hd__buf_1
xbuf_sink3 sink_2to7_in 0 0 logic logic sink3 sky130_fd_sc_hd__buf_1
xbuf_sink4 sink_2to7_in 0 0 logic logic sink4 sky130_fd_sc_hd__buf_1
xbuf_sink5 sink_2to7_in 0 0 logic logic sink5 sky130_fd_sc_hd__buf_1
xbuf_sink6 sink_2to7_in 0 0 logic logic sink6 sky130_fd_sc_hd__buf_1
xbuf_sink7 sink_2to7_in 0 0 logic logic sink7 sky130_fd_sc_hd__buf_1
xbuf_sink8 sink_8_in 0 0 logic logic sink8 sky130_fd_sc_hd__buf_1
xbuf_sink9 sink_9to14_in 0 0 logic logic sink9 sky130_fd_sc_hd__buf_1
xbuf_sink10 sink_9to14_in 0 0 logic logic sink10 sky130_fd_sc_hd__buf_1
xbuf_sink11 sink_9to14_in 0 0 logic logic sink11 sky130_fd_sc_hd__buf_1
xbuf_sink12 sink_9to14_in 0 0 logic logic sink12 sky130_fd_sc_hd__buf_1
xbuf_sink13 sink_9to14_in 0 0 logic logic sink13 sky130_fd_sc_hd__buf_1
xbuf_sink14 sink_9to14_in 0 0 logic logic sink14 sky130_fd_sc_hd__buf_1
xbuf_sink15 sink_15_in 0 0 logic logic sink15 sky130_fd_sc_hd__buf_1
xbuf_source1 source_1_in 0 0 logic logic source1 sky130_fd_sc_hd__buf_1
xbuf_source2 source_2to15_in 0 0 logic logic source2 sky130_fd_sc_hd__buf_1
xbuf_source3 source_2to15_in 0 0 logic logic source3 sky130_fd_sc_hd__buf_1
xbuf_source4 source_2to15_in 0 0 logic logic source4 sky130_fd_sc_hd__buf_1
xbuf_source5 source_2to15_in 0 0 logic logic source5 sky130_fd_sc_hd__buf_1
xbuf_source6 source_2to15_in 0 0 logic logic source6 sky130_fd_sc_hd__buf_1
xbuf_source7 source_2to15_in 0 0 logic logic source7 sky130_fd_sc_hd__buf_1
xbuf_source8 source_2to15_in 0 0 logic logic source8 sky130_fd_sc_hd__buf_1
xbuf_source9 source_2to15_in 0 0 logic logic source9 sky130_fd_sc_hd__buf_1
xbuf_source10 source_2to15_in 0 0 logic logic source10 sky130_fd_sc_hd__buf_1
xbuf_source11 source_2to15_in 0 0 logic logic source11 sky130_fd_sc_hd__buf_1
xbuf_source12 source_2to15_in 0 0 logic logic source12 sky130_fd_sc_hd__buf_1
xbuf_source13 source_2to15_in 0 0 logic logic source13 sky130_fd_sc_hd__buf_1
xbuf_source14 source_2to15_in 0 0 logic logic source14 sky130_fd_sc_hd__buf_1
xbuf_source15 source_2to15_in 0 0 logic logic source15 sky130_fd_sc_hd__buf_1
xbuf_deint_sink deint_sink_in 0 0 logic logic deint_sink sky130_fd_sc_hd__buf_1
xbuf_deint_source deint_source_in 0 0 logic logic deint_source sky130_fd_sc_hd__buf_1

xdac we dump sink1 sink2 sink3 sink4 sink5 sink6 sink7 sink8 sink9 sink10 sink11 sink12
+ sink13 sink14 sink15 source1 source2 source3 source4 source5 source6 source7 source8 source9
+ source10 source11 source12 source13 source14 source15 vbn vbnc vbp vbpc vdd 0 dac
xdeint we dump deint_sink deint_source vbn vbnc vbp vbpc vdd 0 deint

* Gear, not trapezoidal: trap rings in the current of the WE source by hundreds of nA
* for microseconds after an edge, far above the charge we look for.
.option method=gear reltol=1e-5

.control
set num_threads=1
save vwe#branch vdd#branch
* The step is held to 10 ns between the edges. Against a run held to 1 ns every charge
* moved by less than 0.1 fC at tt, ss_cold and ff_hot, and the run takes a tenth of the time.
tran 1n 38.7u 0 10n

* charge beyond the ideal step: old current until the command edge, new current after it
* The integral runs 1.4 us past a small change and 2.5 us past a large one, where the current
* is within 20 pA of its final value at ff_hot.
meas tran before_0_1 avg i(vwe) from=0.6u to=0.9u
meas tran during_0_1 integ i(vwe) from=0.9u to=2.4u
meas tran after_0_1 avg i(vwe) from=2.4u to=2.7u
let q_0_1_fc = 1e15 * (during_0_1 - 0.1u * before_0_1 - 1.4u * after_0_1)
echo q_0_1_fc = $&q_0_1_fc

meas tran before_1_m1 avg i(vwe) from=2.5u to=2.8u
meas tran during_1_m1 integ i(vwe) from=2.8u to=4.3u
meas tran after_1_m1 avg i(vwe) from=4.3u to=4.6u
let q_1_m1_fc = 1e15 * (during_1_m1 - 0.1u * before_1_m1 - 1.4u * after_1_m1)
echo q_1_m1_fc = $&q_1_m1_fc

meas tran before_m1_1 avg i(vwe) from=4.4u to=4.7u
meas tran during_m1_1 integ i(vwe) from=4.7u to=6.2u
meas tran after_m1_1 avg i(vwe) from=6.2u to=6.5u
let q_m1_1_fc = 1e15 * (during_m1_1 - 0.1u * before_m1_1 - 1.4u * after_m1_1)
echo q_m1_1_fc = $&q_m1_1_fc

meas tran before_1_0 avg i(vwe) from=6.3u to=6.6u
meas tran during_1_0 integ i(vwe) from=6.6u to=8.1u
meas tran after_1_0 avg i(vwe) from=8.1u to=8.4u
let q_1_0_fc = 1e15 * (during_1_0 - 0.1u * before_1_0 - 1.4u * after_1_0)
echo q_1_0_fc = $&q_1_0_fc

meas tran before_0_15 avg i(vwe) from=8.2u to=8.5u
meas tran during_0_15 integ i(vwe) from=8.5u to=11.1u
meas tran after_0_15 avg i(vwe) from=11.1u to=11.4u
let q_0_15_fc = 1e15 * (during_0_15 - 0.1u * before_0_15 - 2.5u * after_0_15)
echo q_0_15_fc = $&q_0_15_fc

meas tran before_15_m15 avg i(vwe) from=11.2u to=11.5u
meas tran during_15_m15 integ i(vwe) from=11.5u to=14.1u
meas tran after_15_m15 avg i(vwe) from=14.1u to=14.4u
let q_15_m15_fc = 1e15 * (during_15_m15 - 0.1u * before_15_m15 - 2.5u * after_15_m15)
echo q_15_m15_fc = $&q_15_m15_fc

meas tran before_m15_15 avg i(vwe) from=14.2u to=14.5u
meas tran during_m15_15 integ i(vwe) from=14.5u to=17.1u
meas tran after_m15_15 avg i(vwe) from=17.1u to=17.4u
let q_m15_15_fc = 1e15 * (during_m15_15 - 0.1u * before_m15_15 - 2.5u * after_m15_15)
echo q_m15_15_fc = $&q_m15_15_fc

meas tran before_15_14 avg i(vwe) from=17.2u to=17.5u
meas tran during_15_14 integ i(vwe) from=17.5u to=19u
meas tran after_15_14 avg i(vwe) from=19u to=19.3u
let q_15_14_fc = 1e15 * (during_15_14 - 0.1u * before_15_14 - 1.4u * after_15_14)
echo q_15_14_fc = $&q_15_14_fc

meas tran before_14_15 avg i(vwe) from=19.1u to=19.4u
meas tran during_14_15 integ i(vwe) from=19.4u to=20.9u
meas tran after_14_15 avg i(vwe) from=20.9u to=21.2u
let q_14_15_fc = 1e15 * (during_14_15 - 0.1u * before_14_15 - 1.4u * after_14_15)
echo q_14_15_fc = $&q_14_15_fc

meas tran before_15_0 avg i(vwe) from=21u to=21.3u
meas tran during_15_0 integ i(vwe) from=21.3u to=23.9u
meas tran after_15_0 avg i(vwe) from=23.9u to=24.2u
let q_15_0_fc = 1e15 * (during_15_0 - 0.1u * before_15_0 - 2.5u * after_15_0)
echo q_15_0_fc = $&q_15_0_fc

meas tran before_7_8 avg i(vwe) from=27u to=27.3u
meas tran during_7_8 integ i(vwe) from=27.3u to=28.8u
meas tran after_7_8 avg i(vwe) from=28.8u to=29.1u
let q_7_8_fc = 1e15 * (during_7_8 - 0.1u * before_7_8 - 1.4u * after_7_8)
echo q_7_8_fc = $&q_7_8_fc

meas tran before_8_7 avg i(vwe) from=28.9u to=29.2u
meas tran during_8_7 integ i(vwe) from=29.2u to=30.7u
meas tran after_8_7 avg i(vwe) from=30.7u to=31u
let q_8_7_fc = 1e15 * (during_8_7 - 0.1u * before_8_7 - 1.4u * after_8_7)
echo q_8_7_fc = $&q_8_7_fc

meas tran before_deint_sink_on avg i(vwe) from=30.8u to=31.1u
meas tran during_deint_sink_on integ i(vwe) from=31.1u to=32.6u
meas tran after_deint_sink_on avg i(vwe) from=32.6u to=32.9u
let q_deint_sink_on_fc = 1e15 * (during_deint_sink_on - 0.1u * before_deint_sink_on - 1.4u * after_deint_sink_on)
echo q_deint_sink_on_fc = $&q_deint_sink_on_fc

meas tran before_deint_sink_off avg i(vwe) from=32.7u to=33u
meas tran during_deint_sink_off integ i(vwe) from=33u to=34.5u
meas tran after_deint_sink_off avg i(vwe) from=34.5u to=34.8u
let q_deint_sink_off_fc = 1e15 * (during_deint_sink_off - 0.1u * before_deint_sink_off - 1.4u * after_deint_sink_off)
echo q_deint_sink_off_fc = $&q_deint_sink_off_fc

meas tran before_deint_source_on avg i(vwe) from=34.6u to=34.9u
meas tran during_deint_source_on integ i(vwe) from=34.9u to=36.4u
meas tran after_deint_source_on avg i(vwe) from=36.4u to=36.7u
let q_deint_source_on_fc = 1e15 * (during_deint_source_on - 0.1u * before_deint_source_on - 1.4u * after_deint_source_on)
echo q_deint_source_on_fc = $&q_deint_source_on_fc

meas tran before_deint_source_off avg i(vwe) from=36.5u to=36.8u
meas tran during_deint_source_off integ i(vwe) from=36.8u to=38.3u
meas tran after_deint_source_off avg i(vwe) from=38.3u to=38.6u
let q_deint_source_off_fc = 1e15 * (during_deint_source_off - 0.1u * before_deint_source_off - 1.4u * after_deint_source_off)
echo q_deint_source_off_fc = $&q_deint_source_off_fc

* worst DAC change
* A list of values in compose reads "3.35 -0.07" as one difference, so the charges are
* compared one by one.
let worst = 0
foreach change 0_1 1_m1 m1_1 1_0 0_15 15_m15 m15_15 15_14 14_15 15_0 7_8 8_7
  let charge = abs(q_{$change}_fc)
  if charge > worst
    let worst = charge
  end
end
echo injected_fc = $&worst

* supply of bias, DAC and deint at code 0, with the bias inputs above
meas tran supply avg i(vdd) from=0.2u to=0.9u
let idd_array = -1e6 * supply
echo idd_array_ua = $&idd_array
.endc

.end
