# Kedrin

Kedrin is an eight-phase delay-locked loop that clocks a time-interleaved SAR ADC on SKY130 at 1.8 V. A 200 to 300 MHz reference runs down a line of eight current-starved stages, and the loop holds the line's delay at one reference period, so the eight taps sit T/8 apart. Each pair of adjacent taps feeds a 32-step phase interpolator, and a gated buffer turns interpolators k and k+4 into the ADC's sampling phase k. The loop filter is one floating gate capacitor between the two differential control lines. Every block is a hand-written ngspice subcircuit on the kit's devices in `circuits/`.

This is the first closed loop. Every analog block exists as transistors and the loop locks at typical on them. The SystemVerilog controller, the z-domain model, the mismatch and jitter benches, and the drawn delay line are not built yet; `signoff/pending` lists them with every row they hold open.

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

Every figure below is from the schematic, simulated by the named bench through `signoff sim signoff/kedrin.toml BENCH --corner CORNER` (tt: 1.8 V, 27 C; ss_hot: ss, 1.71 V, 125 C; ff_cold: ff, 1.89 V, -40 C). `signoff run` recomputes all of them in CI. A dash means the row has no figure yet.

RESULTS_TABLE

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
