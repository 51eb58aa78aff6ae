Design review
=============

The plan was reviewed before any design work by readers who had only the requirements and the plan, and each finding came with a failing case worked through by reading and arithmetic. A second reading of the plan added five cases (S1 to S5), a review of the first transistor loop, made by reading its netlists, benches, measurement code and CI waveforms, added eleven (L1 to L11), and a review of the calibrated loop with its controller, model and drawn line added nine more (L12 to L20). Each row below says how the design as built answers the finding. The table gives the case in a line, its severity, the fix taken, and the bench or run that covers it, or says plainly that none covers it yet. Figures are from the schematic view.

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
     - Pump bench (vd_fast_mv, vd_slow_mv at every corner). Model bench: every preset start at 200, 250 and 300 MHz and 2 % below each band's slow edge, with the controller's RTL as the search, 0 false locks at tt, ss_hot and ff_cold (row no_false_lock). Logic bench: a reference below every band gives three trials, cal_fail and a retry 64 us later (case below_every_band). The loop bench's locked needs vd inside W and the lock flag high.
   * - R2
     - A start gate clocked by ph8 compares a reference edge with its own delayed copy, so every band reads too short.
     - serious
     - The start gate is clocked by the reference. The edge that enables the detector is not compared, so the first comparison is that edge's own copy at ph8. Since the replica stage (L5), the enable flip-flop is clocked by the detector's buffered ph0, the first edge out of the line, so that edge is never compared whatever the replica's delay.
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
     - Buffer bench: gate changes at 20 offsets and a stopped-reference case, shortest pulse 47.2, 47.6 and 46.9 % at tt, ss_hot and ff_cold (row min_output_pulse, CI run of commit 3dd664c). Logic bench: gates open only in lock at every cycle of every case; a false lock closes the gates on the edge that drops lock, waits 4 cycles and skips the failed band; a stopped reference drops lock and closes the gates 100 to 139 ns after the last reference edge, and the search restarts only after 16 cycles of returned edges (cases false_lock, reference_stop). Loop bench: lock_fall_ns with the controller co-simulated.
   * - R6
     - An output pulse is T/2 plus the code difference of k and k+4; codes 31 and 0 give 35.5 %.
     - serious
     - The controller holds the difference at 8 LSB or less (6 in the plan, which left the trim short under mismatch: doc/failures.rst, "Pair clamp too tight for the line's mismatch").
     - Buffer bench with the other code held 8 LSB away and steps in each direction (row min_output_pulse: 46.51 and 45.963 % at tt and ff_cold, buffer bench run on the change to 8 LSB outside CI, extracted line's taps (the tt figure as the bench printed it; at ff_cold the bench stopped at its 60 minutes inside the return cases of a tried step of T/4, so 45.963 % is the bench's own measure applied to its finished 250 and 300 MHz runs)). Logic bench: targets beyond the clamp stop each pair at exactly 8 LSB, code1 and code5 at 20 and 12 from targets 31 and 0, checked at every cycle (case skew_clamp).
   * - R7
     - Binary code bits change during a ramp and move an edge by up to 16 LSB for a cycle.
     - serious
     - Codes latched inside each interpolator on ph(k+3), which lies between its rising and falling ramps.
     - Buffer bench stepping 7 to 8, 15 to 16 and 23 to 24 in both interpolators at 14 offsets, six of them 50 ps apart across the latch edge (row min_output_pulse).
   * - R8
     - beta times f over 2 pi understates the bandwidth at large beta, and at 200 MHz with the corner spreads it passes 10 MHz.
     - serious
     - I = 35 uA and C = 1.3 pF sized from the exact expression.
     - Model bench: the exact expression at the worst lock point over every band, W and 200 to 300 MHz, with k, the small-signal detector gain and C measured at the corner (row loop_bandwidth). It first gave 12.0 MHz at ff_cold; after the detector and pump repair (L10) and 180 fingers a side in the capacitor it gives 4.75, 3.84 and 5.76 MHz at tt, ss_hot and ff_cold.
   * - R9
     - The loop deck holds 1,700 to 2,300 devices and may pass 30 CPU minutes a corner.
     - moderate
     - Device budget of 1,800, counted and printed by the loop bench with its CPU time.
     - Loop bench prints devices (2,272, over the budget) and cpu_s (566 to 1,306 s a corner with KLU over three runs, moving with the machine's load); the README lists them per corner.
   * - R10
     - A 7 to 8 carry with mismatch breaks the spacing budget.
     - moderate
     - Unit legs sized for a 3 sigma step error under 0.1 LSB; the trim picks, for each sample, the eight codes that minimise the worst adjacent spacing from the measured steps, under the controller's clamp of 8 LSB between outputs k and k+4.
     - Interp bench with ten fixed-seed mismatch samples at tt on the extracted line: spacing_after_trim 5.13 to 14.28 ps at a clamp of 6 LSB before the output buffers' second timer; 4.84 to 21.09 ps after it (CI run of commit 2faf71e, sample 8 over the limit with two pairs held at the clamp), and 4.60 to 10.26 ps at 8 LSB (interp bench, ten samples at tt, run on this change outside CI). The interpolators' own offset is most of the untrimmed error (signoff/pending, interp_offset).
   * - R11
     - ph8 also drives the detector, so stage 8 is slower and the ph7 to ph8 spacing comes out long.
     - moderate
     - ph8 reaches the detector through one kit buffer, every other tap carries the same buffer as a dummy, and ph8 carries a dummy line half. The replica stage (L5) gives stage 1 a starved input like the others.
     - Line bench untrimmed_spacing_ps on the extracted line (0.72 ps at tt); interp bench untrimmed_error_ps over ten mismatch samples.
   * - S1
     - At 300 MHz with D = 1.3T an edge launched a period earlier is still in the line at release and is compared first, so the search goes the wrong way.
     - serious
     - ref_line is held low while pfd_en is low, so the line empties. The line and the detector are released on the same reference edge, which the detector does not compare.
     - Detector bench, 300 MHz release at D = 1.3T (in sign_errors). The model carries every edge in the line with its progress, so a release with edges in flight, and the pairing for any D between 0 and 2T, follow from its events (unit tests of the start pairing; model bench preset starts).
   * - S2
     - Rising edges see only NMOS starving and falling edges only PMOS, so ph8's duty drifts and can break the sampler's pattern.
     - serious
     - Both inverters of every stage are starved and loaded alike, the second half scaled for its tap load.
     - Line bench: ph8 duty 41.3 to 50.1 % over every band at both edges of W at the three corners (own row line_ph8_duty). The model's sampler reads each tap from its measured rising and falling delays, so the pattern follows the taps' real times and duty (model bench, unit tests of the 0, 0, 1, 1 and 0, 1, 0, 1 patterns).
   * - S3
     - Binary codes from an unrelated clock can be latched half-changed (15 to 16 read as 31).
     - serious
     - Codes reach the interpolators in Gray form, so one LSB changes one bit; each interpolator latches them and decodes after the latch.
     - Buffer bench with Gray code steps swept across the latch edge (row min_output_pulse). The controller sends every code in Gray form, and the logic bench checks at every cycle that each code change flips exactly one bit and moves one LSB (case skew_writes).
   * - S4
     - The kit buffer between ph8 and the detector, unmatched on the reference, locks the line short by the buffer delay.
     - serious
     - An identical buffer with the same load on the detector's reference input. Since the replica stage (L5), that input is ph0, a starved tap loaded like ph8, so both buffers see the same kind of edge.
     - Detector bench buffer_skew_ps (under 0.05 ps, equal edges). The loop bench measures the phase error at the detector's ports and after its buffers (7.5 and 8.3 ps at tt, extracted line). The interp bench aligns the two buffered inputs in every sample.
   * - S5
     - The preset level equals the vd_fast threshold, so a comparator offset holds vd_fast from the start and rejects a good band.
     - serious
     - Thresholds at +-vwin, preset and the band table at +-vlock (0.20 V), inside by more than offset and hysteresis.
     - Pump bench: preset 51 to 56 mV inside the fast trip at the three corners (row pump_preset_margin), and at least 44.9 mV after release over ten mismatch samples (row pump_release_margin). The model takes the comparators' rising and falling trips as measured at the corner. Line bench measures coverage and overlap over +-vlock.

   * - L1
     - The CMFB's 1:1 correction copies leaked up to 968 nA between the lines under mismatch, which at 200 MHz and ss_hot needs about 165 ps of standing error.
     - serious
     - Correction copies at a quarter of the CMFB's current (4.4 uA) in long devices (nMOS l = 2 um, pMOS l = 1.5 um), with each diode built from its copies' units and cascoded as they are; every pump mirror, reference included, built from one long unit (l = 3 um).
     - Pump bench with ten fixed-seed mismatch samples at tt: leak at most 105.9 nA (row pump_leak, at most 350), up/down mismatch at most 1.82 % (pump_match_mismatch), preset margin after release at least 44.9 mV (pump_release_margin), and the standing error they need at 200 MHz over the 360 ps reset pulse at most 20.7 ps (pump_mismatch_error, at most 100, the rest of the 150 ps being the loop's nominal error).
   * - L2
     - The settling fit read the step response wrongly and the bandwidth row sat at its limit.
     - serious
     - The loop bench reads the decay from a step run of the core at chgtol = 1e-16 (the default tolerance bent the core's transfer near lock, and 3e-16, used first, left the decay unconverged at tt), as the ratio of vd's successive increments after the step, which does not depend on where the loop settles; the model's vd is read with the same estimator over the same span. The model takes the small-signal detector gain from L10's transfer.
     - Unit tests of kedrin.lock.increment_ratio (a known geometric decay with a two-cycle alternation, steps of both signs, a garbled input) and of kedrin.model.step_vd. Model bench bandwidth at every corner, band and frequency (R8). Loop bench model_error_pct on the extracted line: 0.2, 23.8 and 14.8 % at tt, ss_hot and ff_cold (row model_agreement, missed at ss_hot and on signoff/pending with its three attempts).
   * - L3
     - The detector buffer skew is measured with equal edges, but ph8's starved edge is slower than ref_pfd's.
     - moderate
     - Since the replica stage (L5), the detector compares ph0 with ph8, two starved taps with the same loads, in place of the reference buffer's sharp edge against ph8.
     - Loop bench's step run on the extracted line: the row detector_buffer_skew now takes the buffers' skew on the line's own ph0 and ph8 edges, the error after the buffers less the error at the ports, comparison by comparison over the held cycles, signed (detector_buffer_skew_ps) and as its absolute value against 5 ps. In the CI run of commit 53cbf4f (which lost seven interp samples to memory, doc/failures.rst): +0.074, +0.293 and +0.028 ps at tt, ss_hot and ff_cold. Unit tests of kedrin.lock.buffer_skew (known skews of both signs, only the held comparisons read, unpaired edges, too few comparisons).
   * - L4
     - The interpolator's nominal code sits on its largest carry.
     - moderate
     - Every leg is k identical unit cells (unit device and unit steering switches), each steering gate driven by inverters sized with its leg, and the Gray-to-binary muxes fed restored levels. The carries now lie within 0.3 ps of the steps beside them at tt. The trim works from each sample's measured steps, with its window centred on a target code from the untrimmed run.
     - Interp bench: DNL per interpolator printed in every run, -0.27 to +0.06 LSB at tt and -0.44 to +0.25 LSB over the ten mismatch samples (extracted line). The step deck (make steps, schematic interpolator between ideal taps, tt) gives steps of 12.12 to 16.32 ps and DNL of -0.125 to +0.178 LSB against the mean step. The figures quoted before this deck existed (12.20 to 16.07 ps after the change, 12.17 to 18.38 ps before it) came from a deck outside the project. The step deck run three cycles into each code reproduces the first within 0.01 ps, so they were read before the leg bias had settled.
   * - L5
     - Stage 1 runs fast, and the buffer bench feeds ideal taps.
     - moderate
     - A replica stage ahead of stage 1, so every stage is driven by a stage. Its output ph0 is the detector's reference and the sampler's clock, with the other taps' loads as dummies. The buffer bench drives its interpolators with the taps of the line's own lock run.
     - Line bench untrimmed_spacing_ps on the extracted line: 0.72, 1.45 and 2.32 ps at tt, ss_hot and ff_cold (52.4, 65.2 and 39.7 ps before). Buffer bench with the line's taps.
   * - L6
     - The capacitor's p-well junctions are ideal capacitors, one constant over corners.
     - moderate
     - None yet. The estimate was scaled with the capacitor's new finger count (187 fF a side).
     - Not covered yet. It comes with the capacitor repairs.
   * - L7
     - The loop's capacitance is larger than the capacitor bench's.
     - moderate
     - The model takes C from the admittance between the lines with the capacitor, the pump and the whole line connected.
     - Model bench: 2.07 to 2.10 pF at the control nodes against 1.77 pF in the capacitor bench at tt.
   * - L8
     - cap_area_against_mim prints gate area, not the footprint.
     - moderate
     - None yet.
     - Not covered yet. It comes with the capacitor repairs.
   * - L9
     - The bands have little margin at ss_hot's top and ff_cold's bottom before extraction.
     - moderate
     - The bands re-centred on the extracted line: starving devices 1.375 times wider, switching pairs 1.175 times, fixed-current devices at l = 1.2 µm, band capacitors 1.15 and 1.22 times larger.
     - Line bench on the extracted line at tt, ss_hot and ff_cold: fmax 325.0 MHz at ss_hot, fmin 185.0 MHz at ff_cold, overlap at least 15.6 %, band ratio at most 1.755 (rows band_high_edge, band_low_edge, band_overlap, band_one_period, and drawn_band_high_edge in the delay_line configuration).
   * - L10
     - No bench showed the detector and pumps near zero error, and small errors got 1.4 times the pump current.
     - moderate
     - Each detector output buffered so the pump and the reset see sharp edges; cross-coupled NAND and NOR drives in the pump so every switch opens only after its partner has closed.
     - Detector bench: net charge per cycle against the offset at the ports from -40 to +40 ps at every corner; no dead zone (row detector_dead_zone) and slope within 8.1, 7.8 and 9.7 % of the pump current at tt, ss_hot and ff_cold (row detector_gain).
   * - L11
     - A two-cycle ripple follows the divider's first stage through the reference buffer.
     - moderate
     - None yet.
     - Loop bench's step run on the extracted line at chgtol = 3e-16: ripple 0.66, 2.60 and 0.70 ps at tt, ss_hot and ff_cold over 16 held cycles (row ripple_jitter), the ss_hot figure including the end of its settling. That is under the 4 ps stretch row, so the divider's branch is left as it is and the row stays printed. The jitter bench loads ref_div with the divider's first flip-flop with its data held, so its sensitivities see a periodic line and leave this ripple out.
   * - L12
     - When the reference stops, line_en keeps its last value, outputs 1 to 4 end with their latch cleared and their gates open, and on the reference's return they pass pulses of 0.385 to 0.391 T and a full pulse through a closed gate.
     - serious
     - preset clears line_en through the start gate's flip-flop reset, one housekeeping cycle after pfd_en falls, when with the reference running line_en has already been retimed low, so no edge into the line is cut. Each output buffer has a second timer that shuts the master when q has been low for about 4.5 ns with the gate low.
     - Buffer bench's return case (whole core, controller's outputs from an Icarus run of the RTL, reference stopped and back low-first and high-first, at tt and ff_cold, every pulse of the eight outputs after the return, min_pulse_pct takes the worst). Before the repair at tt, low-first: line_en 1.80 V before the return, runts of 0.390, 0.386 and 0.385 T on outputs 1 to 3 and a 0.499 T pulse through output 4's closed gate. In the CI run of commit 53cbf4f: no pulse on any output after the return, low-first and high-first, at tt and ff_cold, with line_en at 0 V before the return; min_pulse_pct 47.289, 47.621 and 46.891 % at tt, ss_hot and ff_cold.
   * - L13
     - The model takes its capacitance, detector transfer and line delays where the loop never runs, underrates the loop's gain by about 24 % at ss_hot and places its lock point 8 to 19 mV from the transistors'.
     - serious
     - None yet.
     - Loop bench's step run against the model (row model_agreement, missed at ss_hot, on signoff/pending with model_lock_point).
   * - L14
     - At ss_cold (ss, 1.71 V, -40 C) the extracted line's band 0 tops out under 300 MHz and its band ratio over W passes 2.
     - serious
     - The delay line's configuration judges its four range rows at ss_cold as well as the three loop corners, and its line bench prints all four figures from each band's delay at W's edges and at the inner window's. The line itself is not yet redesigned.
     - signoff/delay_line.toml at tt, ss_hot, ff_cold and ss_cold on the extracted line. At ss_cold fmax is 287.97 MHz and the band ratio 2.8502 (rows drawn_band_high_edge and drawn_band_one_period, on signoff/pending), fmin 59.65 MHz and the overlap 71.26 % (met).
   * - L15
     - The whole CI run costs 327 to 378 CPU minutes, three times what a two-core machine finishes inside CI's time.
     - serious
     - The line bench's sweep at a 30 ps cap, the model and pump benches without a reset per run and with a coarser preset run, the return case at T/16 (T/4 tried and not kept), the capacitor fault on the capacitor bench, and the loop bench split as the specification allows: the co-simulated run of the whole transistor core gave way to a settling run with the controller around a behavioural line, divider and sampler fitted at the corner, and two ten-cycle runs of the whole core on transistors started on either side of lock. Then the line and detector sweeps set by alter without a reset and stopped after the edges they read, the detector fault run at tt alone, the loop bench's band pick from rising edges with the model's measurements inside its pool of three, and the return case's quiet stretch after the return skipped with a drift check, the loop's step run on the interpolators' tap side at chgtol = 1e-16 (which also showed the whole core's decay at 3e-16 unconverged), and the model, buffer and interp benches' runs stopped after their last read edge with only their read vectors saved. Then every ngspice heap on transparent huge pages, the loop's ten-cycle runs, the buffer's gated runs and the interp's main run stopped at the last edge read or without idle cycles, and the pump bench's static points as dc sweeps (doc/failures.rst, with the figures that moved and the attempts not kept).
     - CPU time of each bench printed in every run, and every bench's and fault's total in the README from the CI run. The CI run of commit 53cbf4f printed 425.4 CPU minutes against 180 and ended SIGNOFF FAIL, because it shared the machine and lost seven interp samples to memory; that of commit 2faf71e printed 445.7 and failed on spacing_after_trim alone. make run on commit 4faa218 gave the loop bench 4,401.5 CPU s at tt with nothing else on the machine, 1,893.8 s of it in the co-simulated run. The settling run that replaced it took 426 to 441 CPU s a corner, outside CI. The CI run of commit 1f4e021 printed 357.3 CPU minutes in 56 minutes of wall time on 8 cores, with kedrin SIGNOFF PASS and the loop bench at 2,442.2, 2,134.6 and 3,137.7 CPU s a corner. With the step run on the interpolators' tap side at chgtol = 1e-16 and the model, buffer and interp benches' cuts, the CI run of commit 099a141 printed 386.4 CPU minutes in 60 minutes, with kedrin SIGNOFF PASS and the loop bench at 1,996.5, 1,706.8 and 2,567.3 CPU s, on a run in which unchanged decks printed 1.3 to 1.6 times their earlier CPU for the same time points. The CI run of commit 6bda73e, with this round's cuts, printed 300.3 CPU minutes in 55 minutes, with kedrin SIGNOFF PASS and the loop bench at 1,623.5, 1,448.3 and 1,966.0 CPU s a corner, on a run in which the pfd and jitter benches, changed only by the huge pages, printed 0.73 and 0.66 times their CPU of the run of commit 099a141. The CI run of commit fb4def0, with the detector's gap guard and the buffer bench's reset and gap cases, printed 307.6 CPU minutes in 48 minutes, with kedrin SIGNOFF PASS and the loop bench at 1,790.8, 1,579.1 and 2,114.0 CPU s a corner. Not met (signoff/pending, ci_cpu and loop_cpu; doc/failures.rst).
   * - L16
     - The ph8 duty rows take 37.5 and 62.5 % as the sampler's limits and leave out its clock buffer, setup and hold.
     - moderate
     - None yet.
     - None yet (signoff/pending, L16_sampler_window).
   * - L17
     - Figures typed by hand in the README and this table have drifted from the runs that made them.
     - moderate
     - None yet.
     - None yet (signoff/pending, datasheet).
   * - L18
     - The loop bench hands d_cosim the controller's image by absolute path, which ngspice lowercases, so a checkout under a folder with a capital letter cannot run the loop.
     - moderate
     - The controller's image is built in the run folder and named by a relative path.
     - tests/test_cosim_path.py builds the image and runs 30 ns of d_cosim from a folder whose name has capitals, and checks that preset moves.
   * - L19
     - The loop bench judges lock over the 20 cycles before a fixed stop at 650 ns, so a lock flag that rises after 570 ns fails the lock rows.
     - moderate
     - Lock is judged in the settling run over the 20 comparisons after the flag's last rise before the stop, and a flag too late for them fails the bench instead of reading as unlocked.
     - Unit tests of kedrin.lock.flag_window and kedrin.lock.judge: a flag rising at 572 ns is judged, one at 580 ns, one that never rises and one after the stop raise, and drift, vd outside W or a flag that drops inside the window each give 0.
   * - L20
     - make run fails in a fresh clone because it does not build the drawn line's GDS.
     - moderate
     - The run target builds the line's GDS first.
     - make run from a fresh clone of commit 4faa218 with HOME set to an empty folder, alone on the machine: it built the GDS, ran the loop bench at tt (locked, every row of the bench met) and wrote doc/plots/lock_transient.png, in 38 minutes of wall time and 79 CPU minutes (/usr/bin/time: 4,732 s user and 18 s system, 207 % of one core). An earlier try was stopped after about 21 CPU minutes to leave the machine to a CI run. After the loop bench's split and the step run's tap-side core, make run from a fresh clone of commit 6551740 (HOME as usual, with other simulations on the machine) built the GDS, ran the loop bench at tt (locked, every row of the bench met) and wrote the plot in 11.7 minutes of wall time and 25.2 CPU minutes (1,502 s user and 13 s system, 215 % of one core).
   * - L21
     - A reference gap shorter than the controller's loss timeout leaves the last ph8 edge without a reference edge, so the detector pumps for a whole period: one missing edge at ff_cold and 250 MHz moved vd by 90 mV and left ADC clock pulses of 43.1 % high and 44.3 % low, and seven left 8.9 and 9.9 % with the lock flag high.
     - serious
     - A gap guard in the detector, armed while any output gate is open: ph8_clk samples the window from the reference's edge into the pfd branch to that edge's buffered ph1, and a closed window resets the detector and clears enable, so the first reference edge after the gap re-arms it through the start gate uncompared (doc/pfd.rst).
     - Buffer bench's gap case in CI (whole core, extracted line, gates open, ss_hot, 300 MHz, two missing pulses, every output's high and low time in min_pulse_pct): 46.138 % high and 46.325 % low, no runt, in the CI run of commit fb4def0. make gaps: 1, 2, 3 and 7 missing pulses at 200, 250 and 300 MHz at tt, ss_hot and ff_cold, shortest pulse 46.14 % (ss_hot, 300 MHz, two missing), no runt (doc/pfd.rst, doc/failures.rst).
   * - L22
     - min_output_pulse is judged on nominal devices only, while the interpolators' offset under mismatch puts a pair's difference near the pulse margin at equal codes.
     - serious
     - None yet.
     - signoff/pending (L22_pulse_mismatch, interp_offset).
   * - L23
     - rst_n asserted in lock changed preset, band, pfd_en, the gates and the codes at once, so preset cleared line_en under the reference pulse in flight while the band switched and the gates were still retiming: with the codes off 16 the shortest output pulse was 44.512 % of T at 0.1 T after a reference rise (buffer bench's reset case run by hand on the controller before the change, tt).
     - moderate
     - rst_n clears the gates, pfd_en and the flags at once. The rest of the controller holds and is reset on the second rising hk_clk edge after it, 20 to 40 ns later, once line_en has fallen on its own retiming, and is released on the same edge as before. The start gate's comment in circuits/pfd.spice says when an edge into the line can be cut.
     - Logic bench: rst_n in lock at four phases of hk_clk and as a 3 ns pulse, the sequenced outputs moved 20.5 to 39.5 ns after rst_n. Buffer bench at tt: three reset cases, rst_n at 0.1, 0.4 and 0.7 T with the controller's outputs and codes replayed, every pulse read until the gates are shut and preset has risen, in min_pulse_pct: 47.871, 47.841 and 47.841 % in the CI run of commit fb4def0. A stretched last pulse at 0.4 T is on signoff/pending (reset_last_pulse).
   * - L24
     - Neither circuit fault is shown to move a row of the model since the capacitor's fault moved to the capacitor bench.
     - moderate
     - None yet.
     - signoff/pending (L24_model_fault).
   * - L25
     - The ten-cycle runs skip a fixed period after the detector's release, which keeps the line's first edge out of the compared span only at 250 MHz. At 200 and 300 MHz that edge is compared with its own ph8 copy a period later, both runs count 8 errors and the bench prints locked = 0 for a loop that locked.
     - moderate
     - The comparisons start on the ph0 edge after the line's first edge after the release, found in the waveform, each against the ph8 copy of the edge before. The runs stop on the reference source's edge behind the last edge read, 61 ns at 250 MHz. The settling run's reference stop moves out with the period below 250 MHz, the logic fit runs 18.5 clock cycles, and the buffer bench locks the line at the reference for the return case whatever its frequency.
     - tests/test_loop_runs.py: a locked loop at 200, 250 and 300 MHz gives no count error and its first and last errors, the old span at 200 and 300 MHz starts on the line's first edge with no ph8 edge in its period, a missing ph8 edge counts one error, a short run raises, and the stop holds the last edge read at every whole MHz from 200 to 300 for every start-gate timing.
   * - P1
     - rst_n released 40 ns after power-up: the comparators still read high, the first search fails, lock waits 64 µs.
     - moderate
     - rst_n's hold after power-up stated (doc/controller.rst); circuit unchanged.
     - Pump bench's power-up run, row pump_power_up; make power-up at ss_cold.

Notes
-----

The specification describes the floating capacitor as reversed nfet_01v8 and pfet_01v8 pairs with a pMOS share x of 15 to 25 %. In this kit, at half-supply common mode, both usable pairs are in depletion over W and have their minimum at vd = 0, so the pfet share averages rather than cancels, and its own-line connection changes regime inside W at tt and the cold corners. The x sweep was run and recorded (doc/cv/x_sweep.csv): x = 0 gives the best worst corner. The capacitor is therefore a reversed nfet pair floating between the lines, and the choice stays open for review.

The pMOS starving devices of the line and the preset switches of the pump are pfet_01v8_lvt. The plain pfet_01v8 has a threshold near 1 V, above the 0.9 V of gate drive that VCM leaves it.
