* Delay line: eight current-starved stages with a 2-bit band bank
.subckt delay_line in vcnt vcntb band0 band1 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 vdd vss

* first half of each stage, driving the stage's inner node
.subckt delay_inner in out vcnt vcntb band0 band1 vdd vss
* starving pair
Xps sp vcntb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.35 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ lvt, as vcntb leaves only vdd/2 of drive, at the lvt's shortest length (over twice minimum) for flicker
Xns sn vcnt vss vss sky130_fd_pr__nfet_01v8_lvt w=1.45 l=0.3 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ lvt for overdrive at vdd/2, twice minimum length for flicker
* fixed current beside each starving device
Xpl sp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about a tenth of the starved pMOS current at vd = 0
Xnl sn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 40 % of the starved nMOS current at vd = 0, which also holds down the gain at the slow edge
* switching pair
Xp out in sp vdd sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ wide enough that the starving device sets the edge
Xn out in sn vss sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ half the pMOS width, as in a plain inverter
* band bank, pMOS gate capacitors behind nfet switches
Xs0 out band0 c0 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch of the small unit
Xc0 vdd c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=1.0 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ small unit, sets the band 0 to band 1 step
Xs1 out band1 c1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch of the large unit
Xc1 vdd c1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.06 l=1.0 ad=0.8874 as=0.8874 pd=6.7 ps=6.7 $ large unit, weight chosen for even band steps
Cw out vss 2f $ wire estimate, short local net
.ends delay_inner

* second half, 1.8 times the first, drives the tap
* Scale it with its heavier tap load so that both halves have the same rise and fall delays.
* Otherwise the two edges through a stage differ and the taps' duty drifts along the line.
.subckt delay_outer in out vcnt vcntb band0 band1 vdd vss
* starving pair
Xps sp vcntb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.92 l=0.35 ad=2.297 as=2.297 pd=16.42 ps=16.42 $ lvt, as vcntb leaves only vdd/2 of drive, at the lvt's shortest length (over twice minimum) for flicker
Xns sn vcnt vss vss sky130_fd_pr__nfet_01v8_lvt w=2.61 l=0.3 ad=0.7569 as=0.7569 pd=5.8 ps=5.8 $ lvt for overdrive at vdd/2, twice minimum length for flicker
* fixed current beside each starving device
Xpl sp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.756 l=1.0 ad=0.2192 as=0.2192 pd=2.092 ps=2.092 $ about a tenth of the starved pMOS current at vd = 0
Xnl sn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.756 l=1.0 ad=0.2192 as=0.2192 pd=2.092 ps=2.092 $ about 40 % of the starved nMOS current at vd = 0, which also holds down the gain at the slow edge
* switching pair
Xp out in sp vdd sky130_fd_pr__pfet_01v8 w=3.46 l=0.15 ad=1.003 as=1.003 pd=7.5 ps=7.5 $ wide enough that the starving device sets the edge
Xn out in sn vss sky130_fd_pr__nfet_01v8 w=1.73 l=0.15 ad=0.5017 as=0.5017 pd=4.04 ps=4.04 $ half the pMOS width, as in a plain inverter
* band bank, pMOS gate capacitors behind nfet switches
Xs0 out band0 c0 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ switch of the small unit
Xc0 vdd c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.98 l=1.0 ad=0.5742 as=0.5742 pd=4.54 ps=4.54 $ small unit, sets the band 0 to band 1 step
Xs1 out band1 c1 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ switch of the large unit
Xc1 vdd c1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.51 l=1.0 ad=1.598 as=1.598 pd=11.6 ps=11.6 $ large unit, weight chosen for even band steps
Cw out vss 2f $ wire estimate, short local net
.ends delay_outer

* stage 1
Xa1 in m1 vcnt vcntb band0 band1 vdd vss delay_inner
Xb1 m1 ph1 vcnt vcntb band0 band1 vdd vss delay_outer
* stage 2
Xa2 ph1 m2 vcnt vcntb band0 band1 vdd vss delay_inner
Xb2 m2 ph2 vcnt vcntb band0 band1 vdd vss delay_outer
* stage 3
Xa3 ph2 m3 vcnt vcntb band0 band1 vdd vss delay_inner
Xb3 m3 ph3 vcnt vcntb band0 band1 vdd vss delay_outer
* stage 4
Xa4 ph3 m4 vcnt vcntb band0 band1 vdd vss delay_inner
Xb4 m4 ph4 vcnt vcntb band0 band1 vdd vss delay_outer
* stage 5
Xa5 ph4 m5 vcnt vcntb band0 band1 vdd vss delay_inner
Xb5 m5 ph5 vcnt vcntb band0 band1 vdd vss delay_outer
* stage 6
Xa6 ph5 m6 vcnt vcntb band0 band1 vdd vss delay_inner
Xb6 m6 ph6 vcnt vcntb band0 band1 vdd vss delay_outer
* stage 7
Xa7 ph6 m7 vcnt vcntb band0 band1 vdd vss delay_inner
Xb7 m7 ph7 vcnt vcntb band0 band1 vdd vss delay_outer
* stage 8
Xa8 ph7 m8 vcnt vcntb band0 band1 vdd vss delay_inner
Xb8 m8 ph8 vcnt vcntb band0 band1 vdd vss delay_outer

* ph8 drives no further stage, so a dummy first half gives it the same load as the other taps
Xd ph8 md vcnt vcntb band0 band1 vdd vss delay_inner

* wire estimates, control and band lines along the eight stages, about 200 um each
Cwn vcnt vss 20f
Cwp vcntb vss 20f
Cw0 band0 vss 20f
Cw1 band1 vss 20f
.ends delay_line
