"""Short tests of tools/atilev_sndr.py on sines with known SNDR."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(HERE, "..", "tools", "atilev_sndr.py")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import atilev_sndr as s  # noqa: E402

F_IN = 20e3
AMP = 0.267


def times(n, t0=10.5e-6):
    return t0 + np.arange(n) * 1e-6


def run(*args):
    p = subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def write_codes(path, t, codes):
    with open(path, "w") as f:
        f.write("t_us,vin_v,code\n")
        for ti, c in zip(t, codes):
            f.write(f"{ti * 1e6:.4f},0.6,{int(c)}\n")


# ---- known answers ----

def test_sine_plus_gaussian_noise():
    # 30 dB: noise power (A^2 / 2) / 1000; 40000 samples estimate it to ~0.03 dB
    rng = np.random.default_rng(1)
    t = times(40000)
    sigma = AMP / math.sqrt(2) / 10 ** (30 / 20)
    v = 0.6 + AMP * np.sin(2 * math.pi * F_IN * t + 0.7) + rng.normal(0, sigma, len(t))
    assert s.sndr_db(t, v, F_IN) == pytest.approx(30.0, abs=0.1)


def test_sine_plus_second_tone_exact():
    # both tones whole periods in the record: SNDR = 20 log10(A / B)
    t = times(10000)
    b = AMP / 50
    v = 0.6 + AMP * np.cos(2 * math.pi * F_IN * t - 1.1) + b * np.sin(2 * math.pi * 13e3 * t)
    assert s.sndr_db(t, v, F_IN) == pytest.approx(20 * math.log10(50), abs=0.01)


def test_fit_takes_any_phase_and_offset():
    t = times(5000)
    b = AMP / 10
    for phase, mid in ((0.0, 0.6), (2.0, 0.45), (-2.5, 0.75)):
        v = mid + AMP * np.sin(2 * math.pi * F_IN * t + phase) + b * np.sin(2 * math.pi * 7e3 * t)
        assert s.sndr_db(t, v, F_IN) == pytest.approx(20.0, abs=0.01)


def test_codes_at_bin_centres():
    assert s.code_volts([0, 32, 63]) == pytest.approx([0.3 + 0.5 * 0.009375, 0.6 + 0.5 * 0.009375,
                                                      0.9 - 0.5 * 0.009375])


def test_cli_on_codes_matches_the_error_from_the_true_sine(tmp_path):
    # an ideal 6-bit quantiser on a sine of a frequency not locked to the clock: its error
    # against the true sine is ~LSB^2/12, and the fit's SNDR lies within 0.1 dB of it
    f = 20e3 * 1.0003
    t = times(20000)
    x = 0.6 + AMP * np.sin(2 * math.pi * f * t + 0.3)
    codes = np.clip(np.floor((x - 0.3) / s.LSB), 0, 63)
    direct = 10 * math.log10(AMP ** 2 / 2 / np.mean((s.code_volts(codes) - x) ** 2))
    path = tmp_path / "codes.csv"
    write_codes(path, t, codes)
    rc, out, err = run(str(path), "--freq", str(f), "--skip", "0", "--name", "sndr_quant_db")
    assert rc == 0, err
    name, _, value = out.strip().partition(" = ")
    assert name == "sndr_quant_db"
    assert float(value) == pytest.approx(direct, abs=0.1)
    assert float(value) == pytest.approx(6.02 * 6 + 1.76 + 20 * math.log10(AMP / 0.3), abs=0.3)


def test_skip_drops_the_tracking_conversions(tmp_path):
    t = times(5050)
    x = 0.6 + AMP * np.sin(2 * math.pi * F_IN * t)
    codes = np.clip(np.floor((x - 0.3) / s.LSB), 0, 63)
    bad = codes.copy()
    bad[:50] = 32
    write_codes(tmp_path / "good.csv", t[50:], codes[50:])
    write_codes(tmp_path / "bad.csv", t, bad)
    good = float(run(str(tmp_path / "good.csv"), "--skip", "0")[1].split("=")[1])
    skipped = float(run(str(tmp_path / "bad.csv"), "--skip", "50")[1].split("=")[1])
    kept = float(run(str(tmp_path / "bad.csv"), "--skip", "0")[1].split("=")[1])
    assert skipped == pytest.approx(good, abs=1e-6)
    assert kept < good - 3


# ---- inputs that must fail ----

@pytest.mark.parametrize("case", ["sndr_garbled.csv", "sndr_code_range.csv", "sndr_no_code.csv"])
def test_garbled_case_fails(case):
    rc, out, err = run(os.path.join(CASES, case), "--skip", "0")
    assert rc != 0 and "sndr" not in out and "atilev_sndr:" in err


def test_missing_and_empty_files_fail(tmp_path):
    rc, out, err = run(str(tmp_path / "none.csv"))
    assert rc != 0 and out == ""
    (tmp_path / "empty.csv").write_text("")
    rc, out, err = run(str(tmp_path / "empty.csv"))
    assert rc != 0 and out == ""


def test_short_row_times_out_of_order_and_short_record_fail(tmp_path):
    t = times(200)
    codes = [32 + (k % 5) for k in range(200)]
    write_codes(tmp_path / "ok.csv", t, codes)
    text = (tmp_path / "ok.csv").read_text().splitlines()
    (tmp_path / "short_row.csv").write_text("\n".join(text[:100] + ["110.5,0.6"] + text[101:]))
    (tmp_path / "order.csv").write_text("\n".join(text[:100] + [text[102], text[101]] + text[103:]))
    (tmp_path / "nan.csv").write_text("\n".join(text[:100] + ["nan,0.6,32"] + text[101:]))
    for name in ("short_row.csv", "order.csv", "nan.csv"):
        assert run(str(tmp_path / name), "--skip", "0")[0] != 0, name
    # 150 samples are 3 periods; 10 are a fifth of one
    assert run(str(tmp_path / "ok.csv"), "--skip", "50")[0] == 0
    assert run(str(tmp_path / "ok.csv"), "--skip", "190")[0] != 0
    assert run(str(tmp_path / "ok.csv"), "--skip", "200")[0] != 0
