"""Short tests of tools/offset_sensitivity.py on a kit excerpt, a small core and run logs."""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases" / "sens"
TOOL = HERE.parent / "tools" / "offset_sensitivity.py"
sys.path.insert(0, str(TOOL.parent))
import offset_sensitivity as o  # noqa: E402

KIT = [CASES / "kit.spice"]


def kit_params():
    p = o.read_globals(KIT)
    p.update({"mc_mm_switch": "0", "mc_pr_switch": "0", "mismatch_factor": "1"})
    return p


# ---- sigma from the kit's text ----

def test_nfet_sigma_takes_the_draw_inside_a_subckt_parameter():
    s = o.kit_sigma(KIT, kit_params(), "sky130_fd_pr__nfet_01v8", 4, 2.5)
    assert s == pytest.approx(4e-3 / math.sqrt(10) * (0.5 * 8 / 2.5 + 0.5), rel=1e-9)


def test_pfet_sigma_scales_with_area():
    a = o.kit_sigma(KIT, kit_params(), "sky130_fd_pr__pfet_01v8_lvt", 0.6, 4)
    b = o.kit_sigma(KIT, kit_params(), "sky130_fd_pr__pfet_01v8_lvt", 1.2, 8)
    assert a == pytest.approx(6e-3 / math.sqrt(2.4), rel=1e-9)
    assert a / b == pytest.approx(2.0, rel=1e-9)


def test_mismatch_factor_scales_sigma():
    p = kit_params()
    p["mismatch_factor"] = "2"
    s = o.kit_sigma(KIT, p, "sky130_fd_pr__pfet_01v8_lvt", 1, 1)
    assert s == pytest.approx(12e-3, rel=1e-9)


def test_mim_sigma_is_relative_with_its_unit_capacitance():
    rel, c = o.kit_sigma(KIT, kit_params(), "sky130_fd_pr__cap_mim_m3_1", 2, 2)
    assert c == pytest.approx(2e-15 * 2.5 * 2.5, rel=1e-9)
    assert rel == pytest.approx(5e-3 / 2.5, rel=1e-9)


def test_model_without_a_draw_fails():
    with pytest.raises(o.SensError):
        o.kit_sigma(KIT, kit_params(), "sky130_fd_pr__pfet_01v8", 1, 1)


def test_model_with_two_draws_fails():
    with pytest.raises(o.SensError):
        o.kit_sigma(KIT, kit_params(), "sky130_fd_pr__pfet_01v8_hvt", 1, 1)


def test_unknown_model_fails():
    with pytest.raises(o.SensError):
        o.kit_sigma(KIT, kit_params(), "sky130_fd_pr__nfet_01v8_lvt", 1, 1)


# ---- the core's devices ----

def core():
    lines = (CASES / "cells.spice").read_text().splitlines()
    return lines, o.parse_core(lines)


def test_fingers_group_whatever_their_drain_and_source_order():
    lines, devs = core()
    runs = o.plan(devs)
    pair = [r for r in runs if "g=ramp_v" in r["name"]]
    assert len(pair) == 1 and len(pair[0]["members"]) == 2
    assert pair[0]["part"] == "VTC comparator"


def test_dummies_drop_out_and_drivers_lump():
    lines, devs = core()
    runs = o.plan(devs)
    insts = {d["inst"] for r in runs for d in r["members"]}
    assert "X3" not in insts and "X8" not in insts
    lump = [r for r in runs if r["kind"] == "lump"]
    assert [r["name"] for r in lump] == ["VTC plate drivers"]
    assert {d["inst"] for d in lump[0]["members"]} == {"X9", "X10"}
    bank = [r for r in runs if r["kind"] == "cap"]
    assert len(bank) == 1 and len(bank[0]["members"]) == 4


def test_blanking_stage_is_its_own_part_and_an_unknown_device_fails():
    lines, _ = core()
    lines = lines[:-1] + ["X90 yk CHG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
                          "X91 foo CHG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15", lines[-1]]
    devs = o.parse_core(lines)
    with pytest.raises(o.SensError):
        o.plan(devs)
    devs = [d for d in devs if d["inst"] != "X91"]
    runs = o.plan(devs)
    assert [r["part"] for r in runs if any(d["inst"] == "X90" for d in r["members"])] == ["blanking"]


def test_device_with_m_fails():
    lines, _ = core()
    lines = [ln + " m=2" if ln.startswith("X2 ") else ln for ln in lines]
    with pytest.raises(o.SensError):
        o.parse_core(lines)


def test_shift_moves_one_finger_to_the_kit_copy():
    lines, devs = core()
    run = next(r for r in o.plan(devs) if "g=ramp_v" in r["name"])
    sig = {id(d): 1.5e-3 for d in devs}
    out = o.shifted_lines(lines, run, sig, KIT)
    first, second = (out[i + len(out) - len(lines)].split() for i in
                     (run["members"][0]["idx"], run["members"][1]["idx"]))
    assert "sky130_fd_pr__nfet_01v8__sens" in first and first[-1] == "sens_dvt=1.500000e-03"
    assert "sky130_fd_pr__nfet_01v8" in second and "sens_dvt" not in " ".join(second)
    head = [ln for ln in out if ln.startswith(".subckt")]
    assert head[0].split()[1] == "sky130_fd_pr__nfet_01v8__sens" and "sens_dvt=0" in head[0]
    dv = [ln for ln in out if "delvto" in ln and not ln.startswith("*")]
    assert len(dv) == 1 and dv[0].rstrip().endswith("+sens_dvt}")


def test_lump_shifts_every_member_and_bank_adds_its_sigma():
    lines, devs = core()
    runs = o.plan(devs)
    sig = {id(d): 2e-3 for d in devs}
    lump = next(r for r in runs if r["kind"] == "lump")
    out = o.shifted_lines(lines, lump, sig, KIT)
    assert sum("sens_dvt=2.000000e-03" in ln for ln in out) == 2
    assert sum(ln.startswith(".subckt") and "__sens" in ln for ln in out) == 2
    bank = next(r for r in runs if r["kind"] == "cap")
    sig[id(bank["members"][0])] = (0.002, 9e-15)
    out = o.shifted_lines(lines, bank, sig, KIT)
    c = [ln for ln in out if ln.startswith("Csens")]
    assert c == [f"Csens top_v bp_v {math.sqrt(4) * 0.002 * 9e-15:.6e}"]


# ---- the table ----

def rows():
    return [
        {"kind": "mos", "n": 2, "d": 0.3, "name": "a"},
        {"kind": "mos", "n": 1, "d": -0.1, "name": "b"},
        {"kind": "cap", "n": 4, "d": 0.2, "name": "c"},
    ]


@pytest.mark.parametrize("order", [1, -1])
def test_table_shares_and_rss_in_either_order(order):
    t, rss = o.table(rows()[::order], 0.0)
    assert [r["name"] for r in t] == ["a", "c", "b"]
    assert rss == pytest.approx(math.sqrt(2 * 0.09 + 0.04 + 0.01))
    assert t[0]["share"] == pytest.approx(100 * 0.18 / 0.23)
    assert t[2]["share"] == pytest.approx(100 * 0.01 / 0.23)


def test_empty_variance_fails():
    with pytest.raises(o.SensError):
        o.table([{"kind": "mos", "n": 1, "d": 0.0, "name": "a"}], 0.0)


# ---- run logs ----

def test_log_known_answer():
    assert o.read_offset((CASES / "log_ok.txt").read_text()) == pytest.approx(0.0143031)


@pytest.mark.parametrize("name", ["log_failed_measure.txt", "log_garbled.txt",
                                  "log_missing.txt", "log_error.txt"])
def test_bad_logs_fail(name):
    with pytest.raises(o.SensError):
        o.read_offset((CASES / name).read_text())


def test_mc_sigma_known_answer(tmp_path):
    ok = (CASES / "log_ok.txt").read_text()
    for i, v in enumerate([0.5, -0.5, 1.5, -1.5]):
        d = tmp_path / f"s{i}"
        d.mkdir()
        (d / "run.log").write_text(ok.replace("0.0143031", repr(v)))
    vals, mean, sd = o.mc_values(tmp_path)
    assert mean == pytest.approx(0.0)
    assert sd == pytest.approx(math.sqrt((0.25 * 2 + 2.25 * 2) / 3))


def test_mc_with_a_bad_log_fails(tmp_path):
    for i, name in enumerate(["log_ok.txt", "log_garbled.txt"]):
        d = tmp_path / f"s{i}"
        d.mkdir()
        shutil.copy(CASES / name, d / "run.log")
    with pytest.raises(o.SensError):
        o.mc_values(tmp_path)


def test_missing_deck_exits_non_zero(tmp_path):
    p = subprocess.run([sys.executable, str(TOOL), "--deck", str(tmp_path / "none.sp"),
                        "--work", str(tmp_path / "w")], capture_output=True, text=True)
    assert p.returncode != 0 and "no deck" in p.stderr


# ---- the kit copy against the model's own delvto ----

DECK = """* kit copy against delvto
.include {kit}
.include copy.spice
vd d 0 {vd}
vg g 0 {vg}
{inst}
.control
op
print i(vd)
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("model,card,vd,vg,base", [
    ("sky130_fd_pr__nfet_01v8", "nm", 1.0, 0.8, 0.01),
    ("sky130_fd_pr__pfet_01v8_lvt", "pm", -1.0, -0.8, -0.01)])
def test_copy_equals_delvto_plus_sigma(tmp_path, model, card, vd, vg, base):
    """The copy with sens_dvt = 20 mV carries the current of delvto + 20 mV, not the nominal."""
    kit = CASES / "toy_kit.spice"
    (tmp_path / "copy.spice").write_text("\n".join(o.sens_copy([kit], model)) + "\n")

    def current(inst):
        (tmp_path / "t.sp").write_text(DECK.format(kit=kit, vd=vd, vg=vg, inst=inst))
        out = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True,
                             text=True).stdout
        return float(out.split("i(vd) =")[1].split()[0])
    copy = current(f"x1 d g 0 0 {model}__sens l=1u w=2u sens_dvt=0.02")
    nominal = current(f"x1 d g 0 0 {model} l=1u w=2u")
    direct = current(f"m1 d g 0 0 {card} l=1u w=2u delvto={base + 0.02}\n"
                     f".model nm nmos level=54 version=4.5 vth0=0.45 toxe=4e-9 mobmod=0\n"
                     f".model pm pmos level=54 version=4.5 vth0=-0.45 toxe=4e-9 mobmod=0")
    assert copy == pytest.approx(direct, rel=1e-6)
    assert abs(copy - nominal) > 0.05 * abs(nominal)
    # +delvto weakens the nmos and strengthens the pmos (vth0 is signed)
    assert (abs(copy) < abs(nominal)) == (card == "nm")


def test_vin_offset_raises_every_level_once():
    deck = "VIN vins 0 PWL(0 0.6 1.95u 0.6 1.951u 0.675)\nRIN vins vin 10k\n"
    out = o.vin_offset(deck, 9.375)
    assert out.splitlines()[0] == "VIN vins 0 PWL(0 0.609375 1.95u 0.609375 1.951u 0.684375)"
    assert out.splitlines()[1] == "RIN vins vin 10k"
    with pytest.raises(o.SensError):
        o.vin_offset("RIN vins vin 10k\n", 1.0)
