"""Short tests of tools/atilev_measure.py on waves with known answers.

The waves are made here: CLK at 1 MHz with 2 ns edges, the code of conversion k landing 20 ns
after CLK's k-th falling edge, in the wrdata layout that the benches write.
"""
import os
import re
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import atilev_measure as m  # noqa: E402

VDD = 1.8
STEP = 5e-9


def square(t, t_on, t_off, edge=2e-9):
    """1 between t_on and t_off with linear edges, else 0."""
    up = np.clip((t - t_on) / edge, 0, 1)
    down = np.clip((t - t_off) / edge, 0, 1)
    return up - down


def make_cols(vin, codes, strobes=None, rst_cycles=0, before0=32):
    """vin(t) in volts; codes[k] is what conversion k produces (k = 0 is the first cycle).
    The cycles under reset produce 32 whatever codes says."""
    n = len(codes)
    t = np.arange(0, (n + 1) * 1e-6, STEP)
    clk = np.zeros_like(t)
    for k in range(n + 1):
        clk += square(t, k * 1e-6, k * 1e-6 + 0.5e-6)
    rst = square(t, -1, rst_cycles * 1e-6 + 0.25e-6) if rst_cycles else np.zeros_like(t)
    strobes = strobes or [0] * n
    held = np.full_like(t, float(before0))
    stb = np.zeros_like(t)
    for k in range(n):
        land = k * 1e-6 + 0.52e-6
        value = 32 if k < rst_cycles else codes[k]
        held[t >= land] = value
        stb[t >= land] = 0 if k < rst_cycles else strobes[k]
    cols = {"time": t, "clk": clk * VDD, "rst": rst * VDD, "vsrc": np.array([vin(x) for x in t]),
            "strobe": stb * VDD}
    for i, b in enumerate(m.CODE_BITS):
        cols[b] = ((held.astype(int) >> (5 - i)) & 1) * VDD
    return cols


def write_waves(path, cols):
    names = list(cols)
    with open(path, "w") as f:
        f.write(" ".join(n if n == "time" else f"v({n})" for n in names) + "\n")
        for row in zip(*(cols[n] for n in names)):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def run_cli(*args, vdd=VDD):
    env = dict(os.environ, SIGNOFF_VDD=str(vdd))
    p = subprocess.run([sys.executable, os.path.join(HERE, "..", "tools", "atilev_measure.py"), *args],
                       capture_output=True, text=True, env=env)
    figs = {}
    for line in p.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figs[name] = float(value)
    return p.returncode, figs, p.stderr


# ---- definitions ----

def test_ideal_code_and_level():
    assert m.ideal_code(0.3) == 0
    assert m.ideal_code(0.3 + m.LSB * 1.001) == 1
    assert m.ideal_code(0.3 + m.LSB * 0.999) == 0
    assert m.ideal_code(0.6) == 32
    assert m.ideal_code(0.2) == 0 and m.ideal_code(1.0) == 63


def test_ideal_code_on_a_bin_edge_survives_rounding():
    # mid-scale is the edge of codes 31 and 32; a value rounded a pV low is still on it
    assert m.ideal_code(0.6 - 1e-12) == 32 and m.ideal_code(0.3 + 5 * m.LSB - 1e-12) == 5
    # a real 0.1 uV below the edge is below it
    assert m.ideal_code(0.6 - 1e-7) == 31
    assert m.level(32) == pytest.approx(0.3 + 32.5 * 0.009375)


# ---- conversions: which edge, which code ----

def test_code_is_read_from_the_conversion_that_sampled_it():
    # every conversion produces a different code: a reading one edge early or late shows
    codes = [10, 20, 30, 40, 50]
    cols = make_cols(lambda t: 0.5, codes)
    convs = m.conversions(cols, VDD / 2)
    assert [c["code"] for c in convs] == codes
    assert [c["before"] for c in convs] == [32, 10, 20, 30, 40]
    assert [c["t"] * 1e6 for c in convs] == pytest.approx([0, 1, 2, 3, 4], abs=0.005)


def test_input_taken_at_the_rising_edge_not_the_falling_one():
    # the input jumps between a rising and the following falling edge
    cols = make_cols(lambda t: 0.4 if t < 2.3e-6 else 0.8, [0] * 5)
    vins = [c["vin"] for c in m.conversions(cols, VDD / 2)]
    assert vins == pytest.approx([0.4, 0.4, 0.4, 0.8, 0.8])


def test_reset_cycles_are_not_judged():
    cols = make_cols(lambda t: 0.5, [1, 2, 3, 4, 5, 6], rst_cycles=2)
    convs = m.conversions(cols, VDD / 2)
    assert [c["code"] for c in convs] == [3, 4, 5, 6]


# ---- ramp ----

def ramp_cols(offsets=None, skip=()):
    """A 0.3..0.9 V ramp over 140 conversions read by an ideal quantiser, plus offsets[k]
    (every code then comes at least twice, so one offset conversion loses no code)."""
    n = 140
    vin = lambda t: 0.3 + 0.6 * min(1.0, t / (n - 2) / 1e-6)
    codes = []
    for k in range(n):
        c = m.ideal_code(vin(k * 1e-6 + 1e-9)) + (offsets or {}).get(k, 0)
        codes.append(c - 1 if c in skip else c)
    return make_cols(vin, codes)


def test_ramp_ideal_has_no_error_and_no_missing_code():
    f = m.ramp_figures(m.conversions(ramp_cols(), VDD / 2))
    assert f["max_error_lsb"] == 0 and f["missing_codes"] == 0


def test_ramp_error_is_the_worst_in_either_order():
    a = m.ramp_figures(m.conversions(ramp_cols({10: 2, 40: -1}), VDD / 2))
    b = m.ramp_figures(m.conversions(ramp_cols({10: -1, 40: 2}), VDD / 2))
    c = m.ramp_figures(m.conversions(ramp_cols({10: -3}), VDD / 2))
    assert a["max_error_lsb"] == 2 and b["max_error_lsb"] == 2 and c["max_error_lsb"] == 3


def test_ramp_error_counts_only_once_tracked():
    # conversions 0..2 are far off (still converging), then within 1 LSB
    f = m.ramp_figures(m.conversions(ramp_cols({0: 20, 1: 9, 2: 4}), VDD / 2))
    assert f["max_error_lsb"] == 0
    assert f["tracked_from_us"] == pytest.approx(3, abs=0.005)


def test_ramp_missing_codes_counted():
    f = m.ramp_figures(m.conversions(ramp_cols(skip={17, 40}), VDD / 2))
    assert f["missing_codes"] == 2


def piece(k0, k1, t_a_us=8, lead=None, offsets=None):
    """A ramp piece: conversions hold ramp level k0 until t_a, then ramp conversions k0..k1
    (0.5 LSB a clock), read by an ideal quantiser; lead[k] replaces the first codes (entering),
    offsets[j] adds to the code of ramp conversion j (0 is the first)."""
    v = lambda k: 0.3 + 0.6 * k / 128
    vin = lambda t: v(k0 + max(0.0, t * 1e6 - t_a_us)) if t * 1e6 < t_a_us + (k1 - k0) else v(k1)
    n = t_a_us + (k1 - k0) + 1
    codes = [m.ideal_code(vin(k * 1e-6 + 1e-9)) for k in range(n)]
    for k, c in (lead or {}).items():
        codes[k] = c
    for j, d in (offsets or {}).items():
        codes[t_a_us + j] += d
    return (m.conversions(make_cols(vin, codes), VDD / 2), t_a_us * 1e-6)


def test_ramp_pieces_ideal_known_answer():
    runs = [piece(0, 33), piece(31, 65), piece(63, 97), piece(95, 128)]
    f, rows = m.ramp_pieces_figures(runs)
    assert f["max_error_lsb"] == 0 and f["missing_codes"] == 0
    # piece 1: 8 holds + 34 ramp conversions once tracked; then 35 - 2, 35 - 2, 34 - 2
    assert f["judged_conversions"] == 42 + 33 + 33 + 32
    assert sum(r["judged"] for r in rows) == f["judged_conversions"]


def test_ramp_pieces_error_worst_in_both_orders_and_entry_not_judged():
    base = [piece(0, 33), piece(31, 65), piece(63, 97), piece(95, 128)]
    a = list(base); a[1] = piece(31, 65, offsets={5: 2}); a[3] = piece(95, 128, offsets={9: -1})
    b = list(base); b[1] = piece(31, 65, offsets={5: -1}); b[3] = piece(95, 128, offsets={9: 2})
    assert m.ramp_pieces_figures(a)[0]["max_error_lsb"] == 2
    assert m.ramp_pieces_figures(b)[0]["max_error_lsb"] == 2
    # a piece's first two ramp conversions and its lead-in are not judged
    c = list(base); c[2] = piece(63, 97, lead={0: 20, 1: 9}, offsets={0: 3, 1: -3})
    assert m.ramp_pieces_figures(c)[0]["max_error_lsb"] == 0
    # the third is
    d = list(base); d[2] = piece(63, 97, offsets={2: 3})
    assert m.ramp_pieces_figures(d)[0]["max_error_lsb"] == 3


def test_ramp_pieces_first_piece_judged_once_tracked():
    runs = [piece(0, 33, lead={0: 25, 1: 18, 2: 2}), piece(31, 65), piece(63, 97), piece(95, 128)]
    f, _ = m.ramp_pieces_figures(runs)
    assert f["max_error_lsb"] == 0 and f["tracked_from_us"] == pytest.approx(3, abs=0.005)


def test_ramp_pieces_code_only_in_a_lead_in_is_missing():
    # the second piece's ramp never leaves its start bin's neighbour: codes 40.. come only from lead-ins
    runs = [piece(0, 33), piece(31, 65), piece(63, 97, lead={0: 40, 1: 41}), piece(95, 128)]
    assert m.ramp_pieces_figures(runs)[0]["missing_codes"] == 0
    runs = [piece(0, 33), piece(31, 40), piece(63, 97, lead={0: 22, 1: 23, 2: 24}), piece(95, 128)]
    f, _ = m.ramp_pieces_figures(runs)
    # ramp codes 20..31 (k 41..62) are covered by no piece's ramp
    missing = set(range(64)) - {m.ideal_code(0.3 + 0.6 * k / 128) for k in
                                list(range(0, 41)) + list(range(63, 129))}
    assert f["missing_codes"] == len(missing) > 0


def test_ramp_pieces_short_piece_is_an_error():
    convs, t_a = piece(0, 33)
    with pytest.raises(m.MeasureError):
        m.ramp_pieces_figures([(convs, t_a + 40e-6)])
    with pytest.raises(m.MeasureError):
        m.ramp_pieces_figures([])


# ---- power ----

def test_power_figures_known_answer():
    f = m.power_figures(40e-6, 30e-6, 21e-6)
    assert f["analog_uw"] == pytest.approx(35.0) and f["analog_dc_ratio"] == pytest.approx(0.6)


def test_power_figures_garbled_fails():
    for bad in ((-40e-6, 30e-6, 21e-6), (40e-6, float("nan"), 21e-6), (40e-6, 30e-6, 0.0)):
        with pytest.raises(m.MeasureError):
            m.power_figures(*bad)


# ---- start-up ----

def startup_cols(codes, t_en=3.3e-6, vin=0.75):
    cols = make_cols(lambda t: vin, codes)
    cols["en"] = square(cols["time"], t_en, 1.0) * VDD
    return cols


def test_startup_known_answer():
    ideal = m.ideal_code(0.75)
    # held at 32 until the conversion at 8 us (clock 5 after EN at 3.3 us), then 39, 46, 48
    codes = [32] * 8 + [39, 46, ideal, ideal, ideal, ideal]
    f = m.startup_figures(startup_cols(codes), VDD / 2, 14e-6)
    assert f["startup_clocks"] == 7 and f["startup_wrong_moves"] == 0


def test_startup_wrong_moves_either_direction():
    ideal = m.ideal_code(0.75)
    # down while the input is above, and up past the ideal code inside the band: both count
    codes = [32] * 8 + [25, 32, 39, 46, ideal, ideal + 1, ideal - 1, ideal]
    f = m.startup_figures(startup_cols(codes), VDD / 2, 16e-6)
    assert f["startup_wrong_moves"] == 2
    codes = [32] * 8 + [39, 46, ideal, ideal + 3, ideal, ideal, ideal, ideal]
    assert m.startup_figures(startup_cols(codes), VDD / 2, 16e-6)["startup_wrong_moves"] == 1


def test_startup_stops_at_t_stop():
    ideal = m.ideal_code(0.75)
    # moves away at conversions 12 and 13 (12, 13 us): outside a window to 11.9 us
    codes = [32] * 8 + [39, 46, ideal, ideal, ideal + 3, ideal - 5, ideal]
    f = m.startup_figures(startup_cols(codes), VDD / 2, 11.9e-6)
    assert f["startup_clocks"] == 7 and f["startup_wrong_moves"] == 0
    f = m.startup_figures(startup_cols(codes), VDD / 2, 15e-6)
    assert f["startup_clocks"] == 11 and f["startup_wrong_moves"] == 2


def test_startup_needs_one_en_rise_before_t_stop():
    cols = startup_cols([32] * 12)
    del cols["en"]
    with pytest.raises(m.MeasureError):
        m.startup_figures(cols, VDD / 2, 12e-6)
    cols = startup_cols([32] * 12)
    cols["en"] = (square(cols["time"], 1.3e-6, 2.3e-6) + square(cols["time"], 3.3e-6, 1.0)) * VDD
    with pytest.raises(m.MeasureError):
        m.startup_figures(cols, VDD / 2, 12e-6)
    with pytest.raises(m.MeasureError):
        m.startup_figures(startup_cols([32] * 12), VDD / 2, 3e-6)


# ---- step ----

def step_cols(codes):
    # 0.4 V, up to 0.8 V at 5.3 us, down to 0.4 V at 15.3 us, 25 conversions
    vin = lambda t: 0.8 if 5.3e-6 <= t < 15.3e-6 else 0.4
    return make_cols(vin, codes)


UP, DOWN = m.ideal_code(0.8), m.ideal_code(0.4)


def test_step_settling_counts_clocks_from_the_step():
    codes = [DOWN] * 6 + [DOWN + 7, DOWN + 14, DOWN + 21, DOWN + 28, DOWN + 35, UP, UP - 1, UP, UP, UP] \
        + [UP - 7, UP - 14, UP - 21, DOWN + 1, DOWN, DOWN, DOWN, DOWN, DOWN, DOWN]
    convs = m.conversions(step_cols(codes), VDD / 2)
    t_up, t_down, t_end = m.step_times(step_cols(codes))
    assert t_up == pytest.approx(5.3e-6, abs=STEP) and t_down == pytest.approx(15.3e-6, abs=STEP)
    # first sampling edge after the up step is conversion 6: clock 1; within 1 LSB from conversion 11
    assert m.settle_clocks(convs, t_up, t_down) == 6
    # down: conversion 16 is clock 1; within 1 LSB from conversion 19
    assert m.settle_clocks(convs, t_down, t_end) == 4


def test_step_that_leaves_the_band_again_counts_to_the_last_miss():
    codes = [DOWN] * 6 + [UP] * 3 + [UP - 5] + [UP] * 15
    convs = m.conversions(step_cols(codes), VDD / 2)
    assert m.settle_clocks(convs, 5.3e-6, 15.3e-6) == 5


def test_step_never_settled_is_an_error():
    codes = [DOWN] * 6 + [UP - 3] * 19
    convs = m.conversions(step_cols(codes), VDD / 2)
    with pytest.raises(m.MeasureError):
        m.settle_clocks(convs, 5.3e-6, 15.3e-6)


def test_idle_strobes_count_both_signs_inside_one_lsb_only():
    c = 30
    v = m.level(c)
    vins = [v + 0.9 * m.LSB, v - 0.9 * m.LSB, v + 1.1 * m.LSB, v - 1.1 * m.LSB]
    vin = lambda t: vins[min(3, int(t / 1e-6))]
    cols = make_cols(vin, [c, c, c, c, c], strobes=[1, 1, 1, 1, 0], before0=c)
    convs = m.conversions(cols, VDD / 2)
    assert m.idle_strobes(convs[:1]) == 1 and m.idle_strobes(convs[1:2]) == 1
    assert m.idle_strobes(convs[2:4]) == 0
    assert m.idle_strobes(convs) == 2


def test_cli_step_known_answer(tmp_path):
    # EN at 2.3 us; 0.4 V tracked by conversion 4 (clock 2); up at 5.3 us, down at 15.3 us
    codes = [32, 32, 32, 25, DOWN, DOWN] + [DOWN + 7, DOWN + 14, DOWN + 21, DOWN + 28, DOWN + 35, UP,
                                           UP - 1, UP, UP, UP] \
        + [UP - 7, UP - 14, UP - 21, DOWN + 1, DOWN, DOWN, DOWN, DOWN, DOWN, DOWN]
    cols = step_cols(codes)
    cols["en"] = square(cols["time"], 2.3e-6, 1.0) * VDD
    p = tmp_path / "waves.txt"
    write_waves(p, cols)
    rc, figs, err = run_cli("step", str(p))
    assert rc == 0, err
    assert figs == {"settle_up_clocks": 6, "settle_down_clocks": 4, "idle_strobes": 0,
                    "startup_clocks": 2, "startup_wrong_moves": 0}
    del cols["en"]
    write_waves(p, cols)
    assert run_cli("step", str(p))[0] != 0


# ---- ripple ----

def test_window_error_in_both_orders_and_window_start():
    code = m.ideal_code(0.6)
    a = make_cols(lambda t: 0.6, [code + 5, code, code + 2, code, code - 1, code])
    b = make_cols(lambda t: 0.6, [code + 5, code, code - 1, code, code + 2, code])
    for cols in (a, b):
        convs = m.conversions(cols, VDD / 2)
        assert m.window_max_error(convs, 1.5e-6) == 2
        assert m.window_max_error(convs, 0) == 5


# ---- the command and bad input ----

def test_cli_ripple_known_answer(tmp_path):
    # the window holds conversions 120..139: one 2 LSB off, two strobes; an earlier miss is outside
    p = tmp_path / "waves.txt"
    cols = ramp_cols({100: 5, 130: 2})
    stb = np.zeros_like(cols["time"])
    stb[(cols["time"] > 125.6e-6) & (cols["time"] < 126.5e-6)] = VDD
    stb[(cols["time"] > 135.6e-6) & (cols["time"] < 136.5e-6)] = VDD
    stb[(cols["time"] > 90.6e-6) & (cols["time"] < 91.5e-6)] = VDD
    cols["strobe"] = stb
    write_waves(p, cols)
    rc, figs, err = run_cli("ripple", "20", str(p))
    assert rc == 0, err
    assert figs["max_error_lsb"] == 2 and figs["settled_strobes"] == 2


def test_cli_threshold_follows_vdd(tmp_path):
    # at a supply of 4 V the 1.8 V-high bits read as 0 (threshold 2 V): a wrong threshold shows
    p = tmp_path / "waves.txt"
    write_waves(p, ramp_cols())
    assert run_cli("ripple", "20", str(p))[1]["max_error_lsb"] == 0
    rc, figs, err = run_cli("ripple", "20", str(p), vdd=4.0)
    assert rc == 1 and "clock" in err


def test_cli_missing_file_fails(tmp_path):
    rc, figs, err = run_cli("ripple", "20", str(tmp_path / "none.txt"))
    assert rc == 1 and not figs and "no waves file" in err


def test_cli_garbled_line_fails(tmp_path):
    p = tmp_path / "waves.txt"
    write_waves(p, ramp_cols())
    lines = p.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    p.write_text("\n".join(lines) + "\n")
    rc, figs, err = run_cli("ripple", "20", str(p))
    assert rc == 1 and not figs


def test_cli_short_row_fails(tmp_path):
    p = tmp_path / "waves.txt"
    write_waves(p, ramp_cols())
    with open(p, "a") as f:
        f.write("1e-3 0.5\n")
    rc, figs, err = run_cli("ripple", "20", str(p))
    assert rc == 1 and not figs


def test_cli_missing_vector_fails(tmp_path):
    cols = ramp_cols()
    del cols["strobe"]
    p = tmp_path / "waves.txt"
    write_waves(p, cols)
    rc, figs, err = run_cli("ripple", "20", str(p))
    assert rc == 1 and "strobe" in err


def test_cli_ripple_needs_a_window(tmp_path):
    p = tmp_path / "waves.txt"
    write_waves(p, ramp_cols())
    assert run_cli("ripple", str(p))[0] == 1
    rc, figs, err = run_cli("ripple", "20", str(p))
    assert rc == 0 and figs["max_error_lsb"] == 0


def test_cli_without_vdd_fails(tmp_path):
    p = tmp_path / "waves.txt"
    write_waves(p, ramp_cols())
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_VDD"}
    r = subprocess.run([sys.executable, os.path.join(HERE, "..", "tools", "atilev_measure.py"), "ripple", "20",
                        str(p)],
                       capture_output=True, text=True, env=env)
    assert r.returncode == 1 and "SIGNOFF_VDD" in r.stderr


# ---- gate window (core and time subtractor) ----

def gatewin_cols(cases):
    """cases: list of (code, offset in LSB, gate) one per conversion; GATE is high from 300 ns into
    the conversion until 10 ns after its falling edge, when it is open. A last conversion at a level
    itself (offset 0, as a bench's warm-up) ends the record."""
    cases = list(cases) + [(32, 0.0, 0)]
    n = len(cases) - 1
    t = np.arange(0, (n + 1) * 1e-6, STEP)
    clk = np.zeros_like(t)
    for k in range(n + 1):
        clk += square(t, k * 1e-6, k * 1e-6 + 0.5e-6)
    vsrc = np.zeros_like(t)
    gate = np.zeros_like(t)
    code = np.zeros_like(t)
    for k, (c, x, g) in enumerate(cases):
        sel = (t >= k * 1e-6 - 0.4e-6) & (t < (k + 1) * 1e-6 - 0.4e-6 if k < n else t >= 0)
        vsrc[sel] = m.level(c) + x * m.LSB
        code[sel] = c
        gate += g * square(t, k * 1e-6 + 0.3e-6, k * 1e-6 + 0.51e-6)
    cols = {"time": t, "clk": clk * VDD, "vsrc": vsrc, "gate": gate * VDD}
    for i in range(6):
        cols[f"db{5 - i}"] = ((code.astype(int) >> (5 - i)) & 1) * VDD
    return cols


def sweep(code, sign, threshold, xs=(0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6)):
    return [(code, sign * x, int(x > threshold)) for x in xs]


def test_gate_window_known_answer():
    f = m.gate_window(gatewin_cols(sweep(32, 1, 1.25) + sweep(32, -1, 1.25)), VDD / 2)
    assert f["lo_lsb"] == pytest.approx(1.25) and f["hi_lsb"] == pytest.approx(1.25)
    assert f["nonmonotonic"] == 0


def test_gate_window_worst_in_both_orders():
    a = sweep(1, 1, 1.15) + sweep(62, -1, 1.45)
    b = sweep(62, -1, 1.45) + sweep(1, 1, 1.15)
    for cases in (a, b):
        f = m.gate_window(gatewin_cols(cases), VDD / 2)
        assert f["lo_lsb"] == pytest.approx(1.15) and f["hi_lsb"] == pytest.approx(1.45)


def test_gate_window_sign_is_kept_apart():
    # above the level the gate opens at 1.05, below at 1.55: one group each, not one mixed group
    f = m.gate_window(gatewin_cols(sweep(32, 1, 1.05) + sweep(32, -1, 1.55, xs=(1.0, 1.5, 1.6))), VDD / 2)
    assert f["lo_lsb"] == pytest.approx(1.05) and f["hi_lsb"] == pytest.approx(1.55)


def test_gate_window_counts_a_gate_that_closes_again():
    cases = sweep(32, 1, 1.15)
    cases[4] = (32, 1.3, 0)
    f = m.gate_window(gatewin_cols(cases), VDD / 2)
    assert f["nonmonotonic"] == 1


def test_gate_window_never_open_is_an_error():
    with pytest.raises(m.MeasureError, match="never opened"):
        m.gate_window(gatewin_cols(sweep(32, 1, 1.25) + sweep(32, -1, 9.0)), VDD / 2)


def test_gate_window_open_from_the_first_offset_is_an_error():
    with pytest.raises(m.MeasureError, match="already open"):
        m.gate_window(gatewin_cols(sweep(32, 1, 0.5) + sweep(32, -1, 1.25)), VDD / 2)


def test_gate_window_single_offset_is_an_error():
    with pytest.raises(m.MeasureError):
        m.gate_window(gatewin_cols([(32, 1.2, 1)]), VDD / 2)


def test_gate_window_missing_gate_fails(tmp_path):
    cols = gatewin_cols(sweep(32, 1, 1.25))
    del cols["gate"]
    p = tmp_path / "waves.txt"
    write_waves(p, cols)
    rc, figs, err = run_cli("gatewin", str(p))
    assert rc == 1 and "gate" in err


def gatewin_edges(cols, cmp_v_ns, cmp_d_ns, chg_ns=5.0):
    """Edges beside gatewin_cols: CHG chg_ns after each CLK rise; each ramp crosses VREF and its
    comparator rises at the given ns after CHG, ramps reset while CLK is low."""
    t = cols["time"]
    rises = m.crossings(t, cols["clk"], VDD / 2)
    chg, rv, rd, cv, cd = (np.zeros_like(t) for _ in range(5))
    for tr in rises:
        t0 = tr + chg_ns * 1e-9
        chg += square(t, t0, tr + 0.5e-6)
        rv += np.clip((t - t0) / (cmp_v_ns * 1e-9), 0, 2) * square(t, t0, tr + 0.5e-6)
        rd += np.clip((t - t0) / (cmp_d_ns * 1e-9), 0, 2) * square(t, t0, tr + 0.5e-6)
        cv += square(t, t0 + cmp_v_ns * 1e-9, tr + 0.5e-6)
        cd += square(t, t0 + cmp_d_ns * 1e-9, tr + 0.5e-6)
    return {"time": t, "chg": chg * VDD, "vref": np.full_like(t, 1.0), "xc.ramp_v": rv,
            "xc.ramp_d": rd, "cmpv": cv * VDD, "cmpd": cd * VDD}


def test_gate_window_cli_known_answer_and_edges(tmp_path):
    cols = gatewin_cols(sweep(32, 1, 1.15) + sweep(1, -1, 1.45))
    write_waves(tmp_path / "waves.txt", cols)
    write_waves(tmp_path / "edges.txt", gatewin_edges(cols, 100.0, 110.0))
    rc, figs, err = run_cli("gatewin", str(tmp_path / "waves.txt"))
    assert rc == 0, err
    assert figs == {"lo_lsb": pytest.approx(1.15), "hi_lsb": pytest.approx(1.45), "nonmonotonic": 0}
    rows = (tmp_path / "gatewin.csv").read_text().splitlines()
    head = rows[0].split(",")
    first = dict(zip(head, rows[1].split(",")))
    assert len(rows) == 1 + 16 + 1
    # on the waves' 5 ns grid an edge is placed within a step; differences are exact
    assert float(first["cmp_v_ns"]) == pytest.approx(100.0, abs=5)
    assert float(first["ramp_d_ns"]) - float(first["ramp_v_ns"]) == pytest.approx(10.0, abs=0.01)
    assert float(first["residue_ns"]) == pytest.approx(10.0, abs=0.01)


def test_gate_window_cli_garbled_line_fails(tmp_path):
    cols = gatewin_cols(sweep(32, 1, 1.25))
    write_waves(tmp_path / "waves.txt", cols)
    write_waves(tmp_path / "edges.txt", gatewin_edges(cols, 100.0, 104.0))
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "waves.txt").write_text("\n".join(lines) + "\n")
    rc, figs, err = run_cli("gatewin", str(tmp_path / "waves.txt"))
    assert rc == 1 and "not a number" in err and not figs


def test_gate_window_cli_missing_edges_fails(tmp_path):
    write_waves(tmp_path / "waves.txt", gatewin_cols(sweep(32, 1, 1.25)))
    rc, figs, err = run_cli("gatewin", str(tmp_path / "waves.txt"))
    assert rc == 1 and "edges.txt" in err and not figs


def test_gate_window_chg_before_the_coarse_clock_edge_is_found(tmp_path):
    # the waves' CLK edge is read on a coarser grid than the edges' CHG: CHG may come first
    cols = gatewin_cols(sweep(32, 1, 1.25))
    write_waves(tmp_path / "waves.txt", cols)
    write_waves(tmp_path / "edges.txt", gatewin_edges(cols, 100.0, 110.0, chg_ns=-3.0))
    rc, figs, err = run_cli("gatewin", str(tmp_path / "waves.txt"))
    assert rc == 0, err
    rows = (tmp_path / "gatewin.csv").read_text().splitlines()
    assert float(rows[1].split(",")[-1]) == pytest.approx(10.0, abs=0.01)


def test_gatewin_piece_params_known_answer():
    import gen_gatewin as g
    p = g.piece_params(33)
    assert float(p["vlev"]) == pytest.approx(0.3 + 33.5 * 0.6 / 64, abs=1e-7)
    assert [p[f"b{b}"] for b in range(5, -1, -1)] == ["1", "0", "0", "0", "0", "1"]
    assert g.piece_params(1)["b0"] == "1" and g.piece_params(1)["b1"] == "0"


def test_gatewin_pieces_sweep_both_signs_after_warm_up():
    import gen_gatewin as g
    xs = g.offsets()
    assert xs[:g.WARMUP] == [0.0] * g.WARMUP and g.conversions() == len(xs)
    swept = xs[g.WARMUP:]
    assert sorted(x for x in swept if x > 0) == sorted(g.OFFSETS)
    assert sorted(-x for x in swept if x < 0) == sorted(g.OFFSETS)


def test_gatewin_deck_names_the_pieces_params():
    import gen_gatewin as g
    with open(os.path.join(HERE, "..", "benches", "gatewin.sp")) as f:
        line = next(x for x in f if x.startswith(".param"))
    assert sorted(re.findall(r"(\w+)=", line)) == sorted(g.piece_params(1))


def test_gate_window_convs_over_pieces_in_both_orders():
    a = m.gate_conversions(gatewin_cols(sweep(1, 1, 1.15) + sweep(1, -1, 1.35)), VDD / 2)
    b = m.gate_conversions(gatewin_cols(sweep(62, 1, 1.45) + sweep(62, -1, 1.25)), VDD / 2)
    for convs in (a + b, b + a):
        f = m.gate_window_convs(convs)
        assert f["lo_lsb"] == pytest.approx(1.15) and f["hi_lsb"] == pytest.approx(1.45)


# ---- the ramp's pieces ----

def test_ramp_piece_holds_known_answer():
    import atilev_pieces as ap
    # reset code 32: 0.3 V is 32 codes away (5 clocks at 7), mid-scale none, 0.9 V 31 (5)
    assert ap.hold_clocks(0.3) == 7
    assert ap.hold_clocks(m.level(32)) == 2
    assert ap.hold_clocks(0.9) == 7
    assert ap.hold_clocks(m.level(25)) == 3 and ap.hold_clocks(m.level(39)) == 3


def test_ramp_pieces_cover_the_ramp_with_overlap():
    import atilev_pieces as ap
    spans = ap.RAMP_SPANS
    assert spans[0][0] == 0 and spans[-1][1] == ap.RAMP_K
    for (a0, b0), (a1, b1) in zip(spans, spans[1:]):
        assert b0 - a1 >= 2
    for p, (a, b) in zip(ap.ramp_pieces(), spans):
        t_a, t_b = float(p["t_a"].rstrip("u")), float(p["t_b"].rstrip("u"))
        assert t_b - t_a == b - a and t_a >= ap.T_FIRST + 2


# ---- model against transistors ----

def test_model_mad_known_answer_and_sign():
    judged = [{"t": k * 1e-6, "code": c} for k, c in zip(range(20, 24), [10, 11, 11, 12])]
    model = [(20.0, 10), (21.0, 12), (22.0, 9), (23.0, 12), (24.0, 30)]
    # |0| + |1| + |-2| + |0| over four; the model's extra conversion at 24 us is not judged
    assert m.model_mad(judged, model) == pytest.approx(0.75)
    swapped = [(t, 2 * 11 - c) if t in (21.0, 22.0) else (t, c) for t, c in model]
    assert m.model_mad(judged, swapped) == pytest.approx(0.75)


def test_model_mad_missing_or_doubled_conversion_fails():
    judged = [{"t": 20e-6, "code": 10}, {"t": 21e-6, "code": 11}]
    with pytest.raises(m.MeasureError):
        m.model_mad(judged, [(20.0, 10)])
    with pytest.raises(m.MeasureError):
        m.model_mad(judged, [(20.0, 10), (21.0, 11), (21.0, 12)])
    with pytest.raises(m.MeasureError):
        m.model_mad([], [(20.0, 10)])
