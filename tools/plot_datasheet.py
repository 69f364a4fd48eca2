#!/usr/bin/env python3
"""The datasheet's model and power plots, from one finished `signoff run signoff/atilev.toml`.

    python3 tools/plot_datasheet.py build/signoff/atilev/spec doc RUN

Reads the model bench's folders (model/CORNER/: command.log, params_*.txt, sndr/codes_all.csv)
and the power bench's command.log (analog power: the logic's share is not measured); writes doc/sndr_split.png, doc/model_spectrum.png,
doc/model_dnl_inl.png and doc/power_activity.png, each titled with RUN. A missing folder, file
or figure is an error (exit 1).
"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt_1v80_27C", "ss_1v71_0C", "ff_1v89_100C"]
TERMS = [("sndr_quant_db", "quantisation"), ("sndr_mismatch_db", "mismatch"),
         ("sndr_noise_db", "noise"), ("sndr_ripple_db", "ripple"), ("sndr_db", "all")]
LSB = 0.6 / 64
F_IN = 20e3


class PlotError(Exception):
    pass


def figures(path):
    """{name: value} of the `name = number` lines of a log."""
    if not os.path.isfile(path):
        raise PlotError(f"no {path}")
    with open(path) as f:
        text = f.read()
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}


def need(figs, name, where):
    if name not in figs:
        raise PlotError(f"{where}: no figure {name}")
    return figs[name]


def levels(path):
    with open(path) as f:
        for line in f:
            m = re.match(r"\s*levels_v\s*=\s*(.+)", line)
            if m:
                v = np.array([float(x) for x in m.group(1).split("#")[0].split()])
                if len(v) != 64:
                    raise PlotError(f"{path}: {len(v)} levels")
                return v
    raise PlotError(f"{path}: no levels_v")


def codes(path):
    if not os.path.isfile(path):
        raise PlotError(f"no {path}")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size < 1000:
        raise PlotError(f"{path}: {data.size} conversions")
    return data["code"]


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    spec, out, run = argv[1:]
    try:
        model = {c: figures(os.path.join(spec, "model", c, "command.log")) for c in CORNERS}
        split = {c: [need(model[c], k, c) for k, _ in TERMS] for c in CORNERS}
        worst = min(CORNERS, key=lambda c: split[c][-1])

        # SNDR split
        fig, ax = plt.subplots(figsize=(6, 3.2))
        w = 0.26
        x = np.arange(len(TERMS))
        for i, c in enumerate(CORNERS):
            ax.bar(x + (i - 1) * w, split[c], w, label=c)
        ax.axhline(32, color="k", lw=0.8, ls="--")
        ax.set_xticks(x, [t for _, t in TERMS])
        ax.set_ylim(25, 38)
        ax.set_ylabel("SNDR (dB)")
        ax.set_title(f"Model SNDR, 20 kHz at -1 dBFS, each term alone ({run})", fontsize=9)
        ax.legend(fontsize=7)
        fig.tight_layout()
        fig.savefig(os.path.join(out, "sndr_split.png"), dpi=110)
        plt.close(fig)

        # spectrum at the worst corner
        c = codes(os.path.join(spec, "model", worst, "sndr", "codes_all.csv"))[50:]
        v = 0.3 + (c + 0.5) * LSB
        n = len(v) - len(v) % 2
        win = np.hanning(n)
        s = np.abs(np.fft.rfft((v[:n] - v[:n].mean()) * win)) ** 2
        s_db = 10 * np.log10(s / s.max() + 1e-20)
        f = np.fft.rfftfreq(n, 1e-6)
        fig, ax = plt.subplots(figsize=(6, 3.2))
        ax.plot(f / 1e3, s_db, lw=0.6)
        ax.set_xlim(0, 500)
        ax.set_ylim(-110, 5)
        ax.set_xlabel("frequency (kHz)")
        ax.set_ylabel("dB of the tone")
        ax.set_title(f"Model output spectrum, {worst}, SNDR {split[worst][-1]:.1f} dB ({run})",
                     fontsize=9)
        fig.tight_layout()
        fig.savefig(os.path.join(out, "model_spectrum.png"), dpi=110)
        plt.close(fig)

        # DNL, INL of the model's levels
        fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
        for cn in CORNERS:
            lv = levels(os.path.join(spec, "model", cn, "params_mismatch.txt"))
            step = (lv[63] - lv[0]) / 63
            dnl = np.diff(lv) / step - 1
            inl = (lv - lv[0]) / step - np.arange(64)
            a1.plot(np.arange(1, 64), dnl, lw=0.8, label=cn)
            a2.plot(np.arange(64), inl, lw=0.8, label=cn)
        a1.set_ylabel("DNL (LSB)")
        a2.set_ylabel("INL (LSB)")
        a2.set_xlabel("code")
        a1.legend(fontsize=7)
        a1.set_title(f"Model levels, one mismatch sample a corner ({run})", fontsize=9)
        fig.tight_layout()
        fig.savefig(os.path.join(out, "model_dnl_inl.png"), dpi=110)
        plt.close(fig)

        # power against activity, analog only
        p = figures(os.path.join(spec, "power", "tt_1v80_27C", "command.log"))
        a_sin = need(p, "analog_uw", "power")
        a_dc = a_sin * need(p, "analog_dc_ratio", "power")
        fig, ax = plt.subplots(figsize=(5, 3.2))
        ax.bar([0, 1], [a_dc, a_sin], 0.5, label="analog (VDD, VREF, IS)")
        ax.axhline(50, color="k", lw=0.8, ls="--")
        ax.set_xticks([0, 1], ["DC, mid-scale", "20 kHz, -1 dBFS"])
        ax.set_ylabel("power (uW)")
        ax.set_title(f"Power at tt, 1.8 V, 27 C, without the logic ({run})", fontsize=9)
        ax.legend(fontsize=7)
        fig.tight_layout()
        fig.savefig(os.path.join(out, "power_activity.png"), dpi=110)
        plt.close(fig)
    except (PlotError, OSError, ValueError) as e:
        print(f"plot_datasheet: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
