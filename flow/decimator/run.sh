#!/bin/bash
set -euo pipefail

export PROJECT_ROOT=$(pwd)
export WORK_HOME=$PROJECT_ROOT/build/flow/decimator
export NUM_CORES=1
export DECIMATOR_SDC=$PROJECT_ROOT/flow/decimator/constraint.sdc
export RESULTS=$WORK_HOME/results/sky130hd/decimator/base
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
FIGURES=$WORK_HOME/figures.txt

# FLOW
# An old run could hand its figures on, so the folder is emptied first.
rm -rf "$WORK_HOME"
mkdir -p "$WORK_HOME"
make -C "$FLOW_HOME" DESIGN_CONFIG="$PROJECT_ROOT/flow/decimator/config.mk" finish > "$WORK_HOME/flow.log" 2>&1 \
  || { tail -40 "$WORK_HOME/flow.log"; echo "flow failed, see $WORK_HOME/flow.log" >&2; exit 1; }

# SLACK AT EACH CORNER
: > "$FIGURES"
for corner in slow fast; do
  case $corner in
    slow) lib=$LIB/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$LIB/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  CORNER=$corner CORNER_LIB=$lib openroad -no_init -exit "$PROJECT_ROOT/flow/decimator/slack.tcl" \
    > "$WORK_HOME/slack_$corner.log" 2>&1 || { tail -20 "$WORK_HOME/slack_$corner.log"; exit 1; }
  grep -E '^(setup|hold)_slack_' "$WORK_HOME/slack_$corner.log" >> "$FIGURES" || true
done

# ROUTE VIOLATIONS
python3 "$PROJECT_ROOT/py/cutloss/logic.py" route "$WORK_HOME/logs/sky130hd/decimator/base/5_2_route.log" >> "$FIGURES"

cat "$FIGURES"
python3 "$PROJECT_ROOT/py/cutloss/logic.py" require "$FIGURES" \
  setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns route_violations
