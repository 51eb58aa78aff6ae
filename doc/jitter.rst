Random jitter
=============

The random jitter that Kedrin adds at ph8 is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. The jitter bench (``benches/jitter.py``, fixed part in ``benches/jitter.spice``) builds it from two simulations of the ph8 path at tt and 250 MHz, on the extracted line held at its lock point: the impulse sensitivity of ph8's edge to a small charge at each node of the path, from kicks in a transient, and each device's noise current at that node, from ``.noise`` at the bias points of the cycle. The control lines' noise comes from ``.noise`` of the pumps, the CMFB and the capacitor, and reaches ph8 through the loop. The figure rj_ps is the random_jitter row, integrated from 10 kHz to 125 MHz.

The path
--------

The path runs from the reference buffer's squarer through its line branch, the replica stage and the eight stages, to the detector's buffer on ph8, 24 nodes in the order an edge passes them:

============================  =====================================================
Nodes                         Block
============================  =====================================================
refbuf_sq, refbuf_ref,        reference buffer, squarer and line branch (schematic)
refbuf_nand_line, ref_line
line_m0, ph0 to line_m8, ph8  replica stage and stages 1 to 8, both halves (extracted)
the buffer's inner node,      the detector's ph8 buffer (kit buf_1)
pfd_ph8_clk
============================  =====================================================

The bench flattens the reference buffer, the extracted line and the detector into the deck, because ngspice cannot place a source on a node inside a subcircuit. The taps carry the line bench's loads, the detector's own buffers stand on ph0 and ph8, and the control lines are held by sources at the lock point, so a kick moves only the edge that it hits. The divider's first flip-flop loads ref_div with its data held, which keeps every cycle the same.

The bench finds the lock point itself: each band at -vlock, 0 and +vlock picks the band (band 1 at tt), and secant steps on ln D then bring ph0 to ph8 within 1 ps of the period.

Impulse sensitivity
-------------------

A kick is a triangle of 0.5 fC, 10 ps wide at its base. Each node takes 20 kicks over one cycle: 16 across its transition, widened by one transition time on each side, and 4 over the rest of the cycle, where the sensitivity is near zero. In a delay line a kick moves only the edge that passes the node at that moment, so every reference edge can carry kicks of its own, and the shifts are read against the unkicked edges placed every eighth cycle.

To keep the kick runs short, every third node of the path is kicked on the same edge. Each kick is read two nodes further down, upstream of the next kicked node, and the shift read there carries on to the path's end unchanged. A node's sensitivity is then its reading less the reading for the kicked node before it. Three kick runs, one for each group, take 28 edges each. A single kick on one node in each group, read both two nodes down and at pfd_ph8_clk, checks that the shift carries on.

The kick runs take a 5 ps step. At 20 ps the reference buffer's 80 ps edges moved by up to 2 ps with the time grid that nearby kicks set, which swamped the kicks there, and at 10 ps the unkicked edges still wandered by up to 0.54 ps with the deck (doc/failures.rst).

Noise sources
-------------

For every node and every kick offset, one ``.noise`` runs at the bias point of that moment of the cycle. Every path node is held at its transient value through a large inductor, which sets the bias and leaves the node free for the noise. The input-referred noise at a current source into the node is the node's noise current. Each transistor is counted at the one node that its channel drives, including through its own starving and band-switch nets, so a device's noise is never counted twice. ngspice gives each device's flicker generator apart from the rest, so flicker and thermal noise are kept apart.

The thermal part of a node is white, and its edge-time variance is the integral of gamma² S / 2 over the cycle. Flicker is slow against the cycle, so each device's samples over the cycle add coherently, as the integral of gamma √S, squared at each frequency. The line's noise passes to ph8 directly. The loop would take out the line's slow noise inside its bandwidth, so this overstates the flicker part.

The pumps and the CMFB are simulated with the capacitor and the idle line on the control lines, vd held through an inductor at the lock point, once idle and once with up and dn both on, as during the detector's reset pulse. Their white noise counts in proportion to the share of the period that the pulse takes (6.6 % at tt, read from the detector in the kick runs), and their slow noise as its mean over the period, in proportion squared. The loop's transfer is the model's first-order loop, beta/(z - 1 + beta), with beta = k T I / C from the line's gain at the lock point, the pump current and the capacitance that the same noise run sees between the lines. The detector's reference-side buffer is the same cell with the same load as the ph8 buffer, so its noise is taken equal to the ph8 buffer's, and the line follows it inside the loop's bandwidth.

Checks
------

Two checks come with every bench run. The single kick at ph4's crossing moved ph4's own edge by 0.84 times the q / (C slew) that its voltage step and the unkicked edge's slope predict (at most 20 % apart, or the bench fails), and the single kicks carried on to pfd_ph8_clk within 0.98 to 1.01 of their reading two nodes down (at most 10 %). The unkicked edges wandered by up to 0.34 ps at the 10 ps step of that run, against shifts of 1 to 8 ps a kick, and by 0.098 ps at the 5 ps step that the bench now takes (bench run alone at tt, 1.1835 ps rms in all). These figures, and those below, are from the jitter bench at tt on the extracted line in the CI run of commit 3dd664c, before the 5 ps step and the detector's preset input.

``make jitter-check`` (``benches/jitter_check.py``, outside CI) checks the sensitivity and the integral end to end at ph4. It kicks ph4 alone and reads each kick at pfd_ph8_clk, which needs no carrying-on, against the group kicks, and it runs a seeded transient of 200 cycles with a trrandom current into ph4, sized from ph4's thermal noise at its crossing (ten times the ``.noise`` figure, so that the jitter stands well above the run's numerical floor), against the prediction of the same integral. Its run (tt, extracted line, 2,336 CPU s) gave:

* ph4's sensitivity read directly peaks at 4.91 ps/fC. The group kicks follow it within 9.7 % of that peak at every offset, and the integral of the sensitivity squared, which sets the thermal part, agrees within 0.3 % (ratio 0.997).
* ph4's thermal noise current at its crossing is 2.53 pA/rtHz. Ten times that current into ph4 gave 1.60 ps rms at pfd_ph8_clk over 200 cycles against 1.73 ps predicted, a ratio of 0.93. The ratio's own uncertainty from 200 cycles is about 5 %, so the estimate sits at most about 10 % above what the seeded transient shows, which errs on the side of the row.

Results
-------

The bench gives 1.18 ps rms at ph8 from 10 kHz to 125 MHz, against the 4 ps row, 1.11 ps of it thermal and 0.38 ps flicker. The line's stages carry 80 % of the variance, the CMFB 10 %, the detector's ph8 buffer 4 %, the pumps 4 %, the reference buffer 1 % and the detector's reference-side buffer under 1 %. ``make jitter-plot`` draws the phase noise by source (``doc/plots/phase_noise.png``).

.. image:: plots/phase_noise.png
