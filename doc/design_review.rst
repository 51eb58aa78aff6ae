Design review
=============

The plan was reviewed before any design work by readers who had only the requirements and the plan, and each finding came with a failing case worked through by reading and arithmetic. A second reading of the plan added five cases (S1 to S5). Each row below says how the design as built answers the finding. The table gives the case in a line, its severity, the fix taken, and the bench or run that covers it, or says plainly that none covers it yet. Figures are from the schematic view.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R1
     - A band too fast for a 200 MHz reference pins vd at the slow edge with the sampler still reading 0, 0, 1, 1, so a false lock is accepted.
     - serious
     - Two comparators on vd in the pump block (vd_fast above +vwin, vd_slow below -vwin), comparing the differential vd against divider taps.
     - Pump bench (vd_fast_mv, vd_slow_mv at every corner). The loop bench's locked needs vd inside W. The model bench and the logic bench's cal_fail case are not built yet.
   * - R2
     - A start gate clocked by ph8 compares a reference edge with its own delayed copy, so every band reads too short.
     - serious
     - The start gate is clocked by the reference. The edge that enables the detector is not compared, so the first comparison is that edge's own copy at ph8.
     - Detector bench: release at D from 0.3T to 1.7T, first three comparisons each, sign_errors = 0 at tt, ss_hot and ff_cold (own row detector_start_sign).
   * - R3
     - A preset to the rail starts every band below T and lets the loop settle far above W, where the pumps lose headroom and match.
     - serious
     - Preset to the inner window's fast edge from a switched divider string; cascoded pumps steered to a dump node held at vcm.
     - Pump bench: up/down mismatch 0.34 to 0.42 % over W at the three corners (own row pump_match), preset level printed. The loop bench starts from the preset.
   * - R4
     - With its body on the substrate the nfet floats only overlap capacitance, and a hand estimate put the nMOS pair at 32 to 47 %.
     - serious
     - C-V sweep of every device in every body connection at five corners. The nfet pair in isolated p-wells tied to its own lines stays in depletion over W at every corner. The pfet pair bends the same way in this kit and its own-line connection changes regime inside W, so x = 0 (see below).
     - Cap bench at every corner (1.43 % at tt, 2.18 % at ss_hot, 0.89 % at ff_cold); ``make cv`` writes the C-V, flank and x-sweep tables in doc/cv and the plots.
   * - R5
     - Outputs set on tap k and cleared on tap k+4 are runts while D < 0.9T, and on a lost reference no edge is left to close a retimed gate.
     - serious
     - Gate retimed inside the output buffer on the output's falling edge, plus an asynchronous close once the clocks stop.
     - Buffer bench: gate changes at 20 offsets and a stopped-reference case, shortest pulse 47.1, 47.8 and 46.8 % at tt, ss_hot and ff_cold (row min_output_pulse). The logic's gate sequencing is not built yet.
   * - R6
     - An output pulse is T/2 plus the code difference of k and k+4; codes 31 and 0 give 35.5 %.
     - serious
     - The controller holds the difference at 6 LSB or less.
     - Buffer bench with the other code held 6 LSB away and steps in each direction (row min_output_pulse). The controller is not built yet, so nothing enforces the clamp.
   * - R7
     - Binary code bits change during a ramp and move an edge by up to 16 LSB for a cycle.
     - serious
     - Codes latched inside each interpolator on ph(k+3), which lies between its rising and falling ramps.
     - Buffer bench stepping 7 to 8, 15 to 16 and 23 to 24 in both interpolators at 14 offsets, six of them 50 ps apart across the latch edge (row min_output_pulse).
   * - R8
     - beta times f over 2 pi understates the bandwidth at large beta, and at 200 MHz with the corner spreads it passes 10 MHz.
     - serious
     - I = 35 uA and C = 1.3 pF sized from the exact expression.
     - Not covered yet: the model bench's bandwidth row. The measured k reaches 1.47/V and the pump current 44 uA at ff_cold, against the plan's 1.2/V and 38.5 uA, and the transistor loop settles after the step with 13 to 25 ns, which at tt puts the bandwidth above 10 MHz. Still open.
   * - R9
     - The loop deck holds 1,700 to 2,300 devices and may pass 30 CPU minutes a corner.
     - moderate
     - Device budget of 1,800, counted and printed by the loop bench with its CPU time.
     - Loop bench prints devices (2,272, over the budget) and cpu_s (566 to 1,306 s a corner with KLU over three runs, moving with the machine's load); the README lists them per corner.
   * - R10
     - A 7 to 8 carry with mismatch breaks the spacing budget.
     - moderate
     - Unit legs sized for a 3 sigma step error under 0.1 LSB; trim picks codes from measured steps.
     - Not covered yet: the interp bench with ten mismatch samples is not built.
   * - R11
     - ph8 also drives the detector, so stage 8 is slower and the ph7 to ph8 spacing comes out long.
     - moderate
     - ph8 reaches the detector through one kit buffer, every other tap carries the same buffer as a dummy, and ph8 carries a dummy line half.
     - Line bench (untrimmed_spacing_ps). Spacings 1 to 7 agree within 1 ps at tt, but stage 1 runs fast (see the note below).
   * - S1
     - At 300 MHz with D = 1.3T an edge launched a period earlier is still in the line at release and is compared first, so the search goes the wrong way.
     - serious
     - ref_line is held low while pfd_en is low, so the line empties. The line and the detector are released on the same reference edge, which the detector does not compare.
     - Detector bench, 300 MHz release at D = 1.3T (in sign_errors). The model's edges in flight are not built yet.
   * - S2
     - Rising edges see only NMOS starving and falling edges only PMOS, so ph8's duty drifts and can break the sampler's pattern.
     - serious
     - Both inverters of every stage are starved and loaded alike, the second half scaled for its tap load.
     - Line bench: ph8 duty 41.3 to 50.1 % over every band at both edges of W at the three corners (own row line_ph8_duty).
   * - S3
     - Binary codes from an unrelated clock can be latched half-changed (15 to 16 read as 31).
     - serious
     - Codes reach the interpolators in Gray form, so one LSB changes one bit; each interpolator latches them and decodes after the latch.
     - Buffer bench with Gray code steps swept across the latch edge (row min_output_pulse). The controller's Gray registers are not built yet.
   * - S4
     - The kit buffer between ph8 and the detector, unmatched on the reference, locks the line short by the buffer delay.
     - serious
     - An identical buffer with the same load on ref_pfd inside the detector.
     - Detector bench buffer_skew_ps (under 0.05 ps). The loop bench measures the phase error at the detector's ports and after its buffers.
   * - S5
     - The preset level equals the vd_fast threshold, so a comparator offset holds vd_fast from the start and rejects a good band.
     - serious
     - Thresholds at +-vwin, preset and the band table at +-vlock (0.20 V), inside by more than offset and hysteresis.
     - Pump bench: preset 52 to 56 mV inside the fast trip at the three corners (own row pump_preset_margin); a fixed-seed mismatch run outside CI left 19 mV at its worst seed. Line bench measures coverage and overlap over +-vlock.

Notes
-----

The specification describes the floating capacitor as reversed nfet_01v8 and pfet_01v8 pairs with a pMOS share x of 15 to 25 %. In this kit, at half-supply common mode, both usable pairs are in depletion over W and have their minimum at vd = 0, so the pfet share averages rather than cancels, and its own-line connection changes regime inside W at tt and the cold corners. The x sweep was run and recorded (doc/cv/x_sweep.csv): x = 0 gives the best worst corner. The capacitor is therefore a reversed nfet pair floating between the lines, and the choice stays open for review.

The pMOS starving devices of the line and the preset switches of the pump are pfet_01v8_lvt. The plain pfet_01v8 has a threshold near 1 V, above the 0.9 V of gate drive that VCM leaves it.
