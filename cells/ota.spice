* integrator OTA: recycling folded cascode, nfet_01v8_lvt input pair
.subckt ota inp inn out ibias vdd vss

* input pair, each side split 4:1 so the mirrored branch carries little current
* 40 um fingers for gate area against 1/f noise. Eight of them (twice the first cut) put the
* pair at 12 nA/um, where gm/ID is 25 even at ff_hot.
xm1a fa inp tail vss sky130_fd_pr__nfet_01v8_lvt w=320 l=2 nf=8 ad=92.8 as=92.8 pd=640.58 ps=640.58
xm2a fb inn tail vss sky130_fd_pr__nfet_01v8_lvt w=320 l=2 nf=8 ad=92.8 as=92.8 pd=640.58 ps=640.58
xm1b gl inp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm2b gr inn tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* tail, 49 fingers of the vbnc stack (9.8 uA)
* Four fingers more than the first cut, since width alone leaves gm near 190 uS at ff_hot.
xmt2 tail vbnc tm vss sky130_fd_pr__nfet_01v8 w=98 l=2 nf=49 ad=28.42 as=28.42 pd=196.58 ps=196.58
xmt1 tm vbnc vss vss sky130_fd_pr__nfet_01v8 w=49 l=16 nf=49 ad=14.21 as=14.21 pd=98.58 ps=98.58

* recycling mirrors 1:6 with cascoded diodes, so both sides sit at the same VSD
* Regular-threshold devices, because at the 0.13 to 0.18 V left for them the lvt device's output
* conductance is three times higher. The lvt mirror lost 15 % of gm at the folding nodes and held
* the gain at VCM + 0.6 V to 57 dB at ss_cold. L=2 would cost 7 degrees of phase margin.
* The ratio is 6 rather than 5 because the small branch of the pair now sees about 0.3 V of drain
* voltage and loses a sixth of its share through DIBL, and 5 left 0.2 uA for the cascodes.
xmp1 sl gl vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmc1 gl ibias sl vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmp3 fb gl vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=6 ad=27.84 as=27.84 pd=192.58 ps=192.58
xmp2 sr gr vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmc2 gr ibias sr vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmp4 fa gr vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=6 ad=27.84 as=27.84 pd=192.58 ps=192.58

* output cascodes, wide for gm against the folding nodes' conductance
xm5 pl ibias fa vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm6 out ibias fb vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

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

* compensation at WE, 20 pF
* A capacitor at the output would divide the effective gm seen by the electrode
* by 1 + C/C_f; at WE it only lowers the feedback factor. 20 pF rather than 15 pF pays
* for the higher gm and the slower regular-threshold mirror.
xcw inn vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.ends
