#!/usr/bin/env python3
"""Plot the ramp bench's judged codes against the input (codes.csv from tools/atilev_pieces.py ramp).

    python3 tools/plot_ramp.py CODES_CSV PNG [TITLE]

The ideal 6-bit transfer is drawn beside the codes.
"""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    with open(argv[1]) as f:
        rows = [r for r in csv.DictReader(f) if r["judged"] == "1"]
    if not rows:
        print(f"plot_ramp: no judged rows in {argv[1]}", file=sys.stderr)
        return 1
    vin = [float(r["vin_v"]) for r in rows]
    code = [int(r["code"]) for r in rows]
    ideal = [int(r["ideal"]) for r in rows]
    fig, ax = plt.subplots(figsize=(5, 3.6), dpi=100)
    ax.step(vin, ideal, where="post", color="0.6", lw=1, label="ideal code")
    ax.plot(vin, code, ".", ms=3, color="C0", label="ADC code")
    ax.set_xlabel("input at the sampling edge (V)")
    ax.set_ylabel("code")
    ax.set_xlim(0.29, 0.91)
    ax.set_ylim(-1, 64)
    ax.grid(alpha=0.3)
    ax.legend(loc="upper left", fontsize=8)
    ax.set_title(argv[3] if len(argv) > 3 else "Atilev ramp", fontsize=9)
    fig.tight_layout()
    fig.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
