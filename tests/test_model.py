"""Short tests of the model (model/atilev_model.sv) in Icarus: its parameter file and switches."""
import os
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
IDEAL = os.path.join(CASES, "model_ideal.txt")
EXAMPLE = os.path.join(CASES, "model_typical_example.txt")
MODEL = [os.path.join(ROOT, "model", "atilev_model.sv"), os.path.join(ROOT, "rtl", "atilev_logic.sv")]


def build(tmp, top):
    out = str(tmp / (os.path.basename(top) + ".vvp"))
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", out, top, *MODEL],
                   check=True, capture_output=True)
    return out


@pytest.fixture(scope="module")
def loader(tmp_path_factory):
    return build(tmp_path_factory.mktemp("loader"), os.path.join(CASES, "model_params_top.sv"))


@pytest.fixture(scope="module")
def sndr_bench(tmp_path_factory):
    return build(tmp_path_factory.mktemp("sndr"), os.path.join(ROOT, "model", "sndr_tb.sv"))


def load(vvp, *plusargs):
    p = subprocess.run(["vvp", "-n", vvp, *plusargs], capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        if eq:
            figs[name] = float(value)
    return p.returncode, figs, p.stdout + p.stderr


def variant(tmp, edit):
    lines = open(EXAMPLE).read().splitlines()
    path = tmp / "params.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return "+params=" + str(path)


# ---- the parameter file ----

def test_example_loads_as_written(loader):
    rc, f, log = load(loader, "+params=" + EXAMPLE)
    assert rc == 0, log
    assert f["vref_v"] == 1.1 and f["a_d_ns_per_v"] == 332 and f["d_d_ns"] == 31.5
    assert f["lsb_t_ns"] == pytest.approx(331 * 0.009375)
    assert f["g_pos_lsbt"] == 1.27 and f["g_neg_lsbt"] == 1.30
    assert f["vernier_offset_lsbt"] == 0.06 and f["thr1_lsbt"] == 1.04 and f["thr7_lsbt"] == 7.11
    assert f["noise_sigma_ns"] == 0.25 and f["vdd_sens_ns_per_v"] == 20
    levels = next(l for l in open(EXAMPLE) if l.startswith("levels_v")).split()[2:]
    assert f["level0_v"] == float(levels[0]) and f["level63_v"] == float(levels[63])


def test_mismatch_off_takes_the_ideal_static_values(loader):
    rc, f, log = load(loader, "+params=" + EXAMPLE, "+mismatch=0")
    assert rc == 0, log
    assert f["a_d_ns_per_v"] == 331 and f["d_d_ns"] == 31.2
    assert f["level0_v"] == pytest.approx(0.3 + 0.5 * 0.009375)
    assert f["level63_v"] == pytest.approx(0.3 + 63.5 * 0.009375)
    assert f["g_pos_lsbt"] == 1.25 and f["g_neg_lsbt"] == 1.25
    assert f["vernier_offset_lsbt"] == 0 and f["thr1_lsbt"] == 1 and f["thr7_lsbt"] == 7


EDITS = {
    "missing name": lambda ls: [l for l in ls if not l.startswith("g_neg_lsbt")],
    "missing levels": lambda ls: [l for l in ls if not l.startswith("levels_v")],
    "63 levels": lambda ls: [" ".join(l.split()[:-1]) if l.startswith("levels_v") else l for l in ls],
    "8 thresholds": lambda ls: [l + " 8" if l.startswith("vernier_thr") else l for l in ls],
    "two values": lambda ls: [l + " 2" if l.startswith("vref_v") else l for l in ls],
    "unknown name": lambda ls: ls + ["vref_mv = 1100"],
    "given twice": lambda ls: ls + ["d_v_ns = 30"],
    "not a number": lambda ls: [("d_v_ns = 3o" if l.startswith("d_v_ns") else l) for l in ls],
    "a bare dot": lambda ls: [("d_v_ns = ." if l.startswith("d_v_ns") else l) for l in ls],
    "no equals sign": lambda ls: [l.replace(" = ", " ") if l.startswith("lsb_v") else l for l in ls],
    "no value": lambda ls: [("lsb_v =" if l.startswith("lsb_v") else l) for l in ls],
    "zero slope": lambda ls: [("a_v_ns_per_v = 0" if l.startswith("a_v_ns") else l) for l in ls],
}


@pytest.mark.parametrize("what", sorted(EDITS))
def test_bad_file_stops_the_model(loader, tmp_path, what):
    rc, f, log = load(loader, variant(tmp_path, EDITS[what]))
    assert rc != 0 and "FATAL" in log and "vref_v" not in f, log


def test_comments_and_blank_lines_are_read_past(loader, tmp_path):
    rc, f, log = load(loader, variant(tmp_path, lambda ls: ["", "   # note", *ls,
                                                            "\t", "# end"]))
    assert rc == 0 and f["d_d_ns"] == 31.5, log


def test_missing_file_and_no_plusarg_stop_the_model(loader, tmp_path):
    assert load(loader, "+params=" + str(tmp_path / "none.txt"))[0] != 0
    assert load(loader)[0] != 0


# ---- switches, seeds ----

def codes(vvp, tmp, name, *plusargs):
    out = tmp / (name + ".csv")
    rc, _, log = load(vvp, "+n=600", "+out=" + str(out), *plusargs)
    assert rc == 0, log
    return out.read_text()


def test_static_off_on_the_example_is_the_ideal_quantiser(sndr_bench, tmp_path):
    ideal = codes(sndr_bench, tmp_path, "ideal", "+params=" + IDEAL)
    off = codes(sndr_bench, tmp_path, "off", "+params=" + EXAMPLE, "+mismatch=0", "+noise=0",
                "+ripple=0")
    assert off == ideal


def test_noise_is_seeded(sndr_bench, tmp_path):
    a = codes(sndr_bench, tmp_path, "a", "+params=" + EXAMPLE, "+seed=3")
    b = codes(sndr_bench, tmp_path, "b", "+params=" + EXAMPLE, "+seed=3")
    c = codes(sndr_bench, tmp_path, "c", "+params=" + EXAMPLE, "+seed=4")
    assert a == b and a != c


def test_switch_other_than_0_or_1_stops_the_model(loader):
    assert load(loader, "+params=" + IDEAL, "+noise=2")[0] != 0
    assert load(loader, "+params=" + IDEAL, "+noise=1", "+ripple=0", "+mismatch=1")[0] == 0


def test_sndr_driver_fails_without_a_readable_file(tmp_path):
    drv = os.path.join(ROOT, "model", "run_sndr.sh")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert subprocess.run([drv], env=env, capture_output=True).returncode != 0
    assert subprocess.run([drv, str(tmp_path / "none.txt")], env=env,
                          capture_output=True).returncode != 0
    bad = tmp_path / "bad.txt"
    bad.write_text("".join(l for l in open(IDEAL) if not l.startswith("d_d_ns")))
    p = subprocess.run([drv, str(bad)], env=env, capture_output=True, text=True)
    assert p.returncode != 0 and "sndr_db" not in p.stdout
