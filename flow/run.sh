#!/bin/sh
# The logic through the kit's stock OpenROAD flow, then its slack at slow and fast.
# Works in $SIGNOFF_DIR when signoff runs it, else in build/flow.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
work=$out/work
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad python3; do
  command -v $tool >/dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done

orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 "$@"
}
fail() {
  echo "run.sh: $1 failed; last lines of $2:" >&2
  tail -n 40 "$2" >&2
  exit 1
}

# fresh run
rm -rf "$work" "$out"/flow_*.log "$out"/sta_*.rpt
mkdir -p "$work"
t0=$(date +%s)
orfs route >"$out/flow_route.log" 2>&1 || fail "the flow to detailed routing" "$out/flow_route.log"
orfs do-finish >"$out/flow_finish.log" 2>&1 || fail "the flow's final report" "$out/flow_finish.log"
t1=$(date +%s)

res=$work/results/sky130hd/atilev_logic/base
logs=$work/logs/sky130hd/atilev_logic/base
rpts=$work/reports/sky130hd/atilev_logic/base
for f in 6_final.odb 6_final.spef; do
  test -s "$res/$f" || { echo "run.sh: no $res/$f" >&2; exit 1; }
done

# one corner a session
for corner in slow fast; do
  var=$(echo $corner | tr a-z A-Z)_LIB_FILES
  libs=$(orfs -s print-$var | sed -n "s/^$var: //p")
  test -n "$libs" || { echo "run.sh: config.mk gives no $var" >&2; exit 1; }
  ATILEV_RESULTS=$res ATILEV_LIBS=$libs ATILEV_SDC=$root/flow/atilev_logic.sdc \
    openroad -no_init -no_splash -exit -threads 1 "$root/flow/sta.tcl" \
    >"$out/sta_$corner.rpt" 2>&1 || fail "OpenSTA at $corner" "$out/sta_$corner.rpt"
done

python3 "$root/tools/atilev_flow.py" "$logs/5_2_route.log" "$rpts/5_route_drc.rpt" \
  "$logs/6_report.log" "$out/sta_slow.rpt" "$out/sta_fast.rpt"
echo "flow_minutes = $(python3 -c "print(round(($t1 - $t0) / 60, 2))")"
