#!/bin/sh
# SNDR of the model, all terms on and each alone: model/run_sndr.sh PARAMS [all]
# (with "all", only the run with every term on)
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
usage() { echo "usage: model/run_sndr.sh PARAMS [all]" >&2; exit 2; }
[ $# -eq 1 ] || { [ $# -eq 2 ] && [ "$2" = all ]; } || usage
params=$1
only=${2:-}
[ -r "$params" ] || { echo "run_sndr: cannot read $params" >&2; exit 2; }
out=${SIGNOFF_DIR:-$root/build/model}
mkdir -p "$out"

# record: 400 sine periods after 50 tracking conversions
conversions=20050
skip=50

iverilog -g2012 -Wall -Wno-timescale -o "$out/sndr.vvp" \
  "$root/model/sndr_tb.sv" "$root/model/atilev_model.sv" "$root/rtl/atilev_logic.sv"

# term  mismatch noise ripple
run() {
  vvp -n "$out/sndr.vvp" +params="$params" +mismatch="$2" +noise="$3" +ripple="$4" \
    +seed=20261221 +n=$conversions +out="$out/codes_$1.csv" > "$out/sndr_$1.log"
}
sndr() {
  python3 "$root/tools/atilev_sndr.py" "$out/codes_$1.csv" --freq 20e3 --skip $skip --name "$2"
}
run all      1 1 1
if [ "$only" = all ]; then
  sndr all sndr_db
  exit 0
fi
run quant    0 0 0
run mismatch 1 0 0
run noise    0 1 0
run ripple   0 0 1

sndr all      sndr_db
sndr quant    sndr_quant_db
sndr mismatch sndr_mismatch_db
sndr noise    sndr_noise_db
sndr ripple   sndr_ripple_db
