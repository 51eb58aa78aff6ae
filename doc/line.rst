Delay line
==========

The delay line (``circuits/delay_line.spice``) carries the reference branch ``ref_line`` through a replica stage and eight stages. The replica's output ``ph0`` is the detector's reference, and the loop holds the delay D from ``ph0`` to ``ph8`` at one reference period. Each stage is therefore T/8, from 417 ps at 300 MHz to 625 ps at 200 MHz. The line is the one block of Kedrin that is drawn, and every bench that holds it simulates its extraction.

Design
------

A stage is two current-starved inverters in series, so every tap has the polarity of the input. Both inverters are starved alike: ``vcnt`` drives the nMOS starving device and ``vcntb`` the pMOS one. An edge that crosses a stage passes one nMOS-limited and one pMOS-limited transition whichever way it goes, so the rising and falling edges slow down together and the pulse width holds along the line. With only one inverter starved, a rising edge would be slowed by the nMOS alone and a falling edge by the pMOS alone, and ph8's duty would drift with vd until the sampler misread it.

The second inverter of each stage drives the tap, which carries two interpolator inputs, a code-latch clock, a sampler flip-flop and a detector buffer (or their dummies). We made it a 1.8 times copy of the first, band bank included, so that both halves see about the same load per unit of drive. Without that, the two halves have unequal rise and fall delays and the taps' duty moves with vd.

The control lines sit at VCM = vdd/2, which leaves only about 0.9 V of gate drive on each starving device. The plain pfet_01v8 is still below threshold there (0.7 µA/µm at 0.9 V and L = 0.3 µm, against 23 µA/µm for the nfet), so both starving devices are lvt. The nMOS is at 0.3 µm, twice the minimum length, and the pMOS at 0.35 µm, the shortest lvt pMOS. A long, narrow plain device with its gate at the rail sits beside each starving device and keeps edges moving at any control voltage.

Each inverter output has a band bank of two pMOS gate capacitors, each behind an nfet switch. Each capacitor's gate is the switched node and its source, drain and well sit at vdd, so it stays inverted over the whole swing that the nfet switch passes (up to about vdd minus a threshold). The large unit is about three times the small one rather than twice, because a delay that grows linearly with load gives a first band step larger than the last.

=================  =================
band[1:0]          Units switched in
=================  =================
0 (fastest)        none
1                  small
2                  large
3 (slowest)        both
=================  =================

The delay falls as vd = vcnt − vcntb rises, with vcnt = VCM + vd/2 and vcntb = VCM − vd/2.

Replica stage
~~~~~~~~~~~~~

Stage 1 used to be driven by the reference buffer, whose edge is much sharper than a starved one, so it ran 52 to 65 ps fast and the spacing from ph8 to the next ph1 came out short. A replica stage now sits ahead of stage 1, so every stage is driven by a stage. Its output ``ph0`` leads ph1 by one stage, exactly as ph8 leads the next ph1, and the loop compares ``ph0`` with ``ph8``. Both detector inputs are then starved edges with the same loads (``ph0`` carries the other taps' interpolator inputs as dummies in ``dll_core``), and the harmonic sampler is clocked from ``ph0`` so that it reads the taps at the same point of the cycle as before. The detector's enable flip-flop is clocked by the buffered ``ph0``, so the edge that opens the line is never compared whatever the replica's delay. The untrimmed spacing error fell from 52.4 ps to 0.72 ps at tt (line bench, extracted).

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
ph0          output     replica stage, the detector's reference
ph1 … ph8    output     taps, each in phase with in, ph8 one period after ph0
vdd, vss     supply
===========  =========  ====================================================

The block has 190 transistors: nineteen half-stages of ten (the replica, eight stages, and a dummy first half on ph8, which drives no further stage, so that ph8 carries the same load as the other taps).

Layout
------

``layout/delay_line.py`` draws the block with the ``klayout.db`` module and writes ``build/gds/delay_line.gds`` (``make gds``). It reads every device's width and length from the two half-stage subcircuits, so a resize needs no edit of the layout. The kit's KLayout PCells import gdsfactory and kfactory, which are not installed here and would be a generator library, so the script draws each transistor itself from the kit's rules (diffusion, poly fingers of at most 2.6 µm, licon and mcon columns, lvtn over the starving devices). Fingers are merged back into one device by LVS.

The nineteen halves sit in one row, each as five columns (starving pair, fixed-current pair, switching pair, small band unit, large band unit). The pMOS devices share one n-well on top and the nMOS devices sit below it. The supplies are met1 rails over the well and substrate tap strips, with met2 laid over both. ``vcnt``, ``band0`` and ``band1`` run as straight met2 spines over the nMOS row and ``vcntb`` over the pMOS row, so the channel between the rows holds only the two alternating stage-to-stage links. The taps leave upward in met3 and are labelled at the top edge, and the other ports are labelled at the left edge.

.. image:: plots/delay_line_layout.png

==========================  ===============================
Figure                      Value
==========================  ===============================
size                        275.6 µm × 9.4 µm
area (signoff)              2597 µm²
devices                     190
wiring, inner node          4.1 fF each
wiring, tap (to its exit)   5.1 fF each
control and band spines     68 to 75 fF each
==========================  ===============================

The wiring figures are the extracted capacitance of each net (``signoff extract``, parasitics "c"). DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen) and PEX pass in ``signoff run signoff/delay_line.toml``. The planted layout fault (``tests/faults/delay_line_open_source.patch``) opens the sources of the starving and fixed-current nMOS, which DRC passes and LVS catches.

The first layout ran at 0.67 of the schematic's speed with all the spines in the channel. Moving the spines over the device rows and keeping met1 off the stage nodes under them brought it to about 0.79 at the fast edge and 0.88 at the slow edge, where the band capacitors dominate.

Band table
----------

The band table is measured over the inner window, vd from −vlock to +vlock, and every band must keep its slowest to fastest delay under 2 over the whole window W (vd from −vwin to +vwin), so that it locks to one period only.

The overlap of two adjacent bands is the frequency range they share divided by the frequency range of the narrower of the two, in percent. For example, bands of 200 to 300 MHz and 280 to 330 MHz share 20 MHz, the narrower spans 50 MHz, and they overlap by 40 %. Bands with a gap between them give a negative overlap.

The relative delay gain is k = −(1/D)·dD/dvd, with the sign turned so that k is positive. It is taken by centred differences at the eleven points of W, and the loop model uses it.

The bands were re-centred on the extracted line. On the first drawn line (the schematic's sizes) band 0 reached only 271 MHz at ss_hot. The starving devices were widened 1.375 times, the switching pairs 1.175 times, the fixed-current devices lengthened from 1 to 1.2 µm so that the band's span stays wide, and the band capacitors grown 1.15 (small) and 1.22 (large) times, which leaves about 8 % of margin at both ends. The figures below are from the line bench on the extracted line (signoff/kedrin.toml, which holds the layout key). Frequencies are 1/D at the inner window's edges.

=============================  ==============  ==============  ==============
Figure, extracted              tt              ss_hot          ff_cold
=============================  ==============  ==============  ==============
band 0 (MHz)                   292.4 to 439.4  212.7 to 325.0  424.1 to 607.3
band 1 (MHz)                   216.5 to 328.6  160.2 to 246.6  310.7 to 449.6
band 2 (MHz)                   157.6 to 242.6  119.2 to 185.7  222.8 to 327.0
band 3 (MHz)                   130.8 to 201.9  98.8 to 154.6   185.0 to 272.1
fmin_mhz (at most 200)         130.80          98.81           185.01
fmax_mhz (at least 300)        439.39          324.98          607.29
overlap_min_pct (at least 10)  30.65           38.40           15.63
band_ratio_max (under 2)       1.727           1.755           1.626
k (1/V)                        0.62 to 1.56    0.63 to 1.63    0.54 to 1.40
stage delay (ps)               276 to 1033     373 to 1372     200 to 725
ph8 duty (%)                   42.2 to 51.4    41.8 to 53.7    42.8 to 49.7
untrimmed_spacing_ps           0.72            1.45            2.32
line_power_mw at 250 MHz       0.55            0.39            0.98
=============================  ==============  ==============  ==============

The same bench on the schematic (``--schematic``) gives the delays that the layout's wiring adds to:

=============================  ==============  ==============  ==============
Figure, schematic              tt              ss_hot          ff_cold
=============================  ==============  ==============  ==============
fmin_mhz                       148.63          112.50          212.66
fmax_mhz                       554.11          409.41          775.76
overlap_min_pct                19.66           25.91           5.77
stage delay (ps)               219 to 912      296 to 1207     157 to 633
=============================  ==============  ==============  ==============

The extracted line runs at 0.78 to 0.79 of the schematic at band 0's top and 0.87 to 0.88 at band 3's bottom. The schematic alone would now miss fmin and the overlap at ff_cold; the specification's rows judge the extracted line. ``doc/plots/tuning.png`` shows both.

.. image:: plots/tuning.png

The ph8 duty is taken at both edges of W in every band, from the 50 % input through the replica and the eight stages, for a period equal to D. The untrimmed spacing is the worst of the eight tap spacings against T/8 at the 250 MHz lock point, with ph0's next edge closing the cycle.

Testbench
---------

``benches/line.py`` drives ``in`` from a source through ``rsource`` with ``tedge`` edges, feeds the band bits through kit inverters, and holds ``vcnt`` and ``vcntb`` with sources at eleven points from −vwin to +vwin. Every tap, ph0 included, is loaded with two ``inv_2`` inputs, one ``inv_1`` input, the D input of a ``dfxtp_1`` clocked by the reference (on ph0, the sampler's ``clkbuf_2``), and one ``buf_1`` input, each with a few femtofarads on its output, plus a 10 fF route estimate. The line has its own supply so that its power can be read alone.

One ngspice run covers the four bands at every point, each with an isolated rising and falling edge 20 ns apart, so each delay is measured edge to edge from ph0. The bench then finds the band and vd where D = 4 ns, runs the line at 250 MHz there (correcting vd by the local gain until D is within 3 ps of the period), and reads the tap spacing and power. It writes its table to ``line_table.csv`` in the run folder. ``benches/tuning.py`` runs it at the three corners on the extracted line and on the schematic and draws ``doc/plots/tuning.png`` (``make tuning``).

The same bench judges the extracted block alone in ``signoff/delay_line.toml`` (row drawn_band_high_edge, fmax at least 300 MHz at every corner).
