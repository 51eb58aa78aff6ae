# Kedrin controller on the stock OpenROAD-flow-scripts flow (flow/run.sh)
KEDRIN := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = kedrin_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(KEDRIN)/rtl/kedrin_ctrl.sv
export SDC_FILE = $(KEDRIN)/flow/constraint.sdc

# synthesis
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
# The flow would take the SDC's period (in ns) as picoseconds for ABC.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Liberty corners. The kit offers no 125 C or 1.71 V view, so slow is ss at 100 C and 1.60 V (the hottest ss view,
# below 1.71 V) and fast is ff at -40 C and 1.95 V (the nearest ff above 1.89 V).
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN = 4

# timing repair
export HOLD_SLACK_MARGIN = 0.1

# The port delays count from the clock tree's mean arrival, known only once the tree is built, so the flow's own
# repair after CTS is replaced by one that reads the constraints again first. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KEDRIN)/flow/post_cts.tcl
export KEDRIN_SDC = $(SDC_FILE)

# reports
export POST_FINAL_REPORT_TCL = $(KEDRIN)/flow/final_report.tcl

# run
export NUM_CORES = 2
export OR_SEED = 1
