#!/usr/bin/env bash
# Runs `signoff run` whole on each configuration given, keeps each log in build/, prints
# signoff/pending, and fails when any run ends SIGNOFF FAIL or ERROR (or prints no verdict).
set -uo pipefail
status=0
mkdir -p build
for cfg in "$@"; do
  name=$(basename "$cfg" .toml)
  echo "== signoff run $cfg"
  signoff run "$cfg" 2>&1 | tee "build/signoff_run.$name.log"
  verdict=$(grep -E '^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)' "build/signoff_run.$name.log" | tail -n 1)
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "signoff run $cfg: ${verdict:-no verdict}"; status=1 ;;
  esac
done
echo "== signoff/pending (what is not met or not built yet)"
cat signoff/pending
exit $status
