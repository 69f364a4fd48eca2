"""Short tests of tools/atilev_model_params.py: parsing, the level combination, the worst-case picks,
the noise integral and the parameter file, on inputs with known answers (tests/cases/model/).
"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "model")
TOOL = os.path.join(HERE, "..", "tools", "atilev_model_params.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import atilev_model_params as mp  # noqa: E402

LSB = 0.6 / 64


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def centre(c):
    return 0.3 + (c + 0.5) * LSB


# ---- parsing ----

def test_core_log_figures():
    got = mp.deck_figures(case("core_log.txt"), mp.CORE_FIGS)
    assert got["level_err_c0_lsb"] == pytest.approx(0.057)
    assert got["level_err_c32_lsb"] == pytest.approx(-0.053)
    assert got["a_v_ns_per_v"] == pytest.approx(359.5983538)
    assert got["dt_c32_first_ns"] == pytest.approx(0.179)
    assert got["draw_b_mv"] == pytest.approx(-3.21)


@pytest.mark.parametrize("name", ["core_log_missing.txt", "core_log_garbled.txt",
                                  "core_log_failed_meas.txt", "core_log_twice.txt"])
def test_core_log_bad_fails(name):
    with pytest.raises(mp.Fail):
        mp.deck_figures(case(name), mp.CORE_FIGS)


def test_empty_log_fails():
    with pytest.raises(mp.Fail):
        mp.deck_figures("", mp.BITS_FIGS)


def test_solver_check():
    mp.solver_check(case("noise_log_sparse.txt"), "noise")
    for name in ("noise_log_klu.txt", "noise_log_nosolver.txt"):
        with pytest.raises(mp.Fail):
            mp.solver_check(case(name), "noise")


def test_read_table(tmp_path):
    p = tmp_path / "noise.txt"
    p.write_text("frequency onoise_spectrum inoise_spectrum\n1e3 2e-6 1e-8\n2e3 1.9e-6 1e-8\n")
    cols = mp.read_table(str(p), ["frequency", "onoise_spectrum", "inoise_spectrum"])
    assert list(cols["frequency"]) == [1e3, 2e3]
    p.write_text("frequency onoise_spectrum inoise_spectrum\n1e3 2e-6 1e-8\n2e3 nan? 1e-8\n")
    with pytest.raises(mp.Fail):
        mp.read_table(str(p), ["frequency", "onoise_spectrum", "inoise_spectrum"])
    p.write_text("frequency onoise_spectrum\n1e3 2e-6\n2e3 1.9e-6\n")
    with pytest.raises(mp.Fail):
        mp.read_table(str(p), ["frequency", "onoise_spectrum", "inoise_spectrum"])
    with pytest.raises(mp.Fail):
        mp.read_table(str(tmp_path / "none.txt"), ["frequency"])


# ---- levels ----

def bits_top():
    got = mp.deck_figures(case("bits_log.txt"), mp.BITS_FIGS)
    return got, {c: got[f"top_c{c}_v"] for c in mp.BIT_CODES}


def test_superposed_levels_known():
    _, top = bits_top()
    s = mp.superposed_levels(top)
    # weights 9.375 mV x 2^b; code 63 of the case sits 0.2 LSB below the weights' sum
    assert s[0] == pytest.approx(0.3012)
    assert s[5] == pytest.approx(0.3012 + 5 * LSB)
    assert s[63] == pytest.approx(0.3012 + 63 * LSB)
    assert (top[63] - s[63]) / LSB == pytest.approx(-0.2, abs=1e-6)


def test_superposed_levels_uneven_bit():
    top = {c: 0.3 + c * 0.01 for c in mp.BIT_CODES}
    top[8] += 0.002
    s = mp.superposed_levels(top)
    assert s[7] == pytest.approx(0.37)
    assert s[8] == pytest.approx(0.382)
    assert s[15] == pytest.approx(0.452)
    del top[16]
    with pytest.raises(mp.Fail):
        mp.superposed_levels(top)


def test_balance_points_sign():
    bal = mp.balance_points({0: 0.5, 63: -0.25})
    assert bal[0] == pytest.approx(centre(0) + 0.5 * LSB)
    assert bal[63] == pytest.approx(centre(63) - 0.25 * LSB)


def test_combined_levels_scale_and_offset():
    # top plate at 0.8 of the level plus 50 mV; balance +0.2 LSB at code 0, -0.1 at 63
    top64 = [0.05 + 0.8 * centre(c) for c in range(64)]
    bal = mp.balance_points({0: 0.2, 32: 0.0, 63: -0.1})
    lv = mp.combined_levels(top64, bal)
    assert lv[0] == pytest.approx(centre(0) + 0.2 * LSB)
    assert lv[63] == pytest.approx(centre(63) - 0.1 * LSB)
    step = (lv[63] - lv[0]) / 63
    assert step == pytest.approx(LSB * (1 - 0.3 / 63))
    assert lv[32] == pytest.approx(lv[0] + 32 * step)


def test_combined_levels_keep_the_bank_shape():
    # one wide bit-3 step in the bank shows in the levels, at the balance's scale
    top64 = [0.3 + 0.5 * (c + 0.5) * LSB + (0.5 * 0.3 * LSB if c & 8 else 0) for c in range(64)]
    bal = mp.balance_points({0: 0.0, 63: 0.0})
    lv = mp.combined_levels(top64, bal)
    scale = (centre(63) - centre(0)) / (top64[63] - top64[0])
    assert scale == pytest.approx(2 / (1 + 0.3 / 63))
    assert (lv[8] - lv[7]) / LSB == pytest.approx(scale * 0.5 * 1.3, rel=1e-9)
    # the worst step is where bit 3 clears (15 -> 16): 0.35 of the bank's 0.5 LSB mean step
    assert mp.worst_dnl(lv) == pytest.approx(1 - 0.35 / (0.5 * 63.3 / 63))


def test_combined_levels_falling_fails():
    top64 = [0.9 - c * LSB for c in range(64)]
    with pytest.raises(mp.Fail):
        mp.combined_levels(top64, mp.balance_points({0: 0, 63: 0}))
    up = [0.3 + c * LSB for c in range(64)]
    with pytest.raises(mp.Fail):
        mp.combined_levels(up, {0: 0.9, 63: 0.3})


def test_core_parameters_from_case_logs():
    core = mp.deck_figures(case("core_log.txt"), mp.CORE_FIGS)
    top, _ = bits_top()
    p, checks = mp.core_parameters(core, top, 0.5)
    assert p["vdd_sens_ns_per_v"] == 0.5
    a_v, a_d = 359.5983538, 359.5983538 * 1.0041
    assert p["a_d_ns_per_v"] == pytest.approx(a_d)
    assert p["d_v_ns"] == pytest.approx(14.41) and p["d_d_ns"] == pytest.approx(14.52)
    bal = checks["balance_v"]
    assert bal[0] == pytest.approx(centre(0) + 0.057 * LSB)
    assert bal[63] == pytest.approx(centre(63) + 0.019 * LSB)
    # the case's bank is exactly linear: code 32 lands on the line through 0 and 63
    line32 = bal[0] + 32 / 63 * (bal[63] - bal[0])
    assert bal[32] == pytest.approx(line32)
    assert checks["level_fit_c32_lsb"] == pytest.approx((line32 - centre(32) + 0.053 * LSB) / LSB)
    assert checks["closure_c63_lsb"] == pytest.approx(-0.2, abs=1e-6)
    # the model's T_D equals its T_V at each balance input
    for c in (0, 17, 63):
        t_d = a_d * (1.1 - p["levels_v"][c]) + 14.52
        t_v = a_v * (1.1 - bal[c]) + 14.41
        assert t_d == pytest.approx(t_v, abs=1e-9)


def test_model_levels_known():
    bal = [centre(c) for c in range(64)]
    assert mp.model_levels(bal, 360.0, 360.0, 14.0, 14.0) == pytest.approx(bal)
    # a DTC comparator one LSB_t slower: its start level one LSB higher for the same balance
    lv = mp.model_levels(bal, 360.0, 360.0, 14.0, 14.0 + 360.0 * LSB)
    assert lv == pytest.approx([b + LSB for b in bal])
    # a DTC ramp 1% slower: the level moves up by 1/101 of its distance below VREF
    lv = mp.model_levels(bal, 360.0, 363.6, 14.0, 14.0)
    assert lv[0] - bal[0] == pytest.approx((1.1 - bal[0]) * (1 - 1 / 1.01))
    assert lv[0] > bal[0] and lv[63] - bal[63] < lv[0] - bal[0]


def test_time_parameters_into_core_lsbt():
    gate = {"lsb_t_ns": 3.4, "gate_pos_lsb": 1.2, "gate_neg_lsb": 1.3, "tsub_residue_err_lsb": -0.1}
    vern = {"lsb_t_ns": 3.2, **{f"therm{k}_lsb": k + 0.01 * k for k in range(1, 8)}}
    t = mp.time_parameters(gate, vern, 3.4 * 1.02)
    assert t["g_pos_lsbt"] == pytest.approx(1.2 / 1.02)
    assert t["g_neg_lsbt"] == pytest.approx(1.3 / 1.02)
    assert t["vernier_offset_lsbt"] == pytest.approx(-0.1 / 1.02)
    assert t["vernier_thr_lsbt"][6] == pytest.approx(7.07 * 3.2 / 3.468)
    assert len(t["vernier_thr_lsbt"]) == 7


# ---- worst-case picks, both orders ----

def test_worst_dnl_both_orders():
    def levels(bumps):
        lv = [c * LSB for c in range(64)]
        for c, d in bumps.items():
            lv[c] += d * LSB
        return lv
    # a level moved by d gives DNL d and -d around it; the larger one wins, first or last
    assert mp.worst_dnl(levels({10: 0.4, 50: -0.3})) == pytest.approx(0.4)
    assert mp.worst_dnl(levels({10: 0.3, 50: -0.4})) == pytest.approx(0.4)
    assert mp.worst_dnl(levels({10: -0.25})) == pytest.approx(0.25)


def test_gate_span_both_orders():
    assert mp.gate_span(1.267, 1.290) == (1.267, 1.290)
    assert mp.gate_span(1.290, 1.267) == (1.267, 1.290)


def test_vernier_worst_both_orders():
    thr = [1.0, 2.3, 3.0, 4.0, 5.0, 5.6, 7.0]
    assert mp.vernier_worst(thr) == pytest.approx(0.4)
    thr = [1.0, 1.6, 3.0, 4.0, 5.0, 6.3, 7.0]
    assert mp.vernier_worst(thr) == pytest.approx(0.4)
    with pytest.raises(mp.Fail):
        mp.vernier_worst(thr[:6])


def test_vdd_sensitivity_known():
    hi = mp.deck_figures(case("vdd_hi_log.txt"), mp.VDD_FIGS)
    lo = mp.deck_figures(case("vdd_lo_log.txt"), mp.VDD_FIGS)
    # T_D - T_V rises 30 ps over 60 mV: +0.5 ns/V; the points swapped give the same
    assert mp.vdd_sensitivity(hi, lo) == pytest.approx(0.5)
    assert mp.vdd_sensitivity(lo, hi) == pytest.approx(0.5)
    with pytest.raises(mp.Fail):
        mp.vdd_sensitivity(hi, dict(hi, dt_c32_ns=0.1))


def test_check_draws():
    def decks(a, b):
        return {d: {"draw_a_mv": a, "draw_b_mv": b} for d in ("core", "bits", "vdd_hi", "vdd_lo")}
    nom, mm = decks(1.0, 2.0), decks(3.5, 0.5)
    mp.check_draws(nom, mm, "t")
    with pytest.raises(mp.Fail):
        mp.check_draws(nom, nom, "t")
    for deck in ("bits", "vdd_lo"):
        other = dict(mm, **{deck: {"draw_a_mv": 3.5, "draw_b_mv": 0.7}})
        with pytest.raises(mp.Fail):
            mp.check_draws(nom, other, "t")
    off = dict(mm, vdd_hi=nom["vdd_hi"])
    with pytest.raises(mp.Fail):
        mp.check_draws(nom, off, "t")



def test_sample_draws():
    def pair(a, b):
        f = {"draw_a_mv": a, "draw_b_mv": b}
        return (f, dict(f))
    nominal = {"draw_a_mv": 1.0, "draw_b_mv": 2.0}
    good = {1: pair(3.5, 0.5), 2: pair(-4.0, 2.5)}
    mp.sample_draws(good, nominal, "t")
    # two seeds with one sample, a seed on the nominal, hi and lo apart: each fails
    for bad in ({1: pair(3.5, 0.5), 2: pair(3.5, 0.5)},
                {1: pair(3.5, 0.5), 2: pair(1.0, 2.0)},
                {1: (pair(3.5, 0.5)[0], {"draw_a_mv": 3.5, "draw_b_mv": 0.6})}):
        with pytest.raises(mp.Fail):
            mp.sample_draws(bad, nominal, "t")


def test_sensitivity_span_both_orders():
    a = {1: -82.0, 2: 48.0, 3: 1.7}
    b = {3: 1.7, 2: 48.0, 1: -82.0}
    assert mp.sensitivity_span(a) == (-82.0, 48.0, -82.0)
    assert mp.sensitivity_span(b) == (-82.0, 48.0, -82.0)
    # the largest in magnitude is the positive one here, in both orders
    assert mp.sensitivity_span({1: -5.0, 2: 9.0})[2] == 9.0
    assert mp.sensitivity_span({2: 9.0, 1: -5.0})[2] == 9.0
    with pytest.raises(mp.Fail):
        mp.sensitivity_span({1: 3.0})


def test_samples_file_round_trip_and_garbled():
    sens = {20261: -1.25, 20262: 3.5}
    assert mp.read_samples(mp.format_samples(sens)) == sens
    for bad in ("20261 -1.25\n20261 2\n", "20261\n", "20261 x\n", "seed -1\n",
                "# only a comment\n", ""):
        with pytest.raises(mp.Fail):
            mp.read_samples(bad)


# ---- noise ----

def test_power_law_integral_exact():
    f = np.logspace(3, 6, 31)
    assert mp.power_law_integral(f, 1 / f) == pytest.approx(math.log(1e3))
    assert mp.power_law_integral(f, np.full_like(f, 2.0)) == pytest.approx(2 * (1e6 - 1e3))
    assert mp.power_law_integral(f, f) == pytest.approx((1e12 - 1e6) / 2)
    with pytest.raises(mp.Fail):
        mp.power_law_integral(f[::-1], f)


def single_pole(a0=200.0, fp=1e6, s=20e-9):
    f = np.logspace(3, 10, 141)
    on = a0 * s / np.sqrt(1 + (f / fp) ** 2)
    inn = np.full_like(f, s)
    exact_var = (a0 * s) ** 2 * fp * (math.atan(f[-1] / fp) - math.atan(f[0] / fp))
    return f, on, inn, exact_var


def test_noise_single_pole_known():
    f, on, inn, var = single_pole()
    got = mp.noise_figures(f, on, inn, math.sqrt(var))
    assert got["gain"] == pytest.approx(200.0, rel=1e-4)
    assert got["sigma_v"] == pytest.approx(math.sqrt(var) / 200.0, rel=0.01)
    assert got["sigma_v"] == pytest.approx(20e-9 * math.sqrt(math.pi / 2 * 1e6), rel=0.01)
    assert got["bw_hz"] == pytest.approx(math.pi / 2 * 1e6, rel=0.01)


def test_noise_disagreeing_total_fails():
    f, on, inn, var = single_pole()
    with pytest.raises(mp.Fail):
        mp.noise_figures(f, on, inn, 2 * math.sqrt(var))


def test_noise_low_gain_fails():
    f, on, inn, var = single_pole(a0=0.5)
    with pytest.raises(mp.Fail):
        mp.noise_figures(f, on, inn, math.sqrt(var))


# ---- parameter file ----

def test_read_params_good():
    p = mp.read_params(case("params_good.txt"))
    assert p["lsb_v"] == pytest.approx(0.009375)
    assert len(p["levels_v"]) == 64 and p["levels_v"][63] == pytest.approx(centre(63))
    assert p["vernier_thr_lsbt"][6] == pytest.approx(6.911)
    assert p["vernier_offset_lsbt"] == pytest.approx(0.05)


@pytest.mark.parametrize("name", ["params_short_levels.txt", "params_missing_noise.txt",
                                  "params_garbled.txt", "params_twice.txt"])
def test_read_params_bad_fails(name):
    with pytest.raises(mp.Fail):
        mp.read_params(case(name))


def test_format_params_round_trip():
    p = mp.read_params(case("params_good.txt"))
    text = mp.format_params(p, ["a comment"])
    assert text.startswith("# a comment\n")
    back = mp.read_params(text)
    for name, _ in mp.PARAMS:
        assert back[name] == pytest.approx(p[name], rel=1e-8)
    bad = dict(p, noise_sigma_ns=float("nan"))
    with pytest.raises(mp.Fail):
        mp.format_params(bad, [])
    short = dict(p, vernier_thr_lsbt=p["vernier_thr_lsbt"][:6])
    with pytest.raises(mp.Fail):
        mp.format_params(short, [])
    missing = {k: v for k, v in p.items() if k != "a_d_ns_per_v"}
    with pytest.raises(mp.Fail):
        mp.format_params(missing, [])


# ---- the command without its environment ----

def test_cli_without_header_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, TOOL, "--dir", str(tmp_path)], env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_" in done.stderr
    assert not any(tmp_path.iterdir())


def test_deck_text_mismatch_lines(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n.param MC_MM_SWITCH=0\n.option seed=1\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    lines = mp.deck_text("model_vdd", "t", True, {"dvdd": "-0.03"}).split("\n")
    # ngspice keeps the first seed and the last switch: the seed before the header, the switch after
    i_seed, i_head = lines.index(mp.SEED_LINE), lines.index(f".include {header}")
    assert i_seed < i_head < lines.index(mp.SWITCH_LINE) < lines.index(f".include {netlist}")
    assert ".param dvdd=-0.03" in lines and ".param dvdd=0.03" not in lines
    nominal = mp.deck_text("model_core", "t").split("\n")
    assert mp.SEED_LINE not in nominal and mp.SWITCH_LINE not in nominal
    with pytest.raises(mp.Fail):
        mp.deck_text("model_vdd", "t", params={"dv": "0.03"})
    # another seed: its own seed line, still before the header
    other = mp.deck_text("model_vdd", "t", True, {"dvdd": "0.03"}, 20264).split("\n")
    assert ".option seed=20264" in other and mp.SEED_LINE not in other
    assert other.index(".option seed=20264") < other.index(f".include {header}")
