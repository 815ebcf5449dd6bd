#!/usr/bin/env bash
# gorkey read gateway build

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

# Link the wrapper as a .v file, because vlnggen names its library after the first one
ln -sf "$root/tb/read_gateway.sv" read_gateway.v
rm -f read_gateway.so

# Compile the gateway and the sequencer into read_gateway.so in this folder
echo "read_build: compiling tb/read_gateway.sv and rtl/gorkey_sequencer.sv with vlnggen"
if ! ngspice vlnggen -- -Wall --top-module read_gateway read_gateway.v "$root/rtl/gorkey_sequencer.sv" \
    > read_build.log 2>&1 || [ ! -f read_gateway.so ]; then
  tail -n 20 read_build.log >&2
  echo "read_build: vlnggen failed, see read_build.log" >&2
  exit 1
fi
echo "read_build: wrote $(pwd)/read_gateway.so"
