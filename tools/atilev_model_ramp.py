#!/usr/bin/env python3
"""The model on the ramp bench's pieces, for the row agreement (ramp.model_mad_lsb).

Used by tools/atilev_pieces.py ramp: start_params() runs tools/atilev_model_params.py in a folder
of its own beside the pieces (the typical corner's blocks, nominal, no mismatch), and
piece_codes() runs model/ramp_tb.sv in Icarus on one piece's input with those parameters.
"""
import csv
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import atilev_measure as am  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/ramp_tb.sv", "model/atilev_model.sv", "rtl/atilev_logic.sv"]


def start_params(folder):
    """Starts the block simulations; returns (process, log file, parameter file)."""
    os.makedirs(folder, exist_ok=True)
    log = open(os.path.join(folder, "params.log"), "w")
    proc = subprocess.Popen([sys.executable, os.path.join(ROOT, "tools", "atilev_model_params.py"),
                             "--dir", folder], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return proc, log, os.path.join(folder, "params_nominal.txt")


def finish_params(started):
    proc, log, params = started
    rc = proc.wait()
    log.close()
    if rc != 0:
        raise am.MeasureError(f"the model's block simulations failed (see {log.name})")
    if not os.path.isfile(params):
        raise am.MeasureError(f"no {params}")
    return params


def read_codes(path):
    """(t_us, code) pairs of a model run's file; a missing or garbled file fails."""
    if not os.path.isfile(path):
        raise am.MeasureError(f"no {path}")
    out = []
    with open(path) as f:
        rows = list(csv.reader(f))
    if not rows or rows[0] != ["t_us", "vin_v", "code"]:
        raise am.MeasureError(f"{path}: header {rows[:1]}")
    for n, r in enumerate(rows[1:], start=2):
        try:
            t, code = float(r[0]), int(r[2])
        except (ValueError, IndexError):
            raise am.MeasureError(f"{path}:{n}: not t_us,vin_v,code: {r}")
        if not 0 <= code <= 63:
            raise am.MeasureError(f"{path}:{n}: code {code}")
        out.append((t, code))
    if not out:
        raise am.MeasureError(f"{path}: no conversion")
    return out


def piece_codes(params, piece, folder):
    """The model's codes on one piece (the ramp pieces' v_a, t_a, v_b, t_b, t_end in V and us)."""
    os.makedirs(folder, exist_ok=True)
    vvp = os.path.join(folder, "ramp_tb.vvp")
    if not os.path.isfile(vvp):
        r = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", vvp]
                           + [os.path.join(ROOT, s) for s in SOURCES],
                           capture_output=True, text=True)
        if r.returncode != 0:
            raise am.MeasureError(f"iverilog failed: {r.stderr.strip()[-500:]}")
    out = os.path.join(folder, "model_codes.csv")
    ns = {k: float(piece[k].rstrip("u")) * 1e3 for k in ("t_a", "t_b", "t_end")}
    args = ["vvp", "-n", vvp, f"+params={params}", "+mismatch=1", "+noise=0", "+ripple=0",
            f"+out={out}", f"+v_a={piece['v_a']}", f"+v_b={piece['v_b']}",
            f"+t_a={ns['t_a']}", f"+t_b={ns['t_b']}", f"+t_end={ns['t_end']}"]
    r = subprocess.run(args, capture_output=True, text=True)
    if r.returncode != 0 or "fatal" in r.stdout.lower():
        raise am.MeasureError(f"the model's ramp run failed: {(r.stdout + r.stderr).strip()[-500:]}")
    return read_codes(out)
