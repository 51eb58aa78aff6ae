Reference buffer and phase-frequency detector
=============================================

The reference buffer squares the incoming 200 to 300 MHz clock and hands it to four blocks over separate branches, so that a load on one branch does not move the others. The detector compares the reference with ph8, the last tap of the delay line, and its start gate decides which edges it compares after the loop is released.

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

Each input reaches its flip-flop through a kit buf_1 with the same wire load. ph8 needs its buffer to keep the detector's load off the last tap. If the reference went straight to its flip-flop, the loop would lock ph8 early by the buffer delay (about 75 ps at tt, 100 ps at ss_hot), so the reference gets an identical buffer. With equal edges at both inputs the two paths differ by under 0.05 ps.

The reset gate is a single AOI21, reset_b = NOT(up AND dn OR NOT enable). We add no delay to it. The flip-flop's own reset-to-Q (155 ps at tt) plus the gate give a 210 ps reset pulse, which is wide enough to avoid a dead zone. A 20 ps phase error either side of lock gives a correction of the right sign at every corner.

Start gate
~~~~~~~~~~

pfd_en comes from the controller and is asynchronous to the reference. It is retimed by a falling-edge flip-flop (dfrtn_1) into line_en, and line_en feeds a rising-edge flip-flop (dfrtp_1) whose output, enable, releases the reset gate. line_en also drives that flip-flop's asynchronous reset.

Take a release at 250 MHz as an example. While pfd_en is low, line_en is low, ref_line is held low, the line empties, and both detector flip-flops are held in reset. Some time after pfd_en rises, the reference falls and line_en rises about 250 to 300 ps later. The reference is low at that moment, so no partial pulse enters the line. The next rising edge, E0, is the first to enter the line. It also clocks the enable flip-flop, but enable rises only about 200 ps after E0, and the reference-side flip-flop has already seen E0 while still held in reset. E0 is therefore never compared. The first pair compared is E0's copy at ph8 against the next reference edge E1, which gives the right sign for any line delay D between about 0.1T and 2T.

We used a falling-edge flip-flop rather than a latch that is transparent on the low phase. Such a latch would pass a pfd_en edge that arrives just before a rising edge straight to the line gate and cut that pulse short. The flip-flop moves line_en only just after a falling edge, half a period away from the next rising edge.

The line must be empty at release. At 300 MHz with D = 1.3T, an edge launched a period before E0 and still in the line would reach ph8 first and be compared against E1. That pair reads as a line that is too fast, so the search would go the wrong way. Holding ref_line low while pfd_en is low prevents this.

When pfd_en falls, line_en falls just after the next falling edge of the reference, so the last pulse into the line is whole, and enable is cleared at once, so both flip-flops are held in reset.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref_pfd
     - input
     - reference from the reference buffer
   * - ph8
     - input
     - last tap of the delay line
   * - pfd_en
     - input
     - from the controller through a kit cell, high to run the loop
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

The pfd bench (cells refbuf and pfd) drives ref_in from a source through rsource with tedge edges and loads each branch as in the table above. An ideal lossless transmission line (a T element, terminated) stands in for the delay line between ref_line and ph8, followed by a kit buf_2 that restores the edges. It is in the testbench only. The real line is measured by the line bench. The stand-in's fixed delay beyond its td is measured first, so that D is set at the detector's own inputs.

For each of twelve delays from 0.3T to 1.7T at 250 MHz, and for D = 1.3T at 300 MHz, pfd_en is held low for five reference cycles and then raised through a kit buffer at a fixed pseudo-random phase. The sign of (up width - dn width) in the first three comparisons must say "raise vd" when D > T and "lower vd" when D < T. At D = T the bench measures the up and dn widths and the reference buffer's edges, skew and power, then drops pfd_en and checks that line_en falls while the reference is low, that every ref_line pulse is whole, and that the detector stays quiet afterwards. A second detector with equal edges on both inputs gives the clock-buffer skew.

The figures below are from the schematic, with junction areas and estimated wire loads.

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
     - 210.6
     - 299.0
     - 155.0
   * - reset_pulse_ps_max
     - 250 or less
     - 214.2
     - 302.8
     - 156.9
   * - up_dn_skew_ps
     -
     - 3.6
     - 3.8
     - 1.8
   * - buffer_skew_ps
     -
     - -0.04
     - -0.01
     - 0.00
   * - refbuf_edge_ps
     - under 80
     - 48.7
     - 57.4
     - 44.2
   * - refbuf_skew_ps
     - a few ps
     - 0.9
     - 1.2
     - 1.0
   * - refbuf_power_uw
     -
     - 83.7
     - 77.7
     - 90.7
   * - pfd_power_uw
     -
     - 69.4
     - 63.2
     - 76.4

The bench was also run once outside signoff at two crossings, ss at 1.71 V and -40 C and ff at 1.71 V and 125 C. Neither showed a sign error, and the worst branch skew was 1.8 ps. The reset pulse was 290 to 292 ps and 200 to 202 ps there.

The reset pulse misses its 250 ps ceiling at ss_hot, and at the slow and cold crossing. The kit flip-flop's reset-to-Q alone is 219 ps there, and the reset pulse spreads by a factor of 1.9 from ff_cold to ss_hot, against 1.67 for the 150 to 250 ps window. No fixed gate delay can meet both ends. We kept ff_cold inside the window because a pulse that is too short risks a dead zone, while a long one only adds to the pumps' mismatch term.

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
     - 128
     - 120 (three dfrtp_1, one dfrtn_1, two buf_1)
     - 6
