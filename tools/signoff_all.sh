#!/usr/bin/env bash
# Runs `signoff run` whole on each configuration given, all at once, keeps each log in build/,
# prints them in order, then signoff/pending and each bench's run time, and ends with each run's
# verdict (the last line is the last configuration's).
# Cores: the last configuration (the whole ADC, the longest) gets one and a half slots a core,
# each other one a quarter of the cores, so that the whole ADC's later benches (power) start early
# and no core idles once the short ones end; the ramp and power benches start several ngspice runs
# in one slot.
# Fails when any run ends SIGNOFF FAIL or ERROR, or prints no verdict.
set -uo pipefail
status=0
mkdir -p build
cores=$(nproc)
side=$(( cores / 4 > 0 ? cores / 4 : 1 ))
main=$(( cores + cores / 2 ))
pids=()
last="${@: -1}"
for cfg in "$@"; do
  j=$side
  [ "$cfg" = "$last" ] && j=$main
  signoff run "$cfg" -j "$j" > "build/signoff_run.$(basename "$cfg" .toml).log" 2>&1 &
  pids+=($!)
done
for pid in "${pids[@]}"; do
  wait "$pid"
done
: > build/signoff_verdicts.txt
for cfg in "$@"; do
  name=$(basename "$cfg" .toml)
  echo "== signoff run $cfg"
  cat "build/signoff_run.$name.log"
  verdict=$(grep -E '^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)' "build/signoff_run.$name.log" | tail -n 1)
  echo "signoff run $cfg: ${verdict:-no verdict}" >> build/signoff_verdicts.txt
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) status=1 ;;
  esac
done
echo "== signoff/pending (what is not met or not built yet)"
cat signoff/pending
echo "== run times (tools/run_times.py)"
for cfg in "$@"; do
  python3 tools/run_times.py "build/signoff/$(basename "$cfg" .toml)" || status=1
done
echo "== verdicts"
cat build/signoff_verdicts.txt
exit $status
