#!/bin/sh
# The flow bench: phasegen (rtl/phasegen.sv) through the kit's stock
# OpenROAD flow (flow/config.mk, flow/constraint.sdc) up to its final
# report, the platform's KLayout DRC deck on the final GDS, then the measure
# (measure/flow.py) that prints violations, setup_slack_ns and hold_slack_ns.
# Starts in the project's root; every output goes to build/flow, emptied
# first (logs: build/flow/flow.log, build/flow/drc.log). Two cores.
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
work="$root/build/flow"
base=ihp-sg13g2/phasegen/base
rm -rf "$work"
mkdir -p "$work"

echo "flow: make -f \$FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow finish"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the stock flow failed (build/flow/flow.log)" >&2
  exit 1
fi
grep -A 20 '^Log  *Elapsed' "$work/flow.log" | tail -n 21 || true

# The platform's DRC deck (the one its `make drc` runs) on the final GDS,
# with the deck's own switch for its global density and fill-coverage rules
# off: those judge a whole chip after its fill, not a 96 um block inside
# the IP. One thread.
deck="$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc"
echo "flow: klayout -b -r $deck (densityRules=false) on 6_final.gds"
if ! klayout -b -rd in_gds="$work/results/$base/6_final.gds" \
    -rd report_file="$work/reports/$base/6_drc.lyrdb" \
    -rd densityRules=false -rd threads=1 -r "$deck" > "$work/drc.log" 2>&1; then
  tail -n 20 "$work/drc.log" >&2
  echo "flow: the DRC deck failed (build/flow/drc.log)" >&2
  exit 1
fi

exec python3 -m measure.flow "$work"
