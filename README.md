# Kedrin

Kedrin is an eight-phase delay-locked loop that clocks a time-interleaved SAR ADC on SKY130 at 1.8 V. A 200 to 300 MHz reference runs down a replica stage and a line of eight current-starved stages, and the loop holds the delay from the replica's tap ph0 to ph8 at one reference period, so the eight taps sit T/8 apart. Each pair of adjacent taps feeds a 32-step phase interpolator, and a gated buffer turns interpolators k and k+4 into the ADC's sampling phase k. The loop filter is one floating gate capacitor between the two differential control lines. Every block is a hand-written ngspice subcircuit on the kit's devices in `circuits/`, and a SystemVerilog controller (`rtl/kedrin_ctrl.sv`) on the chip's 50 MHz housekeeping clock starts the loop, searches its band, flags lock and loss of reference, and walks the interpolator codes.

The loop now calibrates itself. From reset the controller presets the loop, searches the four bands and raises lock, and a sampled z-domain model (`kedrin/model.py`), fed with block parameters that its bench measures at each corner, runs the controller's RTL from every preset start. The transistor loop runs with the controller co-simulated in ngspice. The delay line is drawn by a short KLayout script, extracted with Magic and checked by netgen LVS, and every bench that holds the line simulates the extraction. The jitter bench estimates the random jitter at ph8 from kick sensitivities along the ph8 path and `.noise` at the cycle's bias points (doc/jitter.rst), and the controller goes through the kit's stock OpenROAD flow (doc/controller.rst), so every binding row of the specification is judged in CI.

## Block diagram

```
ref_in ─ REFBUF ─┬─ ref_pfd ─ PFD start gate (line_en)
                 ├─ ref_line (gated by line_en) ─ DELAY_LINE: replica ─ ph0, stages ─ ph1 … ph8
                 │                 band[1:0], vcnt, vcntb
                 ├─ ref_samp ─ dummy load (the sampler is clocked by ph0)
                 └─ ref_div ── DIV16 ─ ref_div16
ph0, ph8 ─ PFD (matched buffers) ── up/dn ── PUMP ─┬─ vcnt    BIGCAP + two grounded caps
                                                    └─ vcntb   PUMP also: CMFB, preset, vd_fast, vd_slow
ph0 ─ SAMPLER (ph1, ph3, ph5, ph7, ph8) ─ samp[4:0]
ph(k), ph(k+1) ─ INTERPOLATOR k (Gray code latched on ph(k+3)) ─┐
                 OUTBUF k: set by interpolator k, cleared by interpolator k+4, gate k ─ clk_adc[k]
```

## Results

The delay line is drawn (`layout/delay_line.py`, 275.6 µm by 9.4 µm, 2,597 µm²) and passes DRC, LVS and PEX in `signoff run signoff/delay_line.toml`. Every bench that holds the line (line, model, loop, buffer, interp, jitter) simulates its Magic extraction; the other blocks are schematics. Each figure below names its view in the Line column: extracted (the bench ran on the extracted line), schematic (the bench holds no line, so every block in it is a schematic), or model (the loop model on block parameters that the model bench measured on the extracted line at the same corner). The figures are those of one full run of `bash .ci/run` on commit 3dd664c, in a fresh clone beside a copy of shared/ with HOME unset (53 minutes and 323 CPU minutes on 8 cores; tt: 1.8 V, 27 C; ss_hot: ss, 1.71 V, 125 C; ff_cold: ff, 1.89 V, -40 C). It ended SIGNOFF OPEN for both configurations, and every failed item is on `signoff/pending`: model_agreement at ss_hot in kedrin's, and drawn_band_high_edge and drawn_band_one_period at ss_cold in the delay line's. All three planted faults in kedrin's configuration and the layout fault in the delay line's were caught.

Specification rows:

| Row | Figure | Limit | tt | ss_hot | ff_cold | Bench | Line | Status |
|---|---|---|---|---|---|---|---|---|
| band_low_edge | lowest frequency in some band (MHz) | ≤ 200 | 130.8 | 98.8 | 185.0 | line | extracted | met |
| band_high_edge | highest frequency in some band (MHz) | ≥ 300 | 439.4 | 325.0 | 607.3 | line | extracted | met |
| band_overlap | least overlap of adjacent bands (%) | ≥ 10 | 30.7 | 38.4 | 15.6 | line | extracted | met |
| band_one_period | slowest to fastest delay within a band | < 2 | 1.727 | 1.755 | 1.626 | line | extracted | met |
| cap_linearity_typical | capacitor (Cmax − Cmin)/(2 Cavg) over W (%) | ≤ 5 at tt | 1.43 |  |  | cap | schematic | met |
| cap_linearity | the same at every corner (%) | ≤ 10 | 1.43 | 2.18 | 0.88 | cap | schematic | met |
| cap_area_against_mim | gate area against twin grounded MIM (%) | stretch | 8.62 | 9.69 | 7.49 | cap | schematic | printed |
| lock_typical | transistor loop locked at 250 MHz, lock flag high | 1 at tt | 1 |  |  | loop | extracted | met |
| lock_every_corner | the same at every corner | 1 | 1 | 1 | 1 | loop | extracted | met |
| static_phase_error | ph0 against ph8 at the detector ports (ps) | ≤ 150 | 8.8 | 11.3 | 8.0 | loop (step run) | extracted | met |
| lock_flag_fall | lock flag after the reference stops (ns) | ≤ 200 | 111.5 | 131.5 | 111.5 | loop | extracted | met |
| power | supply power, locked, gates open (mW) | ≤ 12 at tt | 5.01 |  |  | loop | extracted | met |
| model_agreement | model's step decay against the transistors' (%) | ≤ 20 | 0.2 | 23.8 | 14.8 | loop (step run) | extracted | missed at ss_hot, pending |
| ripple_jitter | ph8 error peak to peak over 16 locked cycles (ps) | stretch ≤ 4 | 0.66 | 2.60 | 0.70 | loop (step run) | extracted | printed, met |
| lock_time | reset to lock, band search included (µs) | ≤ 3 | 0.97 | 0.73 | 1.19 | model | model | met |
| no_false_lock | preset starts settling wrongly (of 144, 108, 180) | 0 | 0 | 0 | 0 | model | model | met |
| loop_bandwidth | widest loop bandwidth over bands, W and 200 to 300 MHz (MHz) | ≤ 10 | 4.85 | 4.12 | 5.72 | model | model | met |
| min_output_pulse | shortest output pulse (% of T) | ≥ 45 | 47.2 | 47.6 | 46.9 | buffer | extracted (taps) | met |
| spacing_after_trim | adjacent-phase spacing error after trim, ten samples at tt (ps) | ≤ 20 | 14.28 |  |  | interp | extracted | met |
| spacing_before_trim | the same before trim, ten samples at tt (ps) | stretch | 149.45 |  |  | interp | extracted | printed |
| logic_bench | failed checks of the logic bench around the model | 0 | 0 |  |  | logic | model | met |
| logic_reset | outputs unknown after reset in Icarus | 0 | 0 |  |  | logic | — | met |
| random_jitter | added random jitter at ph8, 10 kHz to 125 MHz (ps rms, estimate) | ≤ 4 at tt | 1.18 |  |  | jitter | extracted | met |
| logic_slack | worst setup or hold slack of the routed controller at the slow and fast corners, 5 % derate (ns) | ≥ 0 | 0.087 |  |  | flow | — | met |
| logic_routing | routing DRC and antenna violations of the routed controller | 0 | 0 |  |  | flow | — | met |

The delay line's own configuration, `signoff/delay_line.toml`, judges its four range rows on the extracted block alone at the three loop corners and at ss_cold (ss, 1.71 V, -40 C), the slowest point of the specification's ranges for this line, with the line bench in its band-edge mode (`benches/line.py --band-edges`: each band at W's edges and at the inner window's, which gives the full bench's figures at the three loop corners). At ss_cold band 0 tops out at 287.97 MHz and the band ratio over W is 2.8502, so drawn_band_high_edge and drawn_band_one_period miss there (on `signoff/pending` until the line is redesigned for that corner); fmin is 59.65 MHz and the overlap 71.26 %.

| Row (delay line configuration) | Limit | tt | ss_hot | ff_cold | ss_cold | Status |
|---|---|---|---|---|---|---|
| drawn_band_high_edge (MHz) | ≥ 300 | 439.39 | 324.98 | 607.29 | 287.97 | missed at ss_cold, pending |
| drawn_band_low_edge (MHz) | ≤ 200 | 130.8 | 98.81 | 185.01 | 59.65 | met |
| drawn_band_overlap (%) | ≥ 10 | 30.65 | 38.4 | 15.63 | 71.26 | met |
| drawn_band_one_period | < 2 | 1.7265 | 1.7552 | 1.6261 | 2.8502 | missed at ss_cold, pending |

The jitter bench gives 1.11 ps of thermal and 0.38 ps of flicker jitter, 80 % of the variance from the line's stages, 10 % from the CMFB, 4 % each from the detector's ph8 buffer and the pumps and 1 % from the reference buffer (doc/jitter.rst, `doc/plots/phase_noise.png`). The routed controller has 1,690 cells without taps and fills, 14,094 µm² of cells in a 30,910 µm² core, its worst slack is the fast corner's hold (setup 1.81 ns at the slow corner), and it has no routing or antenna violation (flow bench; `doc/plots/controller_layout.png`). The slow corner is the kit's ss 100 C 1.60 V Liberty and the fast one its ff -40 C 1.95 V Liberty, the nearest views outside the specification's range.

The project's own rows, from the design reviews:

| Row | Figure | Limit | tt | ss_hot | ff_cold | Bench | Line | Status |
|---|---|---|---|---|---|---|---|---|
| detector_start_sign | wrong-sign comparisons after release, D from 0.3T to 1.7T | 0 | 0 | 0 | 0 | pfd | schematic | met |
| detector_buffer_skew | reference buffer against ph8 buffer, equal edges (ps) | ≤ 5 | 0.00 | 0.00 | 0.00 | pfd | schematic | met |
| detector_dead_zone | offsets around the transfer's zero with under half the fitted charge (ps) | ≤ 5 | 0 | 0 | 0 | pfd | schematic | met |
| detector_gain | slope of net charge over ±40 ps against the pump current (%) | ≤ 20 | 8.3 | 8.5 | 9.9 | pfd | schematic | met |
| pump_match | up/down mismatch over W (%) | ≤ 5 | 0.22 | 0.25 | 0.25 | pump | schematic | met |
| pump_preset_margin | preset inside the vd_fast trip (mV) | ≥ 30 | 53.7 | 51.0 | 56.2 | pump | schematic | met |
| pump_leak | leak between the lines, ten mismatch samples at tt (nA) | ≤ 350 | 105.9 |  |  | pump | schematic | met |
| pump_match_mismatch | up/down mismatch, ten samples (%) | ≤ 5 | 1.82 |  |  | pump | schematic | met |
| pump_release_margin | preset margin after release, ten samples (mV) | ≥ 30 | 44.9 |  |  | pump | schematic | met |
| pump_mismatch_error | standing error from leak and mismatch at 200 MHz over the widest reset pulse, ten samples (ps) | ≤ 100 | 20.67 |  |  | pump | schematic | met |
| line_ph8_duty_low | ph8 duty, lowest over bands and W edges (%) | ≥ 40 | 42.19 | 41.82 | 42.84 | line | extracted | met |
| line_ph8_duty_high | ph8 duty, highest over bands and W edges (%) | ≤ 60 | 51.38 | 53.69 | 49.65 | line | extracted | met |

The ten-sample rows give the worst of ten fixed-seed mismatch samples at tt. The interp bench's ten samples ranged from 5.13 to 14.28 ps after trim and 56.49 to 149.45 ps before it. Most of the untrimmed error is the interpolators' own offset under mismatch (about 55 ps one sigma at code 16, against about 6 ps for the taps), which the trim takes out. At the nominal corners, in an interp bench run alone on the extracted line before this change (not part of the CI run above, which runs the ten samples only), it gave 2.76, 7.67 and 1.30 ps after trim (4.37, 25.59 and 1.78 before) at tt, ss_hot and ff_cold. pump_mismatch_error takes the detector's 360 ps reset pulse at ss_hot.

model_agreement is met at tt and ff_cold and missed at ss_hot (23.8 %). The loop bench reads it from a step run of the core at chgtol = 3e-16, because at ngspice's default tolerance, which the co-simulated run keeps, the charge per comparison in the whole core bends near lock (make core-transfer, doc/pfd.rst). At ss_hot the transistors' loop gain is about 24 % above the model's, although the core's own detector slope and running line gain, measured with vd held (core-transfer deck at ss_hot, band 0, run outside CI), lie within 8 and 2 % of the model's; the three attempts and what is left to measure are in doc/failures.rst, and the row is on `signoff/pending`.

The loop bench runs the whole transistor core (dll_core) at 250 MHz in two runs side by side, with the model's measurements at the corner beside them. In the co-simulated run the controller's RTL runs in ngspice through d_cosim and Icarus: the bench forces the band that the line's band table picks at the corner (band_force), releases reset at 0.5 ns, and lets the controller preset the loop, release it and raise lock; the reference stops at 650 ns, after which the lock flag must fall. The band, preset, pfd_en and gates reach the core through kit cells, and the eight outputs drive 100 fF each. Locked means that over the 20 cycles before the reference stops the error drifts by less than 1 ps per cycle (slope of a fitted line), vd lies inside W, and the lock flag is high; power is read over the same cycles with the gates open. The step run holds the core without the controller at chgtol = 3e-16, with the band, the codes and the preset tied as the controller holds them in lock and the gates shut. It starts with vd at the line's own lock point, releases the detector at 10 ns, settles for 28 cycles, holds 16 (one period of the divider), steps the reference by T/16 and runs 14 cycles more. The static error and the ripple are read over the held cycles, and the decay is the ratio of vd's increments from one cycle to the next after the step (kedrin.lock.increment_ratio), read halfway between comparisons, where the pumps are idle. The model's vd after the same step is read with the same estimator over the same span.

| Loop run (extracted line) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band forced | 1 | 0 | 2 |
| co-simulated: release, lock flag rise (ns) | 162, 542 | 162, 542 | 162, 542 |
| co-simulated: lock flag fall from the last divider edge (ns) | 120.3 | 139.9 | 120.6 |
| co-simulated: phase error at the ports (ps), vd in lock (mV) | 7.5, −105.0 | 14.4, −76.6 | 7.2, −127.2 |
| co-simulated: power, gates open (mW) | 5.01 | 4.28 | 6.08 |
| step run: phase error at the ports and after the detector's buffers (ps) | 8.82, 8.68 | 11.34, 10.93 | 7.97, 7.91 |
| step run: vd at its start and in lock (mV) | −107.4, −105.5 | −82.9, −76.9 | −127.0, −127.9 |
| per-cycle decay after the step, transistors and model (pairs of increments fitted) | 0.904, 0.903 (6) | 0.900, 0.919 (4) | 0.873, 0.888 (6) |
| first increment of vd after the step, transistors and model (mV) | 0.427, 0.424 | 0.368, 0.297 | 0.670, 0.601 |
| first departure after the step, transistors and model (ps) | 18.9, 21.8 | 13.5, 18.3 | 22.2, 25.1 |
| the model's own lock point (mV) | −94.0 | −84.8 | −108.6 |
| devices in the core (MOS and kit passives) | 2,588 | 2,588 | 2,588 |

At ss_hot the step run starts 6 mV from where it settles, and its 16 held cycles still carry the end of that settling, which is part of the 2.60 ps ripple. The model's lock point lies 8 to 19 mV from the transistors' (`signoff/pending`). The device count is over the plan's budget of 1,800. The interpolators and output buffers carry most of it, and the extraction splits the line's wide devices into fingers.

The model bench measures the blocks at each corner (line delay against vd in every band, the detector and pumps' net charge against phase offset, the pump currents and leak, the capacitance at the control nodes with every block on them, the comparator trips and the preset) and runs the loop model. Its figures at each corner:

| Model bench (parameters measured with the extracted line) | tt | ss_hot | ff_cold |
|---|---|---|---|
| capacitance at the control nodes (pF) | 2.15 | 2.15 | 2.18 |
| small-signal detector and pump gain (µA) | 38.5 | 32.0 | 49.0 |
| widest beta, and the bandwidth inside ±vlock only (MHz) | 0.135, 4.43 | 0.116, 3.32 | 0.157, 4.92 |
| per-cycle decay after a T/16 step at 250 MHz (band) | 0.905 (1) | 0.920 (0) | 0.923 (3) |
| first departure after the step (ps) | 21.8 | 18.3 | 17.6 |
| preset starts, and starts with a failed controller check | 144, 0 | 108, 0 | 180, 0 |

CPU time of each bench in that CI run, on 8 cores (cpu_s, seconds a corner or a sample), and each bench's total over its corners and samples:

| Bench | tt | ss_hot | ff_cold | ten samples at tt | CPU minutes in all |
|---|---|---|---|---|---|
| loop (extracted; co-simulated run, step run) | 2,422 (1,696, 1,528) | 2,111 (1,532, 1,211) | 3,353 (2,294, 1,692) | | 131.4 |
| interp (extracted) | | | | 193 to 219 each | 35.0 |
| line (extracted) | 486 | 476 | 532 | | 24.9 |
| buffer (extracted line's taps) | 475 | 451 | 537 | | 24.4 |
| model (extracted) | 444 | 467 | 393 | | 21.7 |
| pump | 59 | 60 | 64 | 63 to 70 each | 13.9 |
| line, band edges (delay line configuration, four corners) | 182 | 183 | 192 | | 12.3 (ss_cold 180) |
| pfd | 210 | 199 | 220 | | 10.5 |
| jitter (extracted, new) | 566 | | | | 9.4 |
| flow (no corners, new) | 296 | | | | 4.9 |
| logic (no corners) | 8 | | | | 0.1 |
| cap | 0.4 | 0.4 | 0.5 | | 0.0 |
| planted faults (capacitor on the model bench, detector on the pfd bench, logic) | | | | | 21.4, 11.7, 0.1 |

The two new benches, jitter and flow, add 14.4 CPU minutes. The whole run is over the 180 CPU minutes that a two-core machine allows within CI's time, and the loop bench is over its 30 minutes at every corner (both on `signoff/pending`).

## Departures from the plan

The floating capacitor is a reversed pair of nfet_01v8 gate capacitors in isolated p-wells, with no pMOS share (x = 0). The C-V sweep (`make cv`) shows that in this kit both usable pairs sit in depletion over W and bend the same way, so a pMOS share of 15 to 25 % makes the worst corner slightly worse. The x sweep is recorded in doc/cv/x_sweep.csv. The pMOS starving devices of the line and the preset switches of the pump are pfet_01v8_lvt, because a plain pfet_01v8 is below threshold with its gate at half the supply. doc/design_review.rst keeps both as open points for review.

The detector's reset pulse is 262 ps at tt, 360 ps at ss_hot and 199 ps at ff_cold (detector bench, schematic), longer than the plan's 150 to 250 ps. Each flip-flop output is buffered so that the pump and the reset see sharp edges, which brought the small-error gain of the detector and pumps from 1.42 times the pump current to within 10 % of it (doc/failures.rst). The longer pulse grows the pump-mismatch term of the static error, which the pump bench's ten-sample row holds.

The layout script draws each transistor itself from the kit's design rules rather than placing the kit's KLayout PCells, because those import gdsfactory and kfactory, which are not installed here and would be a generator library. LVS through Magic and netgen checks every device against the schematic.

The line's reference for the detector is ph0, the output of a replica stage ahead of stage 1, rather than the reference buffer's ref_pfd branch. The sampler is clocked by ph0 too, and ref_pfd only clocks the start gate (doc/line.rst and doc/pfd.rst).

The floating capacitor has 180 fingers a side (1.77 pF differential at tt, capacitor bench) instead of the plan's 1.3 pF, which sets the loop bandwidth with margin at every corner.

## Sign-off

The project needs the sign-off command `signoff`, installed on the build machine (`signoff help` describes it). `signoff run signoff/kedrin.toml` judges every row of the specification at every corner and ends with one verdict line. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending`, each with its reason. `signoff/kedrin.limits.toml` is the specification's locked copy and is never edited.

## Running it

On a fresh machine with the kit, ngspice and `signoff` installed:

| Command | What it does |
|---|---|
| `make run` | The closed loop at typical and 250 MHz (loop bench); prints its figures and writes `doc/plots/lock_transient.png`. |
| `make test` | What CI runs: builds every block against the kit, runs the unit tests, runs `signoff run` on each configuration in `signoff/` side by side (each into `build/logs/`, printed when it ends), and prints `signoff/pending`. |
| `make cv` | The capacitor's C-V and x sweeps at five corners, into `doc/cv/` and `doc/plots/`. |
| `make gds` | The drawn delay line from `layout/delay_line.py`, into `build/gds/delay_line.gds` (`make build` runs it first). |
| `make layout-plot` | The layout's picture, `doc/plots/delay_line_layout.png`, from the GDS. |
| `make tuning` | Delay against vd for the four bands at three corners, extracted line and schematic, into `doc/plots/tuning.png`. |
| `make steps` | The interpolator alone between ideal taps, every code at tt, into `doc/interpolator_steps.csv` (outside CI). |
| `make crossings` | Each block's shortest bench at the crossings of `benches/crossings.toml` (slow and cold, fast and hot at low supply, passives against transistors), into `doc/crossings.rst` and `doc/crossings.csv`. |
| `make flow` | The controller through the stock OpenROAD flow (`flow/run.sh`), into `build/flow/kedrin_ctrl`; about 5 CPU minutes. |
| `make flow-plot` | The flow, then the routed controller's picture, `doc/plots/controller_layout.png`. |
| `make jitter-plot` | The jitter bench at tt, then the phase noise by source, `doc/plots/phase_noise.png`. |
| `make jitter-check` | The jitter bench's sensitivity at ph4 read directly, and a seeded trrandom transient at that node against the estimate (outside CI, doc/jitter.rst). |
| `make core-transfer` | The whole core with vd held and the reference period stepped, at tt on the extracted line, at ngspice's default chgtol and at 1e-17, into `doc/core_transfer.csv` (`benches/core_transfer.py --chgtol` takes other tolerances). |
| `python3 benches/model_cases.py` | The model's parameter sets at tt, ss_hot and ff_cold, into `tests/cases/`, where the logic bench reads them. |

`make test` needs the Python packages in `requirements.txt` (`.ci/run` installs them), with the klayout module among them for the layout script, and Magic and netgen for signoff's layout checks.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit per block, and `dll_core.spice`, which wires them into the loop. |
| `layout/` | The delay line's layout script (klayout.db) and its plot. |
| `rtl/` | The controller, and the wrapper that ngspice's d_cosim runs in the loop bench. |
| `flow/` | The controller's OpenROAD flow script, its design config and constraints, and the routed layout's plot. |
| `logic/` | The cocotb harness that runs the controller around the loop model, the logic bench's cases and the reset test. |
| `benches/` | The operating point, the command benches that signoff runs, and the plot generators. |
| `kedrin/` | The loop model and the measurement code in Python (edges, phase error and step decay, band table, capacitance, pump and detector figures). |
| `sim/` | The development loop with behavioural blocks, used to close the loop before the swap to transistors. Never a sign-off bench. |
| `signoff/` | The configuration, the locked limits and the pending list. |
| `doc/` | Block notes, the design review table, design failures, the C-V tables and the plots. |
| `tests/` | Unit tests of the model and the measurement code; `tests/cases/` holds the model's parameter sets (generated by `benches/model_cases.py`), `tests/faults/` the planted faults. |
