* Output buffer, edge-triggered set and clear with a retimed gate
.subckt outbuf set clr gate out vdd vss

* set pulse on the rising edge, as wide as the slow inverter's delay
Xsi setn set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 input load
Xsi0 setn set vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ inv_1 input load
Xsd setd setn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel sets the pulse width
Xsd0 setd setn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel sets the pulse width
Xsp1 setm setn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair of the NOR
Xsp2 setp setd setm vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair of the NOR, as Xsp1
Xsp3 setp setn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nMOS: the NOR only has to pull low
Xsp4 setp setd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nMOS, as Xsp3

* clear pulse, its input nmos slowed so that the clear path matches the set path's extra latch stage
Xci clrn clr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 input load
Xci0 clrn clr vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ longer, one NOR delay later
Xcd clrd clrn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel sets the pulse width
Xcd0 clrd clrn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel sets the pulse width
Xcp1 clrm clrn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair of the NOR, as in the set path
Xcp2 clrp clrd clrm vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair of the NOR, as Xcp1
Xcp3 clrp clrn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nMOS, as in the set path
Xcp4 clrp clrd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum nMOS, as Xcp3

* NOR set-reset latch, whose outputs are both low for a moment in every change, never both high
Xq1 qbm q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair of the NOR, wide because two pMOS stack
Xq2 qb setp qbm vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, as Xq1
Xq3 qb setp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast set
Xq4 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: holds the latch, never races the set
Xq5 qm qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, as Xq1
Xq6 q clrp qm vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, as Xq1
Xq7 q clrp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast clear
Xq8 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: holds the latch, never races the clear
Cwq q vss 3f $ wire estimate
Cwqb qb vss 2f $ wire estimate

* gate retiming, master open while q is high, slave open while q is low
* The single nmos passes never overlap because the NOR latch never raises q and qb together. The
* feedback is clocked and full strength, so a gate change caught as q falls resolves well within
* the low half cycle (a weak always-on feedback took longer and let a cut pulse through).
Xm1 master q gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass
Xm2 masterb master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low threshold, reads a degraded high
Xm3 masterb master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the pMOS, trips below mid-supply on the pass device's level
Xm4 mfp masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clocked feedback, on while q is low
Xm6 master q mfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked feedback
Xm7 master qb mfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked feedback
Xm5 mfn masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked feedback
Xl1 slave qb masterb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass, as Xm1
Xl2 open slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, reads the nMOS pass's degraded high
Xl3 open slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the pMOS, as Xm3
Xl4 sfp open vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clocked feedback, on while q is high
Xl6 slave qb sfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked feedback
Xl7 slave q sfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked feedback
Xl5 sfn open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clocked feedback

* asynchronous close: q held high for about 4 ns means the clocks have stopped, and a low gate
* then forces the slave shut, which no running pulse (at most T/2 + 8 LSB, 2.7 ns) can trigger
Xrs q held vss sky130_fd_pr__res_xhigh_po w=0.35 l=15 $ with the capacitor, about 4.5 ns at tt
Xch held vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ linear, so the timeout holds at every corner
Xhd held qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ empties the timer as each pulse ends
Xhi heldn held vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: the timer's output only drives Xcl2
Xhi0 heldn held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, as Xhi
Xcl1 closem gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ overrides the slave's feedback
Xcl2 slave heldn closem vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series with Xcl1, same width

* The clocks can also stop with q low (a line that drains after the reference stops ends with its latch cleared).
* A second timer, q held low for about 4 ns, then pulls the master shut while the gate is low; the slave follows the
* master while q is low, and the first pulse after the clocks return is already blocked.
Xrl qb lowheld vss sky130_fd_pr__res_xhigh_po w=0.35 l=15 $ as Xrs, the same timeout
Xcll lowheld vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as Xch
Xld lowheld q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as Xhd, empties the timer while q is high
Xli lowheldn lowheld vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as Xhi, mid-supply threshold
Xli0 lowheldn lowheld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as Xhi0
Xlo lowfired lowheldn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: drives one gate
Xlo0 lowfired lowheldn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, as Xlo
Xgi gateb gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: one more load on the gate line
Xgi0 gateb gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, as Xgi
Xcm1 master lowfired shutm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice Xm6, overrides the master's feedback
Xcm2 shutm gateb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series with Xcm1, same width

* output gating and tapered driver for 100 fF
Xn1 outn q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a fifth of the driver
Xn2 outn open vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parallel pMOS of the NAND, as Xn1
Xn3 outn q nandm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series nMOS of the NAND, wide because two nMOS stack
Xn4 nandm open vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series nMOS, as Xn3
Xd1 out outn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ edges under 100 ps into 100 fF
Xd0 out outn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ half the pMOS, the mobility ratio
Cwn outn vss 2f $ wire estimate
Cwo out vss 10f $ wire estimate, 100 um to the ADC
.ends outbuf
