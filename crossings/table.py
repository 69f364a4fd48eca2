#!/usr/bin/env python3
"""Prints a bench's crossing figures from build/crossings/BENCH.log as an rst table."""
import re
import sys

COLUMNS = {
    "bias": ["bias_compliance_v", "bias_ib", "bias_np_ratio", "bias_settle_pb_us", "bias_settle_nb_us"],
    "phase": ["t_no_rise_ns", "t_no_fall_ns", "chg_fall_after_clk_ns", "phase_energy_pj", "ens_low_ok"],
    "levels": ["level_err_c0_lsb", "level_err_c32_lsb", "level_err_c63_lsb", "lsb_t_ns", "comp_delay_ns"],
    "gate": ["gate_lo_lsb", "gate_hi_lsb", "gate_misreads", "sign_errors", "vernier_step_lsb", "lsb_t_ns"],
    "vernier": ["therm1_lsb", "therm2_lsb", "therm3_lsb", "therm4_lsb", "therm5_lsb", "therm6_lsb",
                "therm7_lsb", "therm_worst_err_lsb", "done_ns"],
}


def main():
    bench = sys.argv[1]
    path = sys.argv[2] if len(sys.argv) > 2 else f"build/crossings/{bench}.log"
    cols = COLUMNS[bench]
    rows = []
    for line in open(path):
        m = re.match(rf"^{bench} (\S+): (.*)$", line.strip())
        if not m:
            continue
        corner, rest = m.groups()
        figs = dict(kv.split("=", 1) for kv in rest.split(", ") if "=" in kv)
        if not any(c in figs for c in cols):
            rows.append([corner, "no figures: " + rest[:60]] + [""] * (len(cols) - 1))
            continue
        rows.append([corner] + [figs.get(c, "missing") for c in cols])
    if not rows:
        sys.exit(f"no run of {bench} in {path}")
    head = ["corner"] + cols
    width = [max(len(r[i]) for r in rows + [head]) for i in range(len(head))]
    rule = " ".join("=" * w for w in width)
    print(rule)
    print(" ".join(h.ljust(w) for h, w in zip(head, width)).rstrip())
    print(rule)
    for r in rows:
        print(" ".join(x.ljust(w) for x, w in zip(r, width)).rstrip())
    print(rule)


main()
