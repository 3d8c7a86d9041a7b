#!/usr/bin/env bash
# Run one testbench deck at one corner: header and every leaf, then the deck (@ROOT@ or $ROOT is the project, as under signoff).
set -euo pipefail
deck=$1
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
run=${RUN_DIR:-$root/build/runs/$name-$corner}
mkdir -p "$run"
cp "$root/build/spiceinit" "$run/.spiceinit"

{
  head -n 1 "$deck"
  echo ".include $root/build/corners/$corner.spice"
  for leaf in "$root"/build/xschem/*.spice; do echo ".include $leaf"; done
  tail -n +2 "$deck" | sed -e "s|@ROOT@|$root|g" -e "s|\$ROOT|$root|g"
} > "$run/run.sp"

cd "$run"
ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; echo "run_deck: ngspice failed for $deck at $corner" >&2; exit 1; }
if grep -qiE '^ *error *:|fatal|simulation interrupted|aborted|timestep too small' run.log; then
  grep -iE 'error|fatal|interrupted|aborted|timestep too small' run.log | head -5
  echo "run_deck: $deck at $corner reported an error" >&2
  exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log || true
