#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

# the flow's defaults come from a Python script that needs PyYAML, and without them it fails far from the cause
python=${PYTHON_EXE:-/usr/bin/python3}
"$python" -c "import yaml" 2>/dev/null || { echo "the flow needs PyYAML in $python" >&2; exit 1; }

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# every run starts from the RTL, so no stage of an older run is reported
rm -rf "$work"
mkdir -p "$work/timing"
cd "$work"

# stock flow to routing and the final report, without its lvs, which fails as installed
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; exit 1; }

# each corner alone, with the Liberty that the flow repaired against
results=$work/results/ihp-sg13g2/budlow_seq/base
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  [ -n "$liberty" ] && [ "$(wc -w <<< "$liberty")" -eq 1 ] \
    || { echo "the flow's $variable is not one Liberty file: '$liberty'" >&2; exit 1; }
  FLOW_CORNER=$corner FLOW_LIBERTY=$liberty \
  FLOW_NETLIST=$results/6_final.v FLOW_SPEF=$results/6_final.spef \
  FLOW_SDC=$root/flow/constraint.sdc FLOW_REPORT=$work/timing/$corner.rpt \
    sta -no_splash -exit "$root/flow/timing.tcl" > "$work/timing/$corner.log" 2>&1 \
    || { cat "$work/timing/$corner.log" >&2; exit 1; }
done
