Design failures
===============

Each entry is a failure met while designing Kedrin, with its cause and the fix taken. A limit that is still missed lists each attempt at it.

Floating capacitor
------------------

**No pMOS share cancels the nMOS bend.** The plan expected the pfet_01v8 pair to bend against the nfet_01v8 pair. In this kit both pairs that float useful capacitance sit in depletion over W and have their lowest capacitance at vd = 0, and the pfet with its n-well on its own line starts to accumulate at vd = +0.03 to +0.30 V, inside W at tt and the cold corners. The x sweep from 15 to 25 % (``make cv``) moves the worst corner from 2.26 % at x = 0 to 2.43 % at x = 25 %. Fix: x = 0, a reversed nfet pair in isolated p-wells tied to their own lines.

**Long gates missed the typical row.** At l = 0.5 to 1 um the nMOS pair gave 5.3 to 6.6 % at tt and up to 9.1 % at the fast-hot crossing, because the depletion bend dominates a long gate. Fix: l = 0.15 um, where overlap and fringe capacitance carry much of the total (1.43 % at tt, 2.26 % at worst, cap bench and ``make cv``).

**p-well on the gate line forward-biases its junction.** With the p-well tied to the gate's line, the p-well to source junction conducts inside W at both hot corners. Fix: the p-well is tied to the device's source and drain line.

**The kit's p-well to deep n-well diode model misbehaves.** With sky130_fd_pr__model__parasitic__diode_pw2dn at 396 um2 on each line, the operating point put both control lines near 0.15 V, and a single such diode reverse-biased at 0.8 V reported 61 uA through its source with no return current (ngspice 45, tt). The pump bench then failed with a time step too small at ss_hot. Fix: the two p-well junctions stand as capacitance estimates (135 fF each at 0.9 V reverse bias, from the kit's pw2dn parameters). The deep n-well diode to the substrate is simulated as the kit's device.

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

Interpolator and output buffer
------------------------------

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
