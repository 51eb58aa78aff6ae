* Harmonic-lock sampler, five kit flip-flops clocked by the reference
.subckt sampler ref ph1 ph3 ph5 ph7 ph8 s0 s1 s2 s3 s4 vdd vss
* one clock buffer for the five flip-flops, so the refbuf branch sees one input
Xclk ref vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_2
Cwclk clk vss 6f $ wire estimate, 60 um clock spine

* samp[4:0] = ph8, ph7, ph5, ph3, ph1
Xs0 clk ph1 vss vss vdd vdd s0 sky130_fd_sc_hd__dfxtp_1
Xs1 clk ph3 vss vss vdd vdd s1 sky130_fd_sc_hd__dfxtp_1
Xs2 clk ph5 vss vss vdd vdd s2 sky130_fd_sc_hd__dfxtp_1
Xs3 clk ph7 vss vss vdd vdd s3 sky130_fd_sc_hd__dfxtp_1
Xs4 clk ph8 vss vss vdd vdd s4 sky130_fd_sc_hd__dfxtp_1

* wire estimates to the controller's synchronisers, about 30 um each
Cw0 s0 vss 3f
Cw1 s1 vss 3f
Cw2 s2 vss 3f
Cw3 s3 vss 3f
Cw4 s4 vss 3f
.ends sampler
