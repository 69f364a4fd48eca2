#!/bin/sh
# Each block's shortest bench at the crossings, JOBS ngspice runs at a time (default 2).
# Usage: crossings/run.sh [BENCH ...]   (default: bias phase levels gate vernier)
# build/crossings/BENCH/ keeps the runs; build/crossings/BENCH.log each bench's printout with
# its commit, and build/crossings/summary.txt the figures and rows of all.
set -u
CONF=crossings/atilev_crossings.toml
CORNERS=x_tt_1v71_0C,x_tt_1v71_100C,x_tt_1v89_0C,x_tt_1v89_100C,ss_1v71_0C,x_ss_1v71_100C,x_ss_1v89_0C,x_ss_1v89_100C,x_ff_1v71_0C,x_ff_1v71_100C,x_ff_1v89_0C,ff_1v89_100C,x_ff_1v89_100C_rchigh,x_ss_1v71_0C_rclow
BENCHES=${*:-bias phase levels gate vernier}
OUT=build/crossings
mkdir -p "$OUT"
: > "$OUT/summary.txt"
rc=0
for b in $BENCHES; do
    log="$OUT/$b.log"
    state=$(git rev-parse --short HEAD)
    git diff --quiet HEAD -- cells benches signoff crossings tools || state="$state (with uncommitted changes)"
    echo "commit $state" > "$log"
    echo "signoff sim $CONF $b --corner $CORNERS -j ${JOBS:-2} --out $OUT/$b" >> "$log"
    signoff sim "$CONF" "$b" --corner "$CORNERS" -j ${JOBS:-2} --out "$OUT/$b" >> "$log" 2>&1 || { rc=1; echo "exit: failed" >> "$log"; }
    grep -E "^(commit|signoff sim|$b |row |exit|.*[Ee]rror)" "$log" >> "$OUT/summary.txt"
done
cat "$OUT/summary.txt"
exit $rc
