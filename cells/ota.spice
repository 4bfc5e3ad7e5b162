* integrator OTA: recycling folded cascode, nfet_01v8_lvt input pair
.subckt ota inp inn out ibias vdd vss

* input pair, each side split 4:1 so the mirrored branch carries little current
* 40 um fingers for gate area against 1/f noise. Eight of them (twice the first cut) put the
* pair at 12 nA/um, where gm/ID is 25 even at ff_hot. L=3 rather than 2 takes a quarter off their
* drain conductance at the folding nodes, which the gain at VCM + 0.6 V needs at 1.71 V and 70 C.
xm1a fa inp tail vss sky130_fd_pr__nfet_01v8_lvt w=320 l=3 nf=8 ad=92.8 as=92.8 pd=640.58 ps=640.58
xm2a fb inn tail vss sky130_fd_pr__nfet_01v8_lvt w=320 l=3 nf=8 ad=92.8 as=92.8 pd=640.58 ps=640.58
xm1b gl inp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=3 nf=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm2b gr inn tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=3 nf=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* tail, 50 fingers of the vbnc stack (10 uA)
* Five fingers more than the first cut, since width alone leaves gm near 190 uS at ff_hot. The
* fifth pays back the gm that the lower mirror VSD costs at ff, 1.71 V, 70 C.
xmt2 tail vbnc tm vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=50 ad=29 as=29 pd=200.58 ps=200.58
xmt1 tm vbnc vss vss sky130_fd_pr__nfet_01v8 w=50 l=16 nf=50 ad=14.5 as=14.5 pd=100.58 ps=100.58

* recycling mirrors 1:6 with cascoded diodes, so both sides sit at the same VSD
* Regular-threshold devices, because at the 0.13 to 0.15 V left for them the lvt device's output
* conductance is three times higher. The lvt mirror lost 15 % of gm at the folding nodes and held
* the gain at VCM + 0.6 V to 57 dB at ss_cold. L=2 would cost 7 degrees of phase margin.
* The ratio is 6 rather than 5 because the small branch of the pair sees about 0.3 V of drain
* voltage and loses an eighth of its share through DIBL, and 5 left 0.2 uA for the cascodes.
* The cascoded diodes match xm5 in width, so sl and fa sit at the same voltage.
xmp1 sl gl vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmc1 gl ibias sl vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp3 fb gl vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=6 ad=27.84 as=27.84 pd=192.58 ps=192.58
xmp2 sr gr vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmc2 gr ibias sr vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp4 fa gr vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=6 ad=27.84 as=27.84 pd=192.58 ps=192.58

* output cascodes
* At VCM + 0.6 V and 1.71 V the mirror and xm6 share 0.255 V, and at 70 C both need about
* 0.12 V in weak inversion. Half the first cut's W/L raises their VSG, which moves 35 mV from
* the mirror to xm6 (0.14 and 0.12 V at ff, 1.71 V, 70 C). Only xm6 is long: L=4 adds 0.8 dB at
* the top of the swing and 4 to 5 dB at VCM. The same length on xm5 and the diodes gained
* nothing more and cost another 1.3 degrees of phase margin.
xm5 pl ibias fa vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm6 out ibias fb vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58

* output mirror, low-voltage cascode; long mirror devices for 1/f noise
xm9 pl vbnc nl vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm10 out vbnc nr vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7 nl pl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8 nr pl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias: the ibias sink runs through a self-cascode PMOS diode, whose
* long top device sets the 0.18 V across the recycling mirrors
xmb1 bp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb2 ibias ibias bp vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=5 ad=29 as=29 pd=200.58 ps=200.58

* one finger of that stack feeds 0.2 uA to the NMOS self-cascode diode
xmb3 bq ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4 vbnc ibias bq vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb5 vbnc vbnc bn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb6 bn vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation at WE, 26.5 pF
* A capacitor at the output would divide the effective gm seen by the electrode
* by 1 + C/C_f; at WE it only lowers the feedback factor. It is sized at ss with low
* capacitors, where the MIM corner shrinks it and C_f together and lifts the crossover by 19 %
* while the transistors' poles stay put. 20 pF left 57.7 degrees there.
xcw inn vss sky130_fd_pr__cap_mim_m3_1 w=115 l=115

.ends
