#!/usr/bin/env bash
# Run one deck of benches/blocks at one corner: BENCH PROCESS VDD TEMP [RES CAP].
set -euo pipefail
bench=$1 process=$2 vdd=$3 temp=$4 res=${5:-typical} cap=${6:-typical}
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/blocks/$bench.sp
[ -f "$deck" ] || { echo "block: no $deck" >&2; exit 1; }
run=$root/build/blocks/${bench}_${process}_${vdd}_${temp}_${res}_${cap}
rm -rf "$run" && mkdir -p "$run"

"$root/scripts/corner_header.sh" "$process" "$temp" "$vdd" "$res" "$cap" >"$run/header.spice"
cat "$root"/build/netlist/*.spice >"$run/cells.spice"
cp "$root/spice/"*.spice "$run/" 2>/dev/null || true
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' >"$run/.spiceinit"
cp "$deck" "$run/deck.sp"

# A deck that sets out to show a failure names its messages in "* expect: TEXT" lines. Those
# lines are left out of the scan, and a failed exit is accepted only beside one of them.
expected=$(sed -n 's/^\* expect: //p' "$deck")
cd "$run"
status=0
ngspice -b deck.sp >run.log 2>&1 || status=$?
scan=run.log
if [ -n "$expected" ]; then
  grep -vF "$expected" run.log >scan.log || true
  scan=scan.log
fi
if [ "$status" -ne 0 ] && ! { [ -n "$expected" ] && grep -qF "$expected" run.log; }; then
  echo "block: ngspice failed, see $run/run.log" >&2
  exit 1
fi
if grep -Eqi "^error|fatal|no such|could not find|singular|timestep too small" "$scan"; then
  echo "block: ngspice reported an error, see $run/run.log" >&2
  exit 1
fi
grep -E "^[A-Za-z_][A-Za-z0-9_]* = " run.log || true
