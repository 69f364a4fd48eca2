"""SNDR of Atilev codes on a sine of known frequency.

    python3 tools/atilev_sndr.py CODES.csv [--freq 20e3] [--skip 50] [--name sndr_db]

CODES.csv holds `t_us,vin_v,code`, one conversion a row (model/sndr_tb.sv writes it). Each code
is taken at its bin centre, 0.3 V + (code + 0.5) LSB, at its sampling time; the first --skip
conversions (tracking from mid-scale) are dropped. A least-squares fit of A cos + B sin + C at the
known frequency gives the signal; SNDR = 10 log10(((A^2 + B^2) / 2) / mean(residual^2)).
Prints `NAME = X` (dB). Exits non-zero on a missing or garbled file or too short a record.
"""
import argparse
import math
import sys

import numpy as np

VIN_LO = 0.3
LSB = 0.009375
CODES = 64


class SndrError(Exception):
    pass


def read_codes(path):
    """Sampling times (s) and codes from a codes file; raises SndrError on anything unparsed."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise SndrError(f"{path}: {e.strerror}")
    if not lines:
        raise SndrError(f"{path}: empty")
    head = [h.strip() for h in lines[0].split(",")]
    if "t_us" not in head or "code" not in head:
        raise SndrError(f"{path}: header needs t_us and code, has {lines[0]!r}")
    it, ic = head.index("t_us"), head.index("code")
    t, c = [], []
    for n, line in enumerate(lines[1:], start=2):
        cols = [x.strip() for x in line.split(",")]
        if len(cols) != len(head):
            raise SndrError(f"{path}:{n}: {len(cols)} columns, header has {len(head)}")
        try:
            tv = float(cols[it])
            cv = int(cols[ic])
        except ValueError:
            raise SndrError(f"{path}:{n}: not a time and a code: {line!r}")
        if not math.isfinite(tv) or not 0 <= cv < CODES:
            raise SndrError(f"{path}:{n}: time or code out of range: {line!r}")
        t.append(tv * 1e-6)
        c.append(cv)
    t = np.array(t)
    if len(t) > 1 and np.any(np.diff(t) <= 0):
        raise SndrError(f"{path}: sampling times do not increase")
    return t, np.array(c)


def code_volts(codes):
    """Bin centre of each code."""
    return VIN_LO + (np.asarray(codes) + 0.5) * LSB


def sine_fit(t, v, freq):
    """Least-squares A cos + B sin + C at freq: amplitude, residual."""
    w = 2 * math.pi * freq * np.asarray(t)
    m = np.column_stack([np.cos(w), np.sin(w), np.ones_like(w)])
    coef, *_ = np.linalg.lstsq(m, v, rcond=None)
    return math.hypot(coef[0], coef[1]), v - m @ coef


def sndr_db(t, v, freq):
    """SNDR of samples v at times t (s) against a sine at freq; needs a whole period or more."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 16 or (t[-1] - t[0]) * freq < 1:
        raise SndrError(f"{len(t)} samples over {(t[-1] - t[0]) * freq if len(t) else 0:.2f} "
                        "periods: need 16 or more over a period or more")
    amp, res = sine_fit(t, v, freq)
    p_res = float(np.mean(res ** 2))
    if p_res <= 0:
        raise SndrError("residual power is zero")
    return 10 * math.log10(amp ** 2 / 2 / p_res)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("codes")
    ap.add_argument("--freq", type=float, default=20e3, help="input frequency, Hz")
    ap.add_argument("--skip", type=int, default=50, help="first conversions dropped")
    ap.add_argument("--name", default="sndr_db", help="figure's name")
    a = ap.parse_args(argv)
    try:
        if a.skip < 0 or a.freq <= 0:
            raise SndrError("--skip must be >= 0 and --freq > 0")
        t, c = read_codes(a.codes)
        if len(t) <= a.skip:
            raise SndrError(f"{a.codes}: {len(t)} conversions, {a.skip} to skip")
        value = sndr_db(t[a.skip:], code_volts(c[a.skip:]), a.freq)
    except SndrError as e:
        print(f"atilev_sndr: {e}", file=sys.stderr)
        return 1
    print(f"{a.name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
