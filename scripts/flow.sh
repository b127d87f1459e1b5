#!/bin/bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
[ -n "$out" ] || { echo "usage: scripts/flow.sh OUT (or run under signoff, which sets SIGNOFF_DIR)" >&2; exit 2; }
mkdir -p "$out"
out=$(cd "$out" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$out/orfs
run=ihp-sg13g2/kohva_ctrl/base

# FLOW
# ORFS runs from its own tree but writes only under WORK_HOME, afresh each time.
# Tools get a HOME of their own, so no user settings reach the run, and the final report's
# pictures keep their Qt runtime folder here too.
rm -rf "$work"
mkdir -p "$out/home/runtime"
chmod 700 "$out/home/runtime"
if ! HOME=$out/home XDG_RUNTIME_DIR=$out/home/runtime make -C "$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    echo "flow: ORFS stopped, see $out/flow.log" >&2
    exit 1
fi

# FIGURES
python3 "$root/scripts/flow_report.py" "$work/reports/$run/6_kohva_checks.rpt" \
    "$work/logs/$run/5_2_route.log" "$work/reports/$run/5_route_drc.rpt"
