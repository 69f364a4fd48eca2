"""The demo's reading of its deck's code lines."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import atilev_demo as d  # noqa: E402
import atilev_measure as m  # noqa: E402

LINE = "demo_code t_us=1.195E+01 vin=4.55E-01 code=25 strobe=1 sign=0"


def test_code_line_known_answer():
    r = d.parse_code_line(LINE)
    assert r == {"t_us": pytest.approx(11.95), "vin": pytest.approx(0.455), "code": 25, "strobe": 1,
                 "sign": 0}


def test_other_lines_are_not_codes():
    assert d.parse_code_line("Total analysis time (seconds) = 215.093") is None
    assert d.parse_code_line("demo_conversions = 9") is None


@pytest.mark.parametrize("bad", [
    "demo_code t_us=11.95 vin=0.455 code=2x5 strobe=1 sign=0",
    "demo_code t_us=11.95 vin=0.455 code=25 strobe=1",
    "demo_code t_us=11.95 vin=0.455 code=25.5 strobe=1 sign=0",
    "demo_code t_us=11.95 vin=0.455 code=64 strobe=1 sign=0",
])
def test_garbled_code_line_fails(bad):
    with pytest.raises(m.MeasureError):
        d.parse_code_line(bad)


def rows(ts):
    return [{"t_us": t, "vin": 0.455, "code": 16, "strobe": 0, "sign": 0} for t in ts]


def test_rows_one_a_clock():
    assert len(d.check_rows(rows([11.95, 12.95, 13.95]), 3)) == 3


def test_input_other_than_the_decks_fails():
    r = rows([11.95, 12.95, 13.95])
    r[1]["vin"] = 0.698
    with pytest.raises(m.MeasureError):
        d.check_rows(r, 3)


def test_input_known_answer_around_the_step():
    assert d.vin_at(14.0) == pytest.approx(0.455) and d.vin_at(14.95) == pytest.approx(0.698)


def test_missing_or_skipped_conversion_fails():
    with pytest.raises(m.MeasureError):
        d.check_rows(rows([11.95, 12.95]), 3)
    with pytest.raises(m.MeasureError):
        d.check_rows(rows([11.95, 13.95, 14.95]), 3)
    with pytest.raises(m.MeasureError):
        d.check_rows(rows([12.95, 11.95, 13.95]), 3)
