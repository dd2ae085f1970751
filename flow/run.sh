#!/usr/bin/env bash
# rf_bist through the stock OpenROAD flow on sky130hd, everything under build/flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

fail() { echo "flow: $*" >&2; exit 1; }

# tools
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME must name the stock flow (for example /opt/orfs/flow)"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A ]] || fail "PDK_ROOT must hold sky130A"
for tool in make yosys openroad sta klayout; do
  command -v "$tool" >/dev/null || fail "$tool is missing"
done

work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

# The stock Makefile looks for its tools beside $FLOW_HOME, so they are named here.
# It runs from build/flow, because some steps write into the current folder.
flow=(make -f "$FLOW_HOME/Makefile" -C "$work"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      YOSYS_EXE="$(command -v yosys)" OPENROAD_EXE="$(command -v openroad)"
      OPENSTA_EXE="$(command -v sta)" KLAYOUT_CMD="$(command -v klayout)")
setting() { "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"; }

start=$(date +%s)
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  fail "the stock flow stopped, see build/flow/flow.log"
fi

# each corner timed alone on the routed block
reports=$work/reports/sky130hd/rf_bist/base
results=$work/results/sky130hd/rf_bist/base
for corner in slow fast; do
  lib=$(setting "${corner^^}_LIB_FILES")
  rules=$(setting "${corner^^}_RCX_RULES")
  [[ -f $lib && -f $rules ]] || fail "no Liberty or RC rules for the $corner corner"
  if ! STA_CORNER=$corner STA_LIB=$lib STA_RCX=$rules PROJECT_SDC=$root/flow/rf_bist.sdc \
       RESULTS_DIR=$results REPORTS_DIR=$reports \
       openroad -exit -no_init -threads 2 "$root/flow/corner_sta.tcl" > "$work/corner_$corner.log" 2>&1; then
    tail -20 "$work/corner_$corner.log" >&2
    fail "timing at the $corner corner stopped, see build/flow/corner_$corner.log"
  fi
done

echo "flow: finished in $(( $(date +%s) - start )) s, reports in ${reports#"$root"/}"
