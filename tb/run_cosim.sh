#!/usr/bin/env bash
# gorkey sequencer d_cosim run

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/cosim}
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2
mkdir -p "$out"

# Compile the sequencer alone, in ns, for ivlng
echo "cosim: compiling rtl/gorkey_sequencer.sv"
printf '+timescale+1ns/1ps\n' > "$out/timescale.cmd"
iverilog -g2012 -c "$out/timescale.cmd" -o "$out/gorkey_sequencer.vvp" "$root/rtl/gorkey_sequencer.sv"

# Write the models, the kit's cells and one thread for ngspice
cat > "$out/.spiceinit" <<SPICEINIT
set num_threads=1
set ng_nomodcheck
osdi $kit/libs.tech/ngspice/osdi/psp103.osdi
SPICEINIT
cat > "$out/cosim_header.spice" <<HEADER
* gorkey sequencer d_cosim models, written by tb/run_cosim.sh
.lib $kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 27
.param vdd=1.2
HEADER
cp "$root/tb/sequencer_cosim.sp" "$out/"

# Simulate
echo "cosim: simulating one pair"
cd "$out"
if ! ngspice -b sequencer_cosim.sp > ngspice.log 2>&1; then
  tail -n 20 ngspice.log >&2
  echo "error: ngspice failed" >&2
  exit 1
fi
grep -E '^(taken_us|first_address_us|az_fall_us|second_address_us|az_rise_us|strobe_us|a6_rise_ns|az_reset_v|msel_v|taken_after_v|pair_bit_v) = ' ngspice.log \
  || { tail -n 20 ngspice.log >&2; echo "error: no figures in ngspice.log" >&2; exit 1; }
