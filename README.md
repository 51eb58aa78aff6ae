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

RESULTS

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
