#!/usr/bin/env python3
"""The whole ADC from reset on a short step at tt, each code printed as it comes, then the model
on the same input and a plot of both.

    python3 tools/atilev_demo.py                     (make demo; ~5 minutes of one core)
    python3 tools/atilev_demo.py --write-params DIR  (make demo_params: model/params_tt.txt from
                                                      the model bench's folder DIR at tt)

The ADC runs benches/demo.sp through `signoff sim demo/atilev_demo.toml demo` (the extracted
core); the model runs model/ramp_tb.sv in Icarus with model/params_tt.txt. Writes build/demo/.
"""
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import atilev_measure as am  # noqa: E402
import atilev_model_ramp as amr  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNER = "tt_1v80_27C"
OUT = os.path.join(ROOT, "build", "demo")
SIM_OUT = os.path.join(OUT, "sim")   # signoff's own folder
PARAMS = os.path.join(ROOT, "model", "params_tt.txt")
# benches/demo.sp's input and its conversions
STEP = {"v_a": "0.455", "t_a": "14.3u", "v_b": "0.698", "t_b": "14.305u", "t_end": "20u"}
CONVERSIONS = 9
CODE_LINE = re.compile(r"^demo_code\s+(.*)$")
FIELDS = ("t_us", "vin", "code", "strobe", "sign")


def parse_code_line(line):
    """The deck's `demo_code t_us=.. vin=.. code=.. strobe=.. sign=..` line as a dict, None for
    any other line; a demo_code line that does not parse fails."""
    m = CODE_LINE.match(line.strip())
    if not m:
        return None
    vals = dict(kv.split("=", 1) for kv in m.group(1).split() if "=" in kv)
    if sorted(vals) != sorted(FIELDS):
        raise am.MeasureError(f"demo line with fields {sorted(vals)}: {line.strip()}")
    try:
        row = {"t_us": float(vals["t_us"]), "vin": float(vals["vin"])}
        for k in ("code", "strobe", "sign"):
            x = float(vals[k])
            if x != int(x):
                raise ValueError(k)
            row[k] = int(x)
    except ValueError:
        raise am.MeasureError(f"demo line not a number: {line.strip()}")
    if not 0 <= row["code"] <= 63:
        raise am.MeasureError(f"demo line with code {row['code']}: {line.strip()}")
    return row


def check_rows(rows, n):
    """The deck's conversions: n of them, one a clock, in time order, its input as STEP says."""
    if len(rows) != n:
        raise am.MeasureError(f"{len(rows)} conversions printed, expected {n}")
    for a, b in zip(rows, rows[1:]):
        if abs(b["t_us"] - a["t_us"] - 1.0) > 1e-3:
            raise am.MeasureError(f"conversions at {a['t_us']} and {b['t_us']} us are not a clock apart")
    for r in rows:
        if abs(r["vin"] - vin_at(r["t_us"])) > 1e-4:
            raise am.MeasureError(f"the deck's input at {r['t_us']} us is {r['vin']} V, not {vin_at(r['t_us'])}")
    return rows


def vin_at(t_us):
    """The deck's input (STEP) at t_us."""
    t_a, t_b = (float(STEP[k].rstrip("u")) for k in ("t_a", "t_b"))
    v_a, v_b = float(STEP["v_a"]), float(STEP["v_b"])
    if t_us <= t_a:
        return v_a
    if t_us >= t_b:
        return v_b
    return v_a + (v_b - v_a) * (t_us - t_a) / (t_b - t_a)


def start(row):
    """The code read just before CLK rises comes from the conversion that started a clock earlier."""
    return round(row["t_us"] - 0.95, 3)


def show(row):
    v = vin_at(start(row))
    print(f"  conversion at {start(row):5.1f} us   VIN {v:.3f} V (code {am.ideal_code(v):2d})"
          f"   CODE {row['code']:2d}   STROBE {row['strobe']}", flush=True)


def run_adc():
    log_dir = os.path.join(SIM_OUT, "spec", "demo", CORNER)
    run_log = os.path.join(log_dir, "run.log")
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(OUT, "signoff_sim.log"), "w") as slog:
        proc = subprocess.Popen(["signoff", "sim", "demo/atilev_demo.toml", "demo", "--corner", CORNER,
                                 "--out", SIM_OUT], cwd=ROOT, stdout=slog, stderr=subprocess.STDOUT)
        rows, seen = [], 0
        while True:
            done = proc.poll() is not None
            if os.path.isfile(run_log):
                with open(run_log, errors="replace") as f:
                    lines = f.read().splitlines()
                # the last line may still be being written
                upto = len(lines) if done else max(len(lines) - 1, seen)
                for line in lines[seen:upto]:
                    row = parse_code_line(line)
                    if row:
                        rows.append(row)
                        show(row)
                seen = upto
            if done:
                break
            time.sleep(2)
    if proc.returncode != 0:
        raise am.MeasureError(f"signoff sim failed (exit {proc.returncode}); see {slog.name}")
    return check_rows(rows, CONVERSIONS)


def run_model(rows):
    codes = dict(amr.piece_codes(PARAMS, STEP, os.path.join(OUT, "model")))
    out = []
    for r in rows:
        t_conv = start(r)
        if t_conv not in codes:
            raise am.MeasureError(f"the model has no conversion at {t_conv} us")
        out.append(codes[t_conv])
    return out


def plot(rows, model, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = [start(r) for r in rows]
    fig, ax = plt.subplots(figsize=(6, 3.4))
    ax.step(t, [am.ideal_code(vin_at(x)) for x in t], where="post", color="0.6", label="input (ideal code)")
    ax.step(t, [r["code"] for r in rows], where="post", color="C0", label="ADC, extracted core")
    ax.plot(t, model, "o", color="C1", mfc="none", label="model")
    ax.set_xlabel("conversion start (us after reset)")
    ax.set_ylabel("code")
    ax.set_title("Atilev from reset on a step, tt 1.8 V 27 C", fontsize=10)
    ax.legend(fontsize=8, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=100)


def write_params(folder):
    """model/params_tt.txt from the model bench's nominal parameters in folder, with its origin."""
    src = os.path.join(folder, "params_nominal.txt")
    if not os.path.isfile(src):
        raise am.MeasureError(f"no {src}")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    with open(src) as f:
        body = f.read()
    with open(PARAMS, "w") as f:
        f.write("# Generated by `make demo_params` (tools/atilev_demo.py --write-params) from the model\n"
                f"# bench's nominal block parameters at tt, on commit {commit}; the demo's model input.\n")
        f.write(body)
    print(f"wrote {PARAMS}")


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "--write-params":
            write_params(argv[2])
            return 0
        if len(argv) != 1:
            print(__doc__, file=sys.stderr)
            return 2
        print("Atilev at tt 1.8 V 27 C, the drawn core's extraction with the other blocks' netlists:")
        print("reset, the enable wait, then VIN 0.455 V and a step to 0.698 V at 14.3 us.")
        print("Each conversion costs ~25 s of one core; the first comes 11 us after reset.", flush=True)
        rows = run_adc()
        model = run_model(rows)
        print("\n  start   VIN      ideal  ADC  model")
        for r, mc in zip(rows, model):
            v = vin_at(start(r))
            print(f"  {start(r):5.1f}  {v:.3f} V   {am.ideal_code(v):2d}    {r['code']:2d}   {mc:2d}")
        png = os.path.join(OUT, "demo.png")
        plot(rows, model, png)
        print(f"\nplot: {os.path.relpath(png, ROOT)}; the ngspice run: "
              f"{os.path.relpath(os.path.join(SIM_OUT, 'spec', 'demo', CORNER), ROOT)}")
        return 0
    except (am.MeasureError, OSError) as e:
        print(f"atilev_demo: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
