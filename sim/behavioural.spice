* Behavioural stand-ins for the loop's blocks, development decks only

* soft logic level of a node, 0 to 1
.func lvl(x) {0.5*(1+tanh(25*(x-0.9)))}

.subckt refbuf_b ref_in line_en ref_pfd ref_line ref_samp ref_div vdd vss
Bsq r0 vss V = {1.8*lvl(v(ref_in))}
Rsq r0 r1 1k
Csq r1 vss 30f
Bpfd ref_pfd vss V = {v(r1)}
Bline ref_line vss V = {v(r1)*lvl(v(line_en))}
Bsamp ref_samp vss V = {v(r1)}
Bdiv ref_div vss V = {v(r1)}
.ends refbuf_b

.subckt pfd_b ref_pfd ph8 pfd_en up dn line_en vdd vss
Ain [ref_pfd ph8 pfd_en] [dref dph8 den] adc
Ainv dref drefn inv
Alatch den drefn zero zero dline nline latch
Astart dline dref zero zero dstart nstart ff
Aup one dref zero dreset dup nup ff
Adn one dph8 zero dreset ddn ndn ff
Aboth [dup ddn] dboth and
Areset [dboth nstart] dreset or
Aone one pullup
Azero zero pulldown
Aout [dup ddn dline] [up dn line_en] dac
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model inv d_inverter(rise_delay=10p fall_delay=10p)
.model and d_and(rise_delay=200p fall_delay=20p)
.model or d_or(rise_delay=10p fall_delay=10p)
.model ff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=10p fall_delay=10p)
.model latch d_dlatch(data_delay=60p enable_delay=60p set_delay=60p reset_delay=60p rise_delay=10p fall_delay=10p)
.model pullup d_pullup
.model pulldown d_pulldown
.ends pfd_b

.subckt pump_b up dn preset vcnt vcntb vd_fast vd_slow vdd vss
Bcnt vss vcnt I = {35u*(lvl(v(up))-lvl(v(dn)))}
Bcntb vss vcntb I = {-35u*(lvl(v(up))-lvl(v(dn)))}
Bcm1 vss vcnt I = {200u*(vcm-(v(vcnt)+v(vcntb))/2)}
Bcm2 vss vcntb I = {200u*(vcm-(v(vcnt)+v(vcntb))/2)}
Bpre1 vss vcnt I = {lvl(v(preset))*2m*(vcm+vlock/2-v(vcnt))}
Bpre2 vss vcntb I = {lvl(v(preset))*2m*(vcm-vlock/2-v(vcntb))}
Bleak1 vss vcnt I = {1n*(vcm-v(vcnt))}
Bleak2 vss vcntb I = {1n*(vcm-v(vcntb))}
Bfast vd_fast vss V = {0.9*(1+tanh(200*(v(vcnt)-v(vcntb)-vwin)))}
Bslow vd_slow vss V = {0.9*(1+tanh(200*(-vwin-v(vcnt)+v(vcntb))))}
.ends pump_b

.subckt bigcap_b vcnt vcntb vdd vss
Cfloat vcnt vcntb 1.1p
Cp vcnt vss 0.2p
Cn vcntb vss 0.2p
.ends bigcap_b

* one tap of the line: a ramp whose slope follows vd and the band, then a slicer
.subckt tap_b in out vcnt vcntb band0 band1 vss
.param td0=0.5n kgain=1.0 cramp=100f
Bramp vss x I = {cramp*0.9/td0*exp(kgain*(v(vcnt)-v(vcntb)))/(1+0.3*lvl(v(band0))+0.6*lvl(v(band1)))
+ *(lvl(v(in))*0.5*(1+tanh(40*(1.75-v(x))))-(1-lvl(v(in)))*0.5*(1+tanh(40*(v(x)-0.05))))}
Cramp x vss {cramp}
Rleak x vss 1g
Bout out vss V = {1.8*lvl(v(x))}
.ends tap_b

.subckt delay_line_b in vcnt vcntb band0 band1 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 vdd vss
X1 in ph1 vcnt vcntb band0 band1 vss tap_b
X2 ph1 ph2 vcnt vcntb band0 band1 vss tap_b
X3 ph2 ph3 vcnt vcntb band0 band1 vss tap_b
X4 ph3 ph4 vcnt vcntb band0 band1 vss tap_b
X5 ph4 ph5 vcnt vcntb band0 band1 vss tap_b
X6 ph5 ph6 vcnt vcntb band0 band1 vss tap_b
X7 ph6 ph7 vcnt vcntb band0 band1 vss tap_b
X8 ph7 ph8 vcnt vcntb band0 band1 vss tap_b
.ends delay_line_b
