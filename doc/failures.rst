Design failures
===============

Each entry is a failure met while designing Kedrin, with its cause and the fix taken. A limit that is still missed lists each attempt at it.

Floating capacitor
------------------

**No pMOS share cancels the nMOS bend.** The plan expected the pfet_01v8 pair to bend against the nfet_01v8 pair. In this kit both pairs that float useful capacitance sit in depletion over W and have their lowest capacitance at vd = 0, and the pfet with its n-well on its own line starts to accumulate at vd = +0.03 to +0.30 V, inside W at tt and the cold corners. The x sweep from 15 to 25 % (``make cv``) moves the worst corner from 2.26 % at x = 0 to 2.43 % at x = 25 %. Fix: x = 0, a reversed nfet pair in isolated p-wells tied to their own lines.

**Long gates missed the typical row.** At l = 0.5 to 1 um the nMOS pair gave 5.3 to 6.6 % at tt and up to 9.1 % at the fast-hot crossing, because the depletion bend dominates a long gate. Fix: l = 0.15 um, where overlap and fringe capacitance carry much of the total (1.43 % at tt, 2.26 % at worst, cap bench and ``make cv``).

**p-well on the gate line forward-biases its junction.** With the p-well tied to the gate's line, the p-well to source junction conducts inside W at both hot corners. Fix: the p-well is tied to the device's source and drain line.

**The kit's p-well to deep n-well diode model misbehaves.** With sky130_fd_pr__model__parasitic__diode_pw2dn at 396 um2 on each line, the operating point put both control lines near 0.15 V, and a single such diode reverse-biased at 0.8 V reported 61 uA through its source with no return current (ngspice 45, tt). The pump bench then failed with a time step too small at ss_hot. Fix: the two p-well junctions stand as capacitance estimates (135 fF each at 0.9 V reverse bias, from the kit's pw2dn parameters). The deep n-well diode to the substrate is simulated as the kit's device.

**Three wiring slips passed the capacitor bench.** Looking for a planted circuit fault on the shortest bench, three slips in circuits/bigcap.spice were run through the capacitor bench at tt, ss_hot and ff_cold (schematic): the second gate capacitor pasted from the first instead of reversed (linearity 2.98, 2.94 and 4.02 %), both p-wells tied to vss (1.04, 2.59 and 0.39 %), and both p-wells tied to the gate's line (2.67, 3.38 and 1.70 %, with the capacitance doubled). All three stayed under the 10 % row, because the pair sits in depletion over W in every connection and the overlap share keeps it flat. The capacitor bench has no row on the capacitance itself, so it cannot see such a slip. The fault planted instead is on the detector (tests/faults/pfd_reset_from_flip_flops.patch, row detector_gain, 51.6, 53.6 and 54.3 % against 20 % at tt, ss_hot and ff_cold).

Charge pumps
------------

**Slow preset.** Regular-Vt transmission gates on the preset taps settled the lines in 46 ns, because near 1 V a pfet_01v8 barely conducts and an nfet_01v8 with body effect hardly does either. Fix: low-Vt gates at twice the width settle in 7 to 14 ns (pump bench).

**Preset level low.** The head and foot switches of the preset string added about 5 % to its 9.9 kOhm, so preset reached 188 mV against 200 mV at tt. Fix: switches three times wider (195 mV).

**CMFB offset and overshoot.** The line sources copied the main pMOS mirror while the sinks copied the CMFB's tails, leaving the common mode 11 to 25 mV off. Taking the sources from the other CMFB diode cut it to 6 to 7 mV but doubled the loop gain and gave 30 % overshoot from slow l = 1 mirror poles. Fix: l = 0.5 mirrors, 69 to 169 MHz and 13 to 23 % overshoot.

**Comparator thresholds read wrong.** A DC sweep took 9 minutes, and a fast ramp showed 30 to 50 mV of false hysteresis from the comparators' delay. Fix: slow 10 mV/us ramps across each threshold.

Reference buffer and detector
-----------------------------

**Reset pulse too long.** The first AOI reset gate gave 232 ps at tt and 330 ps at ss_hot. A 2 um nMOS stack brought it to 211 ps at tt and 155 ps at ff_cold. At ss_hot it is still 299 to 303 ps against the plan's 250 ps, because the kit flip-flop's reset-to-Q alone is 219 ps there and the pulse spreads 1.9 times from ff_cold to ss_hot against the 1.67 times that the 150 to 250 ps window allows. The short end was kept inside the window to avoid a dead zone (detector bench).

**Edge-rate skew at the detector.** A buf_1 restoring ph8 in the detector bench gave 84 ps edges against 49 ps on ref_pfd and 12.8 ps of up/dn skew at lock. Fix: a buf_2 in the bench (3.6 ps). The real line's ph8 edge moves this in the same way.

**Sampler branch early.** The ref_samp branch was first sized for five flip-flop clocks, but the sampler buffers its clock with one clkbuf_2, so the branch ran 15 ps early. Fix: the branch was scaled for the real load.

**Bench transmission line stalled.** The detector bench's T element stopped with a time step too small after a quiet stretch. Fix: rel=10 abs=10 on it, which also made the run about eight times faster.

Delay line
----------

**Plain pMOS starving device too weak.** A pfet_01v8 with its gate at VCM = vdd/2 sits below threshold, and stages took 3 to 10 ns. Fix: both starving devices are low-Vt.

**ph8 duty fell to 34 %.** With two equal halves the tap-driving half carries about 25 fF more, so the rise and fall differences of the halves did not cancel. Fix: the second half is 1.8 times the first (41 to 50 % at every corner, line bench).

**No overlap between bands 0 and 1.** With 1 : 2.1 load weights the first band step was as large as a band's own span. Fix: 1 : 2.8 weights give steps of 1.37, 1.33 and 1.22.

**fmin missed at ff_cold.** The slowest band reached only 211 MHz. Fix: drivers scaled by 0.815 and band caps by 0.91, which slows every delay about 1.12 times (182 MHz at ff_cold, 316 MHz fmax kept at ss_hot).

**Delay gain too high at the slow edge.** With l = 4 um fixed-current devices k reached 1.75/V at tt. Fix: l = 1 um fixed devices, about 40 % of the starved current, bring it to 1.47/V.

**ph8 lighter than the other taps.** ph8 drives no next stage, so stage 8 ran about 10 ps fast. Fix: a dummy first half on ph8.

**Spacing measurement took the wrong cycle.** At lock ph8's edge lands on the next input edge, and a search from the input picked the previous cycle's ph8. A unit test caught it. Fix: each tap's edge is taken as the first after the previous tap's.

**Stage 1 ran fast.** Driven by the reference buffer's sharp edge, stage 1 was 52 to 65 ps faster than the others (untrimmed spacing 52.4 ps at tt, schematic). A replica stage ahead of it, with only the detector buffer and the sampler's clock buffer on its output ph0, still left stage 1 short by 15.6, 22.7 and 8.4 ps at tt, ss_hot and ff_cold (buffer bench's line lock at 250 MHz), because ph0 was lighter than the other taps. Fix: ph0 also carries the other taps' interpolator inputs as dummies (0.72, 1.45 and 2.32 ps, line bench, extracted).

**The drawn line missed 300 MHz at ss_hot.** The extracted line runs slower than its schematic, and with the schematic's sizes band 0 reached only part of the way (drawn_band_high_edge, line bench on the extracted line at ss_hot, against 346.6 MHz on the schematic):

1. All eight spines in the channel between the rows (13.2 µm tall): 7.5 fF on each inner node and 8.9 fF on each tap, the fastest stage at 0.67 of the schematic's speed. The bench stopped because ph8 showed no falling edge inside its 13 ns sweep window.
2. Control spines moved over the device rows, only the two stage links left in the channel (9.1 µm tall): 4.5 fF and 6.1 fF, 262.5 MHz.
3. Met1 only at the channel end of each drain strip and narrower band columns: 4.0 fF and 5.0 fF, 271.4 MHz, still 10 % short, and no layout change left promised that much.

Fix: the bands were re-centred on the extracted line. Starving devices 1.375 times wider, switching pairs 1.175 times, fixed-current devices at l = 1.2 µm and band capacitors 1.15 and 1.22 times larger give 325.0 MHz at ss_hot and 185.0 MHz at ff_cold's bottom, overlap 15.6 % or more (line bench, extracted). Scaling every current device alike (1.25 and 1.4 times) narrowed each band's span until bands 0 and 1 no longer overlapped at ff_cold, because the switching pair and the fixed-current devices then limit the slow edge.

**Contacts off the grid after a resize.** Finger widths that are no multiple of the grid put the contact columns' first centre off grid, and snapping each contact alone left 0.165 µm between two of them (licon.2, Magic). Fix: the column's first centre is snapped and the pitch is on the grid.

**The line bench's sweep window was too short.** With the replica stage and the extraction, band 3 at −vwin at ss_hot took about 12 ns to ph8, which left no room inside the 13 ns pulse. Fix: 20 ns pulses in the line bench and the model bench's slowest point.

Interpolator and output buffer
------------------------------

**Long carries from gate bounce.** A swinging side node coupled into the steering switches' gates, and with one driver size for every leg the 8-unit gates bounced 100 to 120 mV against about 10 mV on the 1-unit gates. The binary bits also sat behind chains of pass gates. The carries came out 0.7 to 3.9 ps long. Restoring only the weak bits fixed 27 to 28 but left 7 to 8 at +1.0 ps; drivers sized by weight left bit 0 behind four pass gates, and code 15 came out 2.6 ps early. Fix: every leg from identical unit cells, drivers sized with their leg, muxes fed restored levels (carries within 0.3 ps of their neighbours at tt, make steps). The step figures of this note were first read three cycles into each code, before the leg bias had settled (time constant about 50 ns), which moved each step by up to 0.38 ps; the step deck now runs 40 cycles a code.

**Mismatch of a wide switch overstated.** An 8-unit switch written as m = 8 without mult = 8 draws its mismatch for one device, which overstates it by the square root of 8. Fix: m and mult both k.

**A latch left half way at the operating point.** The interp bench started with a code latch between its states, and its late resolution kicked the interpolator's bias, which settles over about 40 ns, moving edges by up to 30 ps. Fix: nodesets on the latches.

**Trim window at the nominal code.** With each interpolator swept four codes either side of 16, two of ten mismatch samples missed spacing_after_trim (23.25 and 33.84 ps), because the untrimmed errors reach 150 ps and the chosen codes sat at the window's edge. Fix: the window is centred on a target code for each interpolator, worked out from the untrimmed run (5.13 to 14.28 ps over the ten samples).

**Pair clamp too tight for the line's mismatch.** In the CI run of commit 2faf71e, sample 8 of the interp bench's ten missed spacing_after_trim with 21.09 ps against 20 (4.84 to 21.09 ps over the ten). The ten samples had given at most 14.28 ps before the output buffers gained their second timer; the added devices take draws of their own, so every later device's draw moves. Sample 8's untrimmed outputs (162.2 ps worst spacing) needed interpolators 3 and 7 twelve codes apart, and the controller's clamp of 6 LSB between codes k and k+4 held two pairs at 6, so the trim's own prediction was 20.40 ps. Over the ten samples the untrimmed pairs needed up to 12 codes, beyond 6 in two samples. The plan's clamp (R6) guards the pulse width, T/2 plus (code(k+4) - code(k)) LSB, but under mismatch the pair's offset sets the width as much as its codes do, and the trim moves the codes to cancel that offset. Choosing again from the same ten runs' sweep tables (kedrin.trim.choose) gave 16.43 ps for sample 8 at a clamp of 7 and 10.38 ps at 8. Fix: the clamp is 8 LSB (rtl/kedrin_ctrl.sv, the logic bench, the trim and the buffer bench). The buffer bench's pulses at the clamp fall by about 0.46 points an LSB: min_pulse_pct 46.51 at tt and 45.963 at ff_cold (250 and 300 MHz runs of the buffer bench on this change outside CI, extracted line's taps (the tt figure as the bench printed it; at ff_cold the bench stopped at its 60 minutes inside the return cases of a tried step of T/4, so 45.963 % is the bench's own measure applied to its finished 250 and 300 MHz runs)), against 47.289 and 46.891 at 6 LSB in the CI run of commit 53cbf4f. The clamp is the shallower of the two fixes: it gives the trim room at the cost of about 0.9 points of pulse margin at the clamp, and under mismatch no code clamp alone keeps a pulse over 45 % when the codes written work against the pair's offset; the deeper fix, less offset in the interpolators and the line, is still open (signoff/pending, interp_offset). Interp bench, ten samples at tt on this change: spacing_after_trim 4.60 to 10.26 ps, the worst at sample 8 (predicted 4.88 to 10.00 ps), with spacing_before_trim unchanged at 68.25 to 162.2 ps.

**Interpolator offset under mismatch (not mended).** The interpolators' offset is what the clamp has to make room for. A scratch deck outside the project (eight interpolators between ideal taps at code 16, each loaded by two output buffers, tt, the kit's mismatch on, seeds 1 and 2) gave 19.4 and 38.7 ps one sigma of the tap-to-output delay. With the same draws, the bias resistor Xrb at four times the area gave 11.5 and 25.3 ps, the first restoring inverter (Xo1, Xo10) at four times the area 9.8 and 28.0 ps, and both with the vref divider at four times the area 7.6 and 13.8 ps. The larger inverter also moved the delay by 515 ps, past the timing that the latch edges are set for, so nothing was resized on these figures; the finding is on signoff/pending (interp_offset).

**An output rose again after the reference stopped.** When the buffer bench first replayed the line's taps, each tap finished the edge it was in when the reference stopped. The line's edges last about 0.5 ns against the ideal taps' 60 ps, so ph5's rise crossed mid-rail 0.2 ns after the stop, fired interpolator 5 and set output 5 while its gate was still open (tt, 250 MHz, extracted line). This was a testbench error. Fix: from the stop on, each replayed tap holds the rail on its side of mid-rail.

**Idle legs dumped their charge on the mixing node.** Each side switch sat above the long unit legs, so an idle leg collapsed to 0 V and its channel charge landed on the mixing node when its side turned on. The edge came at 283 ps whatever the code. Fix: idle current flows to vdd through a dump device, so every leg conducts all the time.

**Dump devices driven by the inverted tap bowed the steps.** The gap between the two inverter delays collapsed the side node and bowed the steps by 0.7 LSB. Fix: the dump gates sit at a fixed 0.72 vdd from a kit resistor divider.

**Model bins split the unit current.** Wide single devices (w = 4, nf = 4 against w = 8, nf = 8) fall in different model bins and gave 1.89 against 2.61 uA per unit, so the 7 to 8 step was 39 ps. Fix: every leg is built from identical 2 by 5 um units, which also draws mismatch for the whole area.

**Steering switches pushed legs out of saturation.** Minimum switches dropped enough under 8 units to push the legs out of saturation at ss_hot, and the 7 to 8 carry was 1.8 LSB. Fix: switch width follows the leg weight.

**An nMOS-only latch pass could not write a 1.** It reached 0.48 V. Fix: transmission gates.

**Weak latch feedback reflected codes 16 to 23, and stronger feedback resolved late.** With weak always-on feedback the driving kit buf_1 could not write g4. Weaker feedback fixed the write, but a bit caught at the end of the latch pulse then took about 3 ns to resolve and one pulse fell to 39.7 %. Fix: feedback that is cut off during the latch pulse and at full strength otherwise.

**Set and clear paths unequal in the output buffer.** The set path had one more NOR pull-up than the clear path, so every pulse was 120 ps short (44.7 % at the clamp). Fix: wider NOR pull-ups and a 0.5 um nMOS in the clear input inverter, which leaves 19 to 23 ps of asymmetry.

**A late gate cut a pulse.** The output buffer's gate-retiming latches also had weak feedback, and a gate that resolved late cut one pulse to 18.3 % at 300 MHz. Fix: clocked full-strength feedback (buffer bench, 47.0 % at tt).

Closing the loop
----------------

The loop was first closed at tt and 250 MHz with every block behavioural (sim/behavioural.spice, ``sim/dev_loop.py``), and the blocks were then swapped for transistors one at a time. The reference buffer and detector swap kept the loop locked, and so did the pumps once the capacitor's junctions were mended. The two swaps below broke it.

**The capacitor swap stalled the behavioural loop.** With the transistor capacitor and the behavioural pump the run stopped with a time step too small at 3.4 ns. Cause: the kit's p-well diode model described under the floating capacitor. Fix: the junction estimates; the loop then ran with the reference buffer, detector, pumps and capacitor as transistors and locked within 150 ns.

**The line swap locked outside W.** With the transistor line and no tap loads in the development deck, the loop settled at vd = -327 mV with -40 ps of error, because the line is sized with its loads and runs fast without them. Fix: the loop bench runs the core with every tap load in place (dll_core).

**A code bit caught at the latch edge stopped the buffer bench at ss_hot.** The run failed with a time step too small at 377.6 ns, where a Gray bit changes at the latch edge and the latch resolves slowly. Fix: the buffer bench runs trap with xmu = 0.4, which damps the method's ringing on the regenerative nodes (gear also ran through).

**The loop stopped at ss_hot with a time step too small.** The loop deck fed its control lines from sources straight into kit inverters and failed at 33 ns at ss_hot. With each control source behind its source impedance (rsource) the run went through at all three corners, and the benches now feed every control that way.

**A two-cycle ripple read as an unsettled loop.** At tt the locked error alternates by 1.1 ps from cycle to cycle, so a cycle-to-cycle test of "moves less than 1 ps per cycle" never passed, although the error had stopped drifting. The alternation follows the divider's first stage, which loads the reference buffer differently on alternate cycles. Fix: the lock test takes the drift as the slope of a line fitted over the 20 cycles, and the alternation is reported in ripple_pp_ps. The coupling itself is still there.

**Loop run too slow.** The first transistor loop run took 38 CPU minutes at tt for 560 ns. The KLU solver halved the time, and a shorter run (release at 15 ns, step at 290 ns, stop at 430 ns) brought it to 10 to 17 CPU minutes a corner.

**The buffer bench's operating point was non-physical at ss_hot.** With xmu set, the ss_hot run went through but no output pulse came out of the gated run. The operating point had settled with the output buffer's close-timer node near 7.3 kV and its latch output q at -0.9 V, and the latch never left that state. The same blocks in the loop deck start cleanly and pulse at every corner (82 pulses of clk_adc1 and clk_adc5, 47.6 % at the least). Fix: the buffer bench sets .nodeset on both buffers' latch and timer nodes.

**The core lacked the tap route estimates.** The line bench loads every tap with a 10 fF route estimate, but dll_core carried none, so the loop's line ran fast and locked at vd = -169 to -210 mV, about 110 mV from the lock point of the band table, with ff_cold at the inner window's edge. The control lines, on the other hand, carried three route estimates (pump, capacitor and core). Fix: the core carries the eight tap route estimates and leaves the control lines' estimates to the pump and the capacitor. The loop then locks at -60, -44 and -118 mV (loop bench, schematic).

**The ten-cycle runs compared the line's first edge at 200 and 300 MHz.** The ten-cycle runs compared the ph0 edges more than a period after the detector's release at 10 ns. At 250 MHz that leaves out the line's first edge, which only enables the detector, but at 200 and 300 MHz the reference's falling edge that sets line_en comes later (13.75 and 12.5 ns against 11 ns), so the line's first edge fell inside the compared span. It was compared with its own ph8 copy a period later, and its period held no ph8 edge, so both runs counted 8 errors and the bench printed locked = 0 for a loop that had locked (design review L25). Synthetic edges of a locked loop whose ph8 trails by 30 ps give the same 8 errors on the old span, with a first error of 5,030 ps at 200 MHz and 3,363 ps at 300 MHz. Fix: check_figures finds the line's first ph0 edge after the release in the waveform and compares from the edge after it, each against the ph8 copy of the edge before, as the detector does. The run's stop is taken from the reference source's edges, with a period of margin for a falling edge too close after the release to retime pfd_en (at 275 MHz it falls on the release itself). A ph0 edge before the release is left out: the start gate comes out of the operating point open, and the reference's first edge passes the line at about 1.7 ns before the first falling edge closes it. At 250 MHz the comparisons are the same edges as before, and the run stops at 61 ns instead of 57 ns. On the ten-cycle waveforms of the CI run of commit 6bda73e (tt, ss_hot and ff_cold, both starts), the new check_figures gives every figure exactly as that run printed it. Two more fixed times held only at the higher frequencies. The settling run's reference stop at 650 ns leaves 88 ns after a flag rising at 562.5 ns (tt, 542.5 ns at ss_hot and ff_cold, 380 to 400 ns after the release at 162.5 ns in the CI run of commit 6bda73e), enough for the 20 comparisons of the lock window at 250 MHz but not at 200 MHz, where they take 100 ns and the preset before the release takes longer. The logic fit's 75 ns held both of the divider's toggles from every start state only above about 210 MHz, although the state that the fits of that CI run start in toggles on the first clock edge and would give both at 200 MHz as well. The settling run's stop now moves out with the period below 250 MHz, and the logic fit runs 18.5 clock cycles, 75 ns at 250 MHz. The loop bench at tt after these changes (signoff sim, extracted line, alone on the machine) printed every figure as the CI run of commit 6bda73e did, except the CPU seconds and the ten-cycle runs' time points, 2,249 and 2,217 against 2,082 and 2,049 for their extra period.

Loop dynamics
-------------

**The settling fit read the step response wrongly.** The first loop's fit took its final value from a window that had not settled and fitted down into the 3 to 9 ps ripple, so it printed 12.3 ns at tt and 24.2 ns at ss_hot where the errors after the T/16 step fell by 0.78 and 0.91 a cycle. Fix: the decay is now the per-cycle ratio against the pre-step mean, with pairs of cycles averaged and only pairs above three times the ripple fitted (kedrin.lock.decay_ratio, with a unit test on a known 0.78 decay, a 0.6 ps alternation and an unsettled tail).

**Small errors got 1.4 times the pump current.** The detector bench's new transfer near zero error gave a slope of 50.8 uA against a pump current of 35.7 uA at tt (42 % over, 47 % at ss_hot, 42 % at ff_cold, against the project's 20 % row detector_gain). Two effects multiplied. The flip-flop clocked first was cleared later by the shared reset, because its Q was still creeping to the rail when the 210 ps reset came (x1.14). In the pump each sink's dump switch opened before its line switch closed, and the complements came through a slow transmission gate, so the cascode nodes jumped by 0.3 V at every switching and their recharge flowed into the line during short pulses (x1.25). Three attempts, detector bench at tt, ss_hot and ff_cold:

1. Each detector output buffered by two small inverters, with the reset gate reading the buffered outputs: 10.1, 14.8 and 8.5 %. The reset pulse grew from 211 to 262 ps at tt.
2. Attempt 1 with cross-coupled NAND and NOR drives in the pump, so that every switch opens only after its partner has closed: 8.3, 7.6 and 9.7 %. Kept.
3. Keeping the short reset pulse, either with the reset taken straight from Q and only the pump path buffered, or with dfrtp_4 flip-flops and no buffers: 50.8 and 82.4 % at tt. Not kept.

The reset pulse is now 262 ps at tt, 360 ps at ss_hot and 199 ps at ff_cold, longer than the plan's 150 to 250 ps. The pump mismatch term of the static error grows with it, and the pump bench's ten-sample error (pump_mismatch_error) is held at the ss_hot width. A first order of the cross-coupled drives (NAND pair from the late and true nodes) lost pulses under about 170 ps, and wider steering switches made the ratio worse (1.55 with the detector's slow edges).

**The loop bandwidth missed 10 MHz.** The model bench gave 10.8, 8.2 and 12.0 MHz at tt, ss_hot and ff_cold (worst over bands, W and 200 to 300 MHz), with the small-signal detector gain at 1.4 to 1.5 times the pump current and 1.45 pF at the control nodes. Lowering the pump current would have multiplied the leak term of the static error. Fix: the detector and pump repair above, which brings the small-signal gain to within 10 % of the pump current, and the floating capacitor at 180 fingers a side instead of 130 (1.77 pF differential in the capacitor bench at tt, was 1.31 pF).

**The CMFB's correction copies leaked between the lines.** Eight mismatch seeds at tt gave up to 968 nA of differential leak with 1:1 copies of w = 1 and 2.5 um at l = 0.5 um. The first fix tried, quarter-current copies of 8 um2, cut it to 13 nA in one sample but raised the common-mode error to 149 mV. Fix: quarter-current copies (4.4 uA) in long devices, nMOS w = 2, l = 2 um and pMOS w = 3.75, l = 1.5 um, with each diode built from its copies' units and cascoded as they are, and pair tails of two units to keep the CMFB's gain. An earlier ratio built from unmatched geometry was 17 % off and put vcm 9 mV away. Ten seeds at tt now give at most 105.9 nA (pump bench, rows pump_leak and pump_mismatch_error).

**Up/down mismatch under mismatch.** The same eight seeds gave up to 12.6 % between the up and down currents of one line, from the short (l = 1 um) mirror units and the single-unit pMOS reference. Fix: every pump mirror from one long unit (nMOS w = 6, l = 3 um; pMOS w = 15, l = 3 um), the references as large as each output, and mult beside m on the four-unit devices so that the kit draws the mismatch of four gates. Single-unit references still gave 3.35 %. Ten seeds now give at most 1.82 %.

**The long units moved the other tails.** The l = 3 um diode lowered nbias's gate voltage from 0.781 to 0.742 V, so the l = 1 um tails carried 33 % less, and the comparator and CMFB tails fell into triode on the low tap at ss_hot. Fix: every copy an l = 3 um unit, and a low-density bias (nbc) for the tails, which saturate at about 0.1 V.

**Comparator offset and chatter.** Degenerated pairs of line against line and tap against tap spread the trip by about 22 mV over the seeds, one seed never tripped within 50 mV, and one attempt left 28.3 mV of release margin (row pump_release_margin, at least 30 mV). A large second stage added 7 mV of dynamic hysteresis, and a small one chattered at ff_cold. Fix: each line paired with its own tap, long loads, and a small cascoded second stage. The trip now spreads by about 3 mV.

**The CMFB's overshoot was vcm following the lines.** The first design's 13 to 23 % overshoot, and 27 to 31 % after the comparators were rewired, came from the reference divider's taps, decoupled by only 36 fF, following the lines through the pairs' gates. Fix: 0.9 pF on each tap. The step now overshoots by 0.4 to 2.2 %. The l = 0.5 um mirrors credited above did not cause the overshoot.

**The transistors' decay read from the detector's ports was noisy.** With the controller co-simulated, the first loop bench read the decay after the T/16 step from the phase error at the detector's ports, and the model disagreed by 39 % at tt and 35 % at ss_hot (the transistors faster at tt and slower at ss_hot), while at ff_cold the fit stopped with fewer than two pairs of cycles above three times the ripple. The error at the ports carries 1 to 2 ps of edge-time noise at the deck's time step, which left three to five pairs above the floor, and after the repairs the decays sit at 0.89 to 0.92 a cycle. Fix: the decay is fitted on vd halfway between comparisons, where the pumps are idle, with the same estimator. The model then agrees within 5.6, 11.0 and 6.9 % (loop bench, CI run, row model_agreement).

**The loop run with the controller is long.** The controller needs 16 housekeeping cycles (320 ns) of good pattern before lock rises, so the co-simulated run lasts about 1 us against 430 ns before. The first version took 36 to 55 CPU minutes a corner with a 40 ps step limit on a loaded machine. Releasing reset at 0.5 ns, stopping the reference 24 cycles after the step and an odd 39.1 ps step limit (a step that divides the sources' breakpoint intervals stopped ngspice with a time step too small at ss_hot) brought it to 28 to 41 CPU minutes in CI, still over 30 at ff_cold. Most of the first version's time went to a time-step tolerance that ngspice cuts to 1 whenever an XSPICE event instance is in the deck, which doubled the time points of the loop deck. Fix: set xtrtol=7. An hk_clk edge that fell exactly on a reference breakpoint, and a 40 ps step grid that landed on the breakpoint half a period later, each stopped ngspice with a time step too small at ss_hot. Fix: the clock's phase is moved 0.8 ns clear of every reference breakpoint and the largest step is 39.1 ps.

**Gates opening at lock moved the error.** The output gates open as lock rises and move the error by up to 9 ps for about three cycles, so with the step at 620 ns the 20 locked cycles before it showed 9.5 ps of ripple. Fix: the step comes at 650 ns.

**The planted capacitor fault crashed the model bench.** With 18 fingers a side (tests/faults/bigcap_dropped_digit.patch) the CMFB's feature in the differential admittance moved down to about 4 MHz, the capacitance read from 1 to 5 MHz moved by 6 % at ss_hot, and the bench stopped on its own consistency check, which a fault run counts as a crash, not a catch (full CI run). Fix: C is read from 0.2 to 2 MHz, below the feature for both capacitors.

**model_agreement missed on the extracted line.** With the drawn line in the loop, the transistors' per-cycle decay after the T/16 step was 0.865, 0.898 and 0.853 at tt, ss_hot and ff_cold against the model's 0.904, 0.919 and 0.888 (43.0, 27.0 and 34.0 % in tau). Read cycle by cycle at tt, the pumps moved vd by 55 to 60 uA for each picosecond-cycle of error near lock, against the 38.5 uA of the detector bench's transfer, while the line's gain and the capacitance agreed with the model within 4 %. Two runs ruled out the interpolator change (0.871 against 0.904 with the interpolator as committed before) and showed the sign flip on the re-centred schematic line (0.950 against 0.922). The cause was the co-simulated deck's numerics. It ran at ngspice's default chgtol of 10 fC, and a deck of the whole core with vd held and the reference period stepped (make core-transfer, tt, extracted line, gates shut) shows that at that tolerance the charge per comparison does not follow the error in a straight line: 20.8, 8.0, 26.9 and 75.9 uA from one 10 ps step to the next, against 39.8, 40.3, 38.7 and 37.6 uA at chgtol = 1e-17, which the detector bench already used, and 37.3, 41.3, 37.4 and 38.5 uA at 3e-16. Three attempts at a step run with a tight tolerance beside the co-simulated run, which keeps the default tolerance for acquisition, lock and the lock flag:

1. chgtol = 1e-17, started where the line alone has D = T, 28 cycles to settle, 20 held, 24 after the step, the decay read against the pre-step mean (kedrin.lock.decay_ratio): 0.899, 0.904 and 0.883 against the model's 0.905, 0.919 and 0.890, 6.3, 19.6 and 6.3 % (loop bench, extracted line, run alone at the three corners). It took 50 to 80 CPU minutes a corner, which would have taken the whole CI run past its time limit, so it was kept off the main line. At ss_hot the loop was still settling from its start when the step came, which biased the pre-step mean.
2. A pre-run at the default tolerance to find the lock point, then a shorter step run at 3e-16 from there. At tt the pre-run was still moving after 32 cycles, at -103.1 mV, and its lock point lies about 2.8 mV from the one at 3e-16 (-105.4 mV), further than the line's own lock point is, so the held window of the step run drifted by 2.7 ps (ripple read 2.78 ps, loop bench's functions on a tt run outside signoff). Dropped.
3. Fix: chgtol = 3e-16 from the line's own lock point, 28 cycles to settle, 16 held, 14 after the step, and the decay read from the increments of vd from cycle to cycle (kedrin.lock.increment_ratio), which in a first-order loop decay by the same ratio whatever the lock point, so the end of the settling no longer enters. The model's vd is read with the same estimator over the same span. It gave 0.904, 0.900 and 0.873 against the model's 0.903, 0.919 and 0.888, 0.2, 23.8 and 14.8 % (loop bench, extracted line, tt and ss_hot in one run of two corners side by side, ff_cold beside it on the same 8 cores), with ripples of 0.66, 2.60 and 0.70 ps, and the whole bench took 2,277 to 3,438 CPU seconds a corner. The row is met at tt and ff_cold and still missed at ss_hot, which stays on the pending list with this figure. At ss_hot the transistors' first increment of vd after the step is 0.368 mV against the model's 0.297 mV, so the loop's gain in the transistors is about 24 % above the model's there (10 % at ff_cold, 1 % at tt). Checked two ways against the core's own parts: the held-vd deck of make core-transfer, changed by hand to band 0 at ss_hot and run outside CI at chgtol = 3e-16, gave a fitted slope of 30.3 uA with vd held at -77 mV (the model's detector gain at its settling error is 33.0 uA), and held at -87 mV it moved the port error by 50.3 ps, a line gain of 5.03 ps/mV in the running core against the model's 4.94 ps/mV over the same span. With the model's 2.05 pF these give k I / C = 0.074, a decay of 0.926 a cycle, where the transistors decay by 0.900. So neither the detector nor the line's gain is what the model underrates at ss_hot; what is left is the loop in motion, the capacitance at the control nodes with the line running (the model reads it with the line static) or a conductance between the control lines at 125 C, neither yet measured.

**CI stopped the loop bench at ff_cold.** The CI run of the design as committed (co-simulated run only) failed after 93 minutes: at ff_cold the loop bench had not finished within the configuration's 60 minutes, where it had taken 46 CPU minutes on 8 cores. Fix: the loop bench runs first in the configuration with 100 minutes, the two configurations run side by side, the delay line's configuration runs only the band table's edges of the line bench (its row reads fmax_mhz alone: the same 324.98 MHz at ss_hot from 3 vd points a band), the co-simulated run stops the reference at 650 ns instead of 24 cycles after a step, and the benches' runs have no wall-time limit of their own, so that only signoff's time-out stops a run that hangs. The full CI run after the fix took 50 minutes on 8 cores, the loop bench at ff_cold about 41 of them.


Jitter estimate
---------------

**Kicks read on a 20 ps grid.** The first kick runs took the 20 ps step of the other benches. The reference buffer's edges take about 80 ps, so they span four steps, and where a kick's breakpoints moved the time grid nearby, an unkicked edge's crossing at ref_line moved by up to 2 ps (and the unkicked edges wandered by 3.1 ps over one run), against shifts of 1 to 2 ps from a kick at the reference buffer. A run with reltol = 1e-4 left 0.48 ps and one with trtol = 1 left 0.59 ps of wander. Fix: the kick runs take a 10 ps step, which leaves 0.34 ps at the worst node (jitter bench, tt, extracted line).

**The slew check read a grouped kick.** The check of a kick against q / (C slew) first took ph4's kick from a group slot, where the nodes kicked upstream of it had already moved its edge, and it read a 1.0 mV step, a node capacitance of 489 fF and 8.6 times the predicted shift. Fix: each group has one kick on a single node near the middle of the path at its crossing, which serves the slew check and the check that a shift carries on to ph8 (0.84, and 0.98 to 1.01).

**The jitter check ran out of memory.** The seeded trrandom transient of ``make jitter-check`` kept every node of 200 cycles at a 10 ps sample and was stopped by the kernel at 7.5 GB while the CI run shared the machine. Fix: that run saves pfd_ph8_clk alone.

Loop model
----------

**Delay taken at launch.** The first model gave each edge the delay of the vd at its launch, which added a period of delay whenever ph8 was late, so the loop answered late and early errors differently. Fix: each edge in the line moves at the rate that the present vd gives, and a pulse's charge is spread over its length.

**Gain steps at the sweep points.** Linear interpolation of the line delay made the local gain jump by about 2 % at each vd point, so steps of opposite sign gave 16.3 and 15.6 ps. Fix: a cubic Hermite curve through ln D.

**A noisy detector table.** Point-to-point interpolation of an early transfer table put a 0.749 decay on one 84 uA segment, against a 52 uA fit. Fix: a cubic least-squares fit of the table.

**Line sweep too slow and a lost pulse.** With the line bench's 27 ns runs the model's sweep took 266 CPU s, and shorter runs let a 2.5 ns pulse die by ph5 in band 3 at -0.33 V at ss_hot. Fix: each band's slowest point runs first with isolated edges, and the others use an edge spacing of half that band's slowest delay, at least 2.5 ns.

**The model's lock point sits away from the loop's.** The model places the loop's band at -94.0, -84.8 and -108.6 mV at tt, ss_hot and ff_cold where the step run settles at -105.5, -76.9 and -127.9 mV (loop bench, extracted line, same runs). Two differences are known, neither measured on its own: the model's line delays come from edges spaced by half the band's slowest delay rather than from a line running at the reference, and its detector settles about 1 ps from zero error where the transistor core settles 8 to 11 ps early. The second moves the lock point the same way at every corner, and the gap changes sign between tt and ss_hot, so it is not the whole cause. The decay read by increments does not depend on the lock point, but the gain read at the wrong vd does, and the gap stays open (signoff/pending).

Controller
----------

**False loss of reference after reset.** The divider's synchroniser came out of reset at 0, so an edge that fell just before release was never seen, and the first visible edge could come after the four-cycle timeout. At 250 MHz most cases raised lor right after reset. Fix: the timeout counter starts at -4 (logic bench, check "lor only without edges").

**A 55-bit co-simulation vector hung.** Icarus under ngspice passes each port through one 32-bit word, and a wider port fails with no message. Fix: the co-simulation wrapper has one input vector and three output vectors of at most 32 bits. With a descending vector the first d_cosim node is the top bit, so the wrapper's vectors ascend.

**A reset in lock cut the pulse in flight.** rst_n cleared every register of the controller at once, so preset rose with pfd_en's fall, cleared line_en through the flip-flop's asynchronous reset (the reference-return repair) and cut the reference pulse in flight, while the band switched, preset pulled vd and the codes went to 16 with the output gates still retiming. With rst_n asserted in lock at 0.1, 0.4 and 0.7 of a period after a reference rise and the codes off 16, the shortest output pulse was 44.512, 45.670 and 47.924 % of T and the longest 51.18, 63.32 and 112.93 %, with line_en at 1.80 V when preset rose (the buffer bench's three reset cases run by hand on the controller before this change, tt, extracted line's lock point, signoff's start-up file). Fix: rst_n clears the gates, pfd_en and the flags at once, and the rest of the controller holds and is reset on the second rising hk_clk edge after it, 20 to 40 ns later, once line_en has fallen on its own retiming. Both halves leave reset on the same edge as before. The same cases then gave 47.751, 47.836 and 47.825 %, preset 22.7, 29.5 and 36.3 ns after rst_n with line_en at 0 V, and no pulse through a shut gate, in 94.2, 102.9 and 114.7 CPU s (buffer bench, tt, commit 9d5dc47; min_pulse_pct 46.510 from the gated runs, as before). The logic bench's reset_locked case saw the sequenced outputs move 20.5 to 39.5 ns after rst_n, and the flow still routes with worst slack 0.1105 ns. At 0.4 T one output still passes a last pulse of 70.706 % (signoff/pending, reset_last_pulse). From power-up band, preset and the codes are now unknown until the second edge, so the loop bench's bridge drives an unknown preset high and its code check starts from that edge (kedrin.timeline.SETTLED). The first loop run at tt after the merge failed that check ("the controller moved d_code1_3 off Gray(16)"), because the codes settle at 22.479 ns, after the bridge's threshold crossing, where SETTLED read them at 22.42 ns. The check now starts half an hk_clk period after that edge, and the loop bench then met every row at tt (lock_flag_fall 131.449 ns, power 5.15117 mW, loop_cpu_s 1,227.3, run alone beside the pfd bench on the merged branch). On the merged branch, with the gap guard, the three reset cases gave 47.871, 47.841 and 47.841 % (longest 51.264, 70.302 and 51.214 %), preset 22.7, 29.5 and 36.3 ns after rst_n, in 107.3, 116.0 and 113.8 CPU s (buffer bench, tt, commit df1f06e).

**A reset released soon after power-up failed the first search.** In a run outside the project's benches (whole core on transistors with the extracted line and the controller co-simulated, tt, 250 MHz, the supply ramped from zero in 20 ns), rst_n released 40 ns after the ramp left vd_fast and vd_slow both high until about 250 ns, although preset held vd at +196 mV, inside W. The first trial rejected band 1, which holds 250 MHz at tt, towards a faster band, band 0 then ran out of W on the slow side as it should, and cal_fail rose at 765 ns, so lock waited for the retry 64 µs later. With rst_n released 0.5 µs after the ramp the same run locked 0.506 µs after the release. Cause: the comparators' bias and the divider's taps settle slowly after power-up (doc/pump.rst, Results), while the controller trusts the comparators from its first trial, about 120 ns after the release. No bench powered the core up with the controller acting: the loop bench starts from an operating point with the supply up, and the logic bench's comparators are ideal. Fix: no change to the circuit or the logic. The pump bench's power-up run gives the time after which the comparators read right (row pump_power_up, and ``make power-up`` at ss_cold), and doc/controller.rst gives the hold that rst_n needs after power-up.

Reference return
----------------

**Runts on the reference's return.** With the reference stopped low after lock and back at 1,000 ns, outputs 1, 2 and 3 passed pulses of 0.390, 0.386 and 0.385 T and output 4 a 0.499 T pulse through a gate that the controller had closed (buffer bench's return case, tt, low-first, extracted line, the circuits before the repair). line_en was still at 1.80 V just before the return, because it is retimed on the reference's falling edge and none came, and outputs 1 to 4 had drained with their latch cleared, where the output's close needs q held high. Fix: preset clears line_en through the flip-flop's asynchronous reset, and a second timer in each output buffer shuts the master when q has been low for about 4.5 ns with the gate low. The same case then gives line_en at 0 V before the return, and no pulse on any output up to eight cycles after edges enter the line again. The second timer adds about 12 uW to each output buffer at 250 MHz (outbuf_power_uw 181.0 in the CI run of commit 3dd664c and 192.7 in that of commit 53cbf4f, buffer bench, tt, extracted line's taps).

**A return case at the loop's time step.** The first return case ran at the loop bench's 39.1 ps largest step and took 915 CPU s a case for 25,920 time points at tt, most of them in the quiet stretch from the stop to TRIAL. Fix: T/16 (250 ps), which gave 10,267 points and 489 s, and the unrepaired circuit's runts within 0.34 % of T of the finer run.

Short reference gaps
--------------------

**A missing reference edge pumped for a whole period.** A gap shorter than the controller's loss timeout (about 12 edges at 250 MHz) left the ph8 edge of the last reference edge with no reference edge to meet, so dn stayed high for a whole period and vd moved by I·T/C. In a run kept from the review of the signed-off loop (whole core on transistors, extracted line, gates open, ff_cold, 250 MHz, band 2, started at the step run's lock point), one missing edge moved vd from -125 to -215 mV and ph8 by 467 ps, and the shortest ADC clock pulse after it was 43.1 % high and 44.3 % low; three missing edges gave 24.0 and 25.3 %, and seven 8.9 and 9.9 % with vd outside W, while the lock flag stayed high. Fix: the detector's gap guard (doc/pfd.rst). While any output gate is open, ph8_clk samples a window from the reference's edge into the pfd branch to that edge's buffered ph1, and a closed window resets the detector and clears enable, so the first reference edge after the gap re-arms it through the start gate uncompared. make gaps (the buffer bench's gap case, whole core, extracted line, gates open, codes at 16, started at the line sweep's lock point, 1, 2, 3 and 7 missing pulses at 200, 250 and 300 MHz) then gave no runt and shortest pulses of 47.98 % at tt, 46.14 % at ss_hot and 48.12 % at ff_cold, all at 300 MHz. At 300 MHz vd moved by at most 7.7, 12.1 and 15.5 mV (ss_hot, tt, ff_cold) from its level half a period before the gap to the run's end, a figure that also holds the loop's own settling from the line's lock point. At ff_cold one to seven missing pulses gave the same shortest pulse, taken before the gap while the loop was still settling from the line's lock point. At tt and ss_hot the shortest pulse is the first after the gap, on outputs 5 to 7 high and 1 to 3 low, and it changes little with the gap's length (tt, 300 MHz: 48.29, 48.37, 48.09 and 47.98 % for 1, 2, 3 and 7 missing, and 47.96 % for 12 missing in a single extra case run by hand from the same folder), because the line does not carry its first edge after an idle stretch exactly as it carries a steady train, and the outputs set by that edge's late taps and cleared by the next edge come out short. The guard's dn pulse lasted 224 ps in a first scratch deck at ff_cold and 250 MHz (the kept run's deck with the new detector), against the whole period before.

**The gap guard in the full run.** The CI run of commit fb4def0 (kedrin SIGNOFF PASS) ran the gap case at ss_hot and 300 MHz with two missing pulses: shortest pulse 46.138 %, no runt, in 266.6 CPU s, and with the three reset cases at tt (595.9 CPU s for the four) the new cases add 9.9 CPU minutes. The guard's flip-flops load the detector's reference and ph8 buffers, and a few figures moved by more than their run-to-run scatter against the CI run of commit 6bda73e, before the guard: the reference buffer's branch skew rose from 0.9, 1.2 and 1.0 ps to 3.365, 4.653 and 3.033 ps at tt, ss_hot and ff_cold, and the detector's power at tt from 87.4 to 116.1 µW (pfd bench; the earlier figures are from the run of doc/pfd.rst's previous table); the step run's phase error at the ports went from 8.734, 11.2 and 7.833 ps to 8.281, 11.6 and 7.94 ps and model_agreement from 10.87, 14.89 and 16.77 % to 12.61, 13.12 and 11.84 % (loop bench). The interp bench's detector load took the guard's two flip-flops, whose mismatch draws come before the interpolators', so its ten samples are a new draw: spacing_after_trim 3.45 to 7.83 ps against 4.60 to 10.26 ps, and spacing_before_trim 51.02 to 147.97 ps against 68.25 to 162.2 ps. Every row stays met.

Run time
--------

The whole CI run of commit 3dd664c took 323 CPU minutes, against the 180 that a two-core machine allows within CI's time, and the loop bench 35 to 56 CPU minutes a corner against 30. The attempts, each measured by the bench's own cpu_s at one corner on this machine:

**Co-simulated run at about 50 steps a cycle.** Its largest step went from 39.1 to 79.3 ps, which divides none of the sources' breakpoint intervals. Its time points fell from 24,312 to 19,102 at tt, but about half of them come from switching rather than the step, so the loop bench's cpu_s only went from 2,422 (CI) to 2,139 (one run at tt). Every row figure stayed within its printed rounding. cosim_phase_error_ps, which only shows that the loop has settled, moved from 7.5 to 10.1 ps, because its window now follows the lock flag (545.6 to 626 ns) and the step is larger. The step run's settle and held cycles were left as they are, because at ss_hot its held cycles still carry the end of its settling and fewer cycles after the step leave fewer pairs for model_agreement.

**Line bench sweep capped at 30 ps.** Every sweep run sat on its 20 ps cap, so the cap was the whole cost. At 30 ps the line bench took 297 CPU s at tt instead of 405, and the band-edge mode 99 s at ss_cold instead of 143. The figures moved by a few ps of the fastest delay: fmax 439.39 to 438.69 MHz, fmin 130.8 to 130.77 MHz, overlap 30.65 to 30.63 %, band ratio 1.7265 to 1.726, untrimmed spacing 0.72 to 0.80 ps at tt, and at ss_cold fmax 287.97 to 287.84 MHz and the band ratio 2.8502 to 2.8496. A 50 ps cap (203 CPU s) moved fmax to 436.7 MHz, a 14 ps error on the fastest delay, and was not kept.

**Model bench without a reset per run.** The line sweep and the pump's current table now alter plain sources instead of parameters, which needed a reset of the whole deck before every run. The model bench went from 444 to 381 CPU s at tt with every printed figure unchanged.

**Pump bench's preset run at 50 ps.** The preset run reads 10 ns averages, and at 50 ps instead of 10 ps it took 4.8 CPU s instead of 18.3. pump_release_margin moved by at most 0.02 mV (49.58 to 49.57 mV at tt, 44.87 to 44.85 mV at the first mismatch sample) and preset_settle_ns by at most 0.03 ns.

**Interp bench at 80 points a cycle.** With 80 points a cycle instead of 200, the first mismatch sample failed its alignment check (ph0 and ph8 1.33 ps apart against 1 ps) and the second took only 26 % less time, with step_ps_min going from 8.83 to 2.06 ps and spacing_error_ps from 5.30 to 10.31 ps. Not kept. The interp bench's cost is its 21 cycles at about 9 CPU s a cycle.

**Capacitor fault on the capacitor bench.** The planted fault of a dropped digit in the capacitor's finger count was caught by the model bench's bandwidth, which reran the model bench at three corners (21 CPU minutes). A project row cap_design_value (the capacitor's differential capacitance at vd = 0 within 1.6 to 2.0 pF, 1.768 to 1.789 pF in the CI run of commit 3dd664c) now catches it on the capacitor bench, 0.349 to 0.371 pF with the fault (capacitor bench run by hand on a patched copy, three corners), in under a second a corner.

**Unkicked edges wandering in the jitter bench.** Once the detector's start gate took its reset from preset, the jitter bench's unkicked edges wandered by 0.542 ps over a kick run at the 10 ps step, against the bench's own 0.5 ps bound, and the bench stopped (tt, extracted line). The same bench with the detector before the change gave 0.345 ps, and with the new detector at a 5 ps step 0.098 ps, so the wander was the time grid's and not the circuit's. Fix: the kick runs take 5 ps, for 982 CPU s instead of 731 at tt, and rj_ps went from 1.1776 to 1.1835.

**Return case at T/4.** The return case's largest step went from T/16 to T/4. On the circuits before the reference-return repair (tt, low-first, the same lock point, one run each), both steps gave the same four pulses through closed gates, the shortest at 38.436 % of T at T/4 and 38.443 % at T/16, for 9,042 time points and 874 CPU s against 10,382 and 1,026 s. On the repaired circuit at tt the two cases took 8,934 and 9,075 points (10,267 at T/16) and showed no pulse, but at ff_cold the buffer bench passed its 60 minutes with both return cases still running after 29 CPU minutes each (run beside the interp bench's samples), so the step went back to T/16. The points follow the circuit's edges more than the cap, so the cap is not where the return case's time goes.

**CPU seconds move with the machine's load and speed.** The same benches print different CPU times on different days and loads, so an attempt is judged by its time points as well as its CPU seconds. The interp bench's samples took 193 to 219 CPU s each in the CI run of commit 3dd664c and 339 to 430 s in a run of the same ten samples on this session's machine, eight at a time as in CI, with the deck changed only by the output buffers' second timer. A return case at T/16 took 489 CPU s for 10,267 points in the earlier session that set its step, and 1,026 s for 10,382 points on the circuits before the repair in this session, with five other simulations running beside it. make run on commit 4faa218, alone on the machine, gave the loop bench 4,401.5 CPU s at tt: 1,893.8 s for the co-simulated run's 19,429 points and 1,928.1 s for the step run's 25,054, against 2,139 s for the whole bench (19,102 co-simulated points) in the run alone before the reference-return repair. In a CI run of commit 4faa218 on this session's machine, not seen to its end (still running after 89 minutes, past the time that the CI run of commit 2faf71e took in all), the loop bench printed cpu_s 6,231.8 at tt and 5,298.4 at ss_hot, the interp bench 563 to 638 CPU s a sample and the model bench 1,674 and 1,724 s at ff_cold and tt (393 to 467 s in the CI run of commit 3dd664c), with the figures of the rows unchanged: spacing_after_trim 4.60 to 10.26 ps, model_error_pct 2.15 and 17.46 %.

**A CI run killed for memory.** The CI run of commit 53cbf4f (425.4 CPU minutes as it printed, 77.5 minutes of wall time, SIGNOFF FAIL for kedrin's configuration on spacing_after_trim alone, every planted fault caught) shared the machine with a make run from another clone and with two loop bench runs, about 2.5 times more simulator processes than cores. The kernel killed seven of the interp bench's ten samples for lack of memory (each ngspice of the interp deck holds about 2.1 GB), so that run fails its interp rows, and its CPU figures are inflated by the oversubscription. The benches that ended gave: loop locked at tt, ss_hot and ff_cold with model_error_pct 2.2, 17.5 and 13.8 %, detector_buffer_skew_ps +0.074, +0.293 and +0.028; the buffer bench's return cases at tt and ff_cold no pulse on any output after the return, low-first and high-first, with line_en at 0 V before it, min_pulse_pct 47.289, 47.621 and 46.891 at tt, ss_hot and ff_cold; jitter rj_ps 1.1835 with the unkicked edges within 0.098 ps; pfd detector_gain 8.4 to 9.8 %; interp spacing_error_ps 4.91, 5.12 and 6.23 ps at three samples. Fix: the CI run gets the machine alone, and no bench runs beside it.

**The loop bench's co-simulated run replaced by a settling run and two ten-cycle runs.** The co-simulated run of the whole transistor core took 1,894 CPU s at tt alone (make run on commit 4faa218) and printed 3,341 to 3,944 s in the CI run of that commit, so the loop bench now splits as the specification allows for a loop over 30 minutes a corner. A settling run holds the controller around the core's reference buffer, detector, pumps and capacitor on transistors, with a behavioural line, divider and sampler, and two ten-cycle runs hold the whole core on transistors, started on either side of lock. The attempts at the settling run, each at tt unless named:

- A line stage that followed its input through a 2 ps time constant, clamped to the fitted slew, held three stages within 6 ps of their delay at a 79.3 ps step, but each switch cost about 21 time points, and the settling run had passed 1,400 CPU s unfinished against the 1,894 s of the run that it replaced. Not kept.
- A stage with smooth switching came out 72 ps long over three stages' falling delay at a 79.3 ps step, and within 4 ps at 19.7 ps, where each time point took about a third of the CPU. Over 300 ns of the settling run at 19.7 ps, the divider and the sampler on transistors took 301 CPU s, without the divider 166 s, without the sampler 194 s, and without both 111 s. Fix: the smooth stage at 19.7 ps, and the divider and the sampler as XSPICE flip-flops fitted to a 75 ns transistor run at the corner (the divider's stages 232 and 203 ps, the sampler 288 and 271 ps, rising and falling, at tt).
- Fitted to the line bench's isolated edges (five vd points), the settling run locked at -69.5 mV with 43.1 ps of error at tt and did not settle at ss_hot, where the step run on transistors settles at -105.5 and -76.9 mV. The line running at 250 MHz is 3.5 % faster than to isolated edges at the same vd (3,860 ps against the 4,000 ps that the isolated edges gave at -77.9 mV). Fix: the fit runs the line bench's deck at the reference period, at nine points across W, interpolated in the delay's logarithm (five points 200 mV apart put the delay at the lock point 1.9 % long).

With that, the settling run locked at tt, ss_hot and ff_cold with 8.69, 16.06 and 8.02 ps of error at the ports and vd at -102.9, -77.4 and -123.4 mV, against 8.82, 11.34 and 7.97 ps and -105.5, -76.9 and -127.9 mV from the step run on transistors in the CI run of commit 3dd664c, in 426, 441 and 432 CPU s for 42,161, 42,159 and 42,645 time points (a copy of the bench outside the project that ran the fits and the settling run alone, the three corners side by side with other simulations).

The whole loop bench at tt then took 3,400.3 CPU s against 4,401.5 s in make run on commit 4faa218, with every row met: locked 1, static_phase_error 9.18 ps, lock_flag_fall 131.45 ns (131.44 before), power 5.125 mW over the late-start ten-cycle run's periods (5.106 mW over the co-simulated run's lock window before), model_error_pct 2.15 %, ripple 0.93 ps and detector_buffer_skew 0.074 ps, the last three from the step run, which did not change. The lock flag rose at 562.5 ns in the settling run against 542.5 ns in the co-simulated run, one housekeeping cycle later, which leaves two cycles between the end of the lock window and the reference's stop. The ten-cycle runs counted one ph8 edge and one pulse at every output in each of their ten periods, and moved vd by +9.9 mV from the late start (error 100.3 to 23.2 ps) and by -25.8 mV from the early one (-193.4 to -108.4 ps).

**Benches stopped at their 30 minutes under CI load.** In the CI runs of commits 4faa218 and 32bdcf6 on this session's 8-core machine, the line bench ran past its 30 minutes at all three corners and was stopped (its sweep had reached band 3 of 4), and the model bench took 29.6 minutes at tt in the first. Each of these benches takes 8 to 15 minutes alone, but the CI run holds more simulations than cores (load average about 16), because the loop and model benches run several simulations side by side in one core's slot. The CI run of commit 32bdcf6 was stopped once the line bench had failed. Fix: the line, pfd, interp, jitter and model benches get 60 minutes in signoff/kedrin.toml, as the buffer bench had already.

**Line and detector sweeps without a reset a point.** The line bench's sweep and the detector bench's sweeps set each point with `alterparam` and `reset`, which reloads the whole deck (about 3.5 CPU s a point on the line deck, about 1 s a run on the detector deck). They now alter the sources themselves, and each line run stops once ph8 has crossed, on the input's own breakpoint, so every time point before the stop is the one of a full run. The runs that read only the rising edge (the band pick of the loop, model and buffer benches, and the band-edge mode) stop after it. At tt the line sweep went from 61,204 to 39,198 time points with every printed figure and `line_table.csv` unchanged, and the band-edge mode from 22,272 to 3,652 points (115.6 to 27.3 CPU s for one pair of corners). The detector bench's release runs hold pfd_en low for two cycles instead of five and end a period after the third comparison, 35,977 to 22,193 points over the 13 runs, with every printed figure unchanged. Whole benches on a shared machine: line 330.3 to 297.7 CPU s and pfd 228.8 to 208.4 s at a load of about 6. The detector's transfer read on the first cycle of each offset would halve its longest run (23,575 to 12,651 points), but detector_gain_error_pct moved from 8.446 to 8.356 % and the slopes by up to 0.07 µA, so it was not kept. A shorter pulse for the line sweep's inner points moved band 3's falling delay by 15 to 24 ps and was not kept either.

**Detector fault at tt alone.** The planted fault of the detector's reset taken from its flip-flops missed detector_gain at every corner (51.0 % against 20 at tt, 53.6 and 54.3 % at ss_hot and ff_cold), so its entry now runs the detector bench at tt alone and reads the row's miss there, in place of the row at three corners.

**Interp bench's untrimmed edge moved earlier, not kept.** The untrimmed outputs and the targets were read on the edge before the last vd step (edge 3), held to the same 1 ps as the alignment, so that the sweep could start two edges earlier, and the run ended an eighth of a cycle after the last edge it read. Samples 1 and 2 at tt went from 4,598 to 4,116 time points each with every code unchanged, the only figure moving beyond a few tenths of a picosecond being untrimmed_error_ps (115.23 to 114.94 and 150.92 to 150.11 ps), because another edge was read. In the CI run of the change (commit 45f109c), five of the ten samples stopped on that edge, ph0 and ph8 1.34 to 3.64 ps apart against 1 ps, so spacing_after_trim had no figure and the run ended SIGNOFF FAIL. The vd step before that edge is too large under mismatch to treat the edge as aligned, so the bench went back to its earlier run, with its band-table runs and saved vectors as they were. In sample 1's run 83 % of the time steps sit on the 20 ps cap and the rest are shorter, at edges and source breakpoints, so the sample's cost is its cycles. A 25 ps cap saved 17 % but moved spacing_error_ps by up to 0.8 ps and align_offset_ps from 0.041 to -0.643 ps, `.option bypass=1` moved output edges by up to 3.2 ps, and a sweep of ±3 codes instead of the full one moved step_ps_min from 11.07 to 12.02 ps, so none of them was kept.

**Loop bench, measured once more.** The loop bench's band pick now takes the line bench's rising-edge sweep, and the model's block measurements run one at a time inside the loop bench's pool of three, where they had run two at a time beside its three runs. At tt the whole bench went from 2,374.7 to 2,059.8 CPU s with every printed figure unchanged (the band pick 111.2 to 46.5 s; the rest follows the machine's load, the step run's 25,054 points taking 1,376.7 and 1,249.8 s). Sharing one line run between the band pick, the lock tries, the line fit and the model was looked at and not done, because these runs differ in deck, step and vd points, so sharing would move the step run's start by up to 0.1 mV and model_error_pct. A closer start for the step run was tried at tt: started at exactly the vd and common mode where the tt run had held, vd came out 1.85 mV off after the detector's release and was still 0.32 mV off after 21 cycles, because the release kicks vd by 1.7 to 2.0 mV at every corner and the common mode then relaxes over about ten cycles. So SETTLE stays at 28 cycles.

**Return case's quiet stretch skipped.** The return case already started the whole core five cycles before the reference stops. Most of its points came after the return, in the 384 ns at tt until preset falls, where the line is off, preset holds vd and the core repeats each reference cycle. The run now skips that stretch by a whole number of reference cycles, eight cycles after the return to four before preset's fall. The skip is refused if a replayed controller input changes inside it or differs across it, and each probed node's drift over its last two cycles is extrapolated across it against 2 mV for the control and pump bias nodes (about 8 ps of line delay at the preset level) and 100 mV for logic nodes. At tt the low-first and high-first cases went from 10,243 and 10,389 to 4,312 and 4,471 time points (679.8 and 693.1 to 248.0 and 262.1 CPU s), with no pulse after the return and line_en at 0 V before it, as before, and the buffer bench's printed figures unchanged. The circuit before the reference-return repair, run the same way, still gives four pulses through closed gates, the shortest at 38.438 % of T. A first form with three skips, one of them across the stopped reference, was unsound: the pump kept ramping vd after the stop until pfd_en fell, and the pump's bias nodes were still 3.3 mV from settled 100 ns after preset rose. Skips of whole divider cycles cost 42 % of the old CPU against 37 % for whole reference cycles.

**Step run on the interpolators' tap side, and its tolerance.** The step run held the whole core, whose interpolators and output buffers (1,664 of its 2,584 transistors) switch on every tap edge, although with every gate shut and an ideal supply they reach the loop only through their tap inputs. The step run now holds each interpolator's tap side alone (its tap buffers, its latch clock's input and pulse stage, and the devices these drive as gate loads on the rails) and no output buffers. At the earlier chgtol of 3e-16 this core did not give the whole core's figures at tt: a decay of 0.8882 a cycle against 0.9015, 8.03 ps of static error against 9.18 and 1.61 ps of ripple against 0.93. Tightening the tolerance showed that the whole core's own figure had not converged. The whole core at 1e-16 gave 0.8939, and the tap-side core 0.8936 at 1e-16 and 0.8943 at 3e-17, so the many switching events of the whole core had held its time step down and hidden the tolerance's error in the decay, which the held-vd transfer at 3e-16 did not show (doc/pfd.rst). These runs took the step decks of the CI run of commit 1f4e021, with the core and the tolerance changed, and ran alone outside signoff. Fix: the tap-side core at 1e-16.

.. list-table:: Step run, whole core at 3e-16 (CI run of commit 1f4e021) against the tap-side core at 1e-16 (run alone), and the whole core at 1e-16 at tt (run alone)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - tt, whole core at 1e-16
   * - decay ratio a cycle
     - 0.9015 / 0.8936
     - 0.9050 / 0.9070
     - 0.8735 / 0.8708
     - 0.8939
   * - time constant (ns)
     - 38.58 / 35.55
     - 40.06 / 40.96
     - 29.58 / 28.90
     - 35.66
   * - static error at the ports (ps)
     - 9.18 / 8.73
     - 11.23 / 11.20
     - 8.07 / 7.83
     - 8.55
   * - ripple (ps)
     - 0.93 / 0.57
     - 2.86 / 2.43
     - 0.51 / 0.48
     - 1.02
   * - detector_buffer_skew (ps)
     - +0.074 / +0.187
     - +0.293 / +0.321
     - +0.028 / -0.022
     - +0.110
   * - time points
     - 25,054 / 28,509
     - 20,264 / 23,353
     - 28,310 / 28,762
     - 32,574
   * - CPU s of the tap-side core, alone
     - 688
     - 500
     - 672
     - 1,752

The whole core at 3e-16 took 1,250 to 1,377 CPU s at tt alone in earlier runs ("Loop bench, measured once more" above). The ripple and the skew, a picosecond or less, move by 0.2 to 0.45 ps between these runs of converged decay, which is their numerical scatter. At ff_cold the whole core's operating point needed true gmin stepping after dynamic gmin stepping failed, about 130 s of each whole-core run there in CI, and the tap-side core's converged by dynamic gmin stepping.

**Buffer bench's saved vectors and ff_cold operating point.** The gated runs, the line sweep and the lock runs now save only the vectors that they write, which took a gated deck from 929 to 385 MB and 269.9 to 263.3 CPU s side by side at ss_hot, with bit-identical waveforms. At ff_cold the return cases' operating point fails both gmin steppings before source stepping from zero finds it, and going to source stepping at once (`gminsteps=0`) gave the same 1,186 node voltages in 2,030 Newton iterations instead of 5,858. It ran so in the CI run of commit 099a141, but was taken out at review, because a solver path chosen by corner name would silently pick another state of the divider once a circuit change let gmin stepping converge there (as it does at tt), for about 1.5 CPU minutes. Every printed figure and time point of the bench is unchanged at tt, ss_hot and ff_cold. Tried and not kept: one code a cycle in the code sweep (9,154 to 5,314 points for the sweep stretch at tt, but step_ps_min moved from 11.224 to 11.125 ps and step_ps_max from 17.343 to 16.937 ps, because the interpolator's delay depends on how long a code has been held); a step of T/96 or T/64 in the gated run (step_ps_min 9.43 and 7.29 ps against 11.22, in about the same CPU, each point needing more iterations); KLU for the gated deck (29.4 against 30.8 s user for 160 ns, with edges moved by up to 62 mV); and the return case at T/8 at ff_cold (3 to 5 % fewer Newton iterations, with its drift figures moved by 0.03 mV).

**Interp bench's band runs and last edge.** Each band-table run now stops once ph8 has risen, with every band delay bit-for-bit the same, the main run ends 0.75 T after the last output edge that the trimmed spacing reads, and every run saves only the vectors it reads. The band table went from 20 to 23 CPU s a sample to 9 to 10 s and the main run lost about 50 of its 4,588 to 4,608 points, with every printed line of all ten samples unchanged against the CI run of commit 1f4e021. Tried and not kept, each on sample 1 or 2: `.option noopiter`, which gave sample 2 another operating point (align_offset_ps 0.182 to 0.081 ps, untrimmed_error_ps 150.92 to 149.74 ps); dropping the code buffers, which shifts every later device's mismatch draw (untrimmed_error_ps 115.23 to 138.08 ps), and the same with filler subcircuits that take the same draws (figures moved by up to 0.06 ps, no CPU saving seen on a loaded machine); and the sampler and detector flip-flops cut to their input stages, 14 % faster but with the first alignment offset moved from -101.38 to -98.68 ps and every chosen code of sample 1 moved by 3 to 5 when the master latch was kept. Past the band table, a figure of about 0.1 ps moves with any change to the starting state or the taps' loads, because the bias nodes settle slowly.

**Model bench's line runs, pump deck and control-node runs.** Each line run now stops once every tap has fallen below a quarter of the supply after the input's fall breakpoint (ph8 alone is not enough, because in the runs that share an edge pair the input falls before ph8 has risen), its pulse starts 0.2 ns in instead of 1 ns, which moves every later time point 0.8 ns earlier unchanged, and it saves only ph0 to ph8. The pump's currents come from the held pump alone, in a deck of the model bench's own, because nothing in the model read the free-common-mode pump of the pump bench's deck, whose operating points took about two thirds of it. The admittance and the preset run as two decks, the admittance's three points set by `alter` instead of `alterparam` and a reset, which costs about 10 CPU s on that deck. The line sweep went from 52,422, 63,888 and 42,090 to 31,587, 39,430 and 25,151 time points at tt, ss_hot and ff_cold, the bench from 525.5 to 345.6 CPU s at tt (same session), and every printed figure at the three corners is unchanged, as are the block parameters that the loop bench takes from the same code (rise and fall tables within 4e-18 s, the pump currents within 5e-17 A). Not kept: the slow point's fall read from a DC start with the input held high, which would skip the quiet 20 ns of that run, moved band 3's ph8 delay from 9.459 to 9.783 ns, because the line has not settled about 10 ns after ph8 rises, and a preset run at a 50 or 100 ps cap saved about 3 CPU s and moved its time constant by 1 ps.

**CI run of the run-time cuts.** The CI run of commit 099a141, with the step run's tap-side core and the model, buffer and interp benches' cuts, ended kedrin SIGNOFF PASS and printed 386.4 CPU minutes in 60 minutes of wall time, against 357.3 in 56 minutes for commit 1f4e021. The cuts took effect in time points (the loop's step run 28,509 points at tt at the tighter tolerance, the model bench's line sweep about 40 % fewer), but the whole run was slower for the same work: the jitter bench's kick runs took the same 25,388 points each and 1,591.1 CPU s against 1,004.4, and the pfd, pump and flow benches, whose decks did not change, printed 1.3 to 1.6 times their earlier CPU, as did the buffer bench (79.8 against 54.9 minutes) for the same points. The loop bench still went from 128.6 to 104.5 CPU minutes and the model bench from 38.8 to 28.6. make run from a fresh clone of commit 6551740 took 25.2 CPU minutes for the loop bench at tt, which printed 1,439.7 CPU s there with about two other simulations beside it.


**Huge pages for ngspice's heap.** Every ngspice run of the benches now has `GLIBC_TUNABLES=glibc.malloc.hugetlb=1` (kedrin.spice.environment), which puts its heap on transparent huge pages where the kernel grants them on request (madvise, as on this machine; elsewhere the setting does nothing). The waveforms are bit for bit the same and the resident size is unchanged. Run side by side with and without it, with signoff's ngspice start-up file, the late-start ten-cycle deck of the loop bench (whole core with the extracted line, 1.9 GB) took 156.2 against 180.7 CPU s at tt for the same 2,169 time points, the interp bench's samples 1 and 2 took 7.4 to 10.9 % less (245.1 against 275.1 and 235.6 against 262.1 CPU s for 4,679 and 4,678 points), and the detector's transfer deck of the model bench (0.45 GB, run without the start-up file) 39.6 against 40.5 s.

**Pump bench's static points as dc sweeps.** Each of the 54 held and free points of the one-pump deck was an op of its own, and every one went through dynamic gmin stepping from scratch. Each switch state is now a dc sweep of Vla across W, with Vlb driven from a source that mirrors Vla (the same -vd/2 as before, in the trip ramps too), so each point starts from the one before. The locked-charge run now ends a quarter period after the tenth pulse, where its charge and power windows end, in place of 12.5 periods. At tt every printed figure is unchanged (signoff, whole bench, schematic), and the 54 rows agree to the fifth digit, the largest change being 2.4 µV of common mode at +W/2 with the CMFB free, against the 3.065 mV that vcm_error_mv takes at W's edge. Rerun back to back by hand, the one-pump deck took 14.9 against 20.1 CPU s and the locked-charge deck 16.2 against 20.0 s.

**Loop bench: ten-cycle runs, line fit and saved vectors.** The ten-cycle runs went on to 60 ns although check_figures reads up to the eleventh ph0 edge after the release and a period (57.7 ns at tt). Each now stops once ph0 has risen past three quarters of the supply after the reference's edge at 57 ns, which is that source's own breakpoint, so every point before the stop is the one of a run to 60 ns (checked bit for bit at tt, both runs, and at ff_cold, the late run), and a unit test holds the stop behind the last edge read for replica delays from 0.1 to 2.5 ns. The line fit set its nine vd points with `alterparam` and a reset, about 0.5 CPU s a reset, and now alters the control sources, with the same time points and stage delays within 7e-18 s. The settling run, the line fit and the logic fit save only what they write. Whole bench at tt before and after (signoff, extracted line, beside the buffer and interp benches' runs): every printed figure the same, the ten-cycle runs 2,082 and 2,049 time points against 2,169 and 2,139, every other run the same points, and cpu_s 1,468.2 against 1,235.6, because the machine was busier (the step run took 616.9 against 496.2 CPU s for the same 28,509 points). At ff_cold the same, with 2,542 and 2,567 points against 2,657 and 2,680 and cpu_s 1,564.8 against 1,587.3. So these save about 4 % of the ten-cycle runs' points and 4.6 CPU s of the line fit a corner, less than the bench's scatter on this machine.

**Loop bench's operating points at ff_cold, not changed.** There each ten-cycle run's operating point fails dynamic gmin stepping and converges by true gmin stepping (36.7 and 74.7 CPU s for 3,456 and 4,558 Newton iterations, against about 5 s at tt). The decks do not share one start state: at tt the late and early decks already differ in the detector's enable and dummy flip-flops, samp4 and the code latches of interpolators 1 to 4, and at ff_cold the late deck differs from tt's in five output buffers' latches. A `.nodeset` of the divider's slave latches at the state every deck reaches made both gmin steppings fail and source stepping reach another state, with output buffer latches near half the supply. A `.nodeset` of 672 state nodes at tt's late-start solution still needed true gmin stepping on the early deck, where three output buffers came out in other states, and failed both gmin steppings on the late deck. The same nodes as `.ic` left the late deck in dynamic gmin stepping after 300 s, and `itl1=1000` did not converge directly on either ff_cold deck or on tt's late deck. Looked at and not done: leaving out the comparator trips and the preset run of the model's measurements inside the loop bench (about 13 CPU s at tt, but the model's parameter set that the model bench shares needs them), a thinner line sweep for the model (about 20 s, but the lock search reads the curve across the inner window), and one period less before the ten-cycle runs' release (vd and the bias nodes would start from another state). The settling run's 6,828 points after the reference stops come from its 19.7 ps cap, which holds for the whole run, and the lock flag's fall there is a row's figure.

**Buffer bench's gated runs without idle cycles.** Each gated run spent two cycles between the code sweep's last read edge and the first clamp block, and ran on for 30 ns after the reference stopped, although the outputs have closed by 6.2 ns after the stop at the slowest corner (close_ns 5.172 at ss_hot, from the gate's fall 1 ns after the stop). The first block now follows the sweep directly, and the run ends 15 ns after the stop. Every code step, clamp step, gate offset and block schedule is as before, and a unit test holds the count of clamp steps with the gate open, the codes within the clamp there, and the 20 gate offsets. The gated runs (extracted line's taps) went from 44,331 and 44,288 to 43,595 and 43,461 time points at tt (whole bench, every printed line but the CPU figures the same), from 45,054 and 44,971 to 44,315 and 44,148 at ff_cold (the gated decks rerun two at a time with signoff's start-up file, every figure the same as in the CI run of commit 099a141), and from 43,822 and 43,717 to 43,085 and 42,885 at ss_hot, where min_pulse_pct went from 46.725 to 46.724 % (0.04 ps, inside the 0.1 % spread of the pulses of one clamp step in the same run), because the later blocks' time grid moved by the two cycles. Tried and not kept: setting each clamp block's codes in the cycle that shuts the gate and dropping each block's spare cycle (about 6 % fewer points), because the shortest pulse at ff_cold, output 1's at 300 MHz as the gate closes after the 23/24 block, went from 45.963 to 46.068 %, interpolator 5 latching its next code while that pulse's clearing edge was still forming. At tt the return cases take 45 % of the bench, a third of their points in the 84 quiet cycles between the drain and the return at the T/16 cap, where coarser caps were tried before.

**Return case's operating point at ff_cold, not changed.** The low-first deck's operating point took 5,888 Newton iterations and 94.9 CPU s at ff_cold (both gmin steppings fail, then source stepping) and 2,060 iterations and 34.4 s by source stepping alone, to the same solution. At tt source stepping alone reaches another state than the usual order (the divider, the sampler's outputs and its dummy flip-flops on the other rail), and the tt and ff_cold solutions differ from each other in 464 node levels, so no one path or set of nodesets gives both corners their present starts. At ff_cold the divider's first flip-flop sits at a metastable point in that solution, its internal nodes at 0.79 to 1.08 V (signoff/pending, return_case_divider_start).

**Interp bench: its last edge, and where its time goes.** The main run now stops at output 1's first point above mid-supply after the reference's falling edge after edge 20, the edge that closes the trimmed ring, in place of 0.75 T after edge 20. A stop at a time of its own sets a breakpoint that moves every later point, and a first try that searched from a time taken from the sweep moved the last two trimmed spacing errors of sample 1 by up to 0.29 ps, so the search starts from the reference's own breakpoint. Each sample's waveform is then the first part of the one before, bit for bit, with 26 to 32 fewer accepted points (45,206 against 45,495 over the ten samples), and every printed line of all ten samples but cpu_s is unchanged (spacing_after_trim 4.60 to 10.26 ps). Of sample 1's main run at tt (extracted line), 89 % is the transient (about 4,700 points at 4.2 to 4.6 Newton iterations each), and the netlist's expansion (13,479 equations, a model of its own for every device under mismatch, 1.78 GB before any analysis), the operating point and the band table take about 3.5 % each. Every cycle of the main run is read or holds the code latches' two-cycle pipeline, the outputs move by 0.1 to 0.9 ps a cycle at a held code, so a read moved by one cycle would move its figure beyond its scatter, and the sweep already sets all eight codes together, one code a cycle.

**Detector transfer at a 49.3 ps cap, not kept.** The detector bench's transfer run (schematic) at a 49.3 ps step cap instead of 19.3 ps took 80.0 against 91.6 CPU s at tt (run by hand without signoff's start-up file, so only the difference means anything), and the gain error moved by 0.33 points (8.295 to 8.621 %) and the offsets at the ports by up to 0.32 ps, so it was not kept.

**CPU seconds and the machine's load.** Six copies of the loop bench's late-start ten-cycle deck run side by side took 154.7 to 162.1 CPU s each, against 154.4 s for one with nothing else running, and seven copies of the detector's transfer deck 65.3 to 70.5 s against 70.0 s for one beside one other simulation (both with huge pages, the first with signoff's start-up file). So the benches sharing the machine's eight cores cost at most about 5 %, and the 1.3 to 1.6 times more CPU that CI runs have printed for unchanged decks is not explained by the benches sharing the cores.

**Decks rerun by hand need signoff's ngspice start-up file.** signoff runs ngspice with a .spiceinit of its own in the run's spice folder (`ngbehavior=hsa`, `numdgt=10` and others). Without it the kit's netlist took about 15 times longer to expand (137.5 against 8.4 CPU s on a ten-cycle deck of the loop bench), and the buffer bench's gated decks at ff_cold gave step_ps_min 12.02 against 11.86 ps and min_pulse_pct 45.977 against 45.963 %. A deck is rerun by hand with SPICE_USERINIT_DIR set to that folder (build/signoff/NAME/spice), and CPU figures or results of decks run without it are not the bench's.
