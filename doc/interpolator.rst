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
because they land in other bins. Each leg's steering switch is sized with its weight.

The code arrives in Gray code (g4 most significant) from the controller's registers. A short
pulse made on the rising edge of clk (ph(k+3)) opens five transmission-gate latches, so all five
bits are taken together and a bit that changes at that moment lands as its old or its new value.
Each latch's feedback inverter is cut off during the pulse and is full strength otherwise. We
first used an always-on weak feedback, which let the slow kit buffer write the bit, but a bit
caught at the end of the pulse then took about 3 ns to resolve and the half-decoded code cut one
pulse to 39.7 %. Gray to binary decoding comes after the latch: t1 = g4 | g3, t2 = g4,
t3 = g4 & !g3 drive the thermometer legs, and a chain of transmission-gate XORs gives the three
binary bits. A one-LSB step changes one latched bit, and the new code reaches the legs about 3T/8
after tap a, which is after the rising ramp and well before the next one.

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
4.5 ns, longer than any running pulse (T/2 plus 6 LSB is 2.6 ns at 200 MHz), and a low gate then
forces the slave shut.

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

The interpolator has 132 kit devices (128 transistors, three resistors and one MIM) against
about 100 in the loop budget. The five latches, their pulse generator and the decoder take 86 of
them. A latch that writes reliably from a kit buffer and resolves within the cycle needs its
clocked feedback, and the decoder needs both polarities of every bit for the steering pairs.
The output buffer has 51. Eight of each come to 1,464 devices.

Buffer bench
------------

The ``buffer`` bench drives interpolators 1 and 5 and output buffers 1 and 5 from six taps with
real edges (``rsource``, ``tedge``), at 250 MHz and 300 MHz, with the codes and the gate coming
through sky130_fd_sc_hd__buf_1 cells. Each run has four parts:

#. a code sweep of interpolator 1 from 0 to 31 with the gate shut, which gives the step figures;
#. Gray steps 7 to 8, 15 to 16 and 23 to 24 in each interpolator, up and down, at offsets swept
   over the cycle and in 50 ps steps across the latch edge, with the other code held 6 LSB away
   so that every pulse is at the clamp;
#. the gate opened and closed at 20 offsets over the cycle;
#. the taps stopped while output 1 is high, then the gate lowered 1 ns later.

Every pulse of both outputs from the first gate opening to the stop is measured at vdd/2, any
excursion that crosses 20 % of vdd without reaching 80 % counts as a 0 % pulse, and so does any
pulse while the gate is shut.

.. list-table:: Buffer bench results (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - min_pulse_pct
     - 47.0
     - not run
     - not run
   * - step_ps_min, step_ps_max (250 MHz)
     - 11.2, 17.8
     - not run
     - not run
   * - nonmonotonic_steps
     - 0
     - not run
     - not run
   * - latch_margin_ps
     - 152 (300 MHz)
     - not run
     - not run
   * - close_ns
     - 3.2
     - not run
     - not run
   * - rise_ps (10 to 90 %, 100 fF)
     - 107
     - not run
     - not run
   * - interp_power_uw, outbuf_power_uw (250 MHz)
     - 238, 181
     - not run
     - not run

The bench has been run at tt only on the final netlists. The ss_hot and ff_cold columns are
still to be filled, and no mismatch run has been made. A scratch deck of the interpolator alone
(ideal code sources, 10 fF load) gave steps of 9.2 to 14.8 ps at ss_hot and 10.1 to 16.7 ps at
ff_cold, both at 300 MHz where one LSB is 13.0 ps, and 14.3 to 31.9 ps at ff_cold and 200 MHz,
where the ramp is shorter than T/8. All were monotonic.

``latch_margin_ps`` is the time from interpolator 1's edge at code 31 to the rising edge of its
clk tap, so a positive value means the ramp has finished before the code can change.
