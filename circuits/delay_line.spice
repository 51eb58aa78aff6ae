* Delay line: eight current-starved stages with a 2-bit band bank

* first half of each stage, driving the stage's inner node
.subckt delay_inner in out vcnt vcntb band0 band1 vdd vss
* starving pair
Xps sp vcntb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.05 l=0.35 ad=1.754 as=1.754 pd=12.68 ps=12.68 $ lvt, as vcntb leaves only vdd/2 of drive; the width sets band 0's top on the extracted line at ss_hot
Xns sn vcnt vss vss sky130_fd_pr__nfet_01v8_lvt w=1.99 l=0.3 ad=0.5771 as=0.5771 pd=4.56 ps=4.56 $ lvt for overdrive at vdd/2, twice minimum length for flicker, a third of the pMOS width
* fixed current beside each starving device
Xpl sp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small floor current that keeps edges moving at any control voltage
Xnl sn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ floor current, long so that the band's span over the window stays wide
* switching pair
Xp out in sp vdd sky130_fd_pr__pfet_01v8 w=2.26 l=0.15 ad=0.6554 as=0.6554 pd=5.1 ps=5.1 $ wide enough that the starving device sets the edge
Xn out in sn vss sky130_fd_pr__nfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84 $ half the pMOS width, as in a plain inverter
* band bank, pMOS gate capacitors behind nfet switches
Xs0 out band0 c0 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch of the small unit
Xc0 vdd c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=1.0 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ small unit, sets the band 0 to band 1 step
Xs1 out band1 c1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch of the large unit
Xc1 vdd c1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.73 l=1.0 ad=1.082 as=1.082 pd=8.04 ps=8.04 $ large unit, weight chosen for even band steps
.ends delay_inner

* second half, 1.8 times the first, drives the tap
* Scale it with its heavier tap load so that both halves have the same rise and fall delays.
* Otherwise the two edges through a stage differ and the taps' duty drifts along the line.
.subckt delay_outer in out vcnt vcntb band0 band1 vdd vss
* starving pair
Xps sp vcntb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.89 l=0.35 ad=3.158 as=3.158 pd=22.36 ps=22.36 $ lvt, as vcntb leaves only vdd/2 of drive; the width sets band 0's top on the extracted line at ss_hot
Xns sn vcnt vss vss sky130_fd_pr__nfet_01v8_lvt w=3.59 l=0.3 ad=1.041 as=1.041 pd=7.76 ps=7.76 $ lvt for overdrive at vdd/2, twice minimum length for flicker, a third of the pMOS width
* fixed current beside each starving device
Xpl sp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.756 l=1.2 ad=0.2192 as=0.2192 pd=2.092 ps=2.092 $ small floor current that keeps edges moving at any control voltage
Xnl sn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.756 l=1.2 ad=0.2192 as=0.2192 pd=2.092 ps=2.092 $ floor current, long so that the band's span over the window stays wide
* switching pair
Xp out in sp vdd sky130_fd_pr__pfet_01v8 w=4.07 l=0.15 ad=1.18 as=1.18 pd=8.72 ps=8.72 $ wide enough that the starving device sets the edge
Xn out in sn vss sky130_fd_pr__nfet_01v8 w=2.03 l=0.15 ad=0.5887 as=0.5887 pd=4.64 ps=4.64 $ half the pMOS width, as in a plain inverter
* band bank, pMOS gate capacitors behind nfet switches
Xs0 out band0 c0 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ switch of the small unit
Xc0 vdd c0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.28 l=1.0 ad=0.6612 as=0.6612 pd=5.14 ps=5.14 $ small unit, sets the band 0 to band 1 step
Xs1 out band1 c1 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ switch of the large unit
Xc1 vdd c1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=1.0 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ large unit, weight chosen for even band steps
.ends delay_outer

.subckt delay_line in vcnt vcntb band0 band1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 vdd vss

* replica stage: stage 1 is driven by a stage like every other, and ph0 is the detector's reference
Xa0 in m0 vcnt vcntb band0 band1 vdd vss delay_inner
Xb0 m0 ph0 vcnt vcntb band0 band1 vdd vss delay_outer
* stage 1
Xa1 ph0 m1 vcnt vcntb band0 band1 vdd vss delay_inner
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

.ends delay_line
