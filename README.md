# Kedrin

Kedrin is an eight-phase delay-locked loop that clocks a time-interleaved SAR ADC on SKY130 at 1.8 V. A 200 to 300 MHz reference runs down a line of eight current-starved stages, and the loop holds the line's delay at one reference period, so the eight taps sit T/8 apart. Each pair of adjacent taps feeds a 32-step phase interpolator, and a gated buffer turns interpolators k and k+4 into the ADC's sampling phase k. The loop filter is one floating gate capacitor between the two differential control lines. Every block is a hand-written ngspice subcircuit on the kit's devices in `circuits/`.

This is the first closed loop. Every analog block exists as transistors, and the loop locks on them at tt, ss_hot and ff_cold. The SystemVerilog controller, the z-domain model, the mismatch and jitter benches, and the drawn delay line are not built yet; `signoff/pending` lists them with every row they hold open.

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

Every figure below is from the schematic, simulated by the named bench under `signoff run signoff/kedrin.toml` (tt: 1.8 V, 27 C; ss_hot: ss, 1.71 V, 125 C; ff_cold: ff, 1.89 V, -40 C). The figures are those of the last full run in a fresh clone (`bash .ci/run`, 24 minutes on 8 cores), except the loop rows, which come from `signoff sim signoff/kedrin.toml loop --corner CORNER` after the tap wire estimates were added to the core. CI recomputes all of them. A dash means the row has no figure yet.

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
| lock_typical | transistor loop locked at 250 MHz | 1 at tt | 1 |  |  | loop | met |
| lock_every_corner | the same at every corner | 1 | 1 | 1 | 1 | loop | met |
| static_phase_error | reference against ph8 at the detector ports (ps) | ≤ 150 | 31.9 | 50.1 | 15.4 | loop | met |
| power | supply power, locked, gates open (mW) | ≤ 12 at tt | 4.70 |  |  | loop | met |
| ripple_jitter | ph8 error peak to peak over 20 locked cycles (ps) | stretch ≤ 4 | 4.12 | 8.69 | 4.53 | loop | printed, missed |
| min_output_pulse | shortest output pulse (% of T) | ≥ 45 | 47.1 | 47.8 | 46.8 | buffer | met |
| lock_flag_fall | lock flag after the reference stops (ns) | ≤ 200 | — | — | — | loop | pending: no controller yet |
| model_agreement | model against transistors after a step (%) | ≤ 20 | — | — | — | loop | pending: no model yet |
| lock_time | reset to lock, band search included (µs) | ≤ 3 | — | — | — | model | pending: no model yet |
| no_false_lock | preset starts settling wrongly | 0 | — | — | — | model | pending: no model yet |
| loop_bandwidth | largest loop bandwidth (MHz) | ≤ 10 | — | — | — | model | pending: no model yet, at risk (see below) |
| spacing_after_trim | adjacent-phase spacing error after trim (ps) | ≤ 20, 10 samples | — | — | — | interp | pending: bench not built |
| spacing_before_trim | the same before trim (ps) | stretch | — | — | — | interp | pending: bench not built |
| random_jitter | added random jitter at ph8 (ps rms) | ≤ 4 at tt | — | — | — | jitter | pending: bench not built |
| logic_bench, logic_reset | logic bench failures, unknown outputs after reset | 0 | — |  |  | logic | pending: no controller yet |
| logic_slack, logic_routing | routed logic slack (ns), routing violations | ≥ 0, 0 | — |  |  | flow | pending: no controller yet |

The project's own rows, from the design review:

| Row | Figure | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|---|
| detector_start_sign | wrong-sign comparisons after release, D from 0.3T to 1.7T | 0 | 0 | 0 | 0 | pfd | met |
| detector_buffer_skew | reference buffer against ph8 buffer (ps) | ≤ 5 | 0.04 | 0.01 | 0.00 | pfd | met |
| pump_match | up/down mismatch over W (%) | ≤ 5 | 0.34 | 0.42 | 0.39 | pump | met |
| pump_preset_margin | preset inside the vd_fast threshold (mV) | ≥ 30 | 54.1 | 52.0 | 56.2 | pump | met |
| line_ph8_duty_low | ph8 duty, lowest over bands and W edges (%) | ≥ 40 | 41.95 | 41.32 | 43.53 | line | met |
| line_ph8_duty_high | ph8 duty, highest over bands and W edges (%) | ≤ 60 | 46.63 | 50.12 | 45.45 | line | met |

The loop bench runs the whole transistor core (dll_core) at 250 MHz with the band that the line run at the same corner picks, starts from the preset with pfd_en low, releases at 15 ns, steps the reference by T/16 at 290 ns and stops at 430 ns. The band and the controls reach the core through kit cells, and the eight outputs drive 100 fF each. Locked means that over the 20 cycles before the step, and again over the last 20, the error drifts by less than 1 ps per cycle (slope of a fitted line) and vd lies inside W. The remaining figures of the same runs:

| Loop run (schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band picked | 1 | 0 | 2 |
| vd in lock (mV) | −60 | −44 | −118 |
| phase error after the detector's buffers (ps) | 3.7 | 5.2 | 3.0 |
| settling time constant after the step (ns) | 13.1 | 24.2 | 25.4 |
| clk_adc1 duty, median and least of 82 pulses (%) | 49.9, 48.6 | 50.1, 48.5 | 49.7, 48.8 |
| devices in the core (MOS and kit passives) | 2,272 | 2,272 | 2,272 |
| CPU time of the run, 3 runs at once (s) | 811 | 653 | 1,141 |

The device count is over the plan's budget of 1,800. The interpolators (132 devices each) and output buffers (51 each) carry most of it. The CPU time stays under the 25 minutes a corner that the plan allows, with the KLU solver. It moves with the machine's load: similar decks took 566 to 1,306 s over three runs.

The step time constants put the loop's bandwidth above the 10 MHz limit at tt (a first-order loop with 13 ns at 250 MHz gives about 12 MHz). The loop_bandwidth row waits for the model, but the pump current or the capacitance will have to move first. The loop locks at vd = −44 to −118 mV, inside the inner window at every corner, and at tt within 6 mV of where the line bench's band table puts the 250 MHz lock point.

![Lock transient, loop bench, tt, schematic](doc/plots/lock_transient.png)


## Departures from the plan

The floating capacitor is a reversed pair of nfet_01v8 gate capacitors in isolated p-wells, with no pMOS share (x = 0). The C-V sweep (`make cv`) shows that in this kit both usable pairs sit in depletion over W and bend the same way, so a pMOS share of 15 to 25 % makes the worst corner slightly worse. The x sweep is recorded in doc/cv/x_sweep.csv. The pMOS starving devices of the line and the preset switches of the pump are pfet_01v8_lvt, because a plain pfet_01v8 is below threshold with its gate at half the supply. doc/design_review.rst keeps both as open points for review.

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

`make test` needs the Python packages in `requirements.txt` (`.ci/run` installs them).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit per block, and `dll_core.spice`, which wires them into the loop. |
| `benches/` | The operating point, the command benches that signoff runs, and the plot generators. |
| `kedrin/` | Measurement code in Python (edges, phase error, band table, capacitance, pump and detector figures). |
| `sim/` | The development loop with behavioural blocks, used to close the loop before the swap to transistors. Never a sign-off bench. |
| `signoff/` | The configuration, the locked limits and the pending list. |
| `doc/` | Block notes, the design review table, design failures, the C-V tables and the plots. |
| `tests/` | Unit tests of the measurement code. |
