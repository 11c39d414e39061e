#!/bin/sh
# The flow stops at finish: its make lvs fails as installed, so LVS is not run.
set -eu

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_FOLDER" >&2
  exit 2
fi
for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool: $tool" >&2; exit 1; }
done
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
  echo "flow: no OpenROAD-flow-scripts at FLOW_HOME='${FLOW_HOME:-}'" >&2
  exit 1
fi

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
cores=2

# no report of an earlier run may be read
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing" "$work/flow.log"

# stock flow
# make runs in the work folder because the final report drops a file in its
# working folder
(cd "$work" && make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
  NUM_CORES="$cores" finish) >"$work/flow.log" 2>&1 || {
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  tail -n 30 "$work/flow.log" >&2
  exit 1
}

# timing and power, one corner a session
results="$work/results/ihp-sg13g2/decoder/base"
libs="$FLOW_HOME/platforms/ihp-sg13g2/lib"
mkdir -p "$work/timing"
for corner in slow fast typical; do
  case $corner in
    slow) liberty="$libs/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) liberty="$libs/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    typical) liberty="$libs/sg13g2_stdcell_typ_1p20V_25C.lib" ;;
  esac
  TIMING_CORNER=$corner TIMING_LIBERTY=$liberty TIMING_RESULTS=$results \
    TIMING_SDC="$here/decoder.sdc" TIMING_REPORT="$work/timing/$corner.rpt" \
    openroad -exit -no_init -threads "$cores" "$here/timing.tcl" \
    >"$work/timing/$corner.log" 2>&1 || {
    echo "flow: timing at $corner failed, see $work/timing/$corner.log" >&2
    tail -n 20 "$work/timing/$corner.log" >&2
    exit 1
  }
done
