Delay line
==========

The delay line (``circuits/delay_line.spice``) carries the reference branch ``ref_line`` through eight stages, and the loop holds its delay D from ``in`` to ``ph8`` at one reference period. Each stage is therefore T/8, from 417 ps at 300 MHz to 625 ps at 200 MHz.

Design
------

A stage is two current-starved inverters in series, so every tap has the polarity of the input. Both inverters are starved alike: ``vcnt`` drives the nMOS starving device and ``vcntb`` the pMOS one. An edge that crosses a stage passes one nMOS-limited and one pMOS-limited transition whichever way it goes, so the rising and falling edges slow down together and the pulse width holds along the line. With only one inverter starved, a rising edge would be slowed by the nMOS alone and a falling edge by the pMOS alone, and ph8's duty would drift with vd until the sampler misread it.

The second inverter of each stage drives the tap, which carries two interpolator inputs, a code-latch clock, a sampler flip-flop and the ph8 buffer (or their dummies). We made it a 1.8 times copy of the first, band bank included, so that both halves see about the same load per unit of drive. Without that, the two halves have unequal rise and fall delays and the taps' duty moves with vd. Equal halves gave ph8 a duty of 34 % to 53 % across the window edges at typical. With the scaled second half and wider switching devices it stays within 41 % to 50 % at all three corners.

The control lines sit at VCM = vdd/2, which leaves only about 0.9 V of gate drive on each starving device. The plain pfet_01v8 is still below threshold there (0.7 µA/µm at 0.9 V and L = 0.3 µm, against 23 µA/µm for the nfet), so both starving devices are lvt. The nMOS is at 0.3 µm, twice the minimum length, and the pMOS at 0.35 µm, the shortest lvt pMOS. Both are wide, so the line is starved lightly and a band spans about 1.5 in delay over the inner window. A long, narrow plain device with its gate at the rail sits beside each starving device and keeps edges moving at any control voltage.

Each inverter output has a band bank of two pMOS gate capacitors, each behind an nfet switch. Each capacitor's gate is the switched node and its source, drain and well sit at vdd, so it stays inverted over the whole swing that the nfet switch passes (up to about vdd minus a threshold). The large unit is 2.8 times the small one rather than twice, because a delay that grows linearly with load gives a first band step larger than the last. With 2.8 the steps are about 1.37, 1.33 and 1.22 at typical, and the narrowest overlap falls between bands 0 and 1 at ff_cold.

=================  =================  ====================
band[1:0]          Units switched in  Step to the next band
=================  =================  ====================
0 (fastest)        none               1.37
1                  small              1.33
2                  large              1.22
3 (slowest)        both
=================  =================  ====================

The steps are ratios of line delay at typical and vd = 0.

The delay falls as vd = vcnt − vcntb rises, with vcnt = VCM + vd/2 and vcntb = VCM − vd/2.

Ports
-----

===========  =========  ====================================================
Port         Direction  Description
===========  =========  ====================================================
in           input      reference branch ref_line
vcnt         input      nMOS starving gates
vcntb        input      pMOS starving gates
band0        input      band[0], logic level, high adds the small unit
band1        input      band[1], logic level, high adds the large unit
ph1 … ph8    output     taps, each in phase with in, ph8 one period late
vdd, vss     supply
===========  =========  ====================================================

The block has 170 transistors: sixteen half-stages of ten, and a dummy first half on ph8, which drives no further stage, so that ph8 carries the same load as the other taps.

Band table
----------

The band table is measured over the inner window, vd from −vlock to +vlock, and every band must keep its slowest to fastest delay under 2 over the whole window W (vd from −vwin to +vwin), so that it locks to one period only.

The overlap of two adjacent bands is the frequency range they share divided by the frequency range of the narrower of the two, in percent. For example, bands of 200 to 300 MHz and 280 to 330 MHz share 20 MHz, the narrower spans 50 MHz, and they overlap by 40 %. Bands with a gap between them give a negative overlap.

The relative delay gain is k = −(1/D)·dD/dvd, with the sign turned so that k is positive. It is taken by centred differences at the eleven points of W, and the loop model uses it.

The figures below are from the line bench on the schematic. Frequencies are 1/D at the inner window's edges.

=============================  ==============  ==============  ==============
Figure                         tt              ss_hot          ff_cold
=============================  ==============  ==============  ==============
band 0 (MHz)                   284.7 to 427.2  209.5 to 315.9  413.4 to 597.5
band 1 (MHz)                   207.9 to 314.3  155.0 to 235.0  299.3 to 436.3
band 2 (MHz)                   155.3 to 237.1  117.9 to 180.2  221.0 to 325.3
band 3 (MHz)                   127.8 to 195.4  96.9 to 148.4   182.1 to 268.5
fmin_mhz (at most 200)         127.85          96.93           182.10
fmax_mhz (at least 300)        427.24          315.95          597.55
overlap_min_pct (at least 10)  27.82           31.85           16.74
band_ratio_max (under 2)       1.704           1.704           1.630
k (1/V)                        0.66 to 1.47    0.66 to 1.45    0.59 to 1.36
stage delay (ps)               283 to 1052     383 to 1386     203 to 735
ph8 duty (%)                   42.0 to 46.6    41.3 to 50.1    43.5 to 45.5
untrimmed_spacing_ps           52.4            65.2            39.7
line_power_mw at 250 MHz       0.43            0.30            0.62
=============================  ==============  ==============  ==============

Each band's own k range lies within 0.05 of the range above, and k is largest at the slow edge of W. The ph8 duty is taken at both edges of W in every band, for a 50 % input whose period equals D. The untrimmed spacing is the worst of the eight tap spacings against T/8 at the 250 MHz lock point, and the short one is always ph8 to the next ph1 (the first stage). At typical the other seven spacings are 507 to 508 ps and that one is 448 ps.

The narrowest margins are fmax at ss_hot (316 MHz against 300) and fmin at ff_cold (182 MHz against 200).

Testbench
---------

``benches/line.py`` drives ``in`` from a source through ``rsource`` with ``tedge`` edges, feeds the band bits through kit inverters, and holds ``vcnt`` and ``vcntb`` with sources at eleven points from −vwin to +vwin. Every tap is loaded with two ``inv_2`` inputs, one ``inv_1`` input, the D input of a ``dfxtp_1`` clocked by the reference, and one ``buf_1`` input, each with a few femtofarads on its output, plus a 10 fF route estimate. The line has its own supply so that its power can be read alone.

One ngspice run covers the four bands at every point, each with an isolated rising and falling edge 13 ns apart, so each delay is measured edge to edge. The bench then finds the band and vd where D = 4 ns, runs the line at 250 MHz there (correcting vd by the local gain until D is within 3 ps of the period), and reads the tap spacing and power. It writes its table to ``line_table.csv`` in the run folder, and ``benches/tuning.py`` collects those tables into ``doc/plots/tuning.png``.

The first stage is driven by a sharp source edge while the others are driven by starved edges, so it is faster than the rest. That difference is most of the untrimmed spacing error, and the interpolators trim it.
