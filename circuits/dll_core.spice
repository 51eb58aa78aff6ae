* Kedrin analog core: the leaf blocks wired as the loop, included by the loop decks
.subckt dll_core ref_in band0 band1 preset pfd_en code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4 code3_0 code3_1 code3_2 code3_3 code3_4 code4_0 code4_1 code4_2 code4_3 code4_4 code5_0 code5_1 code5_2 code5_3 code5_4 code6_0 code6_1 code6_2 code6_3 code6_4 code7_0 code7_1 code7_2 code7_3 code7_4 code8_0 code8_1 code8_2 code8_3 code8_4
+ gate1 gate2 gate3 gate4 gate5 gate6 gate7 gate8
+ clk_adc1 clk_adc2 clk_adc3 clk_adc4 clk_adc5 clk_adc6 clk_adc7 clk_adc8 samp0 samp1 samp2 samp3 samp4 vd_fast vd_slow ref_div16 vdd vss

* reference and detector
Xrefbuf ref_in line_en ref_pfd ref_line ref_samp ref_div vdd vss refbuf
Xpfd ref_pfd ph0 ph8 bdummy1 pfd_en preset arm up dn line_en vdd vss pfd
* the detector's gap guard is armed while any output gate is open
Xarm_a gate1 gate2 gate3 gate4 vss vss vdd vdd shut_a sky130_fd_sc_hd__nor4_1
Xarm_b gate5 gate6 gate7 gate8 vss vss vdd vdd shut_b sky130_fd_sc_hd__nor4_1
Xarm shut_a shut_b vss vss vdd vdd arm sky130_fd_sc_hd__nand2_1

* pumps and filter
Xpump up dn preset vcnt vcntb vd_fast vd_slow vdd vss pump
Xcap vcnt vcntb vdd vss bigcap

* line
Xline ref_line vcnt vcntb band0 band1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 vdd vss delay_line
* tap routes to the interpolators, sampler and buffers, about 100 um each (wire estimates, as in the line bench)
Cwt0 ph0 vss 10f
Cwt1 ph1 vss 10f
Cwt2 ph2 vss 10f
Cwt3 ph3 vss 10f
Cwt4 ph4 vss 10f
Cwt5 ph5 vss 10f
Cwt6 ph6 vss 10f
Cwt7 ph7 vss 10f
Cwt8 ph8 vss 10f

* ph0 drives the detector and the sampler's clock. It carries the other taps' interpolator inputs as dummies, so
* that its edge into the detector's buffer is as slow as ph8's.
Xidummy0a ph0 vss vss vdd vdd idummy0a sky130_fd_sc_hd__inv_2
Xidummy0b ph0 vss vss vdd vdd idummy0b sky130_fd_sc_hd__inv_2
Xidummy0c ph0 vss vss vdd vdd idummy0c sky130_fd_sc_hd__inv_1
Cidummy0a idummy0a vss 5f $ as an interpolator's tap buffer output
Cidummy0b idummy0b vss 5f $ as an interpolator's tap buffer output
Cidummy0c idummy0c vss 3f $ as a code latch's pulse input

* The sampler reads the taps on ph0, which leads ph1 by one stage as the reference did before the replica stage.
* ref_samp keeps its clock buffer as a dummy, so that the reference buffer's branches stay matched.
Xsdummy0 ref_samp vss vss vdd vdd sdummy0 sky130_fd_sc_hd__clkbuf_2

* harmonic-lock sampler, with dummies on the even taps
Xsampler ph0 ph1 ph3 ph5 ph7 ph8 samp0 samp1 samp2 samp3 samp4 vdd vss sampler
Xsdummy2 vss ph2 vss vss vdd vdd sdummy2 sky130_fd_sc_hd__dfxtp_1
Xsdummy4 vss ph4 vss vss vdd vdd sdummy4 sky130_fd_sc_hd__dfxtp_1
Xsdummy6 vss ph6 vss vss vdd vdd sdummy6 sky130_fd_sc_hd__dfxtp_1

* ph8 reaches the detector through its buffer; the other taps carry the same buffer as a dummy, and ph1's closes the
* window of the detector's gap guard
Xbdummy1 ph1 vss vss vdd vdd bdummy1 sky130_fd_sc_hd__buf_1
Cbdummy1 bdummy1 vss 3f $ wire estimate, as the detector's buffered ph8
Xbdummy2 ph2 vss vss vdd vdd bdummy2 sky130_fd_sc_hd__buf_1
Cbdummy2 bdummy2 vss 3f $ wire estimate, as the detector's buffered ph8
Xbdummy3 ph3 vss vss vdd vdd bdummy3 sky130_fd_sc_hd__buf_1
Cbdummy3 bdummy3 vss 3f $ wire estimate, as the detector's buffered ph8
Xbdummy4 ph4 vss vss vdd vdd bdummy4 sky130_fd_sc_hd__buf_1
Cbdummy4 bdummy4 vss 3f $ wire estimate, as the detector's buffered ph8
Xbdummy5 ph5 vss vss vdd vdd bdummy5 sky130_fd_sc_hd__buf_1
Cbdummy5 bdummy5 vss 3f $ wire estimate, as the detector's buffered ph8
Xbdummy6 ph6 vss vss vdd vdd bdummy6 sky130_fd_sc_hd__buf_1
Cbdummy6 bdummy6 vss 3f $ wire estimate, as the detector's buffered ph8
Xbdummy7 ph7 vss vss vdd vdd bdummy7 sky130_fd_sc_hd__buf_1
Cbdummy7 bdummy7 vss 3f $ wire estimate, as the detector's buffered ph8

* divider
Xdiv ref_div ref_div16 vdd vss div16

* interpolators, code latched on ph(k+3)
Xinterp1 ph1 ph2 ph4 code1_0 code1_1 code1_2 code1_3 code1_4 mix1 vdd vss interpolator
Xinterp2 ph2 ph3 ph5 code2_0 code2_1 code2_2 code2_3 code2_4 mix2 vdd vss interpolator
Xinterp3 ph3 ph4 ph6 code3_0 code3_1 code3_2 code3_3 code3_4 mix3 vdd vss interpolator
Xinterp4 ph4 ph5 ph7 code4_0 code4_1 code4_2 code4_3 code4_4 mix4 vdd vss interpolator
Xinterp5 ph5 ph6 ph8 code5_0 code5_1 code5_2 code5_3 code5_4 mix5 vdd vss interpolator
Xinterp6 ph6 ph7 ph1 code6_0 code6_1 code6_2 code6_3 code6_4 mix6 vdd vss interpolator
Xinterp7 ph7 ph8 ph2 code7_0 code7_1 code7_2 code7_3 code7_4 mix7 vdd vss interpolator
Xinterp8 ph8 ph1 ph3 code8_0 code8_1 code8_2 code8_3 code8_4 mix8 vdd vss interpolator

* output buffers, set by interpolator k and cleared by interpolator k+4
Xout1 mix1 mix5 gate1 clk_adc1 vdd vss outbuf
Xout2 mix2 mix6 gate2 clk_adc2 vdd vss outbuf
Xout3 mix3 mix7 gate3 clk_adc3 vdd vss outbuf
Xout4 mix4 mix8 gate4 clk_adc4 vdd vss outbuf
Xout5 mix5 mix1 gate5 clk_adc5 vdd vss outbuf
Xout6 mix6 mix2 gate6 clk_adc6 vdd vss outbuf
Xout7 mix7 mix3 gate7 clk_adc7 vdd vss outbuf
Xout8 mix8 mix4 gate8 clk_adc8 vdd vss outbuf
.ends dll_core
