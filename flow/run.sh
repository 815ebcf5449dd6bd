#!/usr/bin/env bash
# gorkey sequencer place and route

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
  run=${1:-$SIGNOFF_DIR/flow}
else
  run=${1:-$root/build/flow}
fi
flow_home=${FLOW_HOME:?FLOW_HOME is not set}

# Start from an empty run folder, which must lie under build/, /tmp or SIGNOFF_DIR
run=$(realpath -m "$run")
case "$run/" in
  "$flow_home"/*) echo "error: the run folder must lie outside FLOW_HOME" >&2; exit 2 ;;
  "$root"/build/?*|/tmp/?*) ;;
  "${SIGNOFF_DIR:-/nowhere}"/?*) ;;
  *) echo "error: the run folder $run is not under build/, /tmp or SIGNOFF_DIR" >&2; exit 2 ;;
esac
rm -rf "$run"
mkdir -p "$run"
cd "$run"
start=$(date +%s)

# Run the stock flow to the final layout
echo "flow: running OpenROAD-flow-scripts in $run"
if ! make -f "$flow_home/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    SEQUENCER_ROOT="$root" \
    WORK_HOME="$run" \
    NUM_CORES=2 \
    finish > "$run/flow.log" 2>&1; then
  tail -n 40 "$run/flow.log" >&2
  echo "error: the flow failed, see $run/flow.log" >&2
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

results=$run/results/ihp-sg13g2/gorkey_sequencer/base
reports=$run/reports/ihp-sg13g2/gorkey_sequencer/base
logs=$run/logs/ihp-sg13g2/gorkey_sequencer/base
platform=$flow_home/platforms/ihp-sg13g2
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$reports/5_route_drc.rpt" \
    "$logs/5_2_route.log"; do
  if [ ! -f "$file" ]; then
    echo "error: $file is missing" >&2
    exit 1
  fi
done

# Time each corner in its own session
for corner in slow fast; do
  if [ $corner = slow ]; then
    lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
  else
    lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
  fi
  echo "flow: timing the routed design at the $corner corner"
  if ! STA_ODB=$results/6_final.odb STA_LIB=$lib STA_SDC=$root/flow/constraint.sdc \
      STA_SPEF=$results/6_final.spef \
      openroad -exit -no_init "$root/flow/sta.tcl" > "$run/sta_$corner.log" 2>&1; then
    tail -n 20 "$run/sta_$corner.log" >&2
    echo "error: timing at the $corner corner failed" >&2
    exit 1
  fi
done

# Collect the figures
python3 "$root/flow/report.py" flow "$run" "$reports/5_route_drc.rpt" "$logs/5_2_route.log" \
  "$results/1_2_yosys.v" "$results/6_final.v"
