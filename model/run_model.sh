#!/bin/sh
# The model bench at one corner: the blocks' parameters, then the model's SNDR on them.
# Works in $SIGNOFF_DIR (signoff's command bench model).
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
python3 "$root/tools/atilev_model_params.py"
# the corner's mismatch sample: converter mismatch, noise and ripple from its own blocks
model_out="$SIGNOFF_DIR/sndr"
SIGNOFF_DIR=$model_out "$root/model/run_sndr.sh" "$SIGNOFF_DIR/params_mismatch.txt"
# the same sample with each of the ten samples' supply sensitivities (supply_samples.txt)
python3 "$root/tools/atilev_supply_sndr.py" "$SIGNOFF_DIR/params_mismatch.txt" \
  "$SIGNOFF_DIR/supply_samples.txt" "$SIGNOFF_DIR/supply"
