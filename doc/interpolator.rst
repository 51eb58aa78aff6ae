Phase interpolator and output buffer
====================================

Each of the eight ADC phases is made by one interpolator, which places an edge between two
adjacent taps, and one output buffer, which turns the edges of interpolators k and k+4 into a
pulse on clk_adc[k]. Both are hand-written subcircuits on the kit's devices
(``circuits/interpolator.spice`` and ``circuits/outbuf.spice``).

Interpolator
------------

Tap a (ph(k)) and tap b (ph(k+1)) each drive a small inverter pair, the first stage sized as one
sky130_fd_sc_hd__inv_2 input, so the delay line sees the load it was designed for. The buffered
taps switch two side nodes, ``sa`` and ``sb``, onto the mixing node. Each side node collects the
current of the unit legs steered to it. While its tap is low, a side's current goes to vdd
through a dump device whose gate sits at a fixed 0.72 vdd (``vref``), so the long legs stay in
saturation all the time and never share their channel charge with the mixing node. The mixing
node is precharged to vdd while both taps are low and falls as (32 - c) units from a and then c
units from b discharge it. A high-threshold inverter and two more stages turn the ramp into a
rail-to-rail rising edge.

The ramp must still be running when b starts, T/8 after a, or the low codes lose their effect.
The mixing capacitor (a 5.5 um by 5.5 um MIM) and the unit current are set so the ramp reaches
the output threshold about 500 ps after a at ff_cold, which is past T/8 at 300 MHz (417 ps). At
200 MHz and ff_cold the ramp is shorter than T/8 (625 ps), so the first codes there give larger
steps. We did not slow the ramp further because the latest edge (code 31 at ss_hot and 300 MHz)
must finish before the latch edge at 3T/8.

Legs and code
~~~~~~~~~~~~~

Code c = 0 to 31 is split into two thermometer bits (three legs of 8 units, so the steps are
monotonic by construction) and three binary bits (legs of 4, 2 and 1). Half a unit sits fixed on
each side, so a carries 31.5 - c units and b carries c + 0.5. Every leg is built from the same
2 um by 5 um device, repeated with ``m`` and ``mult``, so that the kit draws its mismatch for the
whole area and all legs fall in the same model bin. Single wide devices do not keep the unit ratio
because they land in other bins. Each leg's steering switches are k unit switches (w = 0.5 um) in
the same way, and each steering gate is driven by a pair of inverters sized k units for a k-unit
leg. With one driver size for every leg, a swinging side node bounced the 8-unit gates by 100 to
120 mV and the 1-unit gates by about 10 mV, which made the carries 0.7 to 3.9 ps long. With the
scaled drivers every carry lies within 0.3 ps of the steps beside it at tt (step deck below),
which is less than neighbouring steps differ in the low codes (0.87 ps between the steps 2 to 3
and 3 to 4).

The code arrives in Gray code (g4 most significant) from the controller's registers. A short
pulse made on the rising edge of clk (ph(k+3)) opens five transmission-gate latches, so all five
bits are taken together and a bit that changes at that moment lands as its old or its new value.
Each latch's feedback inverter is cut off during the pulse and is full strength otherwise. We
first used an always-on weak feedback, which let the slow kit buffer write the bit, but a bit
caught at the end of the pulse then took about 3 ns to resolve and the half-decoded code cut one
pulse to 39.7 %. Gray to binary decoding comes after the latch: t1 = g4 | g3, t2 = g4,
t3 = g4 & !g3 drive the thermometer legs, and transmission-gate XORs fed with restored levels give the
three binary bits, so that no bit sits behind more than two pass gates. A one-LSB step changes one latched bit, and the new code reaches the legs about 3T/8
after tap a, which is after the rising ramp and well before the next one.

The step deck (``make steps``) holds the schematic interpolator between ideal taps a, b and clk at
250 MHz, b T/8 and clk 3T/8 after a, with 60 ps edges. Its output drives the set input of one output
buffer and the clr input of another, as in the buffer bench, with the gates shut. Each code starts
from its own operating point and runs 40 cycles at a 10 ps maximum time step, and its delay is read
on the last edge of tap a. The leg bias settles with a time constant of about 50 ns, and steps read
three cycles in (the same deck, run once that way) are off by up to 0.38 ps. The DNL is taken
against the mean step, not T/256, and the whole table is written to ``doc/interpolator_steps.csv``.

.. list-table:: Step deck results (make steps, tt, schematic interpolator, ideal taps)
   :header-rows: 1

   * - Figure
     - Value
   * - step, codes 0 to 31
     - 12.12 to 16.32 ps
   * - step, codes 12 to 20
     - 13.33 to 14.40 ps
   * - mean step
     - 13.85 ps
   * - DNL against the mean step
     - -0.125 to +0.178 LSB
   * - carry 7 to 8 against 6 to 7 and 8 to 9
     - +0.20 ps, -0.14 ps
   * - carry 15 to 16 against 14 to 15 and 16 to 17
     - +0.05 ps, -0.29 ps
   * - carry 23 to 24 against 22 to 23 and 24 to 25
     - +0.22 ps, +0.14 ps
   * - nonmonotonic steps
     - 0
   * - cpu_s
     - 2154

Unit sizing
~~~~~~~~~~~

The kit's nfet_01v8 has a threshold mismatch of 3.356 mV um over the square root of the gate area
(``sw_mm_vth0``). A 2 um by 5 um unit gives 1.06 mV, and with gm/Id of about 7 per volt at the
unit's bias that is 0.74 % of the unit current. The worst steps are the carries into a
thermometer leg (7 to 8, 15 to 16, 23 to 24), which move 15 units at once, so the 3-sigma error of
a carry is 3 x sqrt(15) x 0.74 % = 0.086 LSB, under the 0.1 LSB target. The bench below does not
run mismatch, so this figure is the estimate only.

.. list-table:: Interpolator ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - a, b
     - input
     - taps ph(k) and ph(k+1), one inv_2 input each
   * - clk
     - input
     - ph(k+3), one inv_1 input, latches the code on its rising edge
   * - g0 to g4
     - input
     - code in Gray, g4 most significant
   * - out
     - output
     - rising edge at tap a + offset + c x T/256
   * - vdd, vss
     - supply
     -

Output buffer
-------------

The set and clr inputs each feed a pulse generator (an inverter, a slow inverter and a NOR)
that turns a rising edge into a pulse of about 150 ps. The pulses set and clear a NOR latch, so
the output's duty follows the spacing of interpolators k and k+4 and not the duty of the taps.
The set path goes through both latch gates and the clear path through one, so the clear path's
input inverter has a longer nmos (0.5 um) to make up the difference. Without it every output pulse
came out 120 ps short at tt, which put the pulses at the code clamp under 45 %.

The gate is retimed by a master latch that is open while the latch output q is high and a slave
that is open while q is low. A gate change is therefore passed on only after q falls, so a pulse
is never cut short and never starts short. The NOR latch never raises q and qb together, which is
why single nmos passes are enough here. Both latches have clocked feedback at full strength, so a
gate change caught just as q falls resolves long before q rises again. With a weak always-on
feedback such a case resolved late and cut one pulse to 18 % at 300 MHz. The gated q drives a NAND and a 16 um by 8 um inverter
into the 100 fF ADC load.

When the reference stops with q high, no falling edge is left to retime the gate. A timer (a kit
resistor and a MIM capacitor on q, emptied at the end of each pulse) flags q held high for about
4.5 ns, longer than any running pulse (T/2 plus 8 LSB is 2.7 ns at 200 MHz), and a low gate then
forces the slave shut.

The clocks can also stop with q low. When the reference stops, the line drains, and outputs 1 to 4
are set and then cleared within the last edge's pass, so their latch ends cleared. The master only
follows the gate while q is high, so without a second path such an output keeps an open gate that
the controller has closed, and the first pulse after the reference returns goes through it. A
second timer of the same size on qb therefore flags q held low for about 4.5 ns, and with the gate
low it pulls the master shut. The slave follows the master while q is low, so the output is already
closed when the clocks return. The second timer adds about 12 uW to each output buffer at 250 MHz
(buffer bench, tt, extracted line's taps, 181.0 uW in the CI run of commit 3dd664c against 192.7 uW in that of commit 53cbf4f), because its capacitor is charged and emptied every cycle.

.. list-table:: Output buffer ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - set
     - input
     - interpolator k, rising edge sets the output
   * - clr
     - input
     - interpolator k+4, rising edge clears the output
   * - gate
     - input
     - from the controller through a kit cell, asynchronous
   * - out
     - output
     - clk_adc[k], 100 fF
   * - vdd, vss
     - supply
     -

Device count
------------

The interpolator has 146 kit devices against
about 100 in the loop budget. The five latches, their pulse generator and the decoder take 86 of
them. A latch that writes reliably from a kit buffer and resolves within the cycle needs its
clocked feedback, and the decoder needs both polarities of every bit for the steering pairs.
The output buffer has 51. Eight of each come to 1,576 devices.

Buffer bench
------------

The ``buffer`` bench drives interpolators 1 and 5 and output buffers 1 and 5 from the line's own
taps, at 250 MHz and 300 MHz, with the codes and the gate coming through sky130_fd_sc_hd__buf_1
cells. It first locks the line (extracted, with the core's tap loads) at each frequency, with ph0
to ph8 within 2 ps of T, and replays one settled period of the taps into the interpolators. After
the reference stops, each replayed tap holds the rail on its side of mid-rail. Each run then has
four parts:

#. a code sweep of interpolator 1 from 0 to 31 with the gate shut, which gives the step figures;
#. Gray steps 7 to 8, 15 to 16 and 23 to 24 in each interpolator, up and down, at offsets swept
   over the cycle and in 50 ps steps across the latch edge, with the other code held 8 LSB away
   so that every pulse is at the clamp;
#. the gate opened and closed at 20 offsets over the cycle;
#. the taps stopped while output 1 is high, then the gate lowered 1 ns later.

Every pulse of both outputs from the first gate opening to the stop is measured at vdd/2, any
excursion that crosses 20 % of vdd without reaching 80 % counts as a 0 % pulse, and so does any
pulse while the gate is shut.

At tt and ff_cold the bench adds a return case, with the reference stopped and brought back on
the whole core rather than replayed taps. The controller's RTL runs alone in Icarus with ideal
inputs (the divider's edges from the same reference, the locked sampler pattern, both window
comparators quiet and the band forced to the line's lock band), through reset, lock, a stop at
650 ns and a return at 1,000 ns. Its band, preset, pfd_en and gate outputs, taken from that trace,
drive dll_core through kit buffers. The analog run starts five cycles before the stop with vd at
the line's lock point, so the line, the interpolators and the output buffers drain in their own
way, and it ends ten cycles after pfd_en rises again, eight cycles after edges enter the line
once more. Between eight cycles after the return and four cycles before preset falls, the line
is off, preset holds vd and the core repeats each reference cycle, so the run skips that stretch
by a whole number of reference cycles. The skip is refused if a replayed input changes inside it
or differs across it, and each probed node's drift over its last two cycles, extrapolated across
the skip, must stay within 2 mV on vcnt, vcntb and the pump's bias nodes and within 100 mV on logic
nodes, or the case's figure is 0. The case runs once with the reference stopped low and coming back rising (low-first)
and once stopped high in the middle of a high half and coming back falling (high-first). Every
pulse of all eight outputs after the return is measured. Any runt, or any pulse through a gate
that the controller holds shut, sets the case's figure to 0, and min_pulse_pct takes the worst of
the gated runs and the return cases. ff_cold is the corner where the line is fastest in every band,
so its preset delay is the shortest in the band that the controller tries first after a restart
(band 1, 2.22 ns at W's fast edge against 3.04 ns at tt and 4.06 ns at ss_hot, line bench, CI
run of commit 3dd664c). The largest time step is T/16. Against a run at 39.1 ps on the circuits
before the repair (tt, low-first), it gave the same four pulses through closed gates, their widths
within 0.34 % of T. A step of T/4 was tried and not kept (doc/failures.rst, "Return case at T/4").

At the same corners the bench adds three reset cases (benches/reset_case.py), built from the return case's parts. The
controller's RTL runs in Icarus as before, locks, has codes 1 to 8 written to 18, 14, 17, 15, 14, 18, 15 and 17, and
gets rst_n 0.1, 0.4 and 0.7 of a period after a reference rise at ref_in, in the cycles that put rst_n late, in the
middle and early in a housekeeping cycle. Its band, preset, pfd_en, gate and code outputs drive dll_core from five
cycles before rst_n, with vd at the line's lock point, to three cycles after preset rises. The run starts from an
operating point with the gates open, so pulses are read from its third cycle on, where each output repeats within
0.32 % of T. Every pulse of the eight outputs is measured. A runt, or a pulse that starts more than 1.25 periods after
its gate fell, sets the case's figure to 0, and the bench prints the longest pulse as well. At tt the three cases gave
47.871, 47.841 and 47.841 %, preset 22.7, 29.5 and 36.3 ns after rst_n with line_en at 0 V, in 107.3 to 116.0
CPU s each (commit df1f06e, with the detector's gap guard). Band stays at 1, its reset value, because the line locks
250 MHz in band 1. At 0.4 T output 4's last pulse lasts 70.302 % (signoff/pending, reset_last_pulse).

.. list-table:: Buffer bench results (line's taps from the extracted line, CI run of commit 099a141)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - min_pulse_pct
     - 46.510
     - 46.725
     - 45.963
   * - step_ps_min, step_ps_max
     - 11.22, 17.34
     - 11.11, 17.16
     - 11.86, 23.34
   * - nonmonotonic_steps
     - 0
     - 0
     - 0
   * - latch_margin_ps
     - 100.5
     - 111.1
     - 179.4
   * - close_ns
     - 3.162
     - 5.172
     - 1.622
   * - rise_ps (10 to 90 %, 100 fF)
     - 113.3
     - 136.0
     - 95.8
   * - tap_spacing_error_ps (the replayed taps)
     - 0.85
     - 0.90
     - 1.11
   * - interp_power_uw, outbuf_power_uw (250 MHz)
     - 239.0, 192.7
     - 199.9, 176.6
     - 297.4, 212.4

The bench's 31 ps time step carries about 1.5 ps of numerical noise in each step, so its step
table reads coarser than the step deck above. The line's slow edges shorten ``latch_margin_ps`` by
47 to 79 ps against ideal taps; it stays positive.

``latch_margin_ps`` is the time from interpolator 1's edge at code 31 to the rising edge of its
clk tap, so a positive value means the ramp has finished before the code can change.

Interp bench
------------

The ``interp`` bench holds the line, the detector's two buffers (each driving two dfrtp_1 clock
pins, as in the detector), the eight interpolators and the eight output buffers, wired and loaded
as in ``dll_core``, at 250 MHz with the gates open. Each sample runs as one ngspice transient,
stopped and resumed between its parts, so the mismatch draw is kept. The line's vd is set so that
the buffered ph0 and ph8 align (within 1 ps). The eight outputs are read at the nominal code
(untrimmed_error_ps, the worst adjacent spacing against T/8), each interpolator's target code is
worked out from that run, every interpolator is swept four codes either side of its target (one
code a cycle, changed 0.7 T after its own tap), and ``kedrin.trim.choose`` picks the eight codes that
minimise the worst adjacent spacing under the clamp of 8 LSB between outputs k and k+4. The chosen
codes are then applied and spacing_error_ps is measured two cycles later.

The table below is from an earlier run, before the output buffers' second timer and at the clamp of
6 LSB. With the timer and the clamp of 8 LSB the ten samples give spacing_error_ps 4.60 to 10.26 ps
and untrimmed_error_ps 68.25 to 162.2 ps (interp bench, ten samples at tt, run outside CI on the
clamp change); the CI run's figures are in the README.

==================================  =========  =========  =========  =======================
Figure (extracted line)             tt         ss_hot     ff_cold    ten samples at tt
==================================  =========  =========  =========  =======================
untrimmed_error_ps                  4.37       25.59      1.78       56.49 to 149.45
spacing_error_ps (limit 20)         2.76       7.67       1.30       5.13 to 14.28
DNL (LSB)                           -0.27 to   -0.35 to   -0.17 to   -0.44 to +0.25
                                    +0.06      -0.06      +0.08
cpu_s                               281        238        335        244 to 258
==================================  =========  =========  =========  =======================

Under mismatch most of the untrimmed error is the interpolators' own offset, about 55 ps one
sigma at code 16 (taps about 6 ps, output buffers about 3.6 ps). The small devices of the first
restoring inverter on the mixing node (Xo1, Xo10) dominate it. The trim takes it out, but the clamp
binds in the worst sample, so that inverter is the first place to spend area if the margin must grow.
A scratch deck outside the project puts the bias resistor Xrb beside it (signoff/pending,
interp_offset, and doc/failures.rst).
