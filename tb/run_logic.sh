#!/usr/bin/env bash
# Trim search testbench run
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
log=$out/trim_search_tb.log
mkdir -p "$out"

# Check the tools
for tool in iverilog vvp ngspice python3; do
  command -v "$tool" > /dev/null || { echo "run_logic: $tool is not installed"; exit 1; }
done

# Fit the typical plant from the block benches and write its spreads, unless plant files are
# given as arguments for a run by hand
if [ $# -gt 0 ]; then
  plants=("$@")
else
  if [ -z "${SIGNOFF_HEADER:-}" ] || [ -z "${SIGNOFF_NETLIST:-}" ]; then
    echo "run_logic: no plant files given and no SIGNOFF_HEADER and SIGNOFF_NETLIST to fit one"
    exit 1
  fi
  echo "run_logic: fitting the plant at ${SIGNOFF_CORNER:-its corner} in $out"
  SIGNOFF_DIR=$out python3 scripts/model_bench.py --plants
  mapfile -t plants < "$out/plants.txt"
fi
for file in "${plants[@]}"; do
  [ -s "$file" ] || { echo "run_logic: plant file $file is missing"; exit 1; }
done

# Compile the bench, the model and the logic
echo "run_logic: compiling into $out"
iverilog -g2012 -o "$out/trim_search_tb.vvp" tb/trim_search_tb.sv model/pulsegen.sv rtl/trim_search.sv

# Run every case
echo "run_logic: running with ${plants[*]}"
list=$(IFS=,; echo "${plants[*]}")
set +e
vvp -n "$out/trim_search_tb.vvp" +plants="$list" +model_params="${plants[0]}" | tee "$log"
status=${PIPESTATUS[0]}
set -e
if [ "$status" -ne 0 ]; then
  echo "run_logic: simulation ended with status $status"
  exit 1
fi

# Check that both figures were printed
for figure in failures code_error; do
  if ! grep -Eq "^$figure = [0-9]+$" "$log"; then
    echo "run_logic: no $figure line in $log"
    exit 1
  fi
done
echo "run_logic: done, log in $log"
