* Kedrin core for the loop bench's settling run: dll_core's reference buffer, detector, pumps and capacitor on
* transistors around the behavioural line, divider and sampler. The interpolators and output buffers are left out,
* because the line bench's fit already carries their load on the taps, and the ten-cycle runs hold them.
.subckt dll_settle ref_in preset pfd_en samp0 samp1 samp2 samp3 samp4 vd_fast vd_slow ref_div16 vdd vss

* reference and detector
Xrefbuf ref_in line_en ref_pfd ref_line ref_samp ref_div vdd vss refbuf
* this core has no output gates, so the detector's gap guard stays disarmed
Xpfd ref_pfd ph0 ph8 vss pfd_en preset vss up dn line_en vdd vss pfd

* pumps and filter
Xpump up dn preset vcnt vcntb vd_fast vd_slow vdd vss pump
Xcap vcnt vcntb vdd vss bigcap

* line, behavioural
Xline ref_line vcnt vcntb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 vdd vss line_model

* sampler clock dummy on the reference buffer's branch, as in dll_core
Xsdummy0 ref_samp vss vss vdd vdd sdummy0 sky130_fd_sc_hd__clkbuf_2

* harmonic-lock sampler, behavioural
Xsampler ph0 ph1 ph3 ph5 ph7 ph8 samp0 samp1 samp2 samp3 samp4 vdd vss sampler_model

* divider, behavioural
Xdiv ref_div ref_div16 vdd vss div16_model
Cdiv ref_div vss 2f $ the transistor divider's clock pin
.ends dll_settle
