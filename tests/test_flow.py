"""Short tests of tools/atilev_flow.py on report excerpts in tests/cases/flow/."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "flow")
TOOL = os.path.join(HERE, "..", "tools", "atilev_flow.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import atilev_flow as f  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def text(name):
    return f.read(case(name))


def run_cli(*names):
    p = subprocess.run([sys.executable, TOOL, *(case(n) for n in names)],
                       capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


# ---- known answers ----
def test_figures_known_answer():
    fig = f.figures(text("route_clean.log"), text("drc_none.rpt"), text("final.log"),
                    {"slow": text("sta_slow.rpt"), "fast": text("sta_fast.rpt")})
    assert fig["route_violations"] == 0
    assert fig["setup_slack_ns"] == pytest.approx(21.777)
    assert fig["hold_slack_ns"] == pytest.approx(-0.120)
    assert fig["setup_slack_fast_ns"] == pytest.approx(25.934)
    assert fig["hold_slack_slow_ns"] == pytest.approx(0.841)
    assert fig["cells"] == 153 and fig["flops"] == 14
    assert fig["cell_area_um2"] == pytest.approx(1386)
    assert fig["utilisation_pct"] == pytest.approx(41)


def test_cli_prints_figures():
    rc, out, err = run_cli("route_left.log", "drc_two.rpt", "final.log",
                           "sta_slow.rpt", "sta_fast.rpt")
    assert rc == 0, err
    lines = out.splitlines()
    assert "route_violations = 2" in lines
    assert "setup_slack_ns = 21.777" in lines
    assert "hold_slack_ns = -0.12" in lines
    assert "cells = 153" in lines


def test_route_violations_after_last_iteration():
    assert f.route_violations(text("route_clean.log"), text("drc_none.rpt")) == 0
    assert f.route_violations(text("route_left.log"), text("drc_two.rpt")) == 2


# ---- worst in both orders ----
@pytest.mark.parametrize("slow, fast, want, corner", [
    (0.30, -0.12, -0.12, "fast"),
    (-0.12, 0.30, -0.12, "slow"),
    (21.777, 25.934, 21.777, "slow"),
    (25.934, 21.777, 21.777, "fast"),
])
def test_worst_either_order(slow, fast, want, corner):
    assert f.worst({"slow": slow, "fast": fast}) == (pytest.approx(want), corner)


def test_figures_worst_with_corners_swapped():
    fig = f.figures(text("route_clean.log"), text("drc_none.rpt"), text("final.log"),
                    {"slow": text("sta_fast.rpt"), "fast": text("sta_slow.rpt")})
    assert fig["setup_slack_ns"] == pytest.approx(21.777)
    assert fig["hold_slack_ns"] == pytest.approx(-0.120)
    assert fig["hold_slack_fast_ns"] == pytest.approx(0.841)


# ---- missing or garbled input fails ----
def test_unfinished_routing_fails():
    with pytest.raises(f.ReportError, match="did not complete"):
        f.route_violations(text("route_unfinished.log"), text("drc_none.rpt"))


def test_drc_report_disagreeing_with_log_fails():
    with pytest.raises(f.ReportError, match="lists 2"):
        f.route_violations(text("route_clean.log"), text("drc_two.rpt"))
    with pytest.raises(f.ReportError, match="lists 0"):
        f.route_violations(text("route_left.log"), text("drc_none.rpt"))


def test_garbled_drc_report_fails():
    with pytest.raises(f.ReportError, match="no violation entries"):
        f.route_violations(text("route_clean.log"), text("drc_garbled.rpt"))


@pytest.mark.parametrize("name, match", [
    ("sta_inf.rpt", "no timed path"),
    ("sta_ps.rpt", "not 1ns"),
    ("sta_crashed.rpt", "0 'worst slack max' lines"),
])
def test_garbled_sta_fails(name, match):
    with pytest.raises(f.ReportError, match=match):
        f.worst_slacks(text(name))


def test_final_log_without_area_fails():
    with pytest.raises(f.ReportError, match="design area"):
        f.design_figures(text("route_clean.log"))


def test_no_corner_fails():
    with pytest.raises(f.ReportError):
        f.worst({})


def test_cli_missing_report_exits_1():
    rc, out, err = run_cli("route_clean.log", "no_such.rpt", "final.log",
                           "sta_slow.rpt", "sta_fast.rpt")
    assert rc == 1 and "no_such.rpt" in err and out == ""


def test_cli_garbled_sta_exits_1():
    rc, out, err = run_cli("route_clean.log", "drc_none.rpt", "final.log",
                           "sta_slow.rpt", "sta_crashed.rpt")
    assert rc == 1 and "worst slack" in err and out == ""
