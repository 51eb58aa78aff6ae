* behavioural delay line for the loop bench's settling run, fitted to the line bench at the run's corner
* (benches/loop.py writes the logarithm of each stage's rising and falling delay in ns at nine vd points as .params)

* One stage charges a 1 fF ramp at half the supply over the fitted delay while its input is high and discharges it
* while the input is low, and its output switches as the ramp crosses half the supply. The input's level and the
* output are smooth (tanh), so the time step follows every switch and the ramp still crosses half the supply the
* fitted delay after the input does; the rails stop the ramp within 20 mV. The delays are interpolated in ln D,
* which bends less with vd than D does, and vd is held to the fitted span, so the run never extrapolates.
.subckt line_model_stage in out vcnt vcntb vdd vss
+ lr0=0 lr1=0 lr2=0 lr3=0 lr4=0 lr5=0 lr6=0 lr7=0 lr8=0
+ lf0=0 lf1=0 lf2=0 lf3=0 lf4=0 lf5=0 lf6=0 lf7=0 lf8=0
Bvd vd vss V = min(max(v(vcnt) - v(vcntb), {vdfit0}), {vdfit8})
* rise and fall hold the stage's delays in ns, interpolated in their logarithms
Brise rise vss V = exp(pwl(v(vd), {vdfit0}, lr0, {vdfit1}, lr1, {vdfit2}, lr2, {vdfit3}, lr3, {vdfit4}, lr4, {vdfit5}, lr5, {vdfit6}, lr6, {vdfit7}, lr7, {vdfit8}, lr8))
Bfall fall vss V = exp(pwl(v(vd), {vdfit0}, lf0, {vdfit1}, lf1, {vdfit2}, lf2, {vdfit3}, lf3, {vdfit4}, lf4, {vdfit5}, lf5, {vdfit6}, lf6, {vdfit7}, lf7, {vdfit8}, lf8))
Bhigh high vss V = (1 + tanh(12 * (v(in) - v(vdd) / 2))) / 2
Bslew vss ramp I = 1e-6 * v(vdd) / 2 * (v(high) * tanh((v(vdd) - v(ramp)) / 0.02) / v(rise)
+ - (1 - v(high)) * tanh(v(ramp) / 0.02) / v(fall))
Cramp ramp vss 1f
Rramp ramp vss 1e12 $ a DC path for the operating point, 1 ms with the ramp
Bout out vss V = v(vdd) / 2 * (1 + tanh(12 * (v(ramp) - v(vdd) / 2)))
.ends line_model_stage

* ph0 is the replica stage from the line's input, then eight stages
.subckt line_model in vcnt vcntb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 vdd vss
Xs0 in ph0 vcnt vcntb vdd vss line_model_stage
+ lr0={lr0_0} lr1={lr0_1} lr2={lr0_2} lr3={lr0_3} lr4={lr0_4} lr5={lr0_5} lr6={lr0_6} lr7={lr0_7} lr8={lr0_8}
+ lf0={lf0_0} lf1={lf0_1} lf2={lf0_2} lf3={lf0_3} lf4={lf0_4} lf5={lf0_5} lf6={lf0_6} lf7={lf0_7} lf8={lf0_8}
Xs1 ph0 ph1 vcnt vcntb vdd vss line_model_stage
+ lr0={lr1_0} lr1={lr1_1} lr2={lr1_2} lr3={lr1_3} lr4={lr1_4} lr5={lr1_5} lr6={lr1_6} lr7={lr1_7} lr8={lr1_8}
+ lf0={lf1_0} lf1={lf1_1} lf2={lf1_2} lf3={lf1_3} lf4={lf1_4} lf5={lf1_5} lf6={lf1_6} lf7={lf1_7} lf8={lf1_8}
Xs2 ph1 ph2 vcnt vcntb vdd vss line_model_stage
+ lr0={lr2_0} lr1={lr2_1} lr2={lr2_2} lr3={lr2_3} lr4={lr2_4} lr5={lr2_5} lr6={lr2_6} lr7={lr2_7} lr8={lr2_8}
+ lf0={lf2_0} lf1={lf2_1} lf2={lf2_2} lf3={lf2_3} lf4={lf2_4} lf5={lf2_5} lf6={lf2_6} lf7={lf2_7} lf8={lf2_8}
Xs3 ph2 ph3 vcnt vcntb vdd vss line_model_stage
+ lr0={lr3_0} lr1={lr3_1} lr2={lr3_2} lr3={lr3_3} lr4={lr3_4} lr5={lr3_5} lr6={lr3_6} lr7={lr3_7} lr8={lr3_8}
+ lf0={lf3_0} lf1={lf3_1} lf2={lf3_2} lf3={lf3_3} lf4={lf3_4} lf5={lf3_5} lf6={lf3_6} lf7={lf3_7} lf8={lf3_8}
Xs4 ph3 ph4 vcnt vcntb vdd vss line_model_stage
+ lr0={lr4_0} lr1={lr4_1} lr2={lr4_2} lr3={lr4_3} lr4={lr4_4} lr5={lr4_5} lr6={lr4_6} lr7={lr4_7} lr8={lr4_8}
+ lf0={lf4_0} lf1={lf4_1} lf2={lf4_2} lf3={lf4_3} lf4={lf4_4} lf5={lf4_5} lf6={lf4_6} lf7={lf4_7} lf8={lf4_8}
Xs5 ph4 ph5 vcnt vcntb vdd vss line_model_stage
+ lr0={lr5_0} lr1={lr5_1} lr2={lr5_2} lr3={lr5_3} lr4={lr5_4} lr5={lr5_5} lr6={lr5_6} lr7={lr5_7} lr8={lr5_8}
+ lf0={lf5_0} lf1={lf5_1} lf2={lf5_2} lf3={lf5_3} lf4={lf5_4} lf5={lf5_5} lf6={lf5_6} lf7={lf5_7} lf8={lf5_8}
Xs6 ph5 ph6 vcnt vcntb vdd vss line_model_stage
+ lr0={lr6_0} lr1={lr6_1} lr2={lr6_2} lr3={lr6_3} lr4={lr6_4} lr5={lr6_5} lr6={lr6_6} lr7={lr6_7} lr8={lr6_8}
+ lf0={lf6_0} lf1={lf6_1} lf2={lf6_2} lf3={lf6_3} lf4={lf6_4} lf5={lf6_5} lf6={lf6_6} lf7={lf6_7} lf8={lf6_8}
Xs7 ph6 ph7 vcnt vcntb vdd vss line_model_stage
+ lr0={lr7_0} lr1={lr7_1} lr2={lr7_2} lr3={lr7_3} lr4={lr7_4} lr5={lr7_5} lr6={lr7_6} lr7={lr7_7} lr8={lr7_8}
+ lf0={lf7_0} lf1={lf7_1} lf2={lf7_2} lf3={lf7_3} lf4={lf7_4} lf5={lf7_5} lf6={lf7_6} lf7={lf7_7} lf8={lf7_8}
Xs8 ph7 ph8 vcnt vcntb vdd vss line_model_stage
+ lr0={lr8_0} lr1={lr8_1} lr2={lr8_2} lr3={lr8_3} lr4={lr8_4} lr5={lr8_5} lr6={lr8_6} lr7={lr8_7} lr8={lr8_8}
+ lf0={lf8_0} lf1={lf8_1} lf2={lf8_2} lf3={lf8_3} lf4={lf8_4} lf5={lf8_5} lf6={lf8_6} lf7={lf8_7} lf8={lf8_8}
.ends line_model
