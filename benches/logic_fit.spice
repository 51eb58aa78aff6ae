* loop bench, logic fit: the divider and the sampler on transistors, clocked at the reference with data that
* changes halfway between clock edges (benches/loop.py adds the sources and the run)

vsupply vdd 0 {vdd}
vground vss 0 0
rclock clock_source clock {rsource}
rdata data_source data {rsource}

Xdiv clock div_out vdd vss div16
Cpin div_out vss 2f $ the controller's input pin and route, as in the loop bench

Xsampler clock data data data data data s0 s1 s2 s3 s4 vdd vss sampler
