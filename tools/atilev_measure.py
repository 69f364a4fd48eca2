#!/usr/bin/env python3
"""Atilev's figures from whole-ADC transients, by the definitions of the specification (section 2).

A bench writes its waves with ngspice's wrdata (one time column, a header of vector names) and
runs this file as its post script:

    python3 tools/atilev_measure.py step [WAVES]      (EN rising mid-run, then steps found where
                                                       the input crosses 0.6 V)
    python3 tools/atilev_measure.py ripple US [WAVES] (judged over the record's last US microseconds)
    python3 tools/atilev_measure.py gatewin [WAVES]   (core and time subtractor: where GATE opens;
                                                       reads edges.txt beside WAVES, writes gatewin.csv)

tools/atilev_pieces.py uses the same functions for the ramp and power benches, which run as pieces.
WAVES defaults to $SIGNOFF_DIR/waves.txt; the logic threshold is $SIGNOFF_VDD / 2. The figures
are printed as `name = number`. Anything missing, garbled or never found is an error (exit 1),
never a zero.

  LSB = 0.6 V / 64; ideal code of v = floor((v - 0.3 V) / LSB), held to 0..63;
  V(code) = 0.3 V + (code + 0.5) LSB, the centre of its bin.
  Conversion k samples the input at CLK's k-th rising edge; the logic takes its result at the next
  falling edge, so its code is read at the following rising edge, before the next result lands.
  A conversion whose falling edge sees RST high is a reset cycle and is not judged.
"""
import math
import os
import sys

import numpy as np

LSB = 0.6 / 64
VLOW = 0.3
CODE_BITS = ["code5", "code4", "code3", "code2", "code1", "code0"]
DB_BITS = ["db5", "db4", "db3", "db2", "db1", "db0"]


class MeasureError(Exception):
    """The waves do not allow the figure: missing data, a garbled file, or no event found."""


# An input exactly on a bin edge (mid-scale, 0.6 V, is the edge of codes 31 and 32) belongs to the
# upper bin; the simulator's and the file's rounding (~1e-12 V) must not move it down a code, so
# offsets within EDGE of an edge count as on it (1e-6 LSB, 9.4 nV: far below any real input step).
EDGE = 1e-6


def ideal_code(v):
    return int(min(63, max(0, math.floor((v - VLOW) / LSB + EDGE))))


def level(code):
    return VLOW + (code + 0.5) * LSB


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waves file at {path}")
    with open(path) as f:
        header = f.readline().split()
        rows = []
        for n, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(header):
                raise MeasureError(f"{path}:{n}: {len(parts)} fields, header has {len(header)}")
            try:
                rows.append([float(x) for x in parts])
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a number: {line.strip()}")
    if not header or len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    names = [h.lower() for h in header]
    names = [h[2:-1] if h.startswith("v(") and h.endswith(")") else h for h in names]
    cols = {name: data[:, i] for i, name in enumerate(names)}
    t = cols.get("time")
    if t is None:
        raise MeasureError(f"{path}: no time column")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return cols


def need(cols, *names):
    missing = [n for n in names if n not in cols]
    if missing:
        raise MeasureError("missing vectors: " + ", ".join(missing))


def crossings(t, v, thr, rising=True):
    """Times where v crosses thr upward (rising) or downward, linearly interpolated."""
    above = v > thr
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        if above[i + 1] != rising:
            continue
        t0, t1, v0, v1 = t[i], t[i + 1], v[i], v[i + 1]
        out.append(t0 + (thr - v0) * (t1 - t0) / (v1 - v0))
    return np.array(out)


def at(t, v, when):
    return np.interp(when, t, v)


def word(cols, bits, when, thr):
    """The binary word on the vectors bits (most significant first) at time when."""
    t = cols["time"]
    return sum(int(at(t, cols[b], when) > thr) << (len(bits) - 1 - i) for i, b in enumerate(bits))


def conversions(cols, thr):
    """One record per judged conversion: sampling time, input, code, strobe and the code before it."""
    need(cols, "time", "clk", "vsrc", "rst", "strobe", *CODE_BITS)
    t = cols["time"]
    rises = crossings(t, cols["clk"], thr, rising=True)
    falls = crossings(t, cols["clk"], thr, rising=False)
    if len(rises) < 3 or len(falls) < 2:
        raise MeasureError("fewer than three clock cycles in the record")
    out = []
    for k in range(len(rises) - 1):
        tr, tnext = rises[k], rises[k + 1]
        f = falls[(falls > tr) & (falls < tnext)]
        if len(f) != 1:
            raise MeasureError(f"clock cycle at {tr:.4g} s has {len(f)} falling edges")
        if at(t, cols["rst"], f[0]) > thr:
            continue
        # the code held while this conversion ran, and the one it produced
        before = word(cols, CODE_BITS, tr, thr)
        code = word(cols, CODE_BITS, tnext, thr)
        out.append({
            "t": tr,
            "vin": float(at(t, cols["vsrc"], tr)),
            "before": before,
            "code": code,
            "strobe": int(at(t, cols["strobe"], tnext) > thr),
        })
    if not out:
        raise MeasureError("no conversion outside reset")
    return out


def errors(convs):
    return [abs(c["code"] - ideal_code(c["vin"])) for c in convs]


def ramp_figures(convs):
    """max |code - ideal| once tracked, and the codes 0..63 never seen over the record."""
    err = errors(convs)
    first = next((i for i, e in enumerate(err) if e <= 1), None)
    if first is None:
        raise MeasureError("the code never came within 1 LSB of ideal")
    return {
        "max_error_lsb": max(err[first:]),
        "missing_codes": 64 - len({c["code"] for c in convs}),
        "tracked_from_us": convs[first]["t"] * 1e6,
    }


def ramp_pieces_figures(runs):
    """The ramp's figures over pieces run apart, each (conversions, t_a) with its ramp from t_a.

    The first piece holds the ramp's start level from reset and is judged once tracked; every other
    piece is judged from its third ramp conversion. Codes count over the ramp conversions of all
    pieces (a code seen only while a piece enters is not counted). Returns the figures and one row
    a conversion (piece, judged)."""
    if not runs:
        raise MeasureError("no ramp piece")
    judged_err, seen, rows = [], set(), []
    tracked_from = None
    for i, (convs, t_a) in enumerate(runs, start=1):
        ramp = [c for c in convs if c["t"] > t_a - 0.5e-6]
        if len(ramp) < 3:
            raise MeasureError(f"piece {i}: {len(ramp)} ramp conversions")
        if i == 1:
            err = errors(convs)
            first = next((k for k, e in enumerate(err) if e <= 1), None)
            if first is None:
                raise MeasureError("piece 1: the code never came within 1 LSB of ideal")
            judged = convs[first:]
            tracked_from = convs[first]["t"]
        else:
            judged = ramp[2:]
        judged_err += errors(judged)
        seen |= {c["code"] for c in ramp}
        ids = {id(c) for c in judged}
        rows += [dict(c, piece=i, judged=id(c) in ids) for c in convs]
    figs = {
        "max_error_lsb": max(judged_err),
        "missing_codes": 64 - len(seen),
        "judged_conversions": len(judged_err),
        "tracked_from_us": tracked_from * 1e6,
    }
    return figs, rows


def model_mad(judged, model):
    """Mean |model code - transistor code| over the judged conversions, matched by sampling time (to 0.1 us).

    judged: the transistor's conversions ({"t": s, "code": n}); model: (t_us, code) pairs of the
    model on the same input. Every judged conversion needs the model's conversion at its time."""
    if not judged:
        raise MeasureError("no judged conversion to compare with the model")
    by_t = {}
    for t_us, code in model:
        key = round(t_us, 1)
        if key in by_t:
            raise MeasureError(f"the model has two conversions at {t_us} us")
        by_t[key] = code
    diffs = []
    for c in judged:
        key = round(c["t"] * 1e6, 1)
        if key not in by_t:
            raise MeasureError(f"the model has no conversion at {c['t'] * 1e6:.3f} us")
        diffs.append(abs(by_t[key] - c["code"]))
    return sum(diffs) / len(diffs)


def settle_clocks(convs, t_step, t_end):
    """Clocks from the step (first sampling edge after t_step is clock 1) until the code is, and stays
    until t_end, within 1 LSB of ideal."""
    window = [c for c in convs if t_step < c["t"] < t_end]
    if not window:
        raise MeasureError(f"no conversion between {t_step:.4g} s and {t_end:.4g} s")
    err = errors(window)
    if err[-1] > 1:
        raise MeasureError(f"the code has not settled by {t_end:.4g} s")
    last_bad = max((i for i, e in enumerate(err) if e > 1), default=-1)
    return last_bad + 2


def idle_strobes(convs):
    """Strobes in conversions whose input lay within 1 LSB of the code held at their sampling edge."""
    return sum(c["strobe"] for c in convs if abs(c["vin"] - level(c["before"])) < LSB)


def wrong_moves(convs):
    """Conversions that moved the code further from the ideal code of their input."""
    return sum(1 for c in convs if c["code"] != c["before"]
               and abs(c["code"] - ideal_code(c["vin"])) > abs(c["before"] - ideal_code(c["vin"])))


def startup_figures(cols, thr, t_stop):
    """Clocks from EN's rise (the first sampling edge after it is clock 1) until the code is, and
    stays until t_stop, within 1 LSB of ideal; and the moves away from the input before t_stop."""
    need(cols, "en")
    t = cols["time"]
    ups = crossings(t, cols["en"], thr, rising=True)
    if len(ups) != 1:
        raise MeasureError(f"EN rises {len(ups)} times, expected once")
    if not ups[0] < t_stop:
        raise MeasureError(f"EN rises at {ups[0]:.4g} s, not before {t_stop:.4g} s")
    convs = [c for c in conversions(cols, thr) if c["t"] < t_stop]
    return {"startup_clocks": settle_clocks(convs, ups[0], t_stop),
            "startup_wrong_moves": wrong_moves(convs)}


def power_figures(p_pos, p_neg, p_dc):
    """Average power (W) of the sine's positive and negative half periods and of a DC input:
    the sine's average in uW and the DC input's share of it."""
    for name, p in (("positive half", p_pos), ("negative half", p_neg), ("dc", p_dc)):
        if not math.isfinite(p) or p <= 0:
            raise MeasureError(f"{name} power {p} W is not a positive number")
    p_sin = (p_pos + p_neg) / 2
    return {"analog_uw": p_sin * 1e6, "analog_dc_ratio": p_dc / p_sin}


def window_max_error(convs, t_from):
    window = [c for c in convs if c["t"] >= t_from]
    if not window:
        raise MeasureError(f"no conversion after {t_from:.4g} s")
    return max(errors(window))


def step_times(cols):
    """The up step (the input's first upward crossing of 0.6 V), the down step after it, the record's end."""
    t, v = cols["time"], cols["vsrc"]
    up = crossings(t, v, 0.6, rising=True)
    if len(up) != 1:
        raise MeasureError(f"{len(up)} upward steps in the input, expected 1")
    down = crossings(t, v, 0.6, rising=False)
    down = down[down > up[0]]
    if len(down) != 1:
        raise MeasureError(f"{len(down)} downward steps after the up step, expected 1")
    return up[0], down[0], t[-1]


def gate_window(cols, thr):
    """Where GATE opens, in LSB of input from the level of the code held.

    Each conversion k: the code held is the bench's DB bits and the input is vsrc, both at CLK's
    k-th rising edge; GATE is read at the falling edge that ends it. Conversions are grouped by
    code and by the sign of VIN - V(code); within a group, sorted by |VIN - V(code)| in LSB, GATE
    should go from closed to open once. The group's threshold is the midpoint between the last
    closed and the first open offset. A group whose sweep does not hold both a closed and an open
    offset has its threshold outside the sweep, which is an error, not a bound.
    Returns the lowest and highest thresholds over the groups and the number of groups where GATE
    closes again at a larger offset."""
    need(cols, "time", "clk", "vsrc", "gate", *DB_BITS)
    return gate_window_convs(gate_conversions(cols, thr))


def gate_window_convs(convs):
    """gate_window's figures from conversions as gate_conversions gives them."""
    groups = {}
    for r in convs:
        if abs(r["x"]) < 0.5:
            continue  # a warm-up conversion at the level itself
        groups.setdefault((r["code"], r["x"] > 0), []).append((abs(r["x"]), r["gate"]))
    if not groups:
        raise MeasureError("no conversion away from its code's level")
    thresholds, nonmono = [], 0
    for key, pts in sorted(groups.items()):
        side = f"code {key[0]} {'above' if key[1] else 'below'} its level"
        pts.sort()
        if len(pts) < 2:
            raise MeasureError(f"{side}: one offset only")
        gates = [g for _, g in pts]
        if 1 not in gates:
            raise MeasureError(f"{side}: GATE never opened up to {pts[-1][0]:.3f} LSB (unbracketed)")
        first_open = gates.index(1)
        if first_open == 0:
            raise MeasureError(f"{side}: GATE already open at {pts[0][0]:.3f} LSB (unbracketed)")
        if any(g == 0 for g in gates[first_open:]):
            nonmono += 1
        thresholds.append((pts[first_open - 1][0] + pts[first_open][0]) / 2)
    return {"lo_lsb": min(thresholds), "hi_lsb": max(thresholds), "nonmonotonic": nonmono}


def gate_conversions(cols, thr):
    """Per conversion: CLK rise, code held, offset x in LSB, and GATE at the falling edge after."""
    t = cols["time"]
    rises = crossings(t, cols["clk"], thr, rising=True)
    falls = crossings(t, cols["clk"], thr, rising=False)
    out = []
    for tr in rises:
        f = falls[falls > tr]
        if len(f) == 0:
            break
        code = word(cols, DB_BITS, tr, thr)
        x = (float(at(t, cols["vsrc"], tr)) - level(code)) / LSB
        out.append({"t": tr, "code": code, "x": x, "gate": int(at(t, cols["gate"], f[0]) > thr)})
    if not out:
        raise MeasureError("no whole conversion in the record")
    return out


def gate_edges(convs, edges, thr):
    """Adds to each conversion, in ns after CHG rises, the ramps' crossings of VREF and the
    comparators' rising edges (the first of each within the conversion; nan where none)."""
    need(edges, "time", "chg", "vref", "xc.ramp_v", "xc.ramp_d", "cmpv", "cmpd")
    t = edges["time"]
    chg = crossings(t, edges["chg"], thr, rising=True)
    ref = edges["vref"]
    ev = {"ramp_v": crossings(t, edges["xc.ramp_v"] - ref, 0.0), "ramp_d": crossings(t, edges["xc.ramp_d"] - ref, 0.0),
          "cmp_v": crossings(t, edges["cmpv"], thr), "cmp_d": crossings(t, edges["cmpd"], thr)}
    for c in convs:
        # c["t"] comes from the coarser waves: CHG may rise a few ns before it
        c0 = chg[(chg > c["t"] - 20e-9) & (chg < c["t"] + 0.5e-6)]
        if len(c0) != 1:
            raise MeasureError(f"conversion at {c['t']:.4g} s: {len(c0)} CHG rises")
        for name, times in ev.items():
            w = times[(times > c0[0]) & (times < c["t"] + 1e-6)]
            c[name + "_ns"] = (w[0] - c0[0]) * 1e9 if len(w) else float("nan")
        c["residue_ns"] = c["cmp_d_ns"] - c["cmp_v_ns"]
    return convs


def write_gate_edges(f, convs, header=True):
    """Writes the conversions' edges as CSV to the open file f."""
    keys = ["t", "code", "x", "gate", "ramp_v_ns", "ramp_d_ns", "cmp_v_ns", "cmp_d_ns", "residue_ns"]
    if header:
        f.write(",".join(k if k != "t" else "t_us" for k in keys) + "\n")
    for c in convs:
        vals = [c["t"] * 1e6, c["code"], c["x"], c["gate"]] + [c[k] for k in keys[4:]]
        f.write(",".join(f"{v:.4f}" if isinstance(v, float) else str(v) for v in vals) + "\n")


def env_float(name):
    v = os.environ.get(name)
    if v is None:
        raise MeasureError(f"${name} is not set")
    return float(v)


def cli(tool, kind, compute):
    """Prints compute()'s figures as `name = number` (exit 0), or the reason it failed (exit 1)."""
    try:
        figs = compute()
    except (MeasureError, ValueError, OSError) as e:
        print(f"{tool} {kind}: {e}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value}")
    return 0


def main(argv):
    args = argv[1:]
    kind = args.pop(0) if args else None
    if kind not in ("step", "ripple", "gatewin"):
        print(__doc__, file=sys.stderr)
        return 2
    return cli("atilev_measure", kind, lambda: figures(kind, args))


def figures(kind, args):
    window_s = None
    if kind == "ripple":
        if not args:
            raise MeasureError("ripple needs the window in us")
        window_s = float(args.pop(0)) * 1e-6
    path = args[0] if args else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt")
    thr = env_float("SIGNOFF_VDD") / 2
    cols = read_waves(path)
    if kind == "gatewin":
        # the conversions' edges first, so that a failed figure can be diagnosed
        edges = read_waves(os.path.join(os.path.dirname(path), "edges.txt"))
        convs = gate_edges(gate_conversions(cols, thr), edges, thr)
        with open(os.path.join(os.path.dirname(path), "gatewin.csv"), "w") as f:
            write_gate_edges(f, convs)
        return gate_window(cols, thr)
    convs = conversions(cols, thr)
    if kind == "step":
        t_up, t_down, t_end = step_times(cols)
        return {
            "settle_up_clocks": settle_clocks(convs, t_up, t_down),
            "settle_down_clocks": settle_clocks(convs, t_down, t_end),
            "idle_strobes": idle_strobes(convs),
            **startup_figures(cols, thr, t_up),
        }
    t_from = cols["time"][-1] - window_s
    window = [c for c in convs if c["t"] >= t_from]
    return {"max_error_lsb": window_max_error(convs, t_from),
            "settled_strobes": sum(c["strobe"] for c in window)}


if __name__ == "__main__":
    sys.exit(main(sys.argv))
