#!/usr/bin/env bash
set -euo pipefail

PROJECT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
# Work folder, build/flow unless given
WORK=$(mkdir -p "${1:-$PROJECT/build/flow}" && cd "${1:-$PROJECT/build/flow}" && pwd)
RESULTS=$WORK/results/sky130hd/swavelo_logic/base
REPORTS=$WORK/reports/sky130hd/swavelo_logic/base

# Yosys's abc hangs with a long TMPDIR and no TERM.
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

# STOCK FLOW
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$PROJECT/flow/config.mk" WORK_HOME="$WORK" FLOW_VARIANT=base finish

# POWER AT TYPICAL AND GATE NETLIST
RESULTS_DIR=$RESULTS REPORTS_DIR=$REPORTS NETLIST=$WORK/swavelo_logic.v \
  TT_LIB_FILE=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
  openroad -no_init -no_splash -threads 1 -exit "$PROJECT/flow/power_tt.tcl" > "$WORK/power_tt.log" 2>&1 \
  || { cat "$WORK/power_tt.log"; exit 1; }
test -s "$REPORTS/6_power_tt.rpt"
test -s "$WORK/swavelo_logic.v"
