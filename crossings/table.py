#!/usr/bin/env python3
"""Prints a bench's crossing figures, from each corner's run log, as an rst table."""
import re
import sys

COLUMNS = {
    "bias": ["bias_compliance_v", "bias_ib", "bias_np_ratio", "bias_settle_pb_us", "bias_settle_nb_us",
             "bias_settle_nbc_us", "bias_settle_ng_us"],
    "phase": ["t_no_rise_ns", "t_no_fall_ns", "chg_fall_after_clk_ns", "phase_energy_pj", "ens_low_ok"],
    "levels": ["level_err_c0_lsb", "level_err_c32_lsb", "level_err_c63_lsb", "lsb_t_ns", "comp_delay_ns"],
    "gate": ["gate_lo_lsb", "gate_hi_lsb", "gate_misreads", "sign_errors", "vernier_step_lsb", "lsb_t_ns"],
    "vernier": ["therm1_lsb", "therm2_lsb", "therm3_lsb", "therm4_lsb", "therm5_lsb", "therm6_lsb",
                "therm7_lsb", "therm_worst_err_lsb", "done_ns"],
}


def figures(run_log):
    """The 'name = value' lines that a deck printed."""
    figs = {}
    for line in open(run_log, errors="replace"):
        m = re.match(r"^(\w+) = (\S+)\s*$", line)
        if m:
            figs[m.group(1)] = m.group(2)
    return figs


def main():
    bench = sys.argv[1]
    base = sys.argv[2] if len(sys.argv) > 2 else "build/crossings"
    cols = COLUMNS[bench]
    log = open(f"{base}/{bench}.log").read()
    rows = []
    for corner in re.findall(rf"^{bench} (\S+): ", log, re.M):
        figs = figures(f"{base}/{bench}/spec/{bench}/{corner}/run.log")
        rows.append([corner] + [figs.get(c, "missing") for c in cols])
    if not rows:
        sys.exit(f"no run of {bench} in {base}/{bench}.log")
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
