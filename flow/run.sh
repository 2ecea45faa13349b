#!/usr/bin/env bash
# Laidra decode through the kit's stock OpenROAD flow (platform sky130hd)
#   bash flow/run.sh
# Synthesis to the final odb with flow/config.mk (slow and fast corners, 5% derate in
# flow/constraint.sdc), then OpenSTA on the final odb at both corners, then the gate netlist in
# the logic bench. Prints violations, setup_slack_ns, hold_slack_ns, netlist_failures and
# netlist_unknown. Works in $SIGNOFF_DIR (build/flow when unset); a step that fails or a figure
# that cannot be read exits non-zero.
set -euo pipefail
cd "$(dirname "$0")/.."
root="$PWD"
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the root of the kit}"
out="$(realpath -m "${SIGNOFF_DIR:-build/flow}")"
work="$out/orfs"
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp    # Yosys's abc hangs on a long TMPDIR

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      LAIDRA_ROOT="$root" FLOW_VARIANT=base)
sub=sky130hd/laidra_decode/base
logs="$work/logs/$sub" reports="$work/reports/$sub" results="$work/results/$sub"

# stop at the final odb and netlist (6_report): no GDS merge, no extra passes
(cd "$work" && "${orfs[@]}" "$logs/6_report.log") > "$out/flow.log" 2>&1 \
  || { tail -40 "$out/flow.log" >&2; echo "flow: the OpenROAD flow stopped" >&2; exit 1; }
for f in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.v"; do
  [ -s "$f" ] || { echo "flow: no $f" >&2; exit 1; }
done

# the Liberty files the flow used, from its own settings
libs() { (cd "$work" && "${orfs[@]}" --no-print-directory "print-$1") | sed -n "s/^$1: //p"; }
slow="$(libs SLOW_LIB_FILES)" fast="$(libs FAST_LIB_FILES)"
[ -n "$slow" ] && [ -n "$fast" ] || { echo "flow: no slow or fast Liberty in flow/config.mk" >&2; exit 1; }

RESULTS_DIR="$results" SLOW_LIB_FILES="$slow" FAST_LIB_FILES="$fast" SDC="$root/flow/constraint.sdc" \
  openroad -no_init -threads 2 -exit flow/sta.tcl > "$out/sta.log" 2>&1 \
  || { tail -20 "$out/sta.log" >&2; echo "flow: OpenSTA on the final odb stopped" >&2; exit 1; }
python3 -m laidra.flowfig "$logs/5_2_route.json" "$reports/5_route_drc.rpt" "$out/sta.log"

# the flow's gate netlist through the same self-checking bench and reset test
SIGNOFF_DIR="$out/netlist" bash tb/run.sh "$results/6_final.v" netlist_
