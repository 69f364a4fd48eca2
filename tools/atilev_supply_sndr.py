#!/usr/bin/env python3
"""The model's SNDR with the supply sensitivity of each mismatch sample of the model bench.

    python3 tools/atilev_supply_sndr.py PARAMS SAMPLES OUT

PARAMS is a parameter file (params_mismatch.txt), SAMPLES the bench's supply_samples.txt (`seed
sensitivity` a line). For each seed, OUT/s<seed>/params.txt is PARAMS with vdd_sens_ns_per_v set
to that sample's, and model/run_sndr.sh runs it with every term on. Prints the worst SNDR, the
sensitivity and seed that gave it, and the best, as `name = number`. A missing or garbled file, a
model run that fails or prints no SNDR: exit 1.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import atilev_model_params as mp  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN_SNDR = os.path.join(ROOT, "model", "run_sndr.sh")


def with_sensitivity(params_text, sens):
    """The parameter file's text with vdd_sens_ns_per_v set to sens; the rest as it was."""
    mp.read_params(params_text)
    lines, hits = [], 0
    for line in params_text.split("\n"):
        if re.match(r"\s*vdd_sens_ns_per_v\s*=", line):
            line = f"vdd_sens_ns_per_v = {sens:.9g}"
            hits += 1
        lines.append(line)
    if hits != 1:
        raise mp.Fail(f"{hits} lines vdd_sens_ns_per_v, one expected")
    text = "\n".join(lines)
    if mp.read_params(text)["vdd_sens_ns_per_v"] != float(f"{sens:.9g}"):
        raise mp.Fail("vdd_sens_ns_per_v was not set")
    return text


def worst(sndr, sens):
    """(seed, SNDR) of the lowest SNDR, and the highest SNDR; sndr and sens map seed to value."""
    if not sndr or set(sndr) != set(sens):
        raise mp.Fail(f"SNDR for seeds {sorted(sndr)}, sensitivities for {sorted(sens)}")
    seed = min(sndr, key=lambda s: sndr[s])
    return seed, sndr[seed], max(sndr.values())


def run_one(params_path, out):
    """Every term on: the model's SNDR in dB."""
    done = subprocess.run([RUN_SNDR, params_path, "all"], env=dict(os.environ, SIGNOFF_DIR=out),
                          capture_output=True, text=True)
    with open(os.path.join(out, "run_sndr.log"), "w") as f:
        f.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise mp.Fail(f"run_sndr.sh failed (exit {done.returncode}); see {out}")
    return mp.deck_figures(done.stdout, ["sndr_db"], f"{out}/run_sndr.log")["sndr_db"]


def compute(params_path, samples_path, out):
    for path in (params_path, samples_path):
        if not os.path.isfile(path):
            raise mp.Fail(f"no file {path}")
    with open(params_path) as f:
        params_text = f.read()
    with open(samples_path) as f:
        sens = mp.read_samples(f.read())
    sndr = {}
    for seed, s in sens.items():
        d = os.path.join(out, f"s{seed}")
        os.makedirs(d, exist_ok=True)
        path = os.path.join(d, "params.txt")
        with open(path, "w") as f:
            f.write(with_sensitivity(params_text, s))
        sndr[seed] = run_one(path, d)
    seed, low, high = worst(sndr, sens)
    with open(os.path.join(out, "supply_sndr.txt"), "w") as f:
        f.write("# seed  vdd_sens_ns_per_v  sndr_db (model, every term on)\n")
        f.writelines(f"{k} {sens[k]:.6g} {sndr[k]:.3f}\n" for k in sens)
    return {"sndr_supply_worst_db": low,
            "sndr_supply_worst_sens_ns_per_v": sens[seed],
            "sndr_supply_worst_seed": seed,
            "sndr_supply_best_db": high}


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    return mp.am.cli("atilev_supply_sndr", "model", lambda: compute(*argv[1:]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
