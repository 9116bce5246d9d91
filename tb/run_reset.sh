#!/usr/bin/env bash
# Reset test of the trim search in Icarus, RTL and gates
set -euo pipefail

rtl=${1:-rtl/trim_search.sv}
work=${SIGNOFF_DIR:-build/reset}
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
models=("$cells/verilog/sg13g2_stdcell.v" "$cells/verilog/sg13g2_udp.v")

fail() {
  echo "reset: $*" >&2
  exit 1
}

for tool in iverilog vvp yosys; do
  command -v $tool > /dev/null || fail "$tool is not installed"
done
[ -f "$rtl" ] && [ -f tb/reset_test.sv ] || fail "run this from the project root"
for file in "$liberty" "${models[@]}"; do
  [ -s "$file" ] || fail "the kit's file $file is missing"
done
mkdir -p "$work"

# Run the test on one view and return its count of unknown output bits
run_view() {
  local view=$1
  shift
  local log=$work/reset_$view.log

  # The testbench goes first so that its timescale also covers the design.
  echo "reset: compiling the $view view" >&2
  iverilog -g2012 -o "$work/reset_$view.vvp" tb/reset_test.sv "$@" \
    > "$work/iverilog_$view.log" 2>&1 || { cat "$work/iverilog_$view.log" >&2; fail "compilation of the $view view failed"; }
  echo "reset: running the $view view" >&2
  vvp -n "$work/reset_$view.vvp" > "$log" || { cat "$log" >&2; fail "simulation of the $view view failed"; }
  sed "s/^/  $view: /" "$log" >&2
  local last
  last=$(tail -n 1 "$log")
  [[ $last =~ ^unknown_outputs\ =\ ([0-9]+)$ ]] || fail "the $view view did not finish its count"
  echo "${BASH_REMATCH[1]}"
}

# Map the logic to the kit's 1.2 V cells as the flow does, without the cells that the flow
# leaves out. In the gates an unknown state is not absorbed by a default branch.
echo "reset: synthesising $rtl"
dont_use="-dont_use sg13g2_lgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2"
yosys -q -l "$work/yosys.log" -p "
  read_slang $rtl --top trim_search
  synth -top trim_search -flatten
  dfflibmap -liberty $liberty $dont_use
  abc -liberty $liberty $dont_use
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  opt_clean -purge
  stat -liberty $liberty
  write_verilog -noattr -noexpr $work/trim_search_gates.v" > /dev/null || fail "synthesis failed, see $work/yosys.log"
cells_used=$(grep -c "^ *sg13g2_" "$work/trim_search_gates.v" || true)
[ "$cells_used" -gt 0 ] || fail "the synthesised netlist has no kit cell"
echo "reset: $cells_used cells in $work/trim_search_gates.v"

rtl_unknown=$(run_view rtl "$rtl")
gate_unknown=$(run_view gates "$work/trim_search_gates.v" "${models[@]}")
echo "rtl_unknown_outputs = $rtl_unknown"
echo "gate_unknown_outputs = $gate_unknown"
echo "unknown_outputs = $((rtl_unknown + gate_unknown))"
