#!/bin/sh
# The logic's tests in Icarus, on rtl/atilev_logic.sv:
#   reset_tb.sv  reset from unknown state: prints `reset_unknowns = N` (output bits x or z after
#                reset) and `reset_wrong_values = N` (reset values other than code 32, sign 0,
#                strobe 0)
#   rules_tb.sv  4000 seeded random clocks against the rules: prints `rule_failures = N`
#   logic_tb.sv  the logic inside the model (model/atilev_model.sv) on the ideal parameters:
#                prints `failures = N` and what it exercised
# Exits non-zero when a test cannot build or run, or does not print its figure.
# Works in $SIGNOFF_DIR when signoff runs it, else in build/tests/logic.
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/tests/logic}
mkdir -p "$out"
for t in reset_tb rules_tb; do
  iverilog -g2012 -Wall -Wno-timescale -o "$out/$t.vvp" "$root/tests/logic/$t.sv" "$root/rtl/atilev_logic.sv"
  vvp -n "$out/$t.vvp" > "$out/$t.log"
  cat "$out/$t.log"
done
iverilog -g2012 -Wall -Wno-timescale -o "$out/logic_tb.vvp" "$root/tests/logic/logic_tb.sv" \
  "$root/model/atilev_model.sv" "$root/rtl/atilev_logic.sv"
vvp -n "$out/logic_tb.vvp" +params="$root/tests/cases/model_ideal.txt" > "$out/logic_tb.log"
cat "$out/logic_tb.log"
grep -q '^reset_unknowns = [0-9][0-9]*$' "$out/reset_tb.log"
grep -q '^rule_failures = [0-9][0-9]*$' "$out/rules_tb.log"
grep -q '^failures = [0-9][0-9]*$' "$out/logic_tb.log"
