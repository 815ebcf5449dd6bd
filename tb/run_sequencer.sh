#!/usr/bin/env bash
# gorkey sequencer bench run

set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
out=${SIGNOFF_DIR:-$root/build/sequencer}
mkdir -p "$out"

# Take the macro model, or the files named in SEQUENCER_MODEL
if [ -n "${SEQUENCER_MODEL:-}" ]; then
  model_files=$SEQUENCER_MODEL
else
  model_files=$(ls model/*.sv 2>/dev/null)
fi
if [ -z "$model_files" ] || ! grep -qs 'module gorkey_model' $model_files; then
  echo "error: module gorkey_model not found in model/" >&2
  exit 2
fi
for tool in iverilog vvp; do
  command -v $tool > /dev/null || { echo "error: $tool not found" >&2; exit 2; }
done

# Make the die, unless SEQUENCER_PARAMS names a parameter file from a model bench run
if [ -n "${SEQUENCER_PARAMS:-}" ]; then
  params=$SEQUENCER_PARAMS
  [ -f "$params" ] || { echo "error: $params not found" >&2; exit 2; }
else
  params=$out/sequencer_die.params
  python3 tb/sequencer_die.py "$params" | sed 's/^/sequencer: /'
  [ "${PIPESTATUS[0]}" -eq 0 ] || { echo "error: the die was not written" >&2; exit 1; }
fi

# Compile the bench, the sequencer and the model
echo "sequencer: compiling against" $model_files
if ! iverilog -g2012 -s sequencer_tb -o "$out/sequencer_tb.vvp" -I model \
    tb/sequencer_tb.sv rtl/gorkey_sequencer.sv $model_files > "$out/compile.log" 2>&1; then
  cat "$out/compile.log" >&2
  echo "error: the bench did not compile" >&2
  exit 1
fi

# Run it, bounded in time because a hung bench must not pass
echo "sequencer: simulating"
timeout 600 vvp -n "$out/sequencer_tb.vvp" "+gorkey_params=$params" > "$out/simulation.log" 2>&1
status=$?
grep -v -e '^failures = ' -e '\$finish called' "$out/simulation.log" | sed 's/^/sequencer: /'
if [ $status -ne 0 ]; then
  echo "error: vvp ended with status $status" >&2
  exit 1
fi

# Print the one figure
python3 flow/report.py bench "$out/simulation.log" failures
