#!/bin/sh
set -u

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/orfs
: "${FLOW_HOME:?FLOW_HOME is not set}"
reports=$work/reports/ihp-sg13g2/kosvel_ctrl/base
logs=$work/logs/ihp-sg13g2/kosvel_ctrl/base

flow() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" KOSVEL_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=2 "$@"
}

rm -rf "$work"
mkdir -p "$work" || exit 1

# FLOW
if ! flow finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

# SLACK AFTER ROUTING
if ! flow run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=kosvel_timing >"$work/timing.log" 2>&1; then
  tail -n 30 "$work/timing.log" >&2
  echo "flow: timing after routing failed, see $work/timing.log" >&2
  exit 1
fi

python3 "$root/flow/results.py" "$reports" "$logs/5_2_route.json"
