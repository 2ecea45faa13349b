#!/usr/bin/env bash
# Laidra decode logic bench: the self-checking bench and the reset test in Icarus
#   bash tb/run.sh                      the RTL: prints failures = N and unknown = N
#   bash tb/run.sh NETLIST PREFIX       a gate netlist of laidra_decode with the kit's cell models
#                                       (functional, unit delay): prints PREFIXfailures, PREFIXunknown
# Build products go to $SIGNOFF_DIR (build/logic when unset). Exits non-zero when a simulation
# could not run (compile error, missing file, no figure line); the figures judge the design.
set -euo pipefail
cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/logic}"
netlist="${1:-}"
prefix="${2:-}"
mkdir -p "$out"

src=(tb/laidra_decode_ref.sv)
defs=()
if [ -n "$netlist" ]; then
  cells="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
  for f in "$netlist" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
    [ -f "$f" ] || { echo "logic bench: missing $f" >&2; exit 1; }
  done
  src+=("$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist")
  defs=(-DFUNCTIONAL -DUNIT_DELAY=#1)
  tag=netlist
else
  src+=(rtl/laidra_decode.sv)
  tag=rtl
fi

# one Icarus run: compile, simulate, check that it ended and printed its figure
run() {
  local top=$1 figure=$2 log="$out/$tag.$1.log"
  iverilog -g2012 "${defs[@]}" -o "$out/$tag.$top.vvp" -s "$top" "${src[@]}" "tb/$top.sv" \
    > "$out/$tag.$top.compile.log" 2>&1 \
    || { cat "$out/$tag.$top.compile.log" >&2; echo "logic bench: $top did not compile" >&2; exit 1; }
  vvp -n "$out/$tag.$top.vvp" > "$log" 2>&1 \
    || { cat "$log" >&2; echo "logic bench: $top stopped" >&2; exit 1; }
  grep -E '^(FAIL|UNKNOWN)' "$log" || true
  local n
  n=$(grep -E "^$figure = [0-9]+\$" "$log" | awk '{print $3}' || true)
  [ "$(grep -cE "^$figure = " "$log" || true)" = 1 ] && [ -n "$n" ] \
    || { cat "$log" >&2; echo "logic bench: $top printed no $figure line" >&2; exit 1; }
  echo "$prefix$figure = $n"
}

run laidra_decode_tb failures
run laidra_decode_reset unknown
