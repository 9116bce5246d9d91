#!/usr/bin/env bash
# Reset test of the trim search in Icarus
set -euo pipefail

rtl=${1:-rtl/trim_search.sv}
work=${SIGNOFF_DIR:-build/reset}

fail() {
  echo "reset: $*" >&2
  exit 1
}

for tool in iverilog vvp; do
  command -v $tool > /dev/null || fail "$tool is not installed"
done
[ -f "$rtl" ] && [ -f tb/reset_test.sv ] || fail "run this from the project root"
mkdir -p "$work"

# The testbench goes first so that its timescale also covers the design.
echo "reset: compiling $rtl"
iverilog -g2012 -o "$work/reset_test.vvp" tb/reset_test.sv "$rtl" || fail "compilation failed"

echo "reset: running"
vvp -n "$work/reset_test.vvp" | tee "$work/reset_test.log" || fail "simulation failed"
last=$(tail -n 1 "$work/reset_test.log")
[[ $last =~ ^unknown_outputs\ =\ [0-9]+$ ]] || fail "the simulation did not finish its count"
