#!/usr/bin/env bash
# One crossing run
set -u
config=$1
bench=$2
corner=$3
out=build/crossings/$bench/$corner

rm -rf "$out"
mkdir -p "$out"
echo "crossing run: $bench at $corner"
start=$(date +%s)

# run the bench on one ngspice thread
signoff sim "$config" "$bench" --corner "$corner" --samples 0 -j 1 --out "$out/signoff" > "$out/sim.log" 2>&1
status=$?

# record the outcome whatever it was, so the table shows a failed run
echo "$status" > "$out/exit_status"
echo $(( $(date +%s) - start )) > "$out/seconds"
echo "crossing run: $bench at $corner ended with status $status after $(cat "$out/seconds") s"
exit 0
