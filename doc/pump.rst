PUMP, charge pumps with CMFB, preset and window comparators
===========================================================

The block drives the two control lines from the detector's up and dn pulses. An up pulse sources 35 uA into vcnt and sinks 35 uA from vcntb, so vd = vcnt - vcntb rises and the line speeds up, and a dn pulse does the opposite. Every current source is a cascoded mirror that runs all the time and is steered either to its line or to a shared dump node, so a source never collapses between pulses and brings no stored charge onto the line when it turns on. The two sources of one pulse (the vcnt source and the vcntb sink of an up pulse, say) leave the dump node together, so the dump only carries the difference of a pMOS and an nMOS current, about 1 uA, and a small follower of vcm holds it.

The up current on a line comes from a pMOS source and the dn current from an nMOS sink. Both are copies of one nMOS unit, since the pMOS reference is fed by a cascoded nMOS unit and is itself a wide-swing cascode whose drain sits where the outputs sit. Up and down therefore match within about 0.4 % over W at every corner. Differentially the match is better still, because a pMOS against nMOS error moves only the common mode, which the CMFB removes.

Bias
----

The 8.75 uA unit is a kit xhigh_po resistor from vdd into a diode-connected nfet. Each pump source is four units. The resistor's negative temperature coefficient partly cancels its high-resistance corner at ss_hot, but the supply term remains, so the pump current moves from 29 uA at ss_hot to 44 uA at ff_cold (35.7 uA at tt). The two cascode gates come from narrow diodes on their own resistors, which hold 0.24 to 0.33 V across each mirror device over the corners and need no start-up circuit.

Common mode
-----------

Two nMOS pairs compare vcnt and vcntb each with vcm and sum their currents on one diode (ca). Because the pairs are identical, the null holds for any vd, and only the gain falls once a pair is fully steered. The lines' correction sinks are 1:1 copies of ca and their sources are copies of the other diode (cb), so the two balance at vcm whatever the tails carry. The loop is a current-mode loop whose only slow node is the line capacitance itself, and the grounded 0.2 pF caps set its crossover. A 2 uA step on both lines settles in a few ns with 13 to 23 % overshoot.

The reference divider is one xhigh_po string of about 360 kohm between vdd and vss with taps at vcm - vwin/2, vcm and vcm + vwin/2 (0.43056, 0.5 and 0.56944 of the supply). It carries 5 uA and feeds only gates.

Comparators
-----------

Each comparator is a differential difference amplifier. One pair takes the lines, the other the two outer taps, and the output changes state where vd equals the taps' difference, vwin scaled with the supply. The CMFB's error moves both pairs alike, so it does not move the threshold. The pairs are degenerated (80 kohm between split 4.4 uA tails) so that each is still linear at 0.25 V of input. A pMOS gain stage and a kit buf_1 give rail-to-rail vd_fast and vd_slow. The trips are continuous-time and carry no designed hysteresis. The 1.4 to 2.0 mV between rising and falling trips on the bench's 10 mV/us ramp is the comparators' delay.

Preset
------

Preset pulls the lines to vcm + vlock/2 and vcm - vlock/2. These levels come from a second string of 18 equal high_po units (8, 2 and 8), which is powered only while preset is high. The main divider cannot serve here, since at 5 uA its taps are near 90 kohm, a time constant of about 200 ns on 2.4 pF. The preset string has about 0.5 kohm of differential source resistance and draws about 180 uA while preset is high. The line switches are transmission gates of nfet_01v8_lvt and pfet_01v8_lvt, because near 1 V a pfet_01v8 barely turns on, and at ss_hot an nfet_01v8 with its body effect hardly does either. Two 200 kohm resistors tie the string's taps to the dump node so that the string never floats while preset is low.

The preset level sits 52 to 56 mV inside the fast comparator's trip at every corner, and 48 to 51 mV once preset is released and the switches' charge has landed.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - up, dn
     - input
     - detector pulses, active high, from kit flip-flops
   * - preset
     - input
     - active high, from the controller through a kit cell
   * - vcnt, vcntb
     - inout
     - control lines, loaded by the floating capacitor and the delay line's starving gates
   * - vd_fast
     - output
     - high while vd > +vwin, kit buf_1
   * - vd_slow
     - output
     - high while vd < -vwin, kit buf_1
   * - vdd, vss
     - supply
     -

The block holds 84 kit transistor instances (eight of them four-fold), 31 kit resistors, six inv_1 and two buf_1.

Bench
-----

benches/pump.py holds both lines with sources at nine vd points from -vwin to +vwin and reads the source currents with the up or the dn switch held on through a kit inverter. A second copy holds only vd and leaves the common mode to the CMFB, which gives the common-mode error. A transient then pulses up and dn together, 200 ps wide at 250 MHz, with vd held at 0 and at +vwin, and the current in the holding source gives the net charge per cycle. The same run pushes vd to between -0.8 and -1.5 V with dn held for 40 ns and then asserts preset for 100 ns. The comparators are measured on a separate run that ramps vd across each threshold and back at 10 mV/us. The line load is kit MIM (1.1 pF floating and 0.2 pF from each line to vss) with eight nfet and eight pfet starving gates a line.

Results
-------

Schematic, from ``signoff sim signoff/kedrin.toml pump`` at each corner. Window edges and the preset level scale with the supply (vwin = 237.5, 250 and 262.5 mV and vlock = 190, 200 and 210 mV at 1.71, 1.8 and 1.89 V).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - up current over W, both lines (uA)
     - 35.64 to 35.77
     - 29.36 to 29.48
     - 44.23 to 44.40
   * - down current over W, both lines (uA)
     - 35.64 to 35.77
     - 29.36 to 29.48
     - 44.23 to 44.40
   * - worst up/down mismatch over W (%)
     - 0.34
     - 0.42
     - 0.39
   * - net charge per locked cycle at vd = 0 (fC)
     - -0.00003
     - -0.00001
     - -0.00002
   * - the same at vd = +vwin (fC)
     - -0.74
     - -0.65
     - -0.78
   * - vd_fast trip, output rising and falling (mV)
     - 251.2, 249.4
     - 239.2, 237.2
     - 263.2, 261.8
   * - vd_slow trip, output rising and falling (mV)
     - -251.2, -249.4
     - -239.2, -237.2
     - -263.2, -261.8
   * - vd with preset held (mV)
     - 195.3 (200.2 after release)
     - 185.2 (189.2)
     - 205.6 (210.6)
   * - preset settling to 10 mV from the low start (ns)
     - 9.7
     - 13.9
     - 6.9
   * - worst common-mode error over W (mV)
     - 6.6
     - 5.7
     - 7.2
   * - differential leakage at the window edge (nA)
     - 5.6
     - 4.7
     - 7.4
   * - CMFB bandwidth from a step, and overshoot
     - 112 MHz, 17 %
     - 69 MHz, 13 %
     - 169 MHz, 23 %
   * - power, locked pulses at 250 MHz (uW)
     - 340
     - 266
     - 441

The net charge at vd = 0 is under 0.0001 fC, because the two lines' errors cancel in vd. Away from vd = 0 the steered sources' drains jump between the dump node at vcm and their line, which puts a charge of about -2.6 fC/V times vd on each locked cycle. At the window edge that is 0.65 to 0.78 fC, worth about 20 ps of static phase error. A dump node for each line would remove it but would have to carry a whole source current.

Mismatch
--------

Eight fixed-seed samples of the kit's mismatch models at tt (seeds 1 to 8, a scratch run outside signoff that reuses the bench's DC and trip decks) give the spread below. The corner figures above hold no mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Spread over eight samples
   * - vd_fast trip, nearer edge (mV)
     - 249.4
     - 219.2 to 280.4
   * - vd_slow trip, nearer edge (mV)
     - -249.4
     - -233.4 to -275.0
   * - worst up/down mismatch on one line (%)
     - 0.34
     - 1.8 to 12.6
   * - worst common-mode error (mV)
     - 6.6
     - 16.9 to 49.4
   * - differential leakage (nA)
     - 5.6
     - 114 to 968

The preset level stays inside the fast trip in every sample, by 19 mV at the least (seed 2, after release). The leakage is the open problem. It comes from the CMFB's short 1:1 copies on the two lines, whose mismatch at 8.75 uA is a differential current. Near 1 uA it would cost about 110 ps of static phase error at 250 MHz. Quarter-current copies of 8 um2 cut it to 13 nA in one sample but raised the common-mode error to 149 mV, so they were not kept. Longer copies with their diodes at the same length, and a CMFB pair of more gm to keep the bandwidth, are the next step.
