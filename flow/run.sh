#!/usr/bin/env bash
# Runs the controller through the stock flow into build/flow/NAME (default kedrin_ctrl), log in flow.log there.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow/${1:-kedrin_ctrl}
rm -rf "$work"
mkdir -p "$work"

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish 2>&1 | tee "$work/flow.log"
