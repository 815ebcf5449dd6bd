#!/usr/bin/env bash
# gorkey sequencer reset test run

set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
out=${SIGNOFF_DIR:-$root/build/sequencer_reset}
mkdir -p "$out"

# Test the RTL, or a synthesized netlist given as the argument with the kit's cell models
design=rtl/gorkey_sequencer.sv
cells=
if [ $# -ge 1 ]; then
  design=$1
  kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
  cells="$kit/sg13g2_udp.v $kit/sg13g2_stdcell.v"
  for file in $cells; do
    [ -f "$file" ] || { echo "error: $file not found" >&2; exit 2; }
  done
fi
[ -f "$design" ] || { echo "error: $design not found" >&2; exit 2; }
for tool in iverilog vvp; do
  command -v $tool > /dev/null || { echo "error: $tool not found" >&2; exit 2; }
done

# Compile
echo "reset: compiling $design"
if ! iverilog -g2012 -s sequencer_reset_tb -o "$out/reset_tb.vvp" tb/sequencer_reset_tb.sv "$design" $cells \
    > "$out/compile.log" 2>&1; then
  cat "$out/compile.log" >&2
  echo "error: the reset test did not compile" >&2
  exit 1
fi

# Simulate, bounded in time
echo "reset: simulating"
timeout 300 vvp -n "$out/reset_tb.vvp" > "$out/simulation.log" 2>&1
status=$?
grep -v -e '^unknown_outputs = ' -e '\$finish called' "$out/simulation.log" | sed 's/^/reset: /'
if [ $status -ne 0 ]; then
  echo "error: vvp ended with status $status" >&2
  exit 1
fi

# Print the one figure
python3 flow/report.py bench "$out/simulation.log" unknown_outputs
