#!/usr/bin/env bash
# Trim search through the OpenROAD flow
set -euo pipefail

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
platform=ihp-sg13g2
design=trim_search
results=$work/results/$platform/$design/base
logs=$work/logs/$platform/$design/base
lib_dir=$flow_home/platforms/$platform/lib
rcx_dir=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/librelane/openrcx

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Tools and sources
[ -f rtl/trim_search.sv ] && [ -f flow/config.mk ] || fail "run this from the project root"
[ -f "$flow_home/Makefile" ] || fail "no OpenROAD flow at $flow_home"
for tool in make yosys openroad klayout python3; do
  command -v $tool > /dev/null || fail "$tool is not installed"
done

rm -rf "$work"
mkdir -p "$work/home"
cd "$work"

# KLayout writes its settings under HOME, so the tools get one of their own.
export HOME=$work/home

# Flow stages, one log for all
# The stages run from build/flow because some write scratch files into the working folder.
make_flow=(make -f "$flow_home/Makefile" FLOW_HOME="$flow_home"
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! "${make_flow[@]}" $stage >> make.log 2>&1; then
    tail -n 30 make.log >&2
    fail "stage $stage failed, see build/flow/make.log"
  fi
done
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow left no $file"
done

# Routing and area from the flow's metrics
read -r violations cells area <<< "$(python3 - "$logs" <<'PY'
import json, sys
logs = sys.argv[1]
route = json.load(open(f"{logs}/5_2_route.json"))
final = json.load(open(f"{logs}/6_report.json"))
print(route["detailedroute__route__drc_errors"],
      final["finish__design__instance__count__stdcell"],
      final["finish__design__instance__area__stdcell"])
PY
)" || fail "could not read the flow's metrics"
[[ $violations =~ ^[0-9]+$ ]] || fail "no routing violation count"
echo "flow: routing violations $violations, $cells cells, $area um2 without fillers"

# Routed timing, one corner at a time, slow at maximum and fast at minimum RC
setup=""
hold=""
for corner in slow fast; do
  case $corner in
    slow) libs=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib; rc=max ;;
    fast) libs=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib; rc=min ;;
  esac
  rules=$rcx_dir/ihp-sg13g2.$rc.magic.rules
  [ -s "$rules" ] || fail "no $rc extraction rules at $rules"
  echo "flow: timing at $corner with $rc RC"
  if ! STA_CORNER=$corner STA_LIBS=$libs STA_ODB=$results/6_final.odb STA_RCX=$rules \
      STA_SPEF=$work/$corner.spef STA_SDC=$root/flow/constraint.sdc \
      STA_RESULT=$work/sta_$corner.txt \
      openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > sta_$corner.log 2>&1; then
    tail -n 20 sta_$corner.log >&2
    fail "timing at $corner failed, see build/flow/sta_$corner.log"
  fi
  corner_setup=$(awk '$1 == "setup" { print $2 }' sta_$corner.txt)
  corner_hold=$(awk '$1 == "hold" { print $2 }' sta_$corner.txt)
  electrical=$(awk '$1 == "electrical" { print $2 }' sta_$corner.txt)
  number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
  [[ $corner_setup =~ $number && $corner_hold =~ $number ]] || fail "no slack at $corner"
  echo "flow: $corner ($rc RC) setup slack $corner_setup ns, hold slack $corner_hold ns, $electrical slew, load or fanout violations"
  setup=$(python3 -c "import sys; print(min(float(v) for v in sys.argv[1:]))" $corner_setup $setup)
  hold=$(python3 -c "import sys; print(min(float(v) for v in sys.argv[1:]))" $corner_hold $hold)
done

# Run time
times > times.txt
cpu=$(awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, t, /[ms]/); total += t[1] * 60 + t[2] } print total }' times.txt)
echo "flow: $SECONDS s wall, $cpu s CPU"

printf 'route_violations = %d\n' "$violations"
printf 'setup_slack_ns = %.4f\n' "$setup"
printf 'hold_slack_ns = %.4f\n' "$hold"
