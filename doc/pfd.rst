Reference buffer and phase-frequency detector
=============================================

The reference buffer squares the incoming 200 to 300 MHz clock and hands it to four blocks over separate branches, so that a load on one branch does not move the others. The detector compares ph0, the delay line's replica tap, with ph8, its last tap, and its start gate decides which edges it compares after the loop is released.

Reference buffer
----------------

Two inverters square ref_in onto an internal node, ref. Four branches take ref from there, one each for the detector, the delay line, the sampler and the divider. Every branch is a NAND2 followed by an inverter. The line branch takes line_en on the NAND's second input, so ref_line = ref AND line_en, and the other three tie that input to vdd. All four therefore have the same structure, and a skew between ref_pfd and ref_line, which would show up directly as a tap spacing error, comes only from how well the branches are sized against their loads.

Each branch is scaled with its load so that the four delays match. We tuned the scales at tt with the real loads in place and then checked them at ss_hot and ff_cold, where they stay within 1.3 ps of each other.

.. list-table::
   :header-rows: 1

   * - Branch
     - Load in the testbench
     - Scale
     - NAND (n, p)
     - Driver (n, p)
   * - ref_pfd
     - the detector (one buf_1 and two start-gate clocks), 5 fF wire
     - 1.2
     - 1.2, 1.56 um
     - 1.01, 2.02 um
   * - ref_line
     - first line stage, 5 fF, and 3 fF wire
     - 1.124
     - 1.12, 1.46 um
     - 0.94, 1.89 um
   * - ref_samp
     - the sampler's clkbuf_2 (with its five dfxtp_1 and spine behind it), 8 fF wire
     - 1.29
     - 1.29, 1.68 um
     - 1.08, 2.17 um
   * - ref_div
     - one dfxbp_1 clock, 5 fF wire
     - 0.911
     - 0.91, 1.18 um
     - 0.77, 1.53 um

Note that the sampler buffers its own clock, so ref_samp sees one clkbuf_2 and not five flip-flop clocks. If the sampler's clock input changes, the ref_samp branch must be scaled again.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref_in
     - input
     - reference, 200 to 300 MHz
   * - line_en
     - input
     - from the detector's start gate; low holds ref_line low
   * - ref_pfd
     - output
     - to the detector and its start gate
   * - ref_line
     - output
     - to the first delay-line stage, gated by line_en
   * - ref_samp
     - output
     - to the harmonic-lock sampler
   * - ref_div
     - output
     - to the divide-by-16
   * - vdd, vss
     - supply
     -

Phase-frequency detector
------------------------

Two kit flip-flops (sky130_fd_sc_hd__dfrtp_1) with D tied high are clocked by the reference and by ph8. up rises when the reference edge comes first, which means the line is too slow and vd must rise. dn rises when ph8 comes first. Once both are high, a reset gate pulls reset_b low and clears both.

Each input reaches its flip-flop through a kit buf_1 with the same wire load. ph8 needs its buffer to keep the detector's load off the last tap. If the reference went straight to its flip-flop, the loop would lock ph8 early by the buffer delay (about 75 ps at tt, 100 ps at ss_hot), so the reference gets an identical buffer. With equal edges at both inputs the two paths differ by under 0.05 ps. The reference input (ref_det) is ph0, the output of the line's replica stage, so both buffers see a starved edge with the same tap loads. The buffered reference also clocks the enable flip-flop, and ph8's buffer carries a dummy flip-flop clock to match.

The reset gate is a single AOI21, reset_b = NOT(up AND dn OR enable_b), where enable_b = NOT(enable AND present) and present is the gap guard's output (below). We add no delay to it. Each flip-flop's Q drives two small inverters, and the pump and the reset gate see their output (up, dn). The flip-flop's reset-to-Q, the two inverters and the gate give a 262 ps reset pulse at tt, which is wide enough to avoid a dead zone. A 20 ps phase error either side of lock gives a correction of the right sign at every corner.

Start gate
~~~~~~~~~~

pfd_en comes from the controller and is asynchronous to the reference. It is retimed by a falling-edge flip-flop on ref_pfd (dfrtn_1) into line_en, and line_en feeds a rising-edge flip-flop (dfrtp_1) clocked by the buffered ph0, whose output, enable, releases the reset gate. line_en also drives that flip-flop's asynchronous reset.

Take a release at 250 MHz as an example. While pfd_en is low, line_en is low, ref_line is held low, the line empties, and both detector flip-flops are held in reset. Some time after pfd_en rises, the reference falls and line_en rises about 250 to 300 ps later. The reference is low at that moment, so no partial pulse enters the line. The next rising edge, E0, is the first to enter the line. Its copy at ph0 clocks the enable flip-flop and the reference-side flip-flop together, and the latter is still held in reset, so E0 is never compared whatever the replica stage's delay. The first pair compared is E0's copy at ph8 against E1's copy at ph0, which gives the right sign for any line delay D from ph0 to ph8 between about 0.1T and 2T.

We used a falling-edge flip-flop rather than a latch that is transparent on the low phase. Such a latch would pass a pfd_en edge that arrives just before a rising edge straight to the line gate and cut that pulse short. The flip-flop moves line_en only just after a falling edge, half a period away from the next rising edge.

The line must be empty at release. At 300 MHz with D = 1.3T, an edge launched a period before E0 and still in the line would reach ph8 first and be compared against E1. That pair reads as a line that is too fast, so the search would go the wrong way. Holding ref_line low while pfd_en is low prevents this.

When pfd_en falls, line_en falls just after the next falling edge of the reference, so the last pulse into the line is whole, and enable is cleared at once, so both flip-flops are held in reset.

When the reference itself stops, no falling edge comes to retime pfd_en's fall, and line_en would keep its last value until the reference returned, so the first edge back would enter the line at once, at the preset delay. The controller raises preset one housekeeping cycle (20 ns) after pfd_en falls, and preset drives the line_en flip-flop's asynchronous reset through an inverter. With the reference running, line_en has already been retimed low by then and the reset changes nothing, so no pulse into the line is ever cut. With the reference stopped, the reset clears line_en, and nothing enters the line until pfd_en rises again and a falling edge retimes it. The buffer bench's return case shows both this and the output buffers' close with q low.

Gap guard
~~~~~~~~~

A reference that skips a few edges and comes back is not a loss of reference to the controller, which needs four housekeeping cycles without a divider edge (about 12 edges at 250 MHz) before it drops lock. Without a guard, the ph8 edge launched by the last edge before the gap finds no reference edge to meet, so dn stays high for a whole period and vd moves by I·T/C. At ff_cold and 250 MHz that was 90 mV for one missing edge, which moved ph8 by 467 ps and left ADC clock pulses of 43 %, and seven missing edges pushed vd outside W.

The guard lets the loop ride through a gap instead. In lock, ph8's edge arrives a replica stage (T/8) after the reference's edge enters the pfd branch, and a stage before that edge reaches ph1. ph8_clk samples this window, which is ref_pfd high and the buffered ph1 (the dummy buffer on ph1 in the core) low, into a set flip-flop (dfstp_1). If the window is closed, the reference edge that ph8 should meet has not come, whether the reference stopped low or high. Q (present) then falls for a self-timed 0.3 to 0.5 ns (three inverters into the set input). While present is low, enable_b holds the detector in reset, and the enable flip-flop is cleared through its reset. The dn pulse that the lonely ph8 edge started therefore ends about as quickly as an ordinary reset pulse, and the detector then waits. The first reference edge after the gap re-arms it through the start gate and is not compared, exactly as at a release, and its own copy at ph8 is the first edge compared. A gap of any length therefore costs one short dn pulse and one comparison.

The guard is armed only while at least one output gate is open (a NOR4 pair and a NAND2 in the core). During acquisition ph8 can lead the reference by far more than T/8, and an armed guard would then cut every comparison short and slow the search down. The gates open only in lock, where the error is a few picoseconds against the window's T/8 either side. A reference phase step of more than T/8 while locked is taken as a gap, which costs one comparison.

make gaps runs the buffer bench's gap case at tt, ss_hot and ff_cold: the whole core on transistors with the extracted line, every gate open, the codes at 16, started at the line sweep's lock point and released at 10 ns, with 1, 2, 3 and 7 reference pulses left out after 8 pulses and 10 more after the gap. Every output's high and low time is read from two periods before the gap to the end. The table gives the shortest of them in % of T, and no case had a runt. At ff_cold the shortest pulse came before the gap, while the loop was still settling from the line's lock point. At tt and ss_hot it is the first pulse after the gap, on outputs 5 to 7 high and 1 to 3 low, because the line does not carry its first edge after an idle stretch exactly as it carries a steady train, and the outputs set by that edge's late taps and cleared by the next edge come out short. CI runs the worst case, ss_hot at 300 MHz with 2 missing pulses, in the buffer bench. The table's figures are those that make gaps printed on the circuits and benches of commit 56fdf82, where the guard was added.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference (MHz)
     - 1 missing
     - 2 missing
     - 3 missing
     - 7 missing
   * - tt
     - 200
     - 48.45
     - 48.45
     - 48.45
     - 48.45
   * - tt
     - 250
     - 48.52
     - 48.52
     - 48.52
     - 48.52
   * - tt
     - 300
     - 48.29
     - 48.37
     - 48.09
     - 47.98
   * - ss_hot
     - 200
     - 48.94
     - 48.94
     - 48.94
     - 48.83
   * - ss_hot
     - 250
     - 47.77
     - 47.78
     - 47.72
     - 47.77
   * - ss_hot
     - 300
     - 46.19
     - 46.14
     - 46.20
     - 46.20
   * - ff_cold
     - 200
     - 48.51
     - 48.51
     - 48.51
     - 48.51
   * - ff_cold
     - 250
     - 48.19
     - 48.19
     - 48.19
     - 48.19
   * - ff_cold
     - 300
     - 48.12
     - 48.12
     - 48.12
     - 48.12

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref_pfd
     - input
     - reference from the reference buffer, clocks the start gate's line_en flip-flop
   * - ref_det
     - input
     - the detector's reference, ph0 of the delay line
   * - ph8
     - input
     - last tap of the delay line
   * - pfd_en
     - input
     - from the controller through a kit cell, high to run the loop
   * - preset
     - input
     - from the controller through a kit cell, high clears line_en at once
   * - ph1_clk
     - input
     - ph1 through a kit buf_1, closes the gap guard's window
   * - arm
     - input
     - high while any output gate is open, arms the gap guard
   * - up
     - output
     - to the pumps, raises vd
   * - dn
     - output
     - to the pumps, lowers vd
   * - line_en
     - output
     - to the reference buffer's line gate
   * - vdd, vss
     - supply
     -

Testbench
---------

The pfd bench (cells refbuf, pfd and pump) drives ref_in from a source through rsource with tedge edges and loads each branch as in the table above. An ideal lossless transmission line (a T element, terminated) stands in for the delay line between ref_line and ph8, followed by a kit buf_2 that restores the edges, and ph0 is ref_line through the same buf_2 with no delay. It is in the testbench only. The real line is measured by the line bench. The stand-in's fixed delay beyond its td is measured first, so that D is set at the detector's own inputs. The transfer run feeds ref_pfd to both reference inputs.

For each of twelve delays from 0.3T to 1.7T at 250 MHz, and for D = 1.3T at 300 MHz, pfd_en is held low for two reference cycles and then raised through a kit buffer at a fixed pseudo-random phase. The sign of (up width - dn width) in the first three comparisons must say "raise vd" when D > T and "lower vd" when D < T. At D = T the bench measures the up and dn widths and the reference buffer's edges, skew and power, then drops pfd_en and checks that line_en falls while the reference is low, that every ref_line pulse is whole, and that the detector stays quiet afterwards. A second detector with equal edges on both inputs gives the clock-buffer skew.

The figures below are from the schematic, with junction areas and estimated wire loads, as the pfd bench printed them in the CI run of commit fb4def0, on the repaired detector with the gap guard (see Repair below). The guard's flip-flops and gates raise the detector's power at tt from 87.4 µW, in the full run from which this table was taken before the guard, to 116.1 µW.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss_hot
     - ff_cold
   * - sign_errors
     - 0
     - 0
     - 0
     - 0
   * - reset_pulse_ps_min
     - 150 or more
     - 263.6
     - 359.6
     - 198.2
   * - reset_pulse_ps_max
     - 250 or less
     - 263.7
     - 359.7
     - 198.2
   * - up_dn_skew_ps
     -
     - 0.1176
     - 0.08164
     - 0.02369
   * - buffer_skew_ps
     -
     - -0.1302
     - -0.02484
     - -0.2575
   * - refbuf_edge_ps
     - under 80
     - 47.66
     - 56.05
     - 42.72
   * - refbuf_skew_ps
     - a few ps
     - 3.365
     - 4.653
     - 3.033
   * - refbuf_power_uw
     -
     - 82.55
     - 76.65
     - 89.38
   * - pfd_power_uw
     -
     - 116.1
     - 105.9
     - 128.6

Before the repair the bench was also run once outside signoff at two crossings, ss at 1.71 V and -40 C and ff at 1.71 V and 125 C (doc/crossings.rst has the repaired detector at four crossings). Neither showed a sign error, and the worst branch skew was 1.8 ps. The reset pulse was 290 to 292 ps and 200 to 202 ps there.

With the buffered outputs the reset pulse misses its 250 ps ceiling at tt too, and at ss_hot it is 360 ps. Before the repair it missed at ss_hot, and at the slow and cold crossing. The kit flip-flop's reset-to-Q alone is 219 ps there, and the reset pulse spreads by a factor of 1.9 from ff_cold to ss_hot, against 1.67 for the 150 to 250 ps window. No fixed gate delay can meet both ends. We kept ff_cold inside the window because a pulse that is too short risks a dead zone, while a long one only adds to the pumps' mismatch term.

Transfer into the pump
----------------------

The loop's small-signal gain is the net charge that the detector and pumps deliver for a small phase error, so the pfd bench measures that charge against the offset between ref_pfd and ph8. The deck holds the reference buffer, the detector with its start gate released, and the pump. ph8 comes from a PWL source of its own through rsource, a kit buf_1 and a buf_2, and its source edges are placed cycle by cycle. A short first run reads the lag of that chain behind the reference buffer, so that the offsets land where they are asked for. The main run holds each offset for two cycles and reads the second, and the offset used is the one measured at the detector's ports at half the supply. The pump's lines are held at vd = 0 by a floating source, with the common mode left to the CMFB and 0.2 pF of MIM on each line. The net charge per cycle is the integral of the holding source's current over one period centred on the reference edge, positive when it raises vd. The other reference branches carry only their loads' pin capacitance in this deck. A DC run of the pump alone holds the up or the dn switch on with both lines at vcm and gives the pump current I as the mean of the four line currents.

The offsets are 0, ±1, ±2, ±3, ±5, ±7.5, ±10, ±15, ±20, ±30 and ±40 ps, then ±150, ±200 and ±250 ps, and the measured ones land within 0.5 ps of these. The measurement is ``charge_transfer()`` in benches/pfd.py, so the model bench can call it, and the fits are in kedrin/detector.py.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - transfer_slope_ua
     - slope of a straight line fitted over ±40 ps
   * - pump_current_ua
     - I, with a switch held on
   * - transfer_gain_ratio
     - the slope over I
   * - detector_gain_error_pct
     - \|slope / I - 1\| in percent, judged by detector_gain (at most 20 %)
   * - transfer_large_slope_ua
     - charge per second of offset between -250 and +250 ps
   * - transfer_outer_slope_ua
     - mean of the slopes fitted on each side from 150 to 250 ps
   * - detector_dead_zone_ps
     - widest span around the transfer's zero over which the charge stays under half of the slope times the offset, judged by detector_dead_zone (at most 5 ps)
   * - transfer_offset_ps
     - offset at which the fitted line has no charge

The dead zone is taken about the transfer's own zero crossing, not about zero offset. The transfer crosses zero 2.4 to 3.7 ps late, mostly because of the detector's own up/dn skew, and a static offset with full gain on both sides of it is not a dead zone. Points within 1 ps of the crossing are not judged, because the crossing is known only to a fraction of a picosecond.

The figures are from ``signoff sim signoff/kedrin.toml pfd`` at each corner, on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - transfer_slope_ua
     - 50.82
     - 43.41
     - 62.89
   * - pump_current_ua
     - 35.72
     - 29.46
     - 44.32
   * - transfer_gain_ratio
     - 1.42
     - 1.47
     - 1.42
   * - detector_gain_error_pct
     - 42.3
     - 47.4
     - 41.9
   * - transfer_large_slope_ua
     - 40.57
     - 35.92
     - 49.19
   * - transfer_outer_slope_ua
     - 36.55
     - 31.97
     - 45.23
   * - detector_dead_zone_ps
     - 0
     - 0
     - 0
   * - transfer_offset_ps
     - 3.26
     - 3.66
     - 2.41

There is no dead zone at any corner. The charge keeps its full slope down to the smallest offset, and the transfer is smooth through zero. The slope near zero, however, is 1.42 to 1.47 times the pump current, so detector_gain is missed at every corner. The gain falls back towards I beyond about 100 ps, and the chord between ±250 ps is only 1.11 to 1.22 times I. A 250 ps error therefore gets about 0.8 of the charge per picosecond that a 10 ps error gets.

Net charge per cycle (fC) at a few of the offsets:

.. list-table::
   :header-rows: 1

   * - Offset (ps)
     - tt
     - ss_hot
     - ff_cold
   * - -250
     - -10.18
     - -8.99
     - -12.37
   * - -150
     - -6.54
     - -5.80
     - -7.83
   * - -40
     - -2.107
     - -1.846
     - -2.580
   * - -20
     - -1.174
     - -1.034
     - -1.435
   * - -10
     - -0.689
     - -0.605
     - -0.813
   * - -5
     - -0.439
     - -0.398
     - -0.499
   * - -2
     - -0.292
     - -0.264
     - -0.317
   * - 0
     - -0.181
     - -0.171
     - -0.181
   * - 2
     - -0.078
     - -0.077
     - -0.054
   * - 5
     - 0.072
     - 0.056
     - 0.168
   * - 10
     - 0.346
     - 0.289
     - 0.480
   * - 20
     - 0.886
     - 0.726
     - 1.161
   * - 40
     - 1.905
     - 1.616
     - 2.360
   * - 150
     - 6.43
     - 5.77
     - 7.71
   * - 250
     - 10.09
     - 8.98
     - 12.22

We also ran the transfer once outside signoff at tt with vd held at +vlock and -vlock, with a 4.1 ps step limit. The charge between -40 and +40 ps gave 50.1 and 50.0 uA, against 50.4 uA at vd = 0 in the same setting. Only the charge at zero offset moves (-0.74 and +0.37 fC), by the steered sources' drain charge that the pump bench reports.

Why small errors get more charge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two effects add up, one in the detector and one in the pump. We separated them in scratch runs of the same deck outside signoff, with a 4.1 ps step limit and probes on the detector's and the pump's inner nodes, at all three corners.

In the detector, the difference of the up and dn pulse widths grows faster than the offset up to about 100 ps. The flip-flop that was clocked first is cleared later by the shared reset than the other one, and the more so the longer its output has been high. At tt, up falls 2.7 ps before dn at zero offset, 8.3 ps after it when up leads by 250 ps, and 14.6 ps before it when dn leads by 250 ps, and most of that change happens within the first 80 ps. Measured from the fall of reset_b, the leading flip-flop's reset-to-Q grows from 152 ps with both clocked together to 160 ps once it leads by 150 ps, while the other one's shortens from 155 to 151 ps because reset_b then falls faster. Inside the kit dfrtp_1, the node that drives Q (the NAND of the slave latch and RESET_B) keeps settling for about 150 ps after it is pulled low, from 15 to 43 mV below ground, and the reset's weak pull-up then takes longer to lift it. Over ±40 ps the pulse difference grows 1.14, 1.12 and 1.17 times as fast as the offset (tt, ss_hot, ff_cold), and 1.00 to 1.03 times beyond 150 ps.

In the pump, the charge grows faster than the pulse difference, by 1.25, 1.32 and 1.22 times I over ±40 ps, and by 1.02 to 1.05 times I beyond 150 ps. Each source is steered between its line and the dump node by two small switches (0.5 um nMOS, 1 um pMOS). At each change of state the cascode nodes jump: under the sinks (nb2, na2) from 0.61 V at rest down to 0.32 V at tt, and above the sources (pa2, pb2) from 1.31 up to 1.45 V. The sink's dump switch opens before its line switch closes, and upn and dnn, which come through the always-on transmission gates, rise over about 300 ps against about 50 ps for the direct inverter outputs. Through the small switches these nodes take a few hundred picoseconds to return, and they return through whichever switch is closed. In the 150 to 300 ps pulses near lock most of that recharge still flows through the line switch. A lone up pulse at tt drives 54 uA into the line 200 ps after it reaches the pump and 42 uA another 100 ps later, against I = 35.7 uA. When up and dn start together their pairs' transients cancel. The difference is what a short lead of one pulse over the other adds, and it saturates once the lead outlasts the recharge, which is what bends the transfer back towards I beyond about 100 ps.

The two effects multiply to the 1.42 to 1.47 of the slope. Between a 10 ps and a 250 ps error they give a ratio of about 1.25, which is a part of the factor of about 2 between the decay after the first loop's reference step and its first post-step correction, but not all of it. The rest is not in the detector and pumps as this bench measures them, with vd held and ph8's edge restored by a kit buffer.

The figures above describe the detector and pump as first built. Both were then repaired.

Repair
~~~~~~

Each flip-flop's Q now drives two small inverters, and the pump and the reset gate read their output, so both see a sharp, full-swing edge, and the flip-flop's slow tail no longer decides when a pulse ends. In the pump, the sinks' gates come from cross-coupled NAND gates and the sources' gates from cross-coupled NOR gates, so that a dump or line switch opens only after its partner has closed and no cascode node is ever left without a path. The cascode nodes then move by about 0.14 V instead of 0.3 V. The slope over ±40 ps came to 8.3, 8.5 and 9.9 % above the pump current at tt, ss_hot and ff_cold, 39.08, 32.38 and 49.07 uA against 36.07, 29.86 and 44.66 uA (detector bench, schematic, row detector_gain, latest run), with no dead zone. The price is a longer reset pulse, 262, 360 and 199 ps, and about 65 uW more in the pump at tt. Keeping the short pulse failed: buffering only the pump path with the reset taken straight from Q gave 50.8 %, and dfrtp_4 flip-flops with no buffers gave 82.4 % (doc/failures.rst).

The bench takes 157 to 175 s of CPU time at a corner (cpu_s), of which the transfer takes about 64 s at tt. Its figures repeat to about 0.3 ps in offset and 0.01 fC in charge when the placement of ph8 moves by a few femtoseconds, which is the accuracy of the 19.3 ps step limit.

Transfer inside the core
------------------------

The detector bench feeds ph8 from a source. To see the transfer where the loop uses it, ``make core-transfer`` runs the whole core with vd held and steps the reference period. It runs ``signoff sim benches/core_transfer.toml core_transfer --corner tt``, so the cells netlist holds the drawn line's extraction, as in the loop bench. The fixed part of the deck is benches/core_transfer.spice. ngspice cannot reach a subcircuit's inner nodes from the top level, so benches/core_transfer.py writes a copy of dll_core into the run folder with a floating source between vcnt and vcntb, placed after Xcap, and the deck instantiates that copy. The codes are tied at Gray(16) = 24 with band 1 and preset low by kit conb cells, every gate is shut (``--gates open`` opens them), pfd_en is released at 20 ns through a kit buf_1, and each clk_adc carries cadc.

The reference runs 6 cycles at 4 ns and then 10 cycles at each of the periods 20 and 10 ps shorter, unchanged, and 10 and 20 ps longer. vd is held at -0.105 V. The charge per cycle is the mean current of the held source over one period centred on each rising edge of ph0, times the period, positive when it would raise vd. The port error is ph8's rise less ph0's at half the supply, and the buffered error is the same between xpfd.ph8_clk and xpfd.ref_clk. Each step is the mean of its last 8 cycles. Two decks run side by side with method=trap, KLU and a 39.1 ps step limit, one at ngspice's default chgtol of 10 fC, which the loop's co-simulated deck had, and one at chgtol = 1e-17. The script writes the table to doc/core_transfer.csv.

The figures are from ``make core-transfer`` at tt, extracted line, band 1, gates shut.

.. list-table::
   :header-rows: 1

   * - Period step (ps)
     - Port error, default (ps)
     - Charge, default (fC)
     - Port error, 1e-17 (ps)
     - Charge, 1e-17 (fC)
   * - -20
     - 12.98
     - 0.532
     - 5.49
     - 0.575
   * - -10
     - 3.84
     - 0.341
     - -3.90
     - 0.201
   * - 0
     - -6.53
     - 0.258
     - -13.84
     - -0.200
   * - +10
     - -16.63
     - -0.013
     - -23.80
     - -0.585
   * - +20
     - -26.54
     - -0.766
     - -33.76
     - -0.960

At the default chgtol the charge does not follow the error in a straight line. From one step to the next the slope is 20.8, 8.0, 26.9 and 75.9 uA, going from the largest positive port error to the largest negative one, and the line fitted to the five points has 29.7 uA against the port error and 31.7 uA against the buffered error. At chgtol = 1e-17 the steps give 39.8, 40.3, 38.7 and 37.6 uA, and a straight line fitted to the five points has a slope of 39.2 uA against the port error and 39.4 uA against the buffered error, close to the detector bench's transfer_slope_ua of 39.08 uA at tt (vd held at 0, schematic). With the default tolerance the time step grows through the pumps' switching, and the charge per comparison comes out wrong by an amount that depends on the error. The port error at a given period also differs by about 7 ps between the two runs, so the tolerance moves the line's delay as well. The loop bench's co-simulated deck runs at the default tolerance, which is why its decay disagreed with the model (doc/failures.rst).

During the first step the port error still grows by about 1.5 ps over its 10 cycles (11.8 to 13.3 ps in the default run), because the control common mode settles by 1.7 mV through the CMFB after release. Its mean therefore sits 0.4 ps and 0.035 fC below its last cycle, and the pair stays on the transfer.

The default deck took 697 s of CPU time and the 1e-17 deck 2883 s, one thread each, run side by side.

A later run of the same deck at chgtol = 3e-16 (``benches/core_transfer.py --chgtol 3e-16``, tt, extracted line, gates shut, alongside decks at 1e-16 and 3e-17 that were stopped before they ended, so the table above is unchanged) gave port errors of 6.35, -3.22, -13.03, -23.01 and -33.10 ps and charges of 0.595, 0.238, -0.167, -0.540 and -0.929 fC over the five steps. The slopes from step to step are 37.3, 41.3, 37.4 and 38.5 uA and the fitted line 38.8 uA, within 1 % of the 1e-17 fit, and the port errors sit 0.7 to 0.9 ps above the 1e-17 run's. That deck took about 1,450 s of CPU time (read from the process table while it ran three decks on a loaded machine, as the script's own total was lost with the stopped decks), about half of the 1e-17 deck's. The loop bench's step run took 3e-16 until its decay after the phase step was found to need 1e-16 (doc/failures.rst, Run time), although this transfer is straight at 3e-16.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Transistors
     - Of which in kit cells
     - Wire estimates
   * - refbuf
     - 28
     - 0
     - 5
   * - pfd
     - 228
     - 184 (three dfrtp_1, two dfstp_1, one dfrtn_1, two buf_1)
     - 8
