* interp bench: the line, the detector's buffers and the taps' loads, eight interpolators and eight output buffers

Vdd vdd 0 {vdd}

* reference into the line through the source impedance
.param period={1/fref}
Vref src 0 pulse(0 {vdd} {period/4} {tedge} {tedge} {period/2-tedge} {period})
Rref src in {rsource}

* control lines held at vcm +- vd/2
.param vcmv={vcm*vdd/1.8}
Vcnt vcnt 0 {vcmv+vd/2}
Vcntb vcntb 0 {vcmv-vd/2}

* band bits from the controller's cells
Vb0 b0s 0 {vdd*(1-bit0)}
Vb1 b1s 0 {vdd*(1-bit1)}
Rb0 b0s b0n {rsource}
Rb1 b1s b1n {rsource}
Xb0 b0n 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1
Xb1 b1n 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1

* output gates open, through the controller's cells
Vgate gates 0 {vdd}
Rgate gates gaten {rsource}
Xg1 gaten 0 0 vdd vdd gate1 sky130_fd_sc_hd__buf_1
Xg2 gaten 0 0 vdd vdd gate2 sky130_fd_sc_hd__buf_1
Xg3 gaten 0 0 vdd vdd gate3 sky130_fd_sc_hd__buf_1
Xg4 gaten 0 0 vdd vdd gate4 sky130_fd_sc_hd__buf_1
Xg5 gaten 0 0 vdd vdd gate5 sky130_fd_sc_hd__buf_1
Xg6 gaten 0 0 vdd vdd gate6 sky130_fd_sc_hd__buf_1
Xg7 gaten 0 0 vdd vdd gate7 sky130_fd_sc_hd__buf_1
Xg8 gaten 0 0 vdd vdd gate8 sky130_fd_sc_hd__buf_1

* line
Xline in vcnt vcntb band0 band1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 vdd 0 delay_line
Cwt0 ph0 0 10f $ wire estimate, 100 um of tap route, as in the core
Cwt1 ph1 0 10f
Cwt2 ph2 0 10f
Cwt3 ph3 0 10f
Cwt4 ph4 0 10f
Cwt5 ph5 0 10f
Cwt6 ph6 0 10f
Cwt7 ph7 0 10f
Cwt8 ph8 0 10f

* detector buffers on ph0 and ph8, each into three flip-flop clock pins as in the detector
Xdet0 ph0 0 0 vdd vdd det0 sky130_fd_sc_hd__buf_1
Xdet8 ph8 0 0 vdd vdd det8 sky130_fd_sc_hd__buf_1
Cdet0 det0 0 2f $ wire estimate, 20 um
Cdet8 det8 0 2f $ wire estimate, 20 um
Xffup det0 vdd vdd 0 0 vdd vdd upq sky130_fd_sc_hd__dfrtp_1
Xffen det0 0 vdd 0 0 vdd vdd enq sky130_fd_sc_hd__dfrtp_1
Xffdn det8 vdd vdd 0 0 vdd vdd dnq sky130_fd_sc_hd__dfrtp_1
Xffdm det8 0 vdd 0 0 vdd vdd dmq sky130_fd_sc_hd__dfrtp_1
Xffgd det0 0 vdd 0 0 vdd vdd gdq sky130_fd_sc_hd__dfstp_1
Xffgp det8 0 vdd 0 0 vdd vdd gpq sky130_fd_sc_hd__dfstp_1

* ph0 carries an interpolator's tap inputs as dummies
Xid0a ph0 0 0 vdd vdd id0a sky130_fd_sc_hd__inv_2
Xid0b ph0 0 0 vdd vdd id0b sky130_fd_sc_hd__inv_2
Xid0c ph0 0 0 vdd vdd id0c sky130_fd_sc_hd__inv_1
Cid0a id0a 0 5f
Cid0b id0b 0 5f
Cid0c id0c 0 3f

* sampler on ph0, with dummies on the even taps
Xsclk ph0 0 0 vdd vdd sclk sky130_fd_sc_hd__clkbuf_2
Csclk sclk 0 6f $ wire estimate, 60 um clock spine
Xs0 sclk ph1 0 0 vdd vdd samp0 sky130_fd_sc_hd__dfxtp_1
Xs1 sclk ph3 0 0 vdd vdd samp1 sky130_fd_sc_hd__dfxtp_1
Xs2 sclk ph5 0 0 vdd vdd samp2 sky130_fd_sc_hd__dfxtp_1
Xs3 sclk ph7 0 0 vdd vdd samp3 sky130_fd_sc_hd__dfxtp_1
Xs4 sclk ph8 0 0 vdd vdd samp4 sky130_fd_sc_hd__dfxtp_1
Csamp0 samp0 0 3f
Csamp1 samp1 0 3f
Csamp2 samp2 0 3f
Csamp3 samp3 0 3f
Csamp4 samp4 0 3f
Xsd2 0 ph2 0 0 vdd vdd sd2 sky130_fd_sc_hd__dfxtp_1
Xsd4 0 ph4 0 0 vdd vdd sd4 sky130_fd_sc_hd__dfxtp_1
Xsd6 0 ph6 0 0 vdd vdd sd6 sky130_fd_sc_hd__dfxtp_1

* the detector buffer's dummies on ph1 to ph7
Xbd1 ph1 0 0 vdd vdd bd1 sky130_fd_sc_hd__buf_1
Xbd2 ph2 0 0 vdd vdd bd2 sky130_fd_sc_hd__buf_1
Xbd3 ph3 0 0 vdd vdd bd3 sky130_fd_sc_hd__buf_1
Xbd4 ph4 0 0 vdd vdd bd4 sky130_fd_sc_hd__buf_1
Xbd5 ph5 0 0 vdd vdd bd5 sky130_fd_sc_hd__buf_1
Xbd6 ph6 0 0 vdd vdd bd6 sky130_fd_sc_hd__buf_1
Xbd7 ph7 0 0 vdd vdd bd7 sky130_fd_sc_hd__buf_1
Cbd1 bd1 0 3f
Cbd2 bd2 0 3f
Cbd3 bd3 0 3f
Cbd4 bd4 0 3f
Cbd5 bd5 0 3f
Cbd6 bd6 0 3f
Cbd7 bd7 0 3f

* interpolators, code latched on ph(k+3)
Xinterp1 ph1 ph2 ph4 code1_0 code1_1 code1_2 code1_3 code1_4 mix1 vdd 0 interpolator
Xinterp2 ph2 ph3 ph5 code2_0 code2_1 code2_2 code2_3 code2_4 mix2 vdd 0 interpolator
Xinterp3 ph3 ph4 ph6 code3_0 code3_1 code3_2 code3_3 code3_4 mix3 vdd 0 interpolator
Xinterp4 ph4 ph5 ph7 code4_0 code4_1 code4_2 code4_3 code4_4 mix4 vdd 0 interpolator
Xinterp5 ph5 ph6 ph8 code5_0 code5_1 code5_2 code5_3 code5_4 mix5 vdd 0 interpolator
Xinterp6 ph6 ph7 ph1 code6_0 code6_1 code6_2 code6_3 code6_4 mix6 vdd 0 interpolator
Xinterp7 ph7 ph8 ph2 code7_0 code7_1 code7_2 code7_3 code7_4 mix7 vdd 0 interpolator
Xinterp8 ph8 ph1 ph3 code8_0 code8_1 code8_2 code8_3 code8_4 mix8 vdd 0 interpolator

* output buffers, set by interpolator k and cleared by interpolator k+4, into the ADC loads
Xout1 mix1 mix5 gate1 clk_adc1 vdd 0 outbuf
Xout2 mix2 mix6 gate2 clk_adc2 vdd 0 outbuf
Xout3 mix3 mix7 gate3 clk_adc3 vdd 0 outbuf
Xout4 mix4 mix8 gate4 clk_adc4 vdd 0 outbuf
Xout5 mix5 mix1 gate5 clk_adc5 vdd 0 outbuf
Xout6 mix6 mix2 gate6 clk_adc6 vdd 0 outbuf
Xout7 mix7 mix3 gate7 clk_adc7 vdd 0 outbuf
Xout8 mix8 mix4 gate8 clk_adc8 vdd 0 outbuf
Cadc1 clk_adc1 0 {cadc}
Cadc2 clk_adc2 0 {cadc}
Cadc3 clk_adc3 0 {cadc}
Cadc4 clk_adc4 0 {cadc}
Cadc5 clk_adc5 0 {cadc}
Cadc6 clk_adc6 0 {cadc}
Cadc7 clk_adc7 0 {cadc}
Cadc8 clk_adc8 0 {cadc}

* At ss_hot the operating point can settle with the close timer far outside the rails and the latch stuck there.
.nodeset v(xout1.q)=0 v(xout1.qb)={vdd} v(xout1.held)=0 v(xout1.master)={vdd}
.nodeset v(xout2.q)=0 v(xout2.qb)={vdd} v(xout2.held)=0 v(xout2.master)={vdd}
.nodeset v(xout3.q)=0 v(xout3.qb)={vdd} v(xout3.held)=0 v(xout3.master)={vdd}
.nodeset v(xout4.q)=0 v(xout4.qb)={vdd} v(xout4.held)=0 v(xout4.master)={vdd}
.nodeset v(xout5.q)=0 v(xout5.qb)={vdd} v(xout5.held)=0 v(xout5.master)={vdd}
.nodeset v(xout6.q)=0 v(xout6.qb)={vdd} v(xout6.held)=0 v(xout6.master)={vdd}
.nodeset v(xout7.q)=0 v(xout7.qb)={vdd} v(xout7.held)=0 v(xout7.master)={vdd}
.nodeset v(xout8.q)=0 v(xout8.qb)={vdd} v(xout8.held)=0 v(xout8.master)={vdd}
