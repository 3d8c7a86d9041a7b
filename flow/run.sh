#!/usr/bin/env bash
# rx_ctrl through the stock ORFS asap7 flow, into FOLDER (default build/flow)
# usage: flow/run.sh [--continue] [FOLDER] [floorplan|finish]
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
resume=0
if [[ ${1:-} == --continue ]]; then
  resume=1
  shift
fi
work=${1:-build/flow}
target=${2:-finish}
case $work in
  /*) ;;
  *) work=$root/$work ;;
esac
if [[ $work == "$root" || $work == / ]]; then
  echo "flow: refusing to empty $work" >&2
  exit 1
fi
case $target in
  floorplan|finish) ;;
  *) echo "flow: the target must be floorplan or finish, not '$target'" >&2; exit 1 ;;
esac
if (( resume )) && [[ ! -f $work/results/asap7/rx_ctrl/base/2_floorplan.odb ]]; then
  echo "flow: no floorplan in $work to continue from" >&2
  exit 1
fi

if [[ -z ${FLOW_HOME:-} || ! -f $FLOW_HOME/Makefile ]]; then
  echo "flow: FLOW_HOME does not point at OpenROAD-flow-scripts" >&2
  exit 1
fi
for tool in yosys openroad klayout; do
  command -v "$tool" > /dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

# threads: NUM_CORES when given, else 1
cores=${NUM_CORES:-1}
if ! [[ $cores =~ ^[1-9][0-9]*$ ]]; then
  echo "flow: NUM_CORES must be a positive count, not '$cores'" >&2
  exit 1
fi

# A make above this script (make -j test, through signoff) must not hand its job server to
# the flow's Makefile, whose stages are not safe to run in parallel.
unset MAKEFLAGS MFLAGS MAKELEVEL

if (( ! resume )); then
  rm -rf "$work"
fi
mkdir -p "$work/home"

# Yosys's abc hangs on a long TMPDIR, and tools may write under HOME.
export TMPDIR=/tmp
export HOME=$work/home

cd "$work"
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  FLOW_VARIANT=base \
  NUM_CORES="$cores" \
  "$target" >> "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "flow: ORFS failed, log in $work/flow.log" >&2
  exit 1
}
echo "flow: $target made in $(( $(date +%s) - start )) s, results in $work/results/asap7/rx_ctrl/base"
