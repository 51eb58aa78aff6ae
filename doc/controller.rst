Controller
==========

The controller (rtl/kedrin_ctrl.sv) is a small synchronous state machine on the chip's 50 MHz housekeeping clock, hk_clk. It presets the loop, finds the band that holds the reference, raises lock and opens the output gates, and starts again when the loop false-locks or the reference goes away. Beside that it walks the eight interpolator codes towards the targets that the ADC's skew estimate writes. It sees the analog core only through ref_div16, samp[4:0], vd_fast and vd_slow, which arrive asynchronously and go through two flip-flops each, and every output leaves a flip-flop, so nothing combinational reaches the core.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Port
     - Direction
     - Description
   * - hk_clk
     - input
     - 50 MHz housekeeping clock, unrelated to the reference
   * - rst_n
     - input
     - reset, asserted at once on the gates, pfd_en and the flags and on the second hk_clk edge on the rest, released through two flip-flops. Hold low for at least 1 µs after vdd is within its range
   * - ref_div16
     - input
     - reference divided by 16 (asynchronous)
   * - samp[4:0]
     - input
     - sampler bits ph8, ph7, ph5, ph3, ph1 (asynchronous)
   * - vd_fast, vd_slow
     - input
     - window comparators, vd past W's fast or slow edge (asynchronous)
   * - skew_we, skew_phase[2:0], skew_code[4:0]
     - input
     - code target write (hk_clk domain)
   * - band_force_en, band_force[1:0]
     - input
     - fixed band instead of the search (hk_clk domain)
   * - out_en[8:1]
     - input
     - requested output gates (hk_clk domain)
   * - band[1:0], preset, pfd_en
     - output
     - loop control
   * - code1[4:0] … code8[4:0]
     - output
     - applied interpolator codes, Gray coded
   * - gate[8:1]
     - output
     - output gates, open only in lock
   * - lock, lor, cal_fail
     - output
     - lock flag, loss of reference, no band holds the reference

Start-up and band search
------------------------

Out of reset every gate is closed, preset is on (vd sits at W's fast edge), pfd_en is off, the flags are low and every code is 16. The search then runs trials, and a trial goes like this:

#. The band is set and preset held until two ref_div16 edges have been seen in the PRESET state. The first of them may have happened up to 40 ns before the preset rose (it was still in the synchroniser), but the second comes eight reference cycles after it and shows up at least 40 ns later, so the preset always lasts at least eight reference cycles. With the synchroniser that is 8 to 16 reference cycles plus 40 to 60 ns.
#. Preset drops, and pfd_en rises one hk cycle later. We keep that gap in both directions (pfd_en always falls a cycle before preset rises), so the two are never on together even with some skew between the control lines in the core.
#. The trial watches the synchronised inputs. vd_fast held for 4 cycles rejects the band towards a faster one, vd_slow held for 4 cycles towards a slower one. The odd taps reading 0, 0, 1, 1 (samp[3:0] = 1100) with both comparators low for 16 consecutive cycles accepts it.
#. A trial that has decided nothing after 32 divider edges (about 256 reference cycles) is rejected towards a slower band. Every trial starts at the fast edge, so a loop that is still moving after that long is most likely in a band too fast for the reference.

The search is binary over the bands still possible, lo to hi, starting with 0 to 3. Each trial takes the band nearest the middle (band 1 first), a rejection towards faster sets hi below it and one towards slower sets lo above it, and the search ends when lo passes hi. That takes three trials at most. For example, 200 MHz with the ff_cold parameters rejects band 1 and band 2 on vd_slow and locks in band 3. Note that the search accepts the first band whose window holds the period, which may be near a window edge: 200 MHz with the tt parameters locks in band 1 at vd = −228 mV, 23 mV inside the slow trip, although band 2 would hold it nearer the middle.

When the search runs out of bands, cal_fail rises and the controller waits 64 µs (3,200 cycles) with preset on and pfd_en off, then starts a new search. cal_fail stays high until a band is accepted, so software can still see that a retry was needed.

The window comparators read the preset right within 0.41 µs of power-up, counted from vdd reaching its range (pump bench's power-up run on the schematic, slowest at ss_cold; doc/pump.rst), and a reset released earlier can fail the first search and wait 64 µs for the retry.

.. list-table:: States
   :header-rows: 1
   :widths: 12 30 58

   * - State
     - Outputs
     - Leaves
   * - START
     - preset (after the gap)
     - next cycle, having loaded lo and hi (or the forced band)
   * - NEXT
     - preset
     - to PRESET with the chosen band, or to RETRY with cal_fail when none is left
   * - PRESET
     - preset
     - to TRIAL on the second divider edge
   * - TRIAL
     - pfd_en
     - to LOCK on acceptance, to NEXT on a rejection or time-out
   * - LOCK
     - pfd_en, lock, gate = out_en
     - to DRAIN after 16 bad cycles
   * - DRAIN
     - pfd_en, gates closed
     - to START after 4 cycles
   * - RETRY
     - preset, cal_fail
     - to START after 64 µs
   * - LOST
     - preset, lor, gates closed
     - to START once edges have come for 16 cycles

From every state but LOST, four quiet cycles on ref_div16 go straight to LOST.

Lock, gates and false lock
--------------------------

lock rises on the cycle the band is accepted, and gate[k] follows out_en[k] only while lock is high. Both come from the next state, so the gates close on the same clock edge as lock falls. The output buffers then retime each gate to whole pulses.

In lock, a wrong sampler pattern or either comparator for 16 consecutive cycles is a false lock. lock falls and the gates close, the loop keeps running for 4 more cycles so that every buffer sees its gate close on a whole pulse, and then a new search starts from the preset. The band that failed is added to a skip mask, and the search passes over it. The mask is cleared before the 64 µs retry and when the reference comes back after a loss, since the reference may have changed in between.

Loss of reference and the lock flag
-----------------------------------

Both edges of ref_div16 count. When no edge has come for 4 cycles, lock falls, lor rises and the gates close, all on the same clock edge. The output buffers close asynchronously as well, because with the reference stopped there are no more edges to retime the gate. The controller then holds preset with pfd_en off, and starts a new search once edges have come for 16 cycles without a 4-cycle gap.

Out of reset the synchroniser reads 0. A divider that fell just before the release therefore shows no edge until it rises again, which can take a whole half period plus the synchroniser. To avoid a false lor right after reset, the timeout counter starts at −4 instead of 0.

The architecture's budget (Kedrin architecture, Budgets) gives the lock flag 180 ns against the specification's 200 ns. The design spends it like this:

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Step
     - Budget (ns)
     - Design (ns)
   * - last divider edge before the last reference edge (7 reference cycles at 200 MHz)
     - up to 40
     - up to 35
   * - synchroniser, from the edge to the edge detector
     - 40
     - 20 to 40
   * - timeout, four quiet cycles
     - 80
     - 80
   * - register to the lock output
     - 20
     - 20
   * - lock fall after the last divider edge
     -
     - 120 to 140

The logic bench stops the reference in lock at 200 MHz at each of the eight places in the divider's cycle, for each corner's parameter set, and checks the fall both ways. It measured the lock flag 100.2 to 138.9 ns after the last reference edge (logic bench, RTL in Icarus around the model with the tt, ss_hot and ff_cold parameter sets). The specification's row is judged on the transistor loop with the controller co-simulated, where the divider and the bridges add a few ns.

The divider's edges must come at least one and at most four cycles apart for the controller to follow them, which holds for references from 100 to 400 MHz. Below 100 MHz the divider's half period is longer than the timeout, and the controller reports lor.

Interpolator codes
------------------

.. list-table:: Code registers
   :header-rows: 1
   :widths: 25 75

   * - Field
     - Meaning
   * - skew_we
     - writes skew_code as the target of one phase on this clock edge
   * - skew_phase[2:0]
     - 0 to 7 for code1 to code8
   * - skew_code[4:0]
     - target code, binary, 0 to 31 (16 out of reset)

Every applied code moves one LSB towards its target every 16 cycles. Codes 1 to 4 step on cycle 0 of a free-running 16-cycle frame and codes 5 to 8 on cycle 8, so the two codes that set and clear one output (k and k+4) never change together, and each output pulse sees at most one of them move. A step is made only if it keeps \|code(k) − code(k+4)\| at 8 or less against the partner's present value (6 in the plan; doc/failures.rst, "Pair clamp too tight for the line's mismatch"). A pair written further apart than that stops at 8 LSB: targets 31 and 0 on code1 and code5 leave them at 20 and 12. Each code leaves a register in Gray form, so a step changes exactly one bit. Out of reset every code is 16, sent as 11000.

Reset
-----

rst_n clears the gates, pfd_en, lock, lor and cal_fail at once, with no clock edge. Everything else (the sequencer with band and preset, the codes and the synchronisers) holds its state and is reset on the second rising hk_clk edge after rst_n falls, 20 to 40 ns later. By then the detector has cleared line_en on the reference's next falling edge (at most 5 ns at 200 MHz) and the line has drained, and each output buffer has shut its gate on a whole pulse. Preset clears line_en at once, so a preset that came with rst_n would cut the reference pulse in flight and let a pulse of any width into the line while the band switched and the output gates were still retiming. The codes would also have jumped under open gates.

Two flip-flops without reset count the edges with the gates stopped, and the one that ends the reset runs on the falling edge after the synchroniser lets go, so both halves leave reset for the same rising edge and the release is timed as before. Any assertion of rst_n, however short, gives the whole reset. From power-up with no clock, band, preset and the codes are unknown until the reset's second edge (kedrin.timeline.SETTLED in the benches that replay the controller). The gates are shut and pfd_en is off meanwhile, so nothing reaches the outputs.

Forced band
-----------

With band_force_en high when a search starts, the search has the single candidate band_force. A rejection in that band ends the search, so cal_fail rises and the same band is tried again 64 µs later. A false lock in the forced band restarts it as well, since the skip mask does not apply. band_force_en and band_force are read only at the start of a search, so a change while locked takes effect at the next restart.

Co-simulation wrapper
---------------------

rtl/kedrin_ctrl_cosim.sv puts the controller behind vector ports for ngspice's d_cosim with Icarus (simulation="ivlng"). ivlng passes each port through one 32-bit VPI word, and a wider port stops the simulation with no message, so the 55 outputs leave through three vectors (out, code_a, code_b) after the 30-bit input vector. The vectors ascend, so the k-th node of each is bit k. The comment at the top of the wrapper lists every bit. tests/test_logic.py runs the wrapper through d_cosim and checks the node of every output after reset, in lock and with the reference stopped.

Synthesis
---------

``yosys -p "read_slang rtl/kedrin_ctrl.sv; synth -top kedrin_ctrl; stat"`` gives 1,299 generic cells and no latches. Of its 196 flip-flops, 193 have an asynchronous reset and the reset's own three have none, one of those on the falling edge (Yosys 0.69, which gives 1,291 cells for the controller before the reset was sequenced).

Place and route
---------------

``flow/run.sh`` (``make flow``) takes the RTL through the stock OpenROAD-flow-scripts flow in $FLOW_HOME for sky130hd, from the design config ``flow/config.mk`` and the constraints ``flow/constraint.sdc``, into ``build/flow/kedrin_ctrl``. Yosys reads the SystemVerilog with read_slang. The flow times and repairs two corners. The kit has no 125 C or 1.71 V view, so the slow corner is sky130_fd_sc_hd__ss_100C_1v60 (the hottest ss view, below 1.71 V) and the fast one sky130_fd_sc_hd__ff_n40C_1v95 (the nearest ff above 1.89 V).

The constraints set the 20 ns hk_clk with 0.2 ns of setup and 0.05 ns of hold uncertainty and a 5 % derate (0.95 early, 1.05 late). The inputs from the ADC's register block (skew_*, band_force*, out_en) take 10 ns of the period for their clock to output and wiring. The asynchronous inputs and rst_n land only on a synchroniser's first flip-flop, so any arrival is taken. Their 16 ns late budget leaves 4 ns for the wire, which keeps those flip-flops by their pins, and they keep their hold checks, so the flow places its hold buffers there. The outputs drive kit cells in the analog core and leave half the period for the wires. Port delays count from the registers' mean clock arrival, which is known only once the clock tree is built, so the flow's own repair after the tree is replaced by ``flow/post_cts.tcl``, which reads the constraints again before it repairs. ``flow/final_report.tcl`` writes the worst setup and hold slack at each corner.

The flow bench (``benches/flow.py``, ``signoff sim signoff/kedrin.toml flow``) runs the script and reads the flow's reports. worst_slack_ns is the worst of setup and hold at both corners, checked against the flow's own metrics, and violations counts detailed routing's DRC markers and the antenna checker's violating nets. A report that is missing or cannot be read fails the bench. The routed controller has 1,995 cells without taps and fills (14,931 µm² of cells in a 32,866 µm² core), worst slack 0.1105 ns (hold at the fast corner; setup 1.79 ns at the slow corner), and no routing or antenna violation (flow bench on commit 01f849d, on 2 cores, 452.3 CPU s). Before the reset was sequenced the CI run of commit 3dd664c gave 1,690 cells (14,094 µm²) and worst slack 0.087 ns. ``make flow-plot`` draws the routed block (``doc/plots/controller_layout.png``).

.. image:: plots/controller_layout.png

The synchroniser of samp[4] (ph8) is removed by synthesis, because the pattern check reads samp[3:0] only, so the routed block leaves that pin unconnected (signoff/pending).

Verification
------------

The logic bench (benches/logic.py, ``signoff sim signoff/kedrin.toml logic --corner tt``) builds the RTL with Icarus through cocotb's runner and runs two cocotb modules. logic/test_reset.py starts from power-up with rst_n low, the asynchronous inputs unknown and no clock. It reads the gates, pfd_en and the flags before the first clock edge, every output bit from the reset's second edge on, for 400 cycles after the release, and again after a reset asserted between clock edges. It prints unknown_outputs, the number of output bits that were ever X or Z when read, and checks the reset values. Its second case (reset_locked) locks the controller around the model with the codes walked off 16 and asserts rst_n 0.5, 7, 13 and 19.5 ns after a rising hk_clk edge, and once for 3 ns only. Polled every 0.5 ns, the gates, pfd_en and the flags must be at reset from 1 ps after rst_n, and band, preset and the codes must hold until just after the second edge and then all be at reset. The controller must lock again after each reset. The sequenced outputs moved 20.5 to 39.5 ns after rst_n (logic bench, RTL in Icarus).

logic/test_controller.py closes the controller around the z-domain model (kedrin.model.Loop) with each corner's parameter set from tests/cases. The harness in logic/harness.py waits for each falling edge of hk_clk, runs every reference period that starts before the next rising edge with the outputs as they stand, and drives samp, vd_fast, vd_slow and ref_div16 as the last reference edge left them. The synchronisers sample only on rising edges, so the controller sees exactly what it would with the inputs driven at each reference edge. On every cycle the harness checks that no output is unknown, that the gates are open only in lock, that preset and pfd_en keep their one-cycle gap, that a preset lasts at least eight reference cycles, that lor rises only 120 ns or more after a divider edge, and that every code change outside a reset is one Gray bit and one LSB with the pair clamp kept. A check that fails counts once in failures, and the case stays in the list as a miss with the first failure's detail.

.. list-table:: Logic bench cases
   :header-rows: 1
   :widths: 25 75

   * - Case
     - What it checks
   * - lock_start
     - every corner set, 200, 250 and 300 MHz, and each band as the loop's band before reset: lock within 5 µs, three trials at most, no cal_fail, and the loop inside W with its error under 1 % of T after 1 µs in lock
   * - below_every_band
     - a reference under the slowest band's reach at W's slow edge (105 MHz at tt, 142 MHz at ff_cold): trials 1, 2, 3, cal_fail, no lock, preset held through the wait, the next trial 64 µs after cal_fail with cal_fail still high (R1)
   * - above_every_band
     - a reference over band 0's reach (373 MHz at ss_hot): trials 1, 0 and cal_fail
   * - false_lock
     - the reference moves out of the locked band: lock falls, the gates close with it, preset waits 4 cycles, the failed band is skipped and the loop relocks inside W (R5)
   * - sampler_glitch
     - a two-period pattern in lock for 15 cycles is ignored, and for 16 cycles drops lock exactly 17 cycles after the first clock edge that samples it, and the loop relocks in the other band
   * - comparator_filter
     - vd_fast and vd_slow for 3 cycles in a trial are ignored, for 4 cycles end it exactly 5 cycles after the first clock edge that samples them, towards the right band, and 15 cycles in lock are ignored
   * - accept_filter
     - 15 cycles of the right pattern do not raise lock, 16 raise it exactly 17 cycles after the first clock edge that samples it
   * - trial_timeout
     - with the sampler and comparators silent each trial lasts 248 to 256 reference cycles and goes slower: trials 1, 2, 3 and cal_fail
   * - reference_stop
     - at 200 MHz the reference stops at each of the eight divider positions: lock falls within 200 ns of the last reference edge and 120 to 140 ns after the last divider edge, lor rises and the gates close with it, nothing restarts while stopped, the restart comes 16 cycles or more after the edges return, and the loop relocks (R5)
   * - reference_late
     - no reference at reset release: lor within 200 ns, preset held, a normal lock once the reference starts
   * - skew_writes
     - written targets are reached at one LSB every 320 ns, codes k and k+4 never step together, and a second write to a phase takes over
   * - skew_clamp
     - targets beyond the clamp stop each pair at exactly 8 LSB and a legal pair reaches its targets (R6, S3)
   * - band_force
     - the band that holds 250 MHz nearest its middle, forced: one trial in that band only and lock
   * - band_force_reject
     - band 3 forced against a reference it can't reach: cal_fail after its one trial and the same band again 64 µs later

Not every corner gives a reference outside every band that the controller can still follow. At tt and ff_cold band 0 reaches past 380 MHz, and at ss_hot band 3 reaches down to 92 MHz, so above_every_band runs at ss_hot only and below_every_band at tt and ff_cold, and the bench prints the cases it could not build with the reason.

.. list-table:: Lock in the logic bench (model parameter sets, RTL in Icarus)
   :header-rows: 1
   :widths: 16 28 28 28

   * - Set
     - 200 MHz
     - 250 MHz
     - 300 MHz
   * - tt
     - band 1, 0.57 µs, vd −228 mV
     - band 1, 0.55 µs, −54 mV
     - band 1, 0.51 µs, +137 mV
   * - ss_hot
     - band 1, 0.51 µs, +10 mV
     - bands 1 then 0, 0.81 µs, −62 mV
     - bands 1 then 0, 0.71 µs, +128 mV
   * - ff_cold
     - bands 1, 2 then 3, 1.15 µs, −125 mV
     - bands 1 then 2, 0.85 µs, −100 mV
     - band 1, 0.55 µs, −199 mV

Times run from the release of rst_n to the rise of lock. The model bench judges lock time and false locks over every preset start, and these figures only show the search at work. The whole bench ran 62 cases with no failure and unknown_outputs = 0, in 12.4 s of CPU time (logic bench on commit 01f849d, on a machine shared with a CI run).

The planted fault (tests/faults/logic_rising_edges_only.patch) makes the timeout count only rising edges of ref_div16. The logic bench then reports 21 failed checks: references from 105 to 168 MHz look lost, so the below-band searches and the false-lock relocks don't finish, trials run twice as long, and after a final falling edge the lock flag is timed from the rising edge before it and falls 88 to 95 ns after the last divider edge.
