* Floating loop-filter capacitor (BIGCAP) between vcnt and vcntb, with the common-mode caps
.subckt bigcap vcnt vcntb vdd vss

* Reversed nMOS pair, each in its own isolated p-well tied to its source/drain line. The gate then sees
* only vd, and over W it stays in depletion at every corner (inversion flank at vd > +0.5 V, accumulation
* below -0.85 V). Minimum length, because the bias-independent overlap and fringe share flattens the curve.
* 180 fingers a side give about 1.57 pF floating at tt. The loop's bandwidth sets the count: 130 fingers left
* 12 MHz at ff_cold against the 10 MHz limit (model bench).
XnA vcntb vcnt vcntb vcntb sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=180
XnB vcnt vcntb vcnt vcnt sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=180

* p-well junctions to the deep n-well on vdd, one pocket per side, 180 fingers at a 0.46 um pitch plus taps
* They stand as capacitance estimates: 548 um2 and 94 um of junction at the kit's pw2dn parameters give 187 fF
* at 0.9 V of reverse bias. The kit's pw2dn diode model returns non-physical currents at this area in ngspice,
* which pulled both lines to 0.15 V at the operating point.
Cjpa vcnt vdd 187f
Cjpb vcntb vdd 187f
* deep n-well to substrate, both pockets with their n-well rings
Xdnw vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1349 perim=208

* Grounded caps of about 0.2 pF a line give the common mode its own pole for the CMFB.
* MIM above the MOS array, bottom plate on vss
XcmA vss vcnt sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XcmB vss vcntb sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire estimates, about 100 um of route a line
Cwa vcnt vss 10f
Cwb vcntb vss 10f
.ends bigcap
