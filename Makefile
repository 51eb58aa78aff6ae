# Kedrin delay-locked loop
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := refbuf pfd pump bigcap delay_line interpolator outbuf sampler div16

.PHONY: all build gds layout-plot unit signoff test run cv tuning steps crossings gaps power-up core-transfer jitter-plot jitter-check plots pending clean

all: build

# every block netlists and reaches an operating point on its own
build: gds
	$(PYTHON) -m compileall -q kedrin benches logic
	$(PYTHON) benches/parse_check.py $(CELLS)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/kedrin_ctrl.vvp rtl/kedrin_ctrl.sv rtl/kedrin_ctrl_cosim.sv
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "read_slang rtl/kedrin_ctrl.sv; synth -top kedrin_ctrl; check -assert"

# the drawn delay line, read by the delay_line configuration
PYTHON_EXE ?= python3
gds:
	$(PYTHON_EXE) layout/delay_line.py

layout-plot: gds
	$(PYTHON_EXE) layout/plot.py

# the controller through the stock OpenROAD flow into build/flow/kedrin_ctrl, and its routed layout
.PHONY: flow flow-plot
flow:
	flow/run.sh

flow-plot: flow
	$(PYTHON_EXE) flow/plot.py

unit:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed whole when both have ended.
signoff: build
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); signoff run $$config > build/logs/signoff_$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; echo "== signoff run signoff/$${entry#*:}.toml"; cat build/logs/signoff_$${entry#*:}.log; \
	done; exit $$status

test: build unit signoff pending

# closed loop at typical, 250 MHz, with the lock-transient plot; the loop simulates the drawn line's extraction
run: gds
	signoff sim signoff/kedrin.toml loop --corner tt
	$(PYTHON) benches/lock_plot.py

cv:
	$(PYTHON) benches/cv_sweep.py

tuning:
	$(PYTHON) benches/tuning.py

# the interpolator alone between ideal taps, every code at tt, outside CI
steps:
	$(PYTHON) benches/steps.py

# each block's shortest bench at the crossings, outside CI
crossings:
	$(PYTHON) benches/crossings.py

# phase noise of ph8 by source, from the jitter bench at tt
jitter-plot:
	signoff sim signoff/kedrin.toml jitter --corner tt
	$(PYTHON) benches/jitter_plot.py

# the jitter bench's sensitivity and a seeded trrandom transient at one node, outside CI
jitter-check:
	signoff sim benches/jitter_check.toml jitter_check --corner tt

# the gap case at every corner: 1, 2, 3 and 7 missing reference pulses at 200, 250 and 300 MHz, outside CI
gaps: gds
	for corner in tt ss_hot ff_cold; do \
	  signoff sim benches/gap_sweep.toml gap_sweep --corner $$corner --out build/gaps/$$corner || exit 1; \
	done

# the pump bench, with its power-up run, at ss_cold, outside CI
power-up:
	signoff sim benches/power_up.toml pump --corner ss_cold --samples 0 --out build/power_up

# the core's transfer with vd held, at the loop deck's chgtol and at 1e-17, tt, outside CI
core-transfer:
	signoff sim benches/core_transfer.toml core_transfer --corner tt -j 2

plots: cv tuning steps run jitter-plot flow-plot

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

clean:
	rm -rf build
