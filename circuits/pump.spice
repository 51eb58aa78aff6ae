* Charge pumps with common-mode feedback, preset and window comparators
.subckt pump up dn preset vcnt vcntb vd_fast vd_slow vdd vss

* bias, a kit poly resistor into a diode
* xhigh_po has a negative temperature coefficient, which offsets its high-resistance corner at ss_hot, so the unit spreads less than on high_po
* Every mirror that sets a pump current is built from the w=6 l=3 nMOS unit or the w=15 l=3 pMOS unit, so up and down match under mismatch.
Xrbias vdd nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=15.5
Xmn0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ nMOS unit, 9 uA, long for matching
Xrcn vdd ncas vss sky130_fd_pr__res_xhigh_po_0p35 l=23
Xmncb ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow diode, leaves 0.24 to 0.30 V across the nMOS mirrors
Xrcp pcas vss vss sky130_fd_pr__res_xhigh_po_0p35 l=15
Xmpcb pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.6 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ narrow diode, leaves 0.26 to 0.33 V across the pMOS mirrors

* pMOS reference from four cascoded nMOS units
* Up and down on a line differ by this reference's mismatch and the output's, so it is as large as an output.
* A four-unit device is four gates in the layout, so it carries mult=4 beside m=4, as the kit's schematic symbols write it, and draws the mismatch of four.
Xmnr nr1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 mult=4 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four units, as many as each down sink
Xmncr pgate ncas nr1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
Xmp0 pmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=3 mult=4 m=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ four pMOS units, as many as each up source
Xmpc0 pgate pcas pmid vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide-swing reference, so its drain sits as the outputs do
Cwbias nbias vss 10f $ wire estimate, bias spine
Cwpgate pgate vss 10f $ wire estimate, bias spine

* low-density bias for the CMFB and comparator tails, whose pairs sit on the low tap at ss_hot
Xmpnc nbc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ pMOS unit
Xmnc0 nbc nbc vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ four unit widths, so its copies saturate at about 0.1 V
Cwnbc nbc vss 5f $ wire estimate

* up-pair and down-pair gate drives
* The sinks' gates come from cross-coupled NAND gates and the sources' gates from cross-coupled NOR gates, so a dump or
* line switch opens only after its partner has closed and no cascode node is ever left without a path.
* The NAND pair is set from the inverse and true nodes and the NOR pair from the true and late nodes. Each line switch then
* stays closed for the input's width plus two gate delays, and even the shortest pulse opens both dump switches fully.

* up pair drive
Xmiupn up_inverse up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input inverter, light on the detector's output
Xmiupp up_inverse up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1
Xmtupn up_true up_inverse vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives an inverter and two gates
Xmtupp up_true up_inverse vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2:1
Xmlupn up_late up_true vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as xmtupn
Xmlupp up_late up_true vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as xmtupp
Xmklupa up_sink_line up_inverse up_sink_line_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the inverter's nMOS
Xmklupb up_sink_line_stack up_sink_dump vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
Xmklupc up_sink_line up_inverse vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up, fast rise turns the line switch on
Xmklupd up_sink_line up_sink_dump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
Xmkdupa up_sink_dump up_true up_sink_dump_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmklupa
Xmkdupb up_sink_dump_stack up_sink_line vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmklupb
Xmkdupc up_sink_dump up_true vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmklupc
Xmkdupd up_sink_dump up_sink_line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmklupd
Xmslupa up_source_line up_true vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down, fast fall turns the line switch on
Xmslupb up_source_line up_source_dump vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down
Xmslupc up_source_line up_true up_source_line_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, wide for the rise
Xmslupd up_source_line_stack up_source_dump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
Xmsdupa up_source_dump up_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmslupa
Xmsdupb up_source_dump up_source_line vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmslupb
Xmsdupc up_source_dump up_late up_source_dump_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmslupc
Xmsdupd up_source_dump_stack up_source_line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmslupd

* down pair drive
Xmidnn dn_inverse dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input inverter, light on the detector's output
Xmidnp dn_inverse dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1
Xmtdnn dn_true dn_inverse vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives an inverter and two gates
Xmtdnp dn_true dn_inverse vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2:1
Xmldnn dn_late dn_true vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as xmtupn
Xmldnp dn_late dn_true vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as xmtupp
Xmkldna dn_sink_line dn_inverse dn_sink_line_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the inverter's nMOS
Xmkldnb dn_sink_line_stack dn_sink_dump vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
Xmkldnc dn_sink_line dn_inverse vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up, fast rise turns the line switch on
Xmkldnd dn_sink_line dn_sink_dump vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
Xmkddna dn_sink_dump dn_true dn_sink_dump_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmklupa
Xmkddnb dn_sink_dump_stack dn_sink_line vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmklupb
Xmkddnc dn_sink_dump dn_true vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmklupc
Xmkddnd dn_sink_dump dn_sink_line vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmklupd
Xmsldna dn_source_line dn_true vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down, fast fall turns the line switch on
Xmsldnb dn_source_line dn_source_dump vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down
Xmsldnc dn_source_line dn_true dn_source_line_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, wide for the rise
Xmsldnd dn_source_line_stack dn_source_dump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
Xmsddna dn_source_dump dn_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmslupa
Xmsddnb dn_source_dump dn_source_line vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmslupb
Xmsddnc dn_source_dump dn_late dn_source_dump_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmslupc
Xmsddnd dn_source_dump_stack dn_source_line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmslupd

Cwup_sink_line up_sink_line vss 2f $ wire estimate
Cwup_sink_dump up_sink_dump vss 2f $ wire estimate
Cwup_source_line up_source_line vss 2f $ wire estimate
Cwup_source_dump up_source_dump vss 2f $ wire estimate
Cwdn_sink_line dn_sink_line vss 2f $ wire estimate
Cwdn_sink_dump dn_sink_dump vss 2f $ wire estimate
Cwdn_source_line dn_source_line vss 2f $ wire estimate
Cwdn_source_dump dn_source_dump vss 2f $ wire estimate

* up pair: source into vcnt, sink from vcntb
* Each source steers between its line and the shared dump node. The two sources of a pair leave the dump within a gate delay of each other, so it carries little more than their difference.
Xmpa pa1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=3 mult=4 m=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ four pMOS units, 36 uA
Xmpca pa2 pcas pa1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode
Xmpsa vcnt up_source_line pa2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small steering switch, little injection
Xmpda dump up_source_dump pa2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the line switch
Xmnb nb1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 mult=4 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four nMOS units, 36 uA
Xmncb2 nb2 ncas nb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
Xmnsb vcntb up_sink_line nb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small steering switch
Xmndb dump up_sink_dump nb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matches the line switch

* down pair: sink from vcnt, source into vcntb
Xmna na1 nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 mult=4 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four nMOS units, 36 uA
Xmnca na2 ncas na1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
Xmnsa vcnt dn_sink_line na2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small steering switch
Xmnda dump dn_sink_dump na2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matches the line switch
Xmpb pb1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=3 mult=4 m=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ four pMOS units, 36 uA
Xmpcb2 pb2 pcas pb1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode
Xmpsb vcntb dn_source_line pb2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small steering switch
Xmpdb dump dn_source_dump pb2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the line switch
Cwpa pa2 vss 2f $ wire estimate
Cwnb nb2 vss 2f $ wire estimate
Cwna na2 vss 2f $ wire estimate
Cwpb pb2 vss 2f $ wire estimate

* dump node, buffered from vcm
Xmd1 dm1 vcm dt vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vgs keeps the tail in saturation at ss_hot
Xmd2 dump dump dt vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower input
Xmdt dt nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit tail
Xmdp1 dm1 dm1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror load
Xmdp2 dump dm1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror load
Xmdc vss dump vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.2 pF gate cap soaks up switching steps
Cwdump dump vss 10f $ wire estimate, dump route to four switches

* reference divider: vtlo, vcm, vthi at vcm - vwin/2, vcm, vcm + vwin/2
* Segment lengths include the resistor heads, so the taps are 0.43056, 0.5 and 0.56944 of the supply.
* The 1.41 um width keeps the window's mismatch near 0.7 %, where the 0.35 um resistors gave 3 %.
Xrd1 vss vtlo vss sky130_fd_pr__res_xhigh_po_1p41 l=103.5
Xrd2 vtlo vcm vss sky130_fd_pr__res_xhigh_po_1p41 l=16.67
Xrd3 vcm vthi vss sky130_fd_pr__res_xhigh_po_1p41 l=16.67
Xrd4 vthi vdd vss sky130_fd_pr__res_xhigh_po_1p41 l=103.5
* The pairs' tails follow the lines and pull the 90 kohm taps through their gates. With small caps vcm followed the lines at tens of MHz, which showed as a slow tail on the CMFB step.
Xcvtlo vss vtlo vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tap decoupling, 0.9 pF
Xcvcm vss vcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tap decoupling, 0.9 pF
Xcvthi vss vthi vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tap decoupling, 0.9 pF

* common-mode feedback
* Two pairs compare each line with vcm and sum on ca, so the null holds for any vd and only the gain falls beyond the pairs' range.
* Each line's sink takes a quarter of ca and its source a quarter of cb. Their mismatch is the leak between the lines, so they are long
* and carry only 4.4 uA, and each diode is made of the same units as its copies and cascoded as they are.
Xmc1 ca vcnt ct1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, for headroom at ss_hot
Xmc2 cb vcm ct1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmc1
Xmc3 ca vcntb ct2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmc1
Xmc4 cb vcm ct2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmc1
Xmct1 ct1 nbc vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 mult=2 m=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ two-unit tail, gain for the quarter copies
Xmct2 ct2 nbc vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 mult=2 m=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ two-unit tail
Xmcpa ca ca vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 mult=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ diode load, short so its pole sits well above the CMFB crossover
Xmcpm cn ca vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of ca into the nMOS diode
Xmcnc cn ncas cnd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, so the diode's vds is the sinks'
Xmcnd cnd cn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two sink units
Xmcsa cs1 cn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ correction sink, 4.4 uA, long for matching
Xmcca vcnt ncas cs1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode keeps the two sinks equal at any vd
Xmcsb cs2 cn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ correction sink
Xmccb vcntb ncas cs2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
Xmcpc cb pcas cbd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, so the diode's vsd is the sources'
Xmcpb cbd cb vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1.5 mult=4 m=4 ad=1.09 as=1.09 pd=8.08 ps=8.08 $ four source units
Xmfa pf1 cb vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1.5 ad=1.09 as=1.09 pd=8.08 ps=8.08 $ correction source, 4.4 uA, as long as its pole allows
Xmfca vcnt pcas pf1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode
Xmfb pf2 cb vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1.5 ad=1.09 as=1.09 pd=8.08 ps=8.08 $ correction source
Xmfcb vcntb pcas pf2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode
Cwca ca vss 3f $ wire estimate
Cwcn cn vss 5f $ wire estimate
Cwcb cb vss 5f $ wire estimate

* vd_fast: vd against vthi - vtlo
* Each line meets its own tap in a pair, vcnt against vthi and vcntb against vtlo, and the pairs sum on fa and fb. At the trip both pairs sit at their null, where they are linear and have most gain.
Xmf1 fa vcnt fs1 vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ area for offset, wide for headroom on the low tap
Xmf4 fb vthi fs1 vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmf1
Xmft1 fs1 nbc vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half-unit tail
Xmf3 fa vtlo fs2 vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmf1
Xmf2 fb vcntb fs2 vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmf1
Xmft2 fs2 nbc vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half-unit tail
Xmfpb fb fb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ diode load, long for matching
Xmfpa fa fb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror load
Xmfo fox fa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second stage, small gate keeps fa fast
Xmfoc fo pcas fox vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode keeps the output's swing off fa, which made the output chatter at ff_cold
Xmfon fo nbc vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half-unit sink
Xbf fo vss vss vdd vdd vd_fast sky130_fd_sc_hd__buf_1
Cwfo fo vss 2f $ wire estimate

* vd_slow: -vd against vthi - vtlo
Xms1 sa vcntb ss1 vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ area for offset
Xms4 sb vthi ss1 vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xms1
Xmst1 ss1 nbc vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half-unit tail
Xms3 sa vtlo ss2 vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xms1
Xms2 sb vcnt ss2 vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xms1
Xmst2 ss2 nbc vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half-unit tail
Xmspb sb sb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ diode load
Xmspa sa sb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror load
Xmso sox sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second stage
Xmsoc so pcas sox vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
Xmson so nbc vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half-unit sink
Xbs so vss vss vdd vdd vd_slow sky130_fd_sc_hd__buf_1
Cwso so vss 2f $ wire estimate

* preset string, powered only while preset is high
* It is a separate low-impedance string of 18 equal units (8, 2, 8), so its taps sit at vcm +- vlock/2 and settle 2.4 pF in a few ns.
* The units are wide because the heads of 1.41 um units gave the level 1.8 % of mismatch.
Xipr preset vss vss vdd vdd prn sky130_fd_sc_hd__inv_1
Xipr2 prn vss vss vdd vdd prp sky130_fd_sc_hd__inv_1
Xmpt pt prn vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ string head switch, about 1 % of the string
Xmnt pbot prp vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ string foot switch, matches the head
Xrp1 pt p1 vss sky130_fd_pr__res_high_po_2p85 l=4
Xrp2 p1 p2 vss sky130_fd_pr__res_high_po_2p85 l=4
Xrp3 p2 p3 vss sky130_fd_pr__res_high_po_2p85 l=4
Xrp4 p3 p4 vss sky130_fd_pr__res_high_po_2p85 l=4
Xrp5 p4 p5 vss sky130_fd_pr__res_high_po_2p85 l=4
Xrp6 p5 p6 vss sky130_fd_pr__res_high_po_2p85 l=4
Xrp7 p6 p7 vss sky130_fd_pr__res_high_po_2p85 l=4
Xrp8 p7 phi vss sky130_fd_pr__res_high_po_2p85 l=4
Xrp9 phi p9 vss sky130_fd_pr__res_high_po_2p85 l=4
Xrp10 p9 plo vss sky130_fd_pr__res_high_po_2p85 l=4
Xrp11 plo p11 vss sky130_fd_pr__res_high_po_2p85 l=4
Xrp12 p11 p12 vss sky130_fd_pr__res_high_po_2p85 l=4
Xrp13 p12 p13 vss sky130_fd_pr__res_high_po_2p85 l=4
Xrp14 p13 p14 vss sky130_fd_pr__res_high_po_2p85 l=4
Xrp15 p14 p15 vss sky130_fd_pr__res_high_po_2p85 l=4
Xrp16 p15 p16 vss sky130_fd_pr__res_high_po_2p85 l=4
Xrp17 p16 p17 vss sky130_fd_pr__res_high_po_2p85 l=4
Xrp18 p17 pbot vss sky130_fd_pr__res_high_po_2p85 l=4
* Near 1 V a pfet_01v8 barely turns on, and at ss_hot an nfet_01v8 with its body effect hardly does either, so the line switches are low-Vt for the preset's speed.
Xmpsn vcnt prp phi vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ line switch, about 0.6 kohm with its pMOS at ss_hot
Xmpsp vcnt prn phi vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ line switch, minimum length of the low-Vt pMOS
Xmpbn vcntb prp plo vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ line switch
Xmpbp vcntb prn plo vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ line switch
* While preset is low the string floats, so two weak resistors keep its taps at the dump node. They carry 0.5 uA with preset high and move vd by under 1 mV.
Xrkh phi dump vss sky130_fd_pr__res_xhigh_po_0p35 l=27
Xrkl plo dump vss sky130_fd_pr__res_xhigh_po_0p35 l=27
Cwprp prp vss 3f $ wire estimate
Cwprn prn vss 3f $ wire estimate

* line wire estimates, about 100 um each
Cwvcnt vcnt vss 10f
Cwvcntb vcntb vss 10f
.ends pump
