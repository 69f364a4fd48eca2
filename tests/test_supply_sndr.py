"""Short tests of tools/atilev_supply_sndr.py: the sensitivity set in a parameter file, the worst
pick in both orders, and missing or garbled inputs."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "model")
TOOL = os.path.join(HERE, "..", "tools", "atilev_supply_sndr.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import atilev_model_params as mp  # noqa: E402
import atilev_supply_sndr as ss  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_with_sensitivity_sets_only_that():
    text = case("params_good.txt")
    before = mp.read_params(text)
    after = mp.read_params(ss.with_sensitivity(text, -82.25))
    assert after["vdd_sens_ns_per_v"] == -82.25
    for name, _ in mp.PARAMS:
        if name != "vdd_sens_ns_per_v":
            assert after[name] == before[name]
    with pytest.raises(mp.Fail):
        ss.with_sensitivity(case("params_garbled.txt"), 1.0)


def test_worst_both_orders():
    sens = {1: -82.0, 2: 48.0, 3: 1.7}
    for sndr in ({1: 30.65, 2: 32.8, 3: 33.8}, {3: 33.8, 2: 32.8, 1: 30.65}):
        assert ss.worst(sndr, sens) == (1, 30.65, 33.8)
    assert ss.worst({1: 33.0, 2: 31.0}, {1: 0.0, 2: 5.0}) == (2, 31.0, 33.0)
    assert ss.worst({2: 31.0, 1: 33.0}, {1: 0.0, 2: 5.0}) == (2, 31.0, 33.0)
    with pytest.raises(mp.Fail):
        ss.worst({1: 33.0}, {1: 0.0, 2: 5.0})
    with pytest.raises(mp.Fail):
        ss.worst({}, {})


def test_cli_missing_and_garbled_inputs_fail(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(case("params_good.txt"))
    samples = tmp_path / "samples.txt"
    samples.write_text("20261 oops\n")
    for p, s in ((params, tmp_path / "none.txt"), (tmp_path / "none.txt", samples), (params, samples)):
        done = subprocess.run([sys.executable, TOOL, str(p), str(s), str(tmp_path / "out")],
                              capture_output=True, text=True)
        assert done.returncode == 1
        assert done.stdout == ""


def test_cli_picks_the_sample_whose_sensitivity_hurts(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(case("params_good.txt"))
    samples = tmp_path / "samples.txt"
    # 30 mVpp at -300 ns/V moves T_D - T_V by ~9 ns, over 2 LSB_t: that sample must be the worst
    samples.write_text(mp.format_samples({11: 0.0, 12: -300.0}))
    done = subprocess.run([sys.executable, TOOL, str(params), str(samples), str(tmp_path / "out")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figs = mp.deck_figures(done.stdout, ["sndr_supply_worst_db", "sndr_supply_worst_sens_ns_per_v",
                                         "sndr_supply_worst_seed", "sndr_supply_best_db"])
    assert figs["sndr_supply_worst_seed"] == 12
    assert figs["sndr_supply_worst_sens_ns_per_v"] == -300.0
    assert figs["sndr_supply_best_db"] - figs["sndr_supply_worst_db"] > 3
    table = (tmp_path / "out" / "supply_sndr.txt").read_text().split("\n")
    assert table[1].startswith("11 0 ") and table[2].startswith("12 -300 ")
