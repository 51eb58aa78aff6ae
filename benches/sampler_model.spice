* behavioural harmonic-lock sampler for the loop bench's settling run: five XSPICE flip-flops on the reference,
* switching as the transistor sampler does after its clock (benches/loop.py fits samp_rise and samp_fall at the run's
* corner)
.subckt sampler_model ref ph1 ph3 ph5 ph7 ph8 s0 s1 s2 s3 s4 vdd vss
.model samp_sense adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
.model samp_flop d_dff(clk_delay=1e-12 rise_delay={samp_rise} fall_delay={samp_fall} ic=0)
.model samp_drive dac_bridge(out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge})
asense [ref ph1 ph3 ph5 ph7 ph8] [clock d0 d1 d2 d3 d4] samp_sense
aflop0 d0 clock NULL NULL q0 qn0 samp_flop
aflop1 d1 clock NULL NULL q1 qn1 samp_flop
aflop2 d2 clock NULL NULL q2 qn2 samp_flop
aflop3 d3 clock NULL NULL q3 qn3 samp_flop
aflop4 d4 clock NULL NULL q4 qn4 samp_flop
adrive [q0 q1 q2 q3 q4] [s0 s1 s2 s3 s4] samp_drive
.ends sampler_model
