PUMP, charge pumps with CMFB, preset and window comparators
===========================================================

The block drives the two control lines from the detector's up and dn pulses. An up pulse sources 36 uA into vcnt and sinks 36 uA from vcntb, so vd = vcnt - vcntb rises and the line speeds up, and a dn pulse does the opposite. Every current source is a cascoded mirror that runs all the time and is steered either to its line or to a shared dump node, so a source never collapses between pulses and brings no stored charge onto the line when it turns on. The two sources of one pulse (the vcnt source and the vcntb sink of an up pulse, say) leave the dump node within a gate delay of each other, so the dump carries little more than the difference of a pMOS and an nMOS current, about 1 uA, and a small follower of vcm holds it. Each switch pair is driven so that it makes before it breaks ("Reference buffer and phase-frequency detector", section Repair).

The up current on a line comes from a pMOS source and the dn current from an nMOS sink. Both are copies of one nMOS unit, since the pMOS reference is fed by four cascoded nMOS units and is itself a wide-swing cascode whose drain sits where the outputs sit. Up and down therefore match within about 0.25 % over W at every corner. Differentially the match is better still, because a pMOS against nMOS error moves only the common mode, which the CMFB removes.

Under mismatch the up and down currents of one line differ by the mismatch of four devices: the nMOS reference against the line's nMOS output and the pMOS reference against its pMOS output. We therefore build every one of them from long units (nMOS w = 6, l = 3 and pMOS w = 15, l = 3) and make each reference as large as an output, four units. A four-unit device carries mult=4 beside m=4, as the kit's schematic symbols write it, so that ngspice draws the mismatch of four gates and not of one.

Bias
----

The unit of about 9 uA is a kit xhigh_po resistor from vdd into the diode-connected nMOS unit. Each pump source is four units. The resistor's negative temperature coefficient partly cancels its high-resistance corner at ss_hot, but the supply term remains, so the pump current moves from 29.8 uA at ss_hot to 44.7 uA at ff_cold (36.1 uA at tt). The two cascode gates come from narrow diodes on their own resistors, which hold 0.24 to 0.33 V across each mirror device over the corners and need no start-up circuit.

The CMFB and comparator tails do not copy the unit directly. A pMOS unit feeds a diode four unit widths wide (nbc), so its copies saturate at about 0.1 V, half of what a unit copy needs. Their pairs sit on the low tap at ss_hot, where a unit tail was in triode.

Every mirror current in the block follows this one resistor, so the pump current can be scaled by its length alone (see Lower pump current below).

Common mode
-----------

Two nMOS pairs compare vcnt and vcntb each with vcm and sum their currents on one diode (ca). Because the pairs are identical, the null holds for any vd, and only the gain falls once a pair is steered far. Each line has a correction sink that copies ca and a correction source that copies the other diode (cb), so the two balance at vcm whatever the tails carry.

The sink and the source on one line do not cancel exactly, and the difference between the two lines' errors is a differential current, the leak. A leak L needs a standing phase error of L T / I. In the first design the copies were short (l = 0.5 um) 1:1 copies at 8.75 uA, and a fixed-seed run at tt gave up to 968 nA ("Design review of the plan", section "Review of the first loop", finding L1). The copies now take a quarter of their diode, 4.4 uA, in long devices (nMOS w = 2, l = 2 and pMOS w = 3.75, l = 1.5). Each diode is built from the same units as its copies, four of them for cb and two for the nMOS diode that ca feeds at half its current, and it is cascoded as the copies are, so that the ratio holds at every corner. To keep the gain with quarter copies, the pair tails carry two units each.

The pMOS copies are shorter than the nMOS ones, because cb carries six pMOS units of gate and is the slowest mirror node in the loop.

The loop is a current-mode loop whose only slow node is the line capacitance itself, and the grounded 0.2 pF caps set its crossover. A 2 uA step on both lines settles with a time constant of 2.5 to 6 ns and under 3 % of overshoot. The gain is 50 to 95 uS a line at vd = 0 and falls to about 30 uS at the window's edges.

The reference divider is one xhigh_po string of about 360 kohm between vdd and vss with taps at vcm - vwin/2, vcm and vcm + vwin/2 (0.43056, 0.5 and 0.56944 of the supply). It carries 5 uA and feeds only gates. Its resistors are 1.41 um wide, which keeps the mismatch of the window (vthi - vtlo) near 0.7 %, against 3 % with the 0.35 um resistors of the first design. Each tap has 0.9 pF of gate capacitance. The pairs' tails follow the lines and pull the 90 kohm taps through the gates, and with the first design's 36 fF caps vcm followed the lines by about a quarter at tens of MHz. That gave the CMFB step its 13 to 23 % of overshoot, which was in fact a slow tail and not ringing.

Comparators
-----------

Each comparator is a differential difference amplifier with two nMOS pairs. For vd_fast, one pair compares vcnt with vthi and the other compares vtlo with vcntb, and the pairs sum on fa and fb. Since (vcnt - vthi) - (vcntb - vtlo) = vd - (vthi - vtlo), the output changes state where vd equals the taps' difference, vwin scaled with the supply. At the trip both pairs sit at their null, where they are linear and have most gain, so they need no degeneration. The CMFB's error moves both pairs alike and does not move the threshold. vd_slow is the same circuit with the lines swapped.

The first design paired the two lines in one degenerated pair and the two taps in the other. Each pair then worked 0.25 V off its null, and the degeneration resistors' mismatch, the tails' mismatch times the resistance and the load's mismatch over the low transconductance gave the trip a standard deviation of about 22 mV over ten samples. The loads are now long (w = 12, l = 4), and the second stage has a cascode that keeps the output's swing off fa. Without it, fo kicked fa through the gate-drain capacitance and the output chattered at the trip at ff_cold.

A pMOS gain stage and a kit buf_1 give rail-to-rail vd_fast and vd_slow. The trips are continuous-time and carry no designed hysteresis. The 0.8 to 1.6 mV between rising and falling trips on the bench's 10 mV/us ramp is the comparators' delay.

Preset
------

Preset pulls the lines to vcm + vlock/2 and vcm - vlock/2. These levels come from a second string of 18 equal high_po units (8, 2 and 8), which is powered only while preset is high. The main divider cannot serve here, since at 5 uA its taps are near 90 kohm, a time constant of about 200 ns on 2.4 pF. The preset string has about 1 kohm of differential source resistance and draws about 160 uA while preset is high. Its units are 2.85 um wide and 4 um long, because the heads of the first design's 1.41 by 1 um units gave the level 1.8 % of mismatch. The line switches are transmission gates of nfet_01v8_lvt and pfet_01v8_lvt, because near 1 V a pfet_01v8 barely turns on, and at ss_hot an nfet_01v8 with its body effect hardly does either. Two 200 kohm resistors tie the string's taps to the dump node so that the string never floats while preset is low.

The preset level sits 51 to 56 mV inside the fast comparator's trip at every corner, and 48 to 51 mV once preset is released and the switches' charge has landed.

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

The block holds 126 kit transistor instances (14 of them four-fold and five two-fold), 27 kit resistors, two inv_1 and two buf_1.

Bench
-----

benches/pump.py puts every figure that mismatch moves on one pump, so that a mismatch sample's figures all come from one circuit. Two sources hold the lines through 1 ohm resistors, each half of vd from a middle node, at nine vd points from -vwin to +vwin. With the middle node tied to vcm the source currents give the up and dn currents, with the up or the dn switch held on through a kit inverter. With the middle node left open the CMFB sets the common mode, which gives the common-mode error, and the current in the holding sources is the leak. A leak read with the common mode held would include the CMFB's offset current as the copies' mismatch splits it. The same run then opens the holding resistors, pushes vd to between -0.8 and -1.5 V with dn held for 40 ns and asserts preset for 100 ns, and finally ramps vd across each threshold and back at 10 mV/us. The line load is kit MIM (1.1 pF floating and 0.2 pF from each line to vss) with eight nfet and eight pfet starving gates a line.

A second run pulses up and dn together, 200 ps wide at 250 MHz, with vd held at 0 and at +vwin, and the current in the holding source gives the net charge per cycle. A third run, in which nothing switches, steps 2 uA into both lines for the CMFB's response.

A fourth run ramps the supply from zero in 2 ns with preset held and the pumps idle, as the core sits in reset at power-up, and lasts 1.5 µs. power_up_settle_ns is the time from the end of the ramp until vd_fast and vd_slow last fall, each read against half the supply. With preset holding vd inside W both must read low, and the bench fails if either is still high at the end, or fell too late for the run to show it low for as long again.

mismatch_error_ps is the standing phase error that the leak and the up/down mismatch need at the slowest reference, (|L| T + |I_up - I_dn| t_reset) / I with T = 5 ns and t_reset = 360 ps, the detector's widest reset pulse at ss_hot (detector bench). The mismatch term takes the worse line at each vd point and I is the mean pump current there. The leak and the mismatch currents scale with the bias unit as the pump current does, so their ratios to I from a tt sample hold at ss_hot, the corner with the least current, to first order. Its row allows 100 ps, so that the specification's 150 ps of static error holds with the loop's nominal error of up to 50 ps at ss_hot (loop bench) added.

One run of the bench printed 121.6 to 137.0 s of CPU time (cpu_s) at the three corners in the CI run of commit 39ee2f7. The power-up run takes 5.2 s of it when run alone.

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
     - 36.02 to 36.10
     - 29.80 to 29.87
     - 44.60 to 44.71
   * - down current over W, both lines (uA)
     - 36.02 to 36.10
     - 29.80 to 29.87
     - 44.60 to 44.71
   * - worst up/down mismatch over W (%)
     - 0.22
     - 0.25
     - 0.25
   * - differential leak over W (nA)
     - 1.2
     - 1.0
     - 1.6
   * - standing error from leak and mismatch (ps)
     - 0.96
     - 1.05
     - 1.09
   * - net charge per locked cycle at vd = 0 (fC)
     - 0.00001
     - -0.00009
     - 0.00000
   * - the same at vd = +vwin (fC)
     - -0.81
     - -0.79
     - -0.81
   * - vd_fast trip, output rising and falling (mV)
     - 250.8, 249.6
     - 238.4, 236.8
     - 263.0, 262.2
   * - vd_slow trip, output rising and falling (mV)
     - -250.8, -249.6
     - -238.4, -236.8
     - -263.0, -262.2
   * - vd with preset held (mV)
     - 195.9 (200.0 after release)
     - 185.8 (188.9)
     - 206.0 (210.9)
   * - preset inside the fast trip, held and released (mV)
     - 53.7, 49.6
     - 51.0, 47.9
     - 56.2, 51.3
   * - preset settling to 10 mV from the low start (ns)
     - 11.0
     - 15.7
     - 7.8
   * - worst common-mode error over W, all states and idle (mV)
     - 3.1, 1.9
     - 3.5, 2.6
     - 3.1, 1.6
   * - CMFB bandwidth from a step, and overshoot
     - 43 MHz, 0.9 %
     - 28 MHz, 0.4 %
     - 65 MHz, 2.2 %
   * - power, locked pulses at 250 MHz (uW)
     - 479
     - 382
     - 607
   * - comparators reading the preset after a 2 ns supply ramp (ns)
     - 313.6
     - 365.7
     - 262.7

The net charge at vd = 0 is under 0.0001 fC, because the two lines' errors cancel in vd. Away from vd = 0 the steered sources' drains jump between the dump node at vcm and their line, which puts a charge of about -3.2 fC/V times vd on each locked cycle. At the window edge that is 0.79 to 0.81 fC, worth 22 to 27 ps of static phase error. A dump node for each line would remove it but would have to carry a whole source current.

After power-up both comparators read high until their bias comes up. Their tails and output sinks copy nbc, which a pMOS unit feeds from the reference's gate, pgate, and both nodes carry large long-channel gates (thirteen pMOS units on pgate, and on nbc its diode with eight tails and sinks). At tt pgate reaches its level about 150 ns after the supply and nbc rises between 100 and 250 ns, and until then each output stage pulls its output high. When the outputs fall, 314 ns after the supply, the divider's taps are still about 0.11 V low (26 mV at 600 ns), but their difference, which sets the trips, is within 2 mV of its final 250 mV (the power-up deck at tt with the bias nodes written out). Slower ramps leave the comparators wrong for less time after the ramp's end: 305.0, 232.0 and 0 ns with ramps of 20 ns, 200 ns and 1 µs at tt (the same deck with its ramp changed, run outside the bench). At ss_cold (ss, 1.71 V, -40 C, high passives, ``make power-up``) the comparators read right 402.4 ns after the supply, the slowest of the corners run (359.4 ns there with the typical passives, ``signoff sim benches/crossings.toml pump --corner ss_cold``). That figure sets the hold of rst_n after power-up (doc/controller.rst, Ports), and the row pump_power_up keeps the figure under half of that hold at the three corners.

The CMFB is slower than in the first design (69 to 169 MHz), because the quarter copies and their long diodes cost gain and speed. Its bandwidth stays at least 2.7 times the loop's 10 MHz limit. The power is 479 uW at tt, against 340 uW in the first design. The four-unit pMOS reference, the CMFB's two-unit tails and the comparators' bias add about 75 uW, and the switch drives the rest.

Mismatch
--------

The pump bench's mismatch rows run ten fixed-seed samples of the kit's mismatch models at tt (``signoff sim signoff/kedrin.toml pump --corner tt --samples 10``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Ten samples
     - Worst sample
     - Row
   * - differential leak over W (nA)
     - 1.2
     - 8.5 to 106
     - 7
     - at most 350
   * - worst up/down mismatch on one line (%)
     - 0.22
     - 0.16 to 1.82
     - 7
     - at most 5
   * - standing error from leak and mismatch at ss_hot (ps)
     - 0.96
     - 4.5 to 20.7
     - 7
     - at most 100
   * - preset inside the fast trip after release (mV)
     - 49.6
     - 44.9 to 58.1
     - 1
     - at least 30
   * - vd_fast trip, nearer edge (mV)
     - 249.6
     - 244.0 to 254.6
     -
     -
   * - vd_slow trip, nearer edge (mV)
     - -249.6
     - -242.6 to -255.0
     -
     -
   * - vd with preset held (mV)
     - 195.9
     - 193.6 to 198.0
     -
     -
   * - worst common-mode error over W (mV)
     - 3.1
     - 5.4 to 15.1
     -
     -
   * - pump current, least over W (uA)
     - 36.0
     - 35.3 to 37.6
     -
     -
   * - comparators reading the preset after power-up (ns)
     - 313.6
     - 307.8 to 320.7
     - 8
     -

The least preset margin, in sample 1, comes from a preset level 2.1 mV high and a trip 1 mV low, with its 52 nA of leak adding 1.6 mV after release. ngspice draws the samples in the netlist's device order, so any added device gives a seed other draws. Before the switch drives were rebuilt, the same ten seeds gave up to 183 nA of leak, 2.2 % of up/down mismatch and 43.3 mV of release margin at the least. The first design gave 153 to 612 nA of leak, 4.2 to 7.5 % of up/down mismatch and a vd_fast trip between 207 and 279 mV on the same seeds.

Lower pump current
------------------

The loop's bandwidth may need a lower pump current. We ran the block with the bias resistor twice as long (l = 31 um) and nothing else changed, outside CI through the bench's own decks. The pump current falls to 19.1 uA at tt, 16.0 uA at ss_hot and 23.5 uA at ff_cold, and every figure stays within its row.

.. list-table::
   :header-rows: 1

   * - Figure, resistor twice as long
     - tt
     - ss_hot
     - ff_cold
   * - CMFB bandwidth, and overshoot
     - 25 MHz, 0.4 %
     - 15 MHz, 0.0 %
     - 39 MHz, 1.0 %
   * - worst common-mode error over W (mV)
     - 2.4
     - 2.3
     - 2.8
   * - preset inside the fast trip, released (mV)
     - 48.8
     - 46.9
     - 50.7
   * - power (uW)
     - 305
     - 248
     - 377

The same ten samples at tt give up to 73 nA of leak, 2.2 % of up/down mismatch, 26.7 ps of standing error and at least 44.4 mV of release margin. The leak falls less than the current, because the copies then run nearer weak inversion, so L/I rises from 2.9e-3 to 3.8e-3 in the worst sample (sample 7). On the draws from before the switch drives were rebuilt it rose from 5.0e-3 to 6.5e-3, to 126 nA. The CMFB's bandwidth at ss_hot is then only 1.5 times the loop's 10 MHz limit, which is the first thing to watch if the current is lowered further.
