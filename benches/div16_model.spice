* behavioural divide-by-16 for the loop bench's settling run: four XSPICE toggle flip-flops in a ripple chain, each
* switching a quarter of the transistor divider's delay after its clock (benches/loop.py fits div_stage_rise and
* div_stage_fall at the run's corner)
.subckt div16_model in out vdd vss
.model div_sense adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
.model div_stage d_tff(clk_delay=1e-12 rise_delay={div_stage_rise} fall_delay={div_stage_fall} ic=0)
.model div_drive dac_bridge(out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge})
asense [in vdd] [clock high] div_sense
astage1 high clock NULL NULL q1 qn1 div_stage
astage2 high q1 NULL NULL q2 qn2 div_stage
astage3 high q2 NULL NULL q3 qn3 div_stage
astage4 high q3 NULL NULL q4 qn4 div_stage
adrive [q4] [out] div_drive
.ends div16_model
