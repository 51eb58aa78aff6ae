# Kedrin

Kedrin is an eight-phase delay-locked loop that clocks a time-interleaved SAR ADC on SKY130 at 1.8 V. A 200 to 300 MHz reference runs down a line of eight current-starved stages, and the loop holds the line's delay at one reference period, so the eight taps sit T/8 apart. Each pair of adjacent taps feeds a 32-step phase interpolator, and a gated buffer turns interpolators k and k+4 into the ADC's sampling phase k. The loop filter is one floating gate capacitor between the two differential control lines. Every block is a hand-written ngspice subcircuit on the kit's devices in `circuits/`, and a SystemVerilog controller (`rtl/kedrin_ctrl.sv`) on the chip's 50 MHz housekeeping clock starts the loop, searches its band, flags lock and loss of reference, and walks the interpolator codes.

The loop now calibrates itself. From reset the controller presets the loop, searches the four bands and raises lock, and a sampled z-domain model (`kedrin/model.py`), fed with block parameters that its bench measures at each corner, runs the controller's RTL from every preset start. The transistor loop runs with the controller co-simulated in ngspice. The interp and jitter benches, the controller's OpenROAD flow and the drawn delay line are not built yet; `signoff/pending` lists them with every row they hold open.

## Block diagram

```
ref_in ─ REFBUF ─┬─ ref_pfd ─────────── PFD (buffer, start gate) ── up/dn ── PUMP ─┬─ vcnt
                 │                        ▲ ph8 through a matched buffer            │ BIGCAP + two grounded caps
                 ├─ ref_line (gated by line_en) ─ DELAY_LINE ─ ph1 … ph8           └─ vcntb
                 │                 band[1:0], vcnt, vcntb       PUMP also: CMFB, preset, vd_fast, vd_slow
                 ├─ ref_samp ─ SAMPLER (ph1, ph3, ph5, ph7, ph8) ─ samp[4:0]
                 └─ ref_div ── DIV16 ─ ref_div16
ph(k), ph(k+1) ─ INTERPOLATOR k (Gray code latched on ph(k+3)) ─┐
                 OUTBUF k: set by interpolator k, cleared by interpolator k+4, gate k ─ clk_adc[k]
```

## Results

Every figure below is from the schematic, simulated by the named bench in the last full run of `bash .ci/run` (which runs `signoff run` on each configuration) in a fresh clone on 8 cores shared with other simulations, 58 minutes and 246 CPU minutes in all (tt: 1.8 V, 27 C; ss_hot: ss, 1.71 V, 125 C; ff_cold: ff, 1.89 V, -40 C). The model rows come from the loop model run on block parameters that the model bench measured on the schematic at the same corner. CI recomputes all of them. A dash means the row has no figure yet.

Specification rows:

| Row | Figure | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|---|
| band_low_edge | lowest frequency in some band (MHz) | ≤ 200 | 127.9 | 96.9 | 182.1 | line | met |
| band_high_edge | highest frequency in some band (MHz) | ≥ 300 | 427.2 | 316.0 | 597.6 | line | met |
| band_overlap | least overlap of adjacent bands (%) | ≥ 10 | 27.8 | 31.9 | 16.7 | line | met |
| band_one_period | slowest to fastest delay within a band | < 2 | 1.704 | 1.704 | 1.630 | line | met |
| cap_linearity_typical | capacitor (Cmax − Cmin)/(2 Cavg) over W (%) | ≤ 5 at tt | 1.43 |  |  | cap | met |
| cap_linearity | the same at every corner (%) | ≤ 10 | 1.43 | 2.18 | 0.88 | cap | met |
| cap_area_against_mim | gate area against twin grounded MIM (%) | stretch | 8.62 | 9.69 | 7.49 | cap | printed |
| lock_typical | transistor loop locked at 250 MHz, lock flag high | 1 at tt | 1 |  |  | loop | met |
| lock_every_corner | the same at every corner | 1 | 1 | 1 | 1 | loop | met |
| static_phase_error | reference against ph8 at the detector ports (ps) | ≤ 150 | 35.5 | 52.7 | 19.8 | loop | met |
| lock_flag_fall | lock flag after the reference stops (ns) | ≤ 200 | 115.2 | 115.2 | 115.2 | loop | met |
| power | supply power, locked, gates open (mW) | ≤ 12 at tt | 4.86 |  |  | loop | met |
| model_agreement | model's step decay against the transistors' (%) | ≤ 20 | 5.6 | 11.0 | 6.9 | loop | met |
| ripple_jitter | ph8 error peak to peak over 20 locked cycles (ps) | stretch ≤ 4 | 3.38 | 2.60 | 4.50 | loop | printed, missed at ff_cold |
| lock_time | reset to lock, band search included (µs) | ≤ 3 | 0.57 | 0.87 | 1.19 | model | met |
| no_false_lock | preset starts settling wrongly (of 144, 108, 144) | 0 | 0 | 0 | 0 | model | met |
| loop_bandwidth | widest loop bandwidth over bands, W and 200 to 300 MHz (MHz) | ≤ 10 | 4.75 | 3.84 | 5.76 | model | met |
| min_output_pulse | shortest output pulse (% of T) | ≥ 45 | 47.1 | 47.8 | 46.8 | buffer | met |
| logic_bench | failed checks of the logic bench around the model | 0 | 0 |  |  | logic | met |
| logic_reset | outputs unknown after reset in Icarus | 0 | 0 |  |  | logic | met |
| spacing_after_trim | adjacent-phase spacing error after trim (ps) | ≤ 20, 10 samples | — | — | — | interp | pending: bench not built |
| spacing_before_trim | the same before trim (ps) | stretch | — | — | — | interp | pending: bench not built |
| random_jitter | added random jitter at ph8 (ps rms) | ≤ 4 at tt | — | — | — | jitter | pending: bench not built |
| logic_slack, logic_routing | routed logic slack (ns), routing violations | ≥ 0, 0 | — |  |  | flow | pending: flow not built |

The project's own rows, from the design reviews:

| Row | Figure | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|---|
| detector_start_sign | wrong-sign comparisons after release, D from 0.3T to 1.7T | 0 | 0 | 0 | 0 | pfd | met |
| detector_buffer_skew | reference buffer against ph8 buffer (ps) | ≤ 5 | 0.04 | 0.01 | 0.00 | pfd | met |
| detector_dead_zone | offsets around the transfer's zero with under half the fitted charge (ps) | ≤ 5 | 0 | 0 | 0 | pfd | met |
| detector_gain | slope of net charge over ±40 ps against the pump current (%) | ≤ 20 | 8.1 | 7.8 | 9.5 | pfd | met |
| pump_match | up/down mismatch over W (%) | ≤ 5 | 0.22 | 0.25 | 0.25 | pump | met |
| pump_preset_margin | preset inside the vd_fast trip (mV) | ≥ 30 | 53.7 | 51.0 | 56.2 | pump | met |
| pump_leak | leak between the lines, ten mismatch samples at tt (nA) | ≤ 350 | 105.9 |  |  | pump | met |
| pump_match_mismatch | up/down mismatch, ten samples (%) | ≤ 5 | 1.82 |  |  | pump | met |
| pump_release_margin | preset margin after release, ten samples (mV) | ≥ 30 | 44.9 |  |  | pump | met |
| pump_mismatch_error | standing error from leak and mismatch at 200 MHz over the widest reset pulse, ten samples (ps) | ≤ 100 | 19.7 |  |  | pump | met |
| line_ph8_duty_low | ph8 duty, lowest over bands and W edges (%) | ≥ 40 | 41.95 | 41.32 | 43.53 | line | met |
| line_ph8_duty_high | ph8 duty, highest over bands and W edges (%) | ≤ 60 | 46.63 | 50.12 | 45.45 | line | met |

The ten-sample rows give the worst of ten fixed-seed mismatch samples at tt. In that run pump_mismatch_error took a 303 ps reset pulse; the bench now takes the repaired detector's 360 ps at ss_hot, which gives 20.7 ps on the same samples (pump bench, run outside CI).

The loop bench runs the whole transistor core (dll_core) at 250 MHz with the controller's RTL co-simulated in ngspice through d_cosim and Icarus. It forces the band that the line's band table picks at the corner (band_force), releases reset at 0.5 ns, and lets the controller preset the loop, release it and raise lock. Once lock has been high for a while it steps the reference by T/16, and after 24 more cycles it stops the reference, after which the lock flag must fall. The band, preset, pfd_en and gates reach the core through kit cells, and the eight outputs drive 100 fF each. Locked means that over the 20 cycles before the step the error drifts by less than 1 ps per cycle (slope of a fitted line), vd lies inside W, and the lock flag is high. The remaining figures of the same runs:

| Loop run (schematic, controller co-simulated) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band forced | 1 | 0 | 2 |
| release, lock flag rise (ns) | 162, 542 | 162, 522 | 162, 542 |
| vd in lock (mV) | −58.7 | −45.1 | −115.1 |
| phase error after the detector's buffers (ps) | 6.8 | 9.5 | 6.7 |
| lock flag fall from the last divider edge (ns) | 124.1 | 123.7 | 124.4 |
| per-cycle decay after the step, transistors and model | 0.904, 0.909 | 0.917, 0.924 | 0.894, 0.887 |
| first departure after the step, transistors and model (ps) | 20.1, 20.9 | 11.1, 17.4 | 28.9, 25.6 |
| devices in the core (MOS and kit passives) | 2,310 | 2,310 | 2,310 |

The transistors' decay is fitted on vd halfway between comparisons, where the pumps are idle, with kedrin.lock.decay_ratio (pairs of cycles averaged, pairs above three times the ripple). The error at the detector's ports carries 1 to 2 ps of edge-time noise at the deck's time step, which left only three to five pairs above that floor and gave 35 to 39 % of disagreement in an earlier run. The device count is over the plan's budget of 1,800. The interpolators and output buffers carry most of it.

The model bench measures the blocks at each corner (line delay against vd in every band, the detector and pumps' net charge against phase offset, the pump currents and leak, the capacitance at the control nodes with every block on them, the comparator trips and the preset) and runs the loop model. Its figures at each corner:

| Model bench (schematic parameters) | tt | ss_hot | ff_cold |
|---|---|---|---|
| capacitance at the control nodes (pF) | 2.07 | 2.07 | 2.10 |
| small-signal detector and pump gain (µA) | 38.4 | 32.1 | 49.6 |
| widest beta, and the bandwidth inside ±vlock only (MHz) | 0.138, 4.23 | 0.114, 3.09 | 0.158, 5.18 |
| per-cycle decay after a T/16 step at 250 MHz (band) | 0.910 (1) | 0.925 (0) | 0.889 (2) |
| first departure after the step (ps) | 20.9 | 17.4 | 25.6 |
| preset starts, and starts with a failed controller check | 144, 0 | 108, 0 | 144, 0 |

CPU time of each bench in that run, on 8 cores shared with other simulations (cpu_s, seconds a corner or a sample):

| Bench | tt | ss_hot | ff_cold | ten samples at tt |
|---|---|---|---|---|
| line | 305 | 295 | 327 | |
| cap | 0.6 | 0.6 | 0.6 | |
| pfd | 230 | 218 | 242 | |
| pump | 174 | 193 | 196 | 143 to 267 each |
| buffer | 623 | 560 | 634 | |
| model | 369 | 382 | 369 | |
| loop | 1,762 | 1,652 | 2,432 | |
| logic | 9 (no corners) | | | |

The model bench runs again at every corner for the planted capacitor fault, and the logic bench once for the planted logic fault. The whole run took about 250 CPU minutes, over the 200 that a two-core machine allows, and the loop bench at ff_cold is over its 30 minutes (both on `signoff/pending`). That run ended in SIGNOFF FAIL for two reasons that were mended after it and not rerun in full: the model_agreement row, met at every corner, was still on the pending list, and the planted capacitor fault crashed the model bench at ss_hot instead of failing its bandwidth row (doc/failures.rst). The pump bench has since been split into a short locked-charge run and a separate CMFB step, and the delay-line configuration no longer runs the line bench before the line is drawn.

## Departures from the plan

The floating capacitor is a reversed pair of nfet_01v8 gate capacitors in isolated p-wells, with no pMOS share (x = 0). The C-V sweep (`make cv`) shows that in this kit both usable pairs sit in depletion over W and bend the same way, so a pMOS share of 15 to 25 % makes the worst corner slightly worse. The x sweep is recorded in doc/cv/x_sweep.csv. The pMOS starving devices of the line and the preset switches of the pump are pfet_01v8_lvt, because a plain pfet_01v8 is below threshold with its gate at half the supply. doc/design_review.rst keeps both as open points for review.

The detector's reset pulse is 262 ps at tt, 360 ps at ss_hot and 199 ps at ff_cold (detector bench, schematic), longer than the plan's 150 to 250 ps. Each flip-flop output is buffered so that the pump and the reset see sharp edges, which brought the small-error gain of the detector and pumps from 1.42 times the pump current to within 10 % of it (doc/failures.rst). The longer pulse grows the pump-mismatch term of the static error, which the pump bench's ten-sample row holds.

The floating capacitor has 180 fingers a side (1.77 pF differential at tt, capacitor bench) instead of the plan's 1.3 pF, which sets the loop bandwidth with margin at every corner.

## Sign-off

The project needs the sign-off command `signoff`, installed on the build machine (`signoff help` describes it). `signoff run signoff/kedrin.toml` judges every row of the specification at every corner and ends with one verdict line. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending`, each with its reason. `signoff/kedrin.limits.toml` is the specification's locked copy and is never edited.

## Running it

On a fresh machine with the kit, ngspice and `signoff` installed:

| Command | What it does |
|---|---|
| `make run` | The closed loop at typical and 250 MHz (loop bench); prints its figures and writes `doc/plots/lock_transient.png`. |
| `make test` | What CI runs: builds every block against the kit, runs the unit tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. |
| `make cv` | The capacitor's C-V and x sweeps at five corners, into `doc/cv/` and `doc/plots/`. |
| `make tuning` | Delay against vd for the four bands at three corners, into `doc/plots/tuning.png`. |
| `make crossings` | Each block's shortest bench at the crossings of `benches/crossings.toml` (slow and cold, fast and hot at low supply, passives against transistors), into `doc/crossings.rst` and `doc/crossings.csv`. |
| `python3 benches/model_cases.py` | The model's parameter sets at tt, ss_hot and ff_cold, into `tests/cases/`, where the logic bench reads them. |

`make test` needs the Python packages in `requirements.txt` (`.ci/run` installs them).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit per block, and `dll_core.spice`, which wires them into the loop. |
| `rtl/` | The controller, and the wrapper that ngspice's d_cosim runs in the loop bench. |
| `logic/` | The cocotb harness that runs the controller around the loop model, the logic bench's cases and the reset test. |
| `benches/` | The operating point, the command benches that signoff runs, and the plot generators. |
| `kedrin/` | The loop model and the measurement code in Python (edges, phase error and step decay, band table, capacitance, pump and detector figures). |
| `sim/` | The development loop with behavioural blocks, used to close the loop before the swap to transistors. Never a sign-off bench. |
| `signoff/` | The configuration, the locked limits and the pending list. |
| `doc/` | Block notes, the design review table, design failures, the C-V tables and the plots. |
| `tests/` | Unit tests of the model and the measurement code; `tests/cases/` holds the model's parameter sets (generated by `benches/model_cases.py`), `tests/faults/` the planted faults. |
