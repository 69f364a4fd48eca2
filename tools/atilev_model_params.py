#!/usr/bin/env python3
"""The real-number model's block parameters at one corner, from the blocks' own simulations.

    python3 tools/atilev_model_params.py [--dir DIR] [--jobs N]     (signoff's command bench model)

Works in $SIGNOFF_DIR (or DIR), one folder a deck, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST, at
most N ngspice (one thread each) at once:
  core_nom, core_mm   benches/model_core.sp: balance levels at codes 0, 32, 63, slopes, comparator
                      delays
  vdd_{nom,mm}_{hi,lo}  benches/model_vdd.sp: T_D - T_V at VDD +- DVDD, for the supply sensitivity
  vdd_sSEED_{hi,lo}   the same for each further seed of SUPPLY_SEEDS: the sensitivity of ten samples
  bits_nom, bits_mm   benches/model_bits.sp: the DTC's top-plate levels from the bit weights
  gate, vernier       benches/gate.sp, benches/vernier.sp as they stand: the time blocks
  noise               benches/model_noise.sp: the comparator's .noise estimate at its trip
The _mm decks draw one mismatch sample of the kit's models with the seed MISMATCH_SEED; the same
seed draws the same sample in each, as they hold the same instances in the same order.
Writes params_nominal.txt and params_mismatch.txt in that folder (every name of PARAMS) and
supply_samples.txt (each seed of SUPPLY_SEEDS with its sample's supply sensitivity), and prints
the block figures as `name = number`. A deck that fails, a figure that is missing or garbled, a
draw that did not happen: the bench fails (exit 1).
"""
import argparse
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import atilev_measure as am  # noqa: E402
import atilev_pieces as ap  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VREF = 1.1
LSB = am.LSB
BIT_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
BALANCE_CODES = (0, 32, 63)
JOBS = 3
MISMATCH_SEED = 20261
# the samples whose supply sensitivity the bench prints: the parameter file's, and nine more
SUPPLY_SEEDS = tuple(MISMATCH_SEED + k for k in range(10))
# ngspice takes the first `.option seed` of a deck (and warns of the header's), and the last
# MC_MM_SWITCH: the seed goes before the header, the switch after it


def seed_line(seed):
    return f".option seed={seed}"


SEED_LINE = seed_line(MISMATCH_SEED)
SWITCH_LINE = ".param MC_MM_SWITCH=1"
# the time decks' LSB_t, which they measure on the extracted core's own ramp
TIME_LSBT = {"lsbt": "3.4n"}
# supply offset of the model_vdd decks, V
DVDD = 0.03

# name, values
PARAMS = [("vref_v", 1), ("lsb_v", 1), ("a_v_ns_per_v", 1), ("a_d_ns_per_v", 1), ("d_v_ns", 1),
          ("d_d_ns", 1), ("levels_v", 64), ("g_pos_lsbt", 1), ("g_neg_lsbt", 1),
          ("vernier_thr_lsbt", 7), ("vernier_offset_lsbt", 1), ("noise_sigma_ns", 1),
          ("vdd_sens_ns_per_v", 1)]

CORE_FIGS = ["lsb_t_ns", "a_v_ns_per_v", "ramp_ratio_dv", "comp_delay_v_ns", "comp_delay_d_ns",
             "level_err_c0_lsb", "level_err_c32_lsb", "level_err_c63_lsb", "dt_c32_first_ns",
             "dt_c32_ns", "draw_a_mv", "draw_b_mv"]
VDD_FIGS = ["vdd_v", "dt_c32_ns", "draw_a_mv", "draw_b_mv"]
BITS_FIGS = [f"top_c{c}_v" for c in BIT_CODES] + ["draw_a_mv", "draw_b_mv"]
GATE_FIGS = ["lsb_t_ns", "gate_pos_lsb", "gate_neg_lsb", "tsub_residue_err_lsb"]
VERNIER_FIGS = ["lsb_t_ns"] + [f"therm{k}_lsb" for k in range(1, 8)]
NOISE_FIGS = ["trip_offset_mv", "o1_v", "d1_v", "tail_v", "onoise_total_v"]

# ngspice's words for a run whose numbers are worthless
BAD_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|failed!|timestep too small|aborted|"
                      r"no such vector|unknown subckt|unable to find definition", re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# a draw moves a marked device by more than this; the same seed repeats it within this
DRAW_MIN_MV = 1e-3
DRAW_SAME_MV = 1e-6
# ngspice's total output noise against this file's integral of its spectrum
NOISE_AGREE = 0.05
# the deck finds the trip by a sweep; below unity gain o1 does not amplify there
NOISE_MIN_GAIN = 1.0


class Fail(am.MeasureError):
    pass


# ---- parsing ----

def deck_figures(text, names, where="log"):
    """{name: value} of the lines `name = number`, each name exactly once; anything else fails."""
    bad = BAD_LINE.search(text)
    if bad:
        line = text[bad.start():].split("\n", 1)[0].strip()
        raise Fail(f"{where}: ngspice reports: {line[:160]}")
    out = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.M)
        if len(found) != 1:
            raise Fail(f"{where}: {len(found)} lines '{name} = ...', one expected")
        if not re.fullmatch(NUMBER, found[0]):
            raise Fail(f"{where}: {name} = {found[0]!r} is not a number")
        value = float(found[0])
        if not math.isfinite(value):
            raise Fail(f"{where}: {name} = {found[0]} is not finite")
        out[name] = value
    return out


def read_table(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) with exactly these names."""
    if not os.path.isfile(path):
        raise Fail(f"no file {path}")
    with open(path) as f:
        header = f.readline().split()
        if header != names:
            raise Fail(f"{path}: columns {header}, expected {names}")
        rows = []
        for n, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(names) or not all(re.fullmatch(NUMBER, p) for p in parts):
                raise Fail(f"{path}:{n}: not {len(names)} numbers: {line.strip()[:80]}")
            rows.append([float(p) for p in parts])
    if len(rows) < 2:
        raise Fail(f"{path}: no data")
    data = np.array(rows)
    return {name: data[:, i] for i, name in enumerate(names)}


# ---- levels ----

def superposed_levels(top):
    """The 64 top-plate levels from codes 0, 1, 2, 4, 8, 16, 32: V(0) plus k's bits' weights."""
    missing = [c for c in BIT_CODES[:-1] if c not in top]
    if missing:
        raise Fail(f"top-plate levels missing for codes {missing}")
    w = [top[1 << b] - top[0] for b in range(6)]
    return [top[0] + sum(w[b] for b in range(6) if c >> b & 1) for c in range(64)]


def balance_points(errs):
    """{code: input at which T_V = T_D}, from level_err (LSB, positive when the level sits high)."""
    return {c: am.level(c) + e * LSB for c, e in errs.items()}


def combined_levels(top64, bal):
    """Top-plate levels mapped by scale and offset onto the balance levels at codes 0 and 63."""
    span = top64[63] - top64[0]
    if not span > 0:
        raise Fail(f"top-plate levels do not rise from code 0 to 63 "
                   f"({top64[0]:.4f} -> {top64[63]:.4f} V)")
    scale = (bal[63] - bal[0]) / span
    if not scale > 0:
        raise Fail(f"balance levels do not rise from code 0 to 63 "
                   f"({bal[0]:.4f} -> {bal[63]:.4f} V)")
    return [bal[0] + scale * (s - top64[0]) for s in top64]


def worst_dnl(levels):
    """Worst |DNL| of ascending levels, in steps of their own end-point LSB."""
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    return max(abs((b - a) / step - 1) for a, b in zip(levels, levels[1:]))


def vdd_sensitivity(hi, lo):
    """d(T_D - T_V)/dVDD in ns/V from two supply points."""
    dv = hi["vdd_v"] - lo["vdd_v"]
    if abs(dv) < 1e-3:
        raise Fail(f"the supply points lie {dv * 1e3:.3g} mV apart")
    return (hi["dt_c32_ns"] - lo["dt_c32_ns"]) / dv


def sample_draws(samples, nominal, where):
    """Each seed's two supply decks drew one sample, not the nominal and not another seed's:
    samples maps a seed to its (hi, lo) figures, nominal is a nominal deck's figures."""
    seen = {}
    for seed, (hi, lo) in samples.items():
        for key in ("draw_a_mv", "draw_b_mv"):
            if abs(hi[key] - lo[key]) > DRAW_SAME_MV:
                raise Fail(f"{where}: seed {seed}'s two supply decks drew different samples ({key})")
            if abs(hi[key] - nominal[key]) < DRAW_MIN_MV:
                raise Fail(f"{where}: seed {seed}'s {key} equals the nominal: mismatch is off")
        draw = (hi["draw_a_mv"], hi["draw_b_mv"])
        for other, d in seen.items():
            if max(abs(a - b) for a, b in zip(draw, d)) < DRAW_MIN_MV:
                raise Fail(f"{where}: seeds {other} and {seed} drew the same sample")
        seen[seed] = draw


def sensitivity_span(sens):
    """(least, greatest, largest in magnitude) of the samples' sensitivities {seed: ns/V}."""
    if len(sens) < 2:
        raise Fail(f"{len(sens)} supply samples, at least 2 expected")
    vals = list(sens.values())
    return min(vals), max(vals), max(vals, key=abs)


def format_samples(sens):
    """supply_samples.txt: a comment, then `seed sensitivity` a line."""
    out = ["# seed  d(T_D - T_V)/dVDD at V(32), code 32, ns/V (model_vdd.sp, VDD +- "
           f"{DVDD * 1e3:.0f} mV)"]
    out += [f"{seed} {v:.6g}" for seed, v in sens.items()]
    return "\n".join(out) + "\n"


def content_lines(text):
    """(line number, text) of each line that holds more than a `#` comment."""
    for n, line in enumerate(text.split("\n"), start=1):
        line = line.split("#", 1)[0].strip()
        if line:
            yield n, line


def read_samples(text):
    """{seed: sensitivity} from supply_samples.txt; anything else than two numbers a line fails."""
    got = {}
    for n, line in content_lines(text):
        words = line.split()
        if len(words) != 2 or not re.fullmatch(r"\d+", words[0]) \
                or not re.fullmatch(NUMBER, words[1]):
            raise Fail(f"line {n}: not `seed sensitivity`: {line[:60]}")
        seed = int(words[0])
        if seed in got:
            raise Fail(f"line {n}: seed {seed} twice")
        got[seed] = float(words[1])
    if not got:
        raise Fail("no supply samples")
    return got


# ---- time blocks ----

def gate_span(g_pos, g_neg):
    return min(g_pos, g_neg), max(g_pos, g_neg)


def vernier_worst(thr):
    """Worst |threshold k - k| of THERM1..7."""
    if len(thr) != 7:
        raise Fail(f"{len(thr)} Vernier thresholds, 7 expected")
    return max(abs(t - k) for k, t in enumerate(thr, start=1))


# ---- noise ----

def power_law_integral(f, y):
    """Integral of y over f, y taken as a power of f between neighbouring points."""
    f, y = np.asarray(f, float), np.asarray(y, float)
    if len(f) < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise Fail("frequencies are not positive and rising")
    if np.any(y <= 0):
        raise Fail("a noise density is not positive")
    total = 0.0
    for f1, f2, y1, y2 in zip(f, f[1:], y, y[1:]):
        k = math.log(y2 / y1) / math.log(f2 / f1)
        if abs(k + 1) < 1e-9:
            total += y1 * f1 * math.log(f2 / f1)
        else:
            total += y1 * f1 / (k + 1) * ((f2 / f1) ** (k + 1) - 1)
    return total


def noise_figures(f, onoise, inoise, onoise_total):
    """Input-referred sigma (V) over the output's own bandwidth, that bandwidth (Hz), the gain
    at f[0]."""
    onoise, inoise = np.asarray(onoise, float), np.asarray(inoise, float)
    if np.any(inoise <= 0):
        raise Fail("an input-referred density is not positive")
    gain = onoise / inoise
    g0 = gain[0]
    if g0 < NOISE_MIN_GAIN:
        raise Fail(f"gain {g0:.3g} to o1 at {f[0]:.3g} Hz: "
                   "the comparator does not amplify at its trip")
    var_out = power_law_integral(f, onoise ** 2)
    if abs(math.sqrt(var_out) / onoise_total - 1) > NOISE_AGREE:
        raise Fail(f"output noise {math.sqrt(var_out):.4g} V from the spectrum, "
                   f"{onoise_total:.4g} V from ngspice")
    return {"sigma_v": math.sqrt(var_out) / g0,
            "bw_hz": power_law_integral(f, gain ** 2) / g0 ** 2,
            "gain": g0}


def solver_check(text, where):
    """The noise deck must have run on Sparse 1.3, not KLU."""
    if re.search(r"using klu", text, re.I) or not re.search(r"using sparse", text, re.I):
        raise Fail(f"{where}: the noise analysis did not run on Sparse 1.3 (KLU breaks .noise)")


# ---- parameters ----

def model_levels(balance, a_v, a_d, d_v, d_d):
    """DTC start levels that put the model's T_D = a_d (VREF - level) + d_d equal to its
    T_V = a_v (VREF - VIN) + d_v at VIN = the balance input."""
    return [VREF - (a_v * (VREF - b) + d_v - d_d) / a_d for b in balance]


def core_parameters(core, top, vdd_sens):
    """The converter parameters of one sample, from its core figures, top-plate levels and supply
    sensitivity; and checks."""
    bal = balance_points({c: core[f"level_err_c{c}_lsb"] for c in BALANCE_CODES})
    top64 = superposed_levels({c: top[f"top_c{c}_v"] for c in BIT_CODES})
    balance = combined_levels(top64, bal)
    a_v = core["a_v_ns_per_v"]
    a_d = a_v * core["ramp_ratio_dv"]
    d_v, d_d = core["comp_delay_v_ns"], core["comp_delay_d_ns"]
    params = {
        "a_v_ns_per_v": a_v,
        "a_d_ns_per_v": a_d,
        "d_v_ns": d_v,
        "d_d_ns": d_d,
        "levels_v": model_levels(balance, a_v, a_d, d_v, d_d),
        "vdd_sens_ns_per_v": vdd_sens,
    }
    checks = {
        "balance_v": balance,
        "level_fit_c32_lsb": (balance[32] - bal[32]) / LSB,
        "closure_c63_lsb": (top["top_c63_v"] - top64[63]) / LSB,
        "levels_dnl_max_lsb": worst_dnl(balance),
    }
    return params, checks


def time_parameters(gate, vern, lsbt_ns):
    """The time blocks' figures, each taken in its deck's LSB_t (the extracted core's) into lsbt_ns."""
    kg = gate["lsb_t_ns"] / lsbt_ns
    kv = vern["lsb_t_ns"] / lsbt_ns
    return {"g_pos_lsbt": gate["gate_pos_lsb"] * kg,
            "g_neg_lsbt": gate["gate_neg_lsb"] * kg,
            "vernier_offset_lsbt": gate["tsub_residue_err_lsb"] * kg,
            "vernier_thr_lsbt": [vern[f"therm{k}_lsb"] * kv for k in range(1, 8)]}


def format_params(params, comments):
    """The parameter file: comments, then one `name = value` a line, arrays on one line."""
    out = [f"# {c}" for c in comments]
    for name, n in PARAMS:
        if name not in params:
            raise Fail(f"parameter {name} missing")
        v = params[name]
        vals = list(v) if n > 1 else [v]
        if len(vals) != n:
            raise Fail(f"parameter {name}: {len(vals)} values, {n} expected")
        if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in vals):
            raise Fail(f"parameter {name}: a value is not a finite number")
        out.append(f"{name} = " + " ".join(f"{x:.9g}" for x in vals))
    return "\n".join(out) + "\n"


def read_params(text):
    """{name: float or list} from a parameter file; every name of PARAMS, with its count."""
    got = {}
    for n, line in content_lines(text):
        m = re.fullmatch(r"(\w+)\s*=\s*(.+)", line)
        if not m or m[1] in got:
            raise Fail(f"line {n}: not a new `name = value`: {line[:60]}")
        words = m[2].split()
        if not all(re.fullmatch(NUMBER, w) for w in words):
            raise Fail(f"line {n}: {m[1]} holds a word that is not a number")
        got[m[1]] = [float(w) for w in words]
    out = {}
    for name, count in PARAMS:
        if name not in got or len(got[name]) != count:
            raise Fail(f"{name}: {len(got.get(name, []))} values, {count} expected")
        out[name] = got[name] if count > 1 else got[name][0]
    return out


# ---- decks ----

def env(name):
    v = os.environ.get(name)
    if not v:
        raise Fail(f"${name} is not set")
    return v


def deck_text(bench, title, mismatch=False, params=None, seed=MISMATCH_SEED):
    """benches/BENCH.sp after the header (and the mismatch lines, with seed) and the netlist,
    includes inlined, its first .param line set to params."""
    path = os.path.join(ROOT, "benches", bench + ".sp")
    with open(path) as f:
        lines = f.read().splitlines()
    body, todo = [], params
    for line in lines[1:]:
        if todo is not None and re.match(r"\.param\s", line, re.I):
            names = re.findall(r"(\w+)\s*=", line)
            if sorted(names) != sorted(todo):
                raise Fail(f"{path}: .param names {names}, the runner sets {sorted(todo)}")
            body.append(".param " + " ".join(f"{k}={v}" for k, v in todo.items()))
            todo = None
            continue
        m = re.match(r"\.include\s+(\S+)", line, re.I)
        if m:
            inc = os.path.normpath(os.path.join(os.path.dirname(path), m.group(1)))
            if not os.path.isfile(inc):
                raise Fail(f"{path}: no file {inc}")
            with open(inc) as f:
                body.append(f.read())
            continue
        body.append(line)
    if todo is not None:
        raise Fail(f"{path}: no .param line for {sorted(todo)}")
    text = "\n".join(body)
    netlist = env("SIGNOFF_NETLIST")
    out = [f"* {title}"] + [seed_line(seed)] * mismatch + [f".include {env('SIGNOFF_HEADER')}"]
    out += [SWITCH_LINE] * mismatch + [f".include {netlist}", ap.kit_cells(text, netlist), text]
    return "\n".join(out) + "\n"


def decks(corner):
    """(folder, deck text), the longest first."""
    return [
        ("core_nom", deck_text("model_core", f"model_core at {corner}, nominal")),
        ("core_mm", deck_text("model_core", f"model_core at {corner}, seed {MISMATCH_SEED}", True)),
        ("vernier", ap.piece_deck("vernier", TIME_LSBT, f"vernier at {corner}")),
        ("gate", ap.piece_deck("gate", TIME_LSBT, f"gate at {corner}")),
        ("bits_nom", deck_text("model_bits", f"model_bits at {corner}, nominal")),
        ("bits_mm", deck_text("model_bits", f"model_bits at {corner}, seed {MISMATCH_SEED}", True)),
    ] + [
        (f"vdd_{k}_{side}", deck_text("model_vdd", f"model_vdd at {corner}, {k}, "
                                      f"{dv * 1e3:+.0f} mV", k == "mm", {"dvdd": f"{dv:g}"}))
        for k in ("nom", "mm") for side, dv in (("hi", DVDD), ("lo", -DVDD))
    ] + [
        (f"vdd_s{seed}_{side}", deck_text("model_vdd", f"model_vdd at {corner}, seed {seed}, "
                                          f"{dv * 1e3:+.0f} mV", True, {"dvdd": f"{dv:g}"}, seed))
        for seed in SUPPLY_SEEDS[1:] for side, dv in (("hi", DVDD), ("lo", -DVDD))
    ] + [("noise", deck_text("model_noise", f"model_noise at {corner}"))]


def run_decks(base, jobs_list, jobs):
    """Runs the decks, at most jobs at once; returns {folder: stdout + stderr}."""
    pending, running, done, failed = list(jobs_list), [], {}, []
    while pending or running:
        while pending and len(running) < jobs:
            name, text = pending.pop(0)
            d = os.path.join(base, name)
            os.makedirs(d, exist_ok=True)
            with open(os.path.join(d, "run.sp"), "w") as f:
                f.write(text)
            out, err = open(os.path.join(d, "run.log"), "w"), open(os.path.join(d, "run.err"), "w")
            proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=d, stdout=out, stderr=err)
            running.append((name, d, proc, out, err))
        time.sleep(0.2)
        for item in list(running):
            name, d, proc, out, err = item
            if proc.poll() is None:
                continue
            out.close()
            err.close()
            running.remove(item)
            text = ""
            for part in ("run.log", "run.err"):
                with open(os.path.join(d, part)) as f:
                    text += f.read()
            done[name] = text
            if proc.returncode != 0:
                failed.append(f"{name} (exit {proc.returncode})")
    if failed:
        raise Fail("ngspice failed in " + ", ".join(failed) + f"; see {base}")
    return done


def check_draws(nom, mm, where):
    """The mismatch decks moved each marked device, and all drew the same sample: nom and mm map
    each deck's name to its figures."""
    first = next(iter(mm))
    for key in ("draw_a_mv", "draw_b_mv"):
        for deck in mm:
            if abs(mm[deck][key] - nom[deck][key]) < DRAW_MIN_MV:
                raise Fail(f"{where}: {deck}'s {key} equals the nominal: mismatch is off")
            if abs(mm[deck][key] - mm[first][key]) > DRAW_SAME_MV:
                raise Fail(f"{where}: {first} and {deck} drew different samples ({key})")
            if abs(nom[deck][key] - nom[first][key]) > DRAW_SAME_MV:
                raise Fail(f"{where}: the nominal {first} and {deck} differ at {key}")


def compute(base, jobs):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    logs = run_decks(base, decks(corner), jobs)
    core = {k: deck_figures(logs[f"core_{k}"], CORE_FIGS, f"core_{k}") for k in ("nom", "mm")}
    bits = {k: deck_figures(logs[f"bits_{k}"], BITS_FIGS, f"bits_{k}") for k in ("nom", "mm")}
    vdd = {f"{k}_{side}": deck_figures(logs[f"vdd_{k}_{side}"], VDD_FIGS, f"vdd_{k}_{side}")
           for k in ("nom", "mm") for side in ("hi", "lo")}
    check_draws(*({"core": core[k], "bits": bits[k], "vdd_hi": vdd[f"{k}_hi"],
                   "vdd_lo": vdd[f"{k}_lo"]} for k in ("nom", "mm")), base)
    samples = {MISMATCH_SEED: (vdd["mm_hi"], vdd["mm_lo"])}
    for seed in SUPPLY_SEEDS[1:]:
        samples[seed] = tuple(deck_figures(logs[f"vdd_s{seed}_{side}"], VDD_FIGS,
                                           f"vdd_s{seed}_{side}") for side in ("hi", "lo"))
    sample_draws(samples, vdd["nom_hi"], base)
    supply = {seed: vdd_sensitivity(hi, lo) for seed, (hi, lo) in samples.items()}
    s_lo, s_hi, s_worst = sensitivity_span(supply)
    with open(os.path.join(base, "supply_samples.txt"), "w") as f:
        f.write(format_samples(supply))
    gate = deck_figures(logs["gate"], GATE_FIGS, "gate")
    vern = deck_figures(logs["vernier"], VERNIER_FIGS, "vernier")
    solver_check(logs["noise"], "noise")
    nfig = deck_figures(logs["noise"], NOISE_FIGS, "noise")
    tab = read_table(os.path.join(base, "noise", "noise.txt"),
                     ["frequency", "onoise_spectrum", "inoise_spectrum"])
    noise = noise_figures(tab["frequency"], tab["onoise_spectrum"], tab["inoise_spectrum"],
                          nfig["onoise_total_v"])

    thr = [vern[f"therm{k}_lsb"] for k in range(1, 8)]
    g_lo, g_hi = gate_span(gate["gate_pos_lsb"], gate["gate_neg_lsb"])
    sigma_ns = noise["sigma_v"] * core["nom"]["a_v_ns_per_v"]
    params, checks = {}, {}
    for k in ("nom", "mm"):
        p, c = core_parameters(core[k], bits[k], vdd_sensitivity(vdd[f"{k}_hi"], vdd[f"{k}_lo"]))
        t = time_parameters(gate, vern, p["a_v_ns_per_v"] * LSB)
        params[k] = {"vref_v": VREF, "lsb_v": LSB, **p, **t, "noise_sigma_ns": sigma_ns}
        checks[k] = c

    comments = [
        "times in ns, voltages in V; LSB_t = a_v_ns_per_v * lsb_v",
        "a_v: (T_V at V(0) - T_V at V(63)) / 63 LSB, T_V from CHG to CMP_V (model_core.sp)",
        "a_d: a_v times the DTC's over the VTC's ramp time from 0.4 to 0.65 V (the same",
        "  conversion, below the bend where the comparators' input pairs take their tails)",
        "d_v, d_d: ramp node through V(VREF) to CMP_V, CMP_D at VDD/2, at V(32), code 32",
        "levels_v: the DTC's start levels in T_D = a_d (VREF - level) + d_d, set so that T_D",
        "  equals T_V = a_v (VREF - VIN) + d_v at VIN = the code's balance input (below); so near",
        "  a level T_D - T_V = a_v (VIN - balance), whatever a_d and d_d",
        "balance inputs: the top-plate levels of the 64 codes, superposed from the bit weights",
        "  (model_bits.sp: codes 0 1 2 4 8 16 32 63, sources off), scaled and offset so that",
        "  codes 0 and 63 equal V(c) + level_err(c) * LSB from model_core.sp; code 32 misses its",
        "  own by {fit:+.3f} LSB",
        "g_pos, g_neg, vernier_thr, vernier_offset: the nominal time blocks (gate.sp, vernier.sp),",
        "  from their decks' LSB_t, the extracted core's own ({lg:.4f}, {lv:.4f} ns),",
        "  into this file's ({lc:.4f} ns);",
        "  vernier_offset is the time subtractor's residue error at 3 LSB_t",
        "noise_sigma_ns: ESTIMATE from .noise (model_noise.sp), nominal: "
        f"{noise['sigma_v'] * 1e6:.2f} uV input-referred",
        f"  over o1's noise bandwidth ({noise['bw_hz'] / 1e6:.3g} MHz), times a_v",
        "vdd_sens_ns_per_v: d(T_D - T_V)/dVDD at V(32), code 32, from two decks with VDD held",
        f"  {DVDD * 1e3:.0f} mV above and below the corner's (model_vdd.sp)",
    ]
    write = {
        "nom": ("params_nominal.txt", f"Atilev block parameters at {corner}: nominal, no mismatch"),
        "mm": ("params_mismatch.txt",
               f"Atilev block parameters at {corner}: one mismatch sample of the core (kit "
               f"models, seed {MISMATCH_SEED}); the time blocks and the noise nominal"),
    }
    for k, (fname, head) in write.items():
        fill = {"fit": checks[k]["level_fit_c32_lsb"], "lg": gate["lsb_t_ns"],
                "lv": vern["lsb_t_ns"], "lc": params[k]["a_v_ns_per_v"] * LSB}
        lines = [head] + [c.format(**fill) for c in comments]
        lines.append("balance inputs, V: " + " ".join(f"{x:.6f}" for x in checks[k]["balance_v"]))
        text = format_params(params[k], lines)
        read_params(text)
        with open(os.path.join(base, fname), "w") as f:
            f.write(text)

    n, m = core["nom"], core["mm"]
    figs = {
        "lsb_t_ns": n["lsb_t_ns"],
        "a_v_ns_per_v": n["a_v_ns_per_v"],
        "a_d_ns_per_v": params["nom"]["a_d_ns_per_v"],
        "comp_delay_v_ns": n["comp_delay_v_ns"],
        "comp_delay_d_ns": n["comp_delay_d_ns"],
        "level_err_c0_lsb": n["level_err_c0_lsb"],
        "level_err_c32_lsb": n["level_err_c32_lsb"],
        "level_err_c63_lsb": n["level_err_c63_lsb"],
        "level_fit_c32_lsb": checks["nom"]["level_fit_c32_lsb"],
        "levels_closure_c63_lsb": checks["nom"]["closure_c63_lsb"],
        "levels_dnl_max_lsb": checks["nom"]["levels_dnl_max_lsb"],
        "vdd_sens_ns_per_v": params["nom"]["vdd_sens_ns_per_v"],
        "first_conversion_err_ns": n["dt_c32_first_ns"] - n["dt_c32_ns"],
        "gate_pos_lsbt": gate["gate_pos_lsb"],
        "gate_neg_lsbt": gate["gate_neg_lsb"],
        "gate_lo_lsbt": g_lo,
        "gate_hi_lsbt": g_hi,
        "vernier_worst_err_lsbt": vernier_worst(thr),
        "vernier_offset_lsbt": gate["tsub_residue_err_lsb"],
        "time_lsbt_ratio": gate["lsb_t_ns"] / n["lsb_t_ns"],
        "comp_trip_offset_mv": nfig["trip_offset_mv"],
        "comp_trip_gain": noise["gain"],
        "comp_noise_uv": noise["sigma_v"] * 1e6,
        "comp_noise_bw_mhz": noise["bw_hz"] / 1e6,
        "comp_noise_sigma_ns": sigma_ns,
        "comp_noise_sigma_lsbt": sigma_ns / n["lsb_t_ns"],
        "mm_lsb_t_ns": m["lsb_t_ns"],
        "mm_a_d_ns_per_v": params["mm"]["a_d_ns_per_v"],
        "mm_comp_delay_v_ns": m["comp_delay_v_ns"],
        "mm_comp_delay_d_ns": m["comp_delay_d_ns"],
        "mm_level_err_c0_lsb": m["level_err_c0_lsb"],
        "mm_level_err_c32_lsb": m["level_err_c32_lsb"],
        "mm_level_err_c63_lsb": m["level_err_c63_lsb"],
        "mm_level_fit_c32_lsb": checks["mm"]["level_fit_c32_lsb"],
        "mm_levels_dnl_max_lsb": checks["mm"]["levels_dnl_max_lsb"],
        "mm_vdd_sens_ns_per_v": params["mm"]["vdd_sens_ns_per_v"],
        "supply_samples": len(supply),
        "supply_sens_least_ns_per_v": s_lo,
        "supply_sens_greatest_ns_per_v": s_hi,
        "supply_sens_worst_ns_per_v": s_worst,
        "mm_draw_a_mv": m["draw_a_mv"] - n["draw_a_mv"],
    }
    return figs


def main(argv):
    ap_ = argparse.ArgumentParser(description="The model's block parameters at signoff's corner.")
    ap_.add_argument("--dir", help="working folder (default $SIGNOFF_DIR)")
    ap_.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    args = ap_.parse_args(argv[1:])

    def work():
        base = args.dir or env("SIGNOFF_DIR")
        os.makedirs(base, exist_ok=True)
        return compute(os.path.abspath(base), max(1, args.jobs))
    return am.cli("atilev_model_params", "model", work)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
