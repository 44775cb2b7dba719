#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh            OpenROAD flow of pyrsense_cal on ihp-sg13g2, then timing
# ---------------------------------------------------------------------------
set -eu

root=$(pwd)
flow=$root/flow
[ -f "$flow/config.mk" ] || { echo "run.sh: start it from the project's root" >&2; exit 1; }
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

fail() { echo "run.sh: $*" >&2; exit 1; }

# every run starts afresh: ORFS would keep stale results by their dates
rm -rf "$run/orfs"
start=$(date +%s)
echo "ORFS flow in $run/orfs (log: $run/flow.log)"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$run/orfs" \
        NUM_CORES=2 finish > "$run/flow.log" 2>&1; then
    tail -n 30 "$run/flow.log" >&2
    fail "the ORFS flow failed"
fi
echo "flow took $(( $(date +%s) - start )) s"

results=$run/orfs/results/ihp-sg13g2/pyrsense_cal/base
reports=$run/orfs/reports/ihp-sg13g2/pyrsense_cal/base
# the DRC report is empty when the route is clean, but it must be there
for file in "$results/6_final.odb" "$results/6_final.spef"; do
    [ -s "$file" ] || fail "missing or empty $file"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"

# one openroad session for each corner, then one for the route
check() {
    CAL_RESULTS=$results CAL_CHECK=$1 CAL_LIB=${2:-} CAL_SDC=$flow/pyrsense_cal.sdc \
        CAL_OUT=$run/$1.txt openroad -no_init -threads 2 -exit "$flow/timing.tcl" \
        > "$run/$1.log" 2>&1 || { tail -n 20 "$run/$1.log" >&2; fail "openroad $1 failed"; }
    [ -s "$run/$1.txt" ] || fail "no results from openroad $1"
}
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
check slow "$lib/sg13g2_stdcell_slow_1p08V_125C.lib"
check fast "$lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
check route

# value KEY FILE: the number after KEY, or failure
value() {
    awk -v key="$1" '$1 == key && $2 ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ { print $2; found = 1 }
        END { exit !found }' "$2" || fail "no '$1' in $2"
}
setup_slow=$(value setup "$run/slow.txt"); setup_fast=$(value setup "$run/fast.txt")
hold_slow=$(value hold "$run/slow.txt");   hold_fast=$(value hold "$run/fast.txt")
antenna=$(value antenna "$run/route.txt"); unrouted=$(value unrouted "$run/route.txt")
# the detailed router writes one "violation type" entry for each marker, and
# logs the count after each pass: the larger of the report and the last pass
drc=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
drt=$(awk '/DRT-0199/ { n = $NF; sub(/\.$/, "", n) } END { if (n == "") exit 1; print n }' \
    "$run/orfs/logs/ihp-sg13g2/pyrsense_cal/base/5_2_route.log") || fail "no DRT-0199 count in the route log"
if [ "$drt" -gt "$drc" ]; then drc=$drt; fi

echo "slack (ns) at slow: setup $setup_slow, hold $hold_slow; at fast: setup $setup_fast, hold $hold_fast"
echo "routing DRC $drc, antenna $antenna, unrouted $unrouted"
awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { printf "setup_slack_ns = %.3f\n", (a < b ? a : b) }'
awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { printf "hold_slack_ns = %.3f\n", (a < b ? a : b) }'
echo "violations = $((drc + antenna + unrouted))"
