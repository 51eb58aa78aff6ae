Loop model
==========

The loop model (kedrin/model.py) is the delay-locked loop sampled once a reference period, run on block parameters that the model bench measures at the same corner. We use it for three things: the loop bandwidth row, the response to a reference phase step that the transistor loop is compared against, and the controller's band search from every preset start, where the model is the plant of the RTL in Icarus. Nothing in it is typed in by hand except the example set that the unit tests use.

Equations
---------

Each ph8 edge is compared with the reference edge one period after the edge that launched it, so with the line delay D the error is

.. math::

   e[n] = D(v_d[n], \text{band}) - T

and the comparison moves the control voltage by its net charge less one period of leak:

.. math::

   v_d[n+1] = v_d[n] + \frac{Q(e[n]) - L\,T}{C}

An up pulse (ph8 late, e > 0) raises vd, and the delay falls as vd rises. Near the settled error the loop is linear with

.. math::

   \beta = \frac{k\,T\,G}{C}, \qquad k = -\frac{1}{D}\frac{dD}{dv_d}, \qquad H(z) = \frac{\beta}{z - 1 + \beta}

where G is the slope of Q at the settled error. The -3 dB frequency of H on the unit circle is exactly

.. math::

   f_{3dB} = \frac{f_{ref}}{2\pi} \arccos\frac{1 + (1-\beta)^2 - 2\beta^2}{2(1-\beta)}

which tends to k G / (2 pi C) for small beta and grows faster than that above beta = 0.1. Where the argument leaves -1..1 the response never falls 3 dB below the reference's Nyquist frequency, and the model reports half the reference frequency. The unit tests check the expression against a direct search of \|H\| and against the plan's figures (9.9 MHz for beta = 0.22 at 250 MHz, 11.9 MHz at 300 MHz).

How the model runs a period
---------------------------

The equations above hold near lock. The Loop class runs the circuit's events instead, so that it is also right during the search:

- The line input is the reference gated by line_en, which follows pfd_en on the reference's falling edge, as in circuits/pfd.spice. While pfd_en is low no edge enters the line and the taps empty.
- Every edge in the line carries how far along it is. It moves at the rate that the present vd gives (1/D), so a correction reaches the edges already in flight, and each tap is passed at that tap's share of the delay. A falling edge follows its rising edge half a period later with the falling-edge delays, which gives each tap its real duty.
- The detector works on the edge times. Its start gate raises enable on the first reference edge after line_en, and that edge is not compared. After that the first edge of a pair sets up or dn and the second completes the comparison, so the pairing after release, with a line anywhere between 0 and 2T, follows from the circuit. A line longer than 2T swallows a reference edge and settles on two periods, as the real one would.
- A comparison adds Q(e), spread over the pulse's length, so an edge launched during a long up pulse gets only the share of the correction that falls inside its flight. A pulse still open at the end of a period flows at the pump current, and a start gate that closes ends it.
- Leak and the preset act over the whole period. The preset pulls vd exponentially to its level.
- The sampler reads ph1, ph3, ph5, ph7 and ph8 on the reference edge that ends the period: a tap reads 1 when a rising edge has passed it and its falling edge has not. The window comparators follow vd with their own rising and falling trips.

vd is held inside the swept range (1.4 vwin either side of zero). A loop that runs to that end is reported as pinned, because the pump is taken to be out of headroom there. A period costs about 45 us of Python, so a preset start of a few microseconds runs in well under a second.

Parameters and how they are measured
------------------------------------

The model bench (benches/model.py) simulates every parameter itself through the corner's header and cell netlist, reusing the deck builders of the line, pump and detector benches. The parameters are saved as parameters.json in the run folder. benches/model_cases.py copies the sets of tt, ss_hot and ff_cold into tests/cases/, where the logic bench reads them.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Measurement
   * - Line delay and taps
     - Rising and falling delay from the line input to each of the eight taps, for every band, at 15 vd points from -1.4 vwin to +1.4 vwin (the line bench's deck and edge finder). Each band's slowest point runs first with isolated edges. The band's other runs launch an edge pair spaced by half that delay, and at least 2.5 ns, as a loop locked in that band would, and stop once the falling edge has had time to reach ph8. k comes from ln D through a cubic Hermite curve with centred-difference slopes, so it moves smoothly between points.
   * - Pump currents and leak
     - The pump bench's DC deck with both lines held over W: the differential up and down currents, and the leak as half the difference of the two lines' idle currents. The leak is positive where it lowers vd.
   * - Detector transfer Q(e)
     - charge_transfer of the detector bench: net charge per cycle through a source that holds vd = 0, against ph8's offset behind ref_pfd from -40 to +40 ps, read at the detector's ports. The held source also carries one period of leak, which is added back because the model adds the leak on its own. The model uses a cubic least-squares fit of the table, which keeps the gain's curve and drops the scatter of single points. Beyond the table the charge carries on at the pump current.
   * - Capacitance C
     - AC admittance between vcnt and vcntb with the floating capacitor, the pump (CMFB live, switches idle) and the whole delay line connected, at vd = -vwin, 0 and +vwin. C = Im(Y)/omega, the median of the points from 0.2 to 2 MHz, which must agree within 5 %. Above that band, at W's edges, the admittance has a narrow feature from the CMFB's tap filter, near 10 MHz with the capacitor as built and near 4 MHz with a tenth of it, where C reads up to 10 % low before settling about 5 % under its low-frequency value. The line is static (input low) in this run.
   * - Comparator trips
     - The pump bench's slow ramps across each threshold, rising and falling.
   * - Preset
     - The same blocks with free lines started at vd = -vwin, preset raised at 1 ns: the level is the mean of the last 5 ns of a 40 ns run, and the time constant is the time to come within 1/e of it.

vwin and vlock are taken at the corner's supply, since the pump's divider taps scale with it.

Figures
-------

All figures are from the model on the schematic's parameters, from the model bench in the last full CI run (signoff run, model bench, schematic), on the repaired detector and pump and the 180-finger capacitor. The parameter sets in tests/cases/ come from runs of the same circuits.

The block parameters at each corner:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ff_cold
   * - pump current, up and down at vd = 0 (uA)
     - 36.1
     - 29.9
     - 44.7
   * - detector gain, line over +-40 ps (uA)
     - 38.4 (1.07 I)
     - 32.1 (1.08 I)
     - 49.6 (1.11 I)
   * - dead zone, kedrin.detector.dead_zone (ps)
     - 0
     - 0
     - 0
   * - C at -vwin, 0, +vwin (pF)
     - 2.075, 1.936, 2.102
     - 2.074, 1.935, 2.120
     - 2.102, 1.959, 2.122
   * - vd_fast trip, rising and falling (mV); vd_slow mirrors it
     - 250.8, 249.6
     - 238.4, 236.8
     - 263.0, 262.2
   * - preset level (mV) and time constant (ns)
     - 195.8, 3.92
     - 185.7, 5.29
     - 206.0, 2.98

The capacitance at the control nodes is about 10 to 18 % above the capacitor bench's 1.77 pF, which is the line's and the pump's share that design review L7 expected.

beta and bandwidth at each lock point at 200, 250 and 300 MHz (lock vd in mV, k in 1/V). A lock point outside +-vlock is marked with an asterisk:

.. list-table::
   :header-rows: 1

   * - Corner
     - 200 MHz
     - 250 MHz
     - 300 MHz
   * - tt
     - band 1: -228*, k 1.45, beta 0.138, 4.75 MHz; band 2: 5, k 1.03, beta 0.105, 3.52 MHz; band 3: 231*, k 0.70, beta 0.066, 2.17 MHz
     - band 1: -54, k 1.12, beta 0.090, 3.74 MHz
     - band 0: -162, k 1.31, beta 0.085, 4.23 MHz; band 1: 137, k 0.80, beta 0.052, 2.53 MHz
   * - ss_hot
     - band 0: -233*, k 1.45, beta 0.114, 3.84 MHz; band 1: 10, k 1.01, beta 0.085, 2.81 MHz
     - band 0: -62, k 1.14, beta 0.075, 3.09 MHz
     - band 0: 129, k 0.79, beta 0.042, 2.05 MHz
   * - ff_cold
     - band 3: -125, k 1.18, beta 0.143, 4.93 MHz
     - band 2: -100, k 1.13, beta 0.111, 4.69 MHz; band 3: 103, k 0.80, beta 0.078, 3.25 MHz
     - band 1: -199, k 1.29, beta 0.103, 5.18 MHz; band 2: 89, k 0.81, beta 0.067, 3.29 MHz

The rows and the step response:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - bandwidth_mhz, anywhere inside W (limit 10)
     - 4.75 (band 1, 200 MHz, -228 mV)
     - 3.84 (band 0, 200 MHz, -233 mV)
     - 5.76 (band 2, 210 MHz, -238 mV)
   * - bandwidth_vlock_mhz, inside +-vlock at the three frequencies
     - 4.23 (band 0, 300 MHz)
     - 3.09 (band 0, 250 MHz)
     - 5.18 (band 1, 300 MHz)
   * - lock_time_us (limit 3)
     - 0.57
     - 0.87
     - 1.19
   * - false_locks (limit 0), of starts
     - 0 of 144
     - 0 of 108
     - 0 of 144
   * - T/16 step at 250 MHz: band, first departure (ps)
     - 1, 20.9
     - 0, 17.4
     - 2, 25.6
   * - per-cycle decay after it
     - 0.910
     - 0.925
     - 0.889
   * - CPU time of the bench (s, in CI on a loaded machine)
     - 369
     - 382
     - 369

The first post-step departure is the large-signal correction, set by the pump current, and the decay is the small-signal one, set by the detector's gain near zero. The transistor loop in the same CI run gave decays of 0.904, 0.917 and 0.894 and first departures of 20.1, 11.1 and 28.9 ps (loop bench, schematic), so the model's time constant lies within 5.6, 11.0 and 6.9 % of the transistors' (row model_agreement). On the extracted line the loop bench reads the transistors' decay from a step run of the core at chgtol = 1e-16, as the ratio of vd's successive increments, and runs the model on parameters measured in the same run: 0.894, 0.907 and 0.871 a cycle against the model's 0.903, 0.919 and 0.888 at tt, ss_hot and ff_cold, within 10.9, 14.9 and 16.8 % in time constant (loop bench, extracted line, CI run of commit 099a141; the earlier miss at ss_hot, its attempts and the step run's tolerance are in doc/failures.rst).

Before the repair the model bench gave 9.48, 7.67 and 12.03 MHz, missing the row at ff_cold, with the detector gain at 1.40 to 1.48 times the pump current and 1.45 pF at the control nodes. The widest points are all near W's slow edge, where k is largest, at the low end of a band's frequency range. The loop_bandwidth row takes the widest bandwidth wherever a band can settle inside W on a 10 MHz grid from 200 to 300 MHz, because the comparators let a trial pass anywhere inside W and the band search does accept such bands. At 200 MHz at tt it accepts band 1 at vd = -228 mV (binary search from band 1), 22 mV inside the slow trip, where k is 1.45/V. A comparator offset there could turn that lock into a false-lock restart, which then skips band 1 and locks band 2.

Preset starts
-------------

logic/test_model_starts.py runs the controller's RTL in Icarus under cocotb with the model as its plant (through logic/harness.py). There is one start for every band the loop has before reset, vd at -vwin, 0 and +vwin, and three phases of the reference (36 starts a frequency). They run at 200, 250 and 300 MHz, and also 2 % below the slow edge of W of any band where that falls between 200 and 300 MHz (259.7 MHz at tt, 269.7 MHz at ff_cold, none at ss_hot). There the band is too fast and pins at its slow edge with the pattern still right, which is the case of design review R1. At ff_cold the search rejects band 1 there on vd_slow and locks band 2. At tt the binary search starts in band 1 and never tries band 0, so the case passes without the comparator acting. Each start runs up to 10 us and holds 1 us after lock. The lock time is from the release of rst_n until the lock flag is high and the error stays within 1 % of T for the rest of the run. A start is a false lock when it never gets there, or when the model's state at the end is not one period inside W (zero or two periods, pinned, or outside W). Because the preset overrides the starting vd and the controller sets the band, the starts differ only in the reference phase and barely in their result.

What the model leaves out
-------------------------

- Mismatch. The comparators' trips and the leak are the corner's nominal ones (the leak is zero there by symmetry). The pump bench's mismatch samples carry L1.
- The line's delay comes from single edge pairs and its loading of the control nodes from a static line, not from a line running at the reference.
- Ripple and noise. A settled model loop has no cycle-to-cycle ripple, so lock.decay_ratio fits every pair of cycles after a step, whereas on transistors it stops at three times the ripple.
- The reference's duty is taken as 50 %.
