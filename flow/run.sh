#!/usr/bin/env bash
# HERD trim SAR through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ $# -ne 1 ]]; then
  echo "usage: bash flow/run.sh WORK_FOLDER" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
openroad=${OPENROAD_EXE:-openroad}
python=${PYTHON:-python3}
mkdir -p "$1"
work=$(cd "$1" && pwd)
case "$work/" in
  "$(cd "$FLOW_HOME" && pwd)"/*)
    echo "run.sh: the work folder must lie outside $FLOW_HOME" >&2
    exit 2
    ;;
esac

# Clear what an earlier run left
rm -rf "$work"/{src,logs,objects,reports,results} "$work"/flow.log "$work"/slack_*.log "$work"/paths_*.rpt

# Copy the RTL and the flow setup outside the repository
echo "run.sh: sources in $work/src"
mkdir -p "$work/src"
cp "$root/logic/herd_trim_sar.sv" "$root"/flow/{config.mk,herd_trim_sar.sdc,make_tracks.tcl,fastroute.tcl} "$work/src/"

# Run the stock flow to a routed and filled database
# Yosys's abc can hang where TMPDIR is a long path, so it is pointed at /tmp.
echo "run.sh: OpenROAD flow on 2 cores, log in $work/flow.log"
start=$SECONDS
status=0
(cd "$work" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$work/src/config.mk" \
  WORK_HOME="$work" NUM_CORES=2 2>&1) | tee "$work/flow.log" |
  sed -un 's/^Running \([a-z_]*\)\.tcl, stage \(.*\)$/run.sh: stage \2/p' || status=$?
if [[ $status -ne 0 ]]; then
  echo "run.sh: the flow failed (exit $status)" >&2
  tail -n 30 "$work/flow.log" >&2
  exit 1
fi
echo "run.sh: flow done in $((SECONDS - start)) s"

# Time the final database with one Liberty corner at a time
results="$work/results/ihp-sg13g2/herd_trim_sar/base"
libraries="$FLOW_HOME/platforms/ihp-sg13g2/lib"
declare -A liberty=(
  [slow]="$libraries/sg13g2_stdcell_slow_1p08V_125C.lib"
  [fast]="$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib"
)
for corner in slow fast; do
  echo "run.sh: timing at the $corner corner, log in $work/slack_$corner.log"
  HERD_LIBERTY=${liberty[$corner]} HERD_RESULTS=$results HERD_SDC="$work/src/herd_trim_sar.sdc" \
    HERD_PATHS="$work/paths_$corner.rpt" \
    "$openroad" -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 || {
    echo "run.sh: timing at the $corner corner failed" >&2
    tail -n 20 "$work/slack_$corner.log" >&2
    exit 1
  }
done

# Print the figures
logs="$work/logs/ihp-sg13g2/herd_trim_sar/base"
reports="$work/reports/ihp-sg13g2/herd_trim_sar/base"
"$python" "$root/flow/flow_report.py" --setup "$work/slack_slow.log" --hold "$work/slack_fast.log" \
  --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
