* Charge pumps with common-mode feedback, preset and window comparators
.subckt pump up dn preset vcnt vcntb vd_fast vd_slow vdd vss

* bias, a kit poly resistor into a diode
* xhigh_po has a negative temperature coefficient, which offsets its high-resistance corner at ss_hot, so the 8.75 uA unit spreads less than on high_po
Xrbias vdd nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=14.3
Xmn0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nMOS unit, 8.75 uA, L=1 for output resistance
Xrcn vdd ncas vss sky130_fd_pr__res_xhigh_po_0p35 l=23
Xmncb ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow diode, leaves 0.24 to 0.30 V across the nMOS mirrors
Xrcp pcas vss vss sky130_fd_pr__res_xhigh_po_0p35 l=15
Xmpcb pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.6 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ narrow diode, leaves 0.26 to 0.33 V across the pMOS mirrors

* pMOS reference from one cascoded nMOS unit
Xmnr nr1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xmncr pgate ncas nr1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
Xmp0 pmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pMOS unit, 8.75 uA
Xmpc0 pgate pcas pmid vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide-swing reference, so its drain sits as the outputs do
Cwbias nbias vss 10f $ wire estimate, bias spine
Cwpgate pgate vss 10f $ wire estimate, bias spine

* up-pair and down-pair gate drives
* The complement is taken after one inverter and passed through an always-on transmission gate, which stands in for the true path's second inverter.
Xiup up vss vss vdd vdd upi sky130_fd_sc_hd__inv_1
Xiup2 upi vss vss vdd vdd upp sky130_fd_sc_hd__inv_1
Xtupn upn vdd upi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ delay match
Xtupp upn vss upi vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ delay match
Xidn dn vss vss vdd vdd dni sky130_fd_sc_hd__inv_1
Xidn2 dni vss vss vdd vdd dnp sky130_fd_sc_hd__inv_1
Xtdnn dnn vdd dni vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ delay match
Xtdnp dnn vss dni vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ delay match
Cwupp upp vss 3f $ wire estimate
Cwupn upn vss 3f $ wire estimate
Cwdnp dnp vss 3f $ wire estimate
Cwdnn dnn vss 3f $ wire estimate

* up pair: source into vcnt, sink from vcntb
* Each source steers between its line and the shared dump node. The two sources of a pair leave the dump together, so it only carries their difference.
Xmpa pa1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four pMOS units, 35 uA
Xmpca pa2 pcas pa1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode
Xmpsa vcnt upn pa2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small steering switch, little injection
Xmpda dump upp pa2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the line switch
Xmnb nb1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four nMOS units, 35 uA
Xmncb2 nb2 ncas nb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
Xmnsb vcntb upp nb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small steering switch
Xmndb dump upn nb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matches the line switch

* down pair: sink from vcnt, source into vcntb
Xmna na1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four nMOS units, 35 uA
Xmnca na2 ncas na1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
Xmnsa vcnt dnp na2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small steering switch
Xmnda dump dnn na2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matches the line switch
Xmpb pb1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four pMOS units, 35 uA
Xmpcb2 pb2 pcas pb1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode
Xmpsb vcntb dnn pb2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small steering switch
Xmpdb dump dnp pb2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the line switch
Cwpa pa2 vss 2f $ wire estimate
Cwnb nb2 vss 2f $ wire estimate
Cwna na2 vss 2f $ wire estimate
Cwpb pb2 vss 2f $ wire estimate

* dump node, buffered from vcm
Xmd1 dm1 vcm dt vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vgs keeps the tail in saturation at ss_hot
Xmd2 dump dump dt vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower input
Xmdt dt nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit tail
Xmdp1 dm1 dm1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror load
Xmdp2 dump dm1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror load
Xmdc vss dump vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.2 pF gate cap soaks up switching steps
Cwdump dump vss 10f $ wire estimate, dump route to four switches

* reference divider: vtlo, vcm, vthi at vcm - vwin/2, vcm, vcm + vwin/2
* Segment lengths include the resistor heads, so the taps are 0.43056, 0.5 and 0.56944 of the supply.
Xrd1 vss vtlo vss sky130_fd_pr__res_xhigh_po_0p35 l=20.75
Xrd2 vtlo vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=3.372
Xrd3 vcm vthi vss sky130_fd_pr__res_xhigh_po_0p35 l=3.372
Xrd4 vthi vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=20.75
Xcvtlo vss vtlo vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap decoupling
Xcvcm vss vcm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap decoupling
Xcvthi vss vthi vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap decoupling

* common-mode feedback
* Two pairs compare each line with vcm and sum on ca, so the null holds for any vd and only the gain falls beyond the pairs' range.
* The lines' sinks copy ca and their sources copy cb, so the two balance at vcm whatever the tails carry.
Xmc1 ca vcnt ct1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, for headroom at ss_hot
Xmc2 cb vcm ct1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmc1
Xmc3 ca vcntb ct2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmc1
Xmc4 cb vcm ct2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmc1
Xmct1 ct1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit tail
Xmct2 ct2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit tail
Xmcpa ca ca vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ diode load, short so the mirror poles sit well above the CMFB crossover
Xmcpb cb cb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ diode load
Xmcpm cn ca vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ mirror to the nMOS diode
Xmcnd cn cn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, short so its pole stays high
Xmcsa cs1 cn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ correction sink, 1:1 copy of ca
Xmcca vcnt ncas cs1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode keeps the two sinks equal at any vd
Xmcsb cs2 cn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ correction sink, 1:1 copy of ca
Xmccb vcntb ncas cs2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
Xmfa pf1 cb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ source, 1:1 copy of cb
Xmfca vcnt pcas pf1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode
Xmfb pf2 cb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ source, 1:1 copy of cb
Xmfcb vcntb pcas pf2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode
Cwca ca vss 3f $ wire estimate
Cwcn cn vss 5f $ wire estimate
Cwcb cb vss 5f $ wire estimate

* vd_fast: vd against vthi - vtlo
* Degenerated pairs (80 kohm between split 4.4 uA tails) stay linear to about +-0.35 V, so both still steer at the threshold.
Xmf1 fa vcnt fs1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for offset
Xmf2 fb vcntb fs2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmf1
Xrf12 fs1 fs2 vss sky130_fd_pr__res_xhigh_po_0p35 l=10.8
Xmft1 fs1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-unit tail, long because tail mismatch times 80 kohm is offset
Xmft2 fs2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-unit tail, long because tail mismatch times 80 kohm is offset
Xmf3 fa vtlo fs3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmf1
Xmf4 fb vthi fs4 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmf1
Xrf34 fs3 fs4 vss sky130_fd_pr__res_xhigh_po_0p35 l=10.8
Xmft3 fs3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-unit tail, long because tail mismatch times 80 kohm is offset
Xmft4 fs4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-unit tail, long because tail mismatch times 80 kohm is offset
Xmfpb fb fb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ diode load
Xmfpa fa fb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror load
Xmfo fo fa vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ half of the load, balanced against a half-unit sink
Xmfon fo nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-unit sink
Xbf fo vss vss vdd vdd vd_fast sky130_fd_sc_hd__buf_1
Cwfo fo vss 2f $ wire estimate

* vd_slow: -vd against vthi - vtlo
Xms1 sa vcntb ss1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for offset
Xms2 sb vcnt ss2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xms1
Xrs12 ss1 ss2 vss sky130_fd_pr__res_xhigh_po_0p35 l=10.8
Xmst1 ss1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-unit tail, long because tail mismatch times 80 kohm is offset
Xmst2 ss2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-unit tail, long because tail mismatch times 80 kohm is offset
Xms3 sa vtlo ss3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xms1
Xms4 sb vthi ss4 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xms1
Xrs34 ss3 ss4 vss sky130_fd_pr__res_xhigh_po_0p35 l=10.8
Xmst3 ss3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-unit tail, long because tail mismatch times 80 kohm is offset
Xmst4 ss4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-unit tail, long because tail mismatch times 80 kohm is offset
Xmspb sb sb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ diode load
Xmspa sa sb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror load
Xmso so sa vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ half of the load
Xmson so nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-unit sink
Xbs so vss vss vdd vdd vd_slow sky130_fd_sc_hd__buf_1
Cwso so vss 2f $ wire estimate

* preset string, powered only while preset is high
* It is a separate low-impedance string of 18 equal units (8, 2, 8), so its taps sit at vcm +- vlock/2 and settle 2.4 pF in a few ns.
Xipr preset vss vss vdd vdd prn sky130_fd_sc_hd__inv_1
Xipr2 prn vss vss vdd vdd prp sky130_fd_sc_hd__inv_1
Xmpt pt prn vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ string head switch, about 1 % of the string
Xmnt pbot prp vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ string foot switch, matches the head
Xrp1 pt p1 vss sky130_fd_pr__res_high_po_1p41 l=1
Xrp2 p1 p2 vss sky130_fd_pr__res_high_po_1p41 l=1
Xrp3 p2 p3 vss sky130_fd_pr__res_high_po_1p41 l=1
Xrp4 p3 p4 vss sky130_fd_pr__res_high_po_1p41 l=1
Xrp5 p4 p5 vss sky130_fd_pr__res_high_po_1p41 l=1
Xrp6 p5 p6 vss sky130_fd_pr__res_high_po_1p41 l=1
Xrp7 p6 p7 vss sky130_fd_pr__res_high_po_1p41 l=1
Xrp8 p7 phi vss sky130_fd_pr__res_high_po_1p41 l=1
Xrp9 phi p9 vss sky130_fd_pr__res_high_po_1p41 l=1
Xrp10 p9 plo vss sky130_fd_pr__res_high_po_1p41 l=1
Xrp11 plo p11 vss sky130_fd_pr__res_high_po_1p41 l=1
Xrp12 p11 p12 vss sky130_fd_pr__res_high_po_1p41 l=1
Xrp13 p12 p13 vss sky130_fd_pr__res_high_po_1p41 l=1
Xrp14 p13 p14 vss sky130_fd_pr__res_high_po_1p41 l=1
Xrp15 p14 p15 vss sky130_fd_pr__res_high_po_1p41 l=1
Xrp16 p15 p16 vss sky130_fd_pr__res_high_po_1p41 l=1
Xrp17 p16 p17 vss sky130_fd_pr__res_high_po_1p41 l=1
Xrp18 p17 pbot vss sky130_fd_pr__res_high_po_1p41 l=1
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
