#!/usr/bin/env bash
# Gated block: checks, plan, place and route, stream
set -euo pipefail
cd "$(dirname "$0")/.."
PY=${PY:-.venv/bin/python}
NETLIST=${NETLIST:-block/gated_block.v}
TOP=${TOP:-gated_block}
if ! [[ "$TOP" =~ ^[A-Za-z_][A-Za-z0-9_]*$ ]]; then
  echo "block: TOP=$TOP is not a module name" >&2
  exit 2
fi
if [ ! -f "$NETLIST" ]; then
  echo "block: no netlist $NETLIST" >&2
  exit 2
fi
OUT=build/block/$TOP
mkdir -p "$OUT"

# clear the last run's results, so that no check reads a stale one
rm -f "$OUT/$TOP.odb" "$OUT/$TOP.def" "$OUT/$TOP.gds" "$OUT/${TOP}_routed.v" "$OUT/power.txt" "$OUT/plan.tcl" \
  "$OUT/flow.log" "$OUT/route_drc.rpt"

# check the netlist that the flow reads, then plan its rows and straps
echo "block: $TOP from $NETLIST, results in $OUT"
"$PY" -m ogee.checks.block_netlist "$NETLIST"
"$PY" -m ogee.floorplan "$NETLIST" --top "$TOP" --lef build/lef --out "$OUT/plan.tcl"

# place and route; the full log stays in the output folder
echo "block: openroad, log in $OUT/flow.log"
set +e
OGEE_BLOCK_NETLIST="$NETLIST" OGEE_BLOCK_PLAN="$OUT/plan.tcl" OGEE_BLOCK_OUT="$OUT" \
  openroad -exit -no_init -threads 1 block/flow.tcl 2>&1 | tee "$OUT/flow.log" \
  | grep --line-buffered -E '^(== block|block:|\[ERROR|Error)'
status=${PIPESTATUS[0]}
set -e
if [ "$status" -ne 0 ]; then
  echo "block: openroad failed with exit $status; see $OUT/flow.log" >&2
  exit 1
fi

# refuse a route that the detailed router left with violations, or a log that does not say
violations=$(grep -E 'Number of violations = [0-9]+' "$OUT/flow.log" | tail -1 | sed -E 's/.*= ([0-9]+).*/\1/')
if [ -z "$violations" ]; then
  echo "block: the detailed router's log gives no count of violations" >&2
  exit 1
fi
echo "block: detailed route left $violations violations"
if [ "$violations" -ne 0 ]; then
  exit 1
fi

"$PY" block/stream.py --top "$TOP" --def "$OUT/$TOP.def" --out "$OUT/$TOP.gds"
"$PY" -m ogee.checks.block_power "$OUT/power.txt"
