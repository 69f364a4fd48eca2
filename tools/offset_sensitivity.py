#!/usr/bin/env python3
"""Offset variance of the drawn core, device by device, from the kit's own mismatch model.

usage: python3 tools/offset_sensitivity.py [--deck RUN_SP] [--work DIR] [--jobs 2] [--mc-dir DIR]
                                         [--only TEXT] [--k K]

RUN_SP is the offset deck that `signoff sim signoff/atilev.toml offset --corner tt_1v80_27C
--samples 0` leaves (default build/signoff/atilev.sim.offset/spec/offset/tt_1v80_27C/run.sp),
with its cells.spice (the extracted core) beside it. Each run copies that deck and shifts one
device's threshold by +1 sigma (the kit's delvto plus sigma, in a renamed copy of its
model); --mc-dir reads the offset_lsb of every sample that a `signoff sim --samples 30
--out DIR` run left there. `make offset_sens MC=1` runs all three.
"""

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

DEFAULT_DECK = "build/signoff/atilev.sim.offset/spec/offset/tt_1v80_27C/run.sp"
CORE = "atilev_core"
MOS_RE = re.compile(r"sky130_fd_pr__[np]fet_\w+")
CAP_RE = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]")


class SensError(Exception):
    pass


# ---- the kit's parameter text ----

def spice_lines(text):
    """Logical lines: continuations joined, comments and inline ';' remarks dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if ";" in s:
            s = s.split(";", 1)[0].rstrip()
        if s.startswith("+"):
            if out:
                out[-1] += " " + s[1:].strip()
            continue
        out.append(s)
    return out


ASSIGN_RE = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")


def param_assignments(line):
    """name -> expression text of a .param line (or a subckt's parameter list)."""
    found = {}
    for name, expr in ASSIGN_RE.findall(line):
        found[name.lower()] = expr.strip("{}'")
    return found


def read_globals(files):
    """Every .param of the given files; later definitions win, as in ngspice."""
    params = {}
    for f in files:
        for line in spice_lines(Path(f).read_text()):
            if line.lower().startswith(".param"):
                params.update(param_assignments(line[6:]))
    return params


def find_subckt(files, name):
    """(parameter text, body lines) of .subckt NAME in the first file that defines it."""
    want = name.lower()
    for f in files:
        lines = spice_lines(Path(f).read_text())
        for i, line in enumerate(lines):
            tok = line.split()
            if len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1].lower() == want:
                body = []
                for b in lines[i + 1:]:
                    if b.lower().startswith(".ends"):
                        break
                    body.append(b)
                return line, body
    raise SensError(f"the kit defines no subckt {name}")


class Evaluator:
    """Evaluates ngspice parameter expressions with Python's arithmetic."""

    FUNCS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs,
             "min": min, "max": max, "pow": pow}

    def __init__(self, params):
        self.params = dict(params)
        self.cache = {}

    def value(self, name):
        name = name.lower()
        if name in self.cache:
            return self.cache[name]
        if name not in self.params:
            raise SensError(f"parameter {name} is not defined")
        self.cache[name] = None
        v = self.eval(self.params[name])
        self.cache[name] = v
        return v

    def eval(self, expr):
        text = re.sub(r"(?i)\bA?GAUSS\s*\(", "__zero(", expr)
        names = set(re.findall(r"\b[A-Za-z_]\w*\b", text)) - set(self.FUNCS) - {"__zero"}
        env = {"__zero": lambda *a: 0.0, **self.FUNCS}
        for n in names:
            v = self.value(n)
            if v is None:
                raise SensError(f"parameter {n} refers to itself")
            env[n] = v
        try:
            return float(eval(text, {"__builtins__": {}}, env))
        except Exception as exc:
            raise SensError(f"cannot evaluate '{expr}': {exc}") from exc


DRAW = re.compile(r"AGAUSS\(0,1\.0,1\)", re.I)


def kit_sigma(files, params, model, w, l, mult=1.0):
    """One-sigma mismatch of one device as the kit draws it.

    MOSFET: delvto(draw=+1) - delvto(draw=0), in volts; the kit's toxe and mobility
    mismatch lines are commented out, so this is its whole mismatch.
    MIM capacitor: (relative sigma, unit capacitance) from its carea."""
    head, body = find_subckt(files, model)
    local = param_assignments(head)
    for line in body:
        if line.lower().startswith(".param"):
            local.update(param_assignments(line[6:]))
    is_cap = CAP_RE.fullmatch(model) is not None
    if is_cap:
        expr = local.pop("carea", None)
    else:
        m = re.search(r"\bdelvto\s*=\s*\{([^}]*)\}", " ".join(body), re.I)
        expr = m.group(1) if m else None
    if expr is None:
        raise SensError(f"{model}: no mismatch expression")
    draws = len(DRAW.findall(expr)) + sum(len(DRAW.findall(e)) for e in local.values())
    if draws != 1:
        raise SensError(f"{model}: {draws} mismatch draws, not one")
    local = {k: DRAW.sub("(__g)", e) for k, e in local.items()}
    local.update({"w": repr(float(w)), "l": repr(float(l)), "mult": repr(float(mult))})
    base = dict(params)
    base["mc_mm_switch"] = "1"
    base.setdefault("mismatch_factor", "1")
    base.update(local)

    def at(g):
        base["__g"] = repr(g)
        return Evaluator(base).eval(DRAW.sub("(__g)", expr))

    if is_cap:
        c0 = at(0.0)
        if c0 <= 0:
            raise SensError(f"{model}: capacitance {c0}")
        return at(1.0) / c0 - 1.0, c0
    s = at(1.0) - at(0.0)
    if s <= 0:
        raise SensError(f"{model}: no threshold mismatch found")
    return s


# ---- the extracted core ----

def subckt_span(lines, name):
    start = None
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1].lower() == name:
            start = i
        elif start is not None and line.lower().startswith(".ends"):
            return start, i
    raise SensError(f"no subckt {name} in the cells file")


def kv(tokens):
    return {k.lower(): v for k, v in (t.split("=", 1) for t in tokens if "=" in t)}


def parse_core(lines, name=CORE):
    """Devices of the flat extracted core: dicts with line index, nets, model, w, l."""
    start, end = subckt_span(lines, name)
    devs = []
    for i in range(start + 1, end):
        tok = lines[i].split()
        if not tok or not tok[0].upper().startswith("X"):
            continue
        models = [t for t in tok if MOS_RE.fullmatch(t) or CAP_RE.fullmatch(t)]
        if not models:
            continue
        model = models[0]
        k = tok.index(model)
        p = kv(tok[k + 1:])
        if "w" not in p or "l" not in p or "m" in p or "mult" in p:
            raise SensError(f"line {i + 1}: needs w and l and no m ({lines[i]})")
        d = {"idx": i, "inst": tok[0], "model": model, "nets": tok[1:k],
             "w": float(p["w"]), "l": float(p["l"])}
        if MOS_RE.fullmatch(model):
            if k != 5:
                raise SensError(f"line {i + 1}: a MOSFET needs four nets")
        elif k != 3:
            raise SensError(f"line {i + 1}: a capacitor needs two nets")
        devs.append(d)
    return devs


def is_dummy(d):
    n = d["nets"]
    if len(n) == 2:
        return n[0] == n[1]
    return n[0] == n[1] == n[2]


def group_key(d):
    n = d["nets"]
    if len(n) == 2:
        return ("C", d["model"], frozenset(n), d["w"], d["l"])
    return ("M", d["model"], n[1], n[3], frozenset((n[0], n[2])), d["w"], d["l"])


# parts of the core, by the nets a device touches; the bank drivers and their gates are lumped
PARTS = [
    ("VTC comparator", lambda n: any(x.startswith("xcmv_") for x in n)),
    ("DTC comparator", lambda n: any(x.startswith("xcmd_") for x in n)),
    ("VTC and gate", lambda n: any(x.startswith("xav_") for x in n)),
    ("DTC and gate", lambda n: any(x.startswith("xad_") for x in n)),
    ("VTC source", lambda n: bool({"sv", "pcg_v", "pcgx_v"} & set(n))),
    ("DTC source", lambda n: bool({"sd", "pcg_d", "pcgx_d"} & set(n))),
    ("VTC switches", lambda n: bool({"top_v", "ramp_v"} & set(n))),
    ("DTC switches", lambda n: bool({"top_d", "ramp_d"} & set(n))),
    ("blanking", lambda n: bool({"yk", "chgk"} & set(n))),
]
LUMPS = [
    ("VTC plate drivers", lambda n: "bp_v" in n),
    ("DTC C_o drivers", lambda n: "bp_o" in n),
    ("DTC C_r drivers", lambda n: "bp_r" in n),
    ("DTC bit drivers", lambda n: any(re.fullmatch(r"(bp|nb)\d|xna\d_.*", x) for x in n)),
]


def short(model):
    return model.replace("sky130_fd_pr__", "").replace("_01v8", "")


def plan(devs):
    """Groups of identical parallel devices, lumps, and capacitor banks to run."""
    groups = {}
    for d in devs:
        if is_dummy(d):
            continue
        groups.setdefault(group_key(d), []).append(d)
    runs = []
    lumps = {name: [] for name, _ in LUMPS}
    for key, members in groups.items():
        rep = members[0]
        nets = rep["nets"]
        if key[0] == "C":
            bank = "/".join(sorted(nets))
            runs.append({"kind": "cap", "part": "MIM banks", "name": f"C {bank}",
                         "members": members})
            continue
        part = next((p for p, f in PARTS if f(nets)), None)
        lump = next((p for p, f in LUMPS if f(nets)), None)
        if lump and not (part and part.endswith("comparator")):
            lumps[lump].extend(members)
            continue
        if part is None:
            raise SensError(f"device {rep['inst']} ({' '.join(nets)}) belongs to no part")
        runs.append({"kind": "mos", "part": part,
                     "name": f"{short(rep['model'])} d={nets[0]} g={nets[1]} s={nets[2]}",
                     "members": members})
    for name, members in lumps.items():
        if members:
            runs.append({"kind": "lump", "part": "lumped", "name": name, "members": members})
    return runs


def sens_copy(files, model):
    """The kit's subckt MODEL, renamed MODEL__sens, with delvto + sens_dvt (default 0).

    Adding sens_dvt to the kit's own delvto is what its mismatch draw does; a gate source
    is not the same in BSIM4, whose mobility term also reads the threshold."""
    want = model.lower()
    for f in files:
        raw = Path(f).read_text().splitlines()
        for i, line in enumerate(raw):
            tok = line.split()
            if len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1].lower() == want:
                j = next((k for k in range(i + 1, len(raw))
                          if raw[k].lstrip().lower().startswith(".ends")), None)
                if j is None:
                    raise SensError(f"{model}: no .ends")
                body = raw[i:j + 1]
                hits = [k for k, b in enumerate(body)
                        if re.match(r"\s*\+?\s*delvto\s*=\s*\{.*\}\s*$", b, re.I)]
                if len(hits) != 1:
                    raise SensError(f"{model}: {len(hits)} delvto lines, not one")
                k = hits[0]
                body[k] = re.sub(r"\}\s*$", "+sens_dvt}", body[k])
                body[0] = re.sub(re.escape(tok[1]), model + "__sens", body[0], count=1) + \
                    " sens_dvt=0"
                body[-1] = f".ends {model}__sens"
                return body
    raise SensError(f"the kit defines no subckt {model}")


def shifted_lines(lines, run, sigmas, kit):
    """A copy of the cells file with the run's devices shifted by +1 sigma.

    MOSFET: the device becomes the kit's copy with delvto + sigma (the draw +1).
    Capacitor bank: a parallel capacitor of sqrt(n) unit sigmas, the bank's own sigma."""
    out = list(lines)
    extra = []
    copies = []
    if run["kind"] == "cap":
        members = run["members"]
        rep = members[0]
        rel, cu = sigmas[id(rep)]
        dc = math.sqrt(len(members)) * rel * cu
        extra.append(f"Csens {rep['nets'][0]} {rep['nets'][1]} {dc:.6e}")
    else:
        targets = run["members"] if run["kind"] == "lump" else run["members"][:1]
        for d in targets:
            tok = out[d["idx"]].split()
            k = tok.index(d["model"])
            tok[k] = d["model"] + "__sens"
            out[d["idx"]] = " ".join(tok) + f" sens_dvt={sigmas[id(d)]:.6e}"
            if d["model"] not in copies:
                copies.append(d["model"])
    start, end = subckt_span(out, CORE)
    out = out[:end] + extra + out[end:]
    for m in copies:
        out = sens_copy(kit, m) + out
    return out


# ---- runs ----

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_offset(log_text):
    """offset_lsb of one run's log; an error, a failed measure or a garbled figure fails."""
    for bad in ("error", "failed", "aborted", "timestep too small"):
        if re.search(rf"(?im)^.*\b{bad}\b", log_text):
            line = re.search(rf"(?im)^.*\b{bad}\b.*$", log_text).group(0)
            raise SensError(f"the run reports: {line.strip()}")
    for m in ("a1", "b1", "a2"):
        if not re.search(rf"(?m)^{m}\s*=\s*{NUM}\s+targ", log_text):
            raise SensError(f"measure {m} missing")
    found = re.findall(rf"(?m)^offset_lsb\s*=\s*(\S+)\s*$", log_text)
    if len(found) != 1:
        raise SensError(f"offset_lsb printed {len(found)} times")
    if not re.fullmatch(NUM, found[0]):
        raise SensError(f"offset_lsb is not a number: {found[0]}")
    v = float(found[0])
    if not math.isfinite(v):
        raise SensError("offset_lsb is not finite")
    return v


def run_deck(folder, deck_text, cells_lines, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    (folder / "cells.spice").write_text("\n".join(cells_lines) + "\n")
    shutil.copy(spiceinit, folder / ".spiceinit")
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                       text=True, timeout=1800)
    log = p.stdout + p.stderr
    (folder / "run.log").write_text(log)
    if p.returncode != 0:
        raise SensError(f"{folder}: ngspice exit {p.returncode}")
    try:
        return read_offset(log)
    except SensError as exc:
        raise SensError(f"{folder}: {exc}") from exc


def table(rows, nominal):
    """Rows with each one's variance share; rows are dicts with n and d (LSB a device sigma)."""
    for r in rows:
        r["var"] = r["n"] * r["d"] ** 2 if r["kind"] == "mos" else r["d"] ** 2
    total = sum(r["var"] for r in rows)
    if total <= 0:
        raise SensError("no variance found")
    for r in rows:
        r["share"] = 100.0 * r["var"] / total
    rows.sort(key=lambda r: -r["var"])
    return rows, math.sqrt(total)


def mc_values(folder):
    vals = []
    for log in sorted(Path(folder).rglob("run.log")):
        vals.append(read_offset(log.read_text()))
    if len(vals) < 2:
        raise SensError(f"fewer than two sample logs under {folder}")
    mean = sum(vals) / len(vals)
    sd = math.sqrt(sum((v - mean) ** 2 for v in vals) / (len(vals) - 1))
    return vals, mean, sd


def vin_offset(deck_text, mv):
    """The deck with its VIN source's PWL levels raised by MV millivolts."""
    out, hits = [], 0
    for line in deck_text.splitlines():
        m = re.match(r"(?i)(VIN\s+\S+\s+\S+\s+PWL\()([^)]*)(\).*)$", line)
        if m:
            vals = m.group(2).split()
            if len(vals) % 2:
                raise SensError("VIN's PWL has an odd count")
            for i in range(1, len(vals), 2):
                vals[i] = f"{float(vals[i]) + mv * 1e-3:.9g}"
            line = m.group(1) + " ".join(vals) + m.group(3)
            hits += 1
        out.append(line)
    if hits != 1:
        raise SensError(f"{hits} VIN PWL sources, not one")
    return "\n".join(out) + "\n"


def header_includes(deck_text, deck_dir):
    files = []
    for line in deck_text.splitlines():
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m and m.group(1) != "cells.spice":
            f = Path(m.group(1))
            files.append(f if f.is_absolute() else deck_dir / f)
    if not files:
        raise SensError("the deck includes no kit files")
    return files


def find_spiceinit(deck):
    for up in deck.resolve().parents:
        cand = up / "spice" / ".spiceinit"
        if cand.is_file():
            return cand
    raise SensError(f"no spice/.spiceinit above {deck}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--deck", default=DEFAULT_DECK)
    ap.add_argument("--work", default="build/offset_sens")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--mc-dir", help="folder of a --samples run's logs, for its sigma")
    ap.add_argument("--only", help="run only the rows whose name or part holds one of these "
                    "comma-separated texts")
    ap.add_argument("--k", type=float, default=1.0, help="shift by k sigma; d is per sigma")
    ap.add_argument("--vin-mv", type=float, default=0.0,
                    help="raise VIN by this much, so that the converters fire apart")
    a = ap.parse_args(argv)
    try:
        deck = Path(a.deck)
        if not deck.is_file():
            raise SensError(f"no deck {deck}: run `signoff sim signoff/atilev.toml offset "
                            "--corner tt_1v80_27C --samples 0` first")
        deck_text = deck.read_text()
        if re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*1", deck_text):
            raise SensError("the deck has the kit's mismatch on")
        if a.vin_mv:
            deck_text = vin_offset(deck_text, a.vin_mv)
        cells = deck.parent / "cells.spice"
        lines = cells.read_text().splitlines()
        kit = header_includes(deck_text, deck.parent)
        params = read_globals(kit)
        params.update(read_globals([deck]))
        spiceinit = find_spiceinit(deck)
        devs = parse_core(lines)
        runs = plan(devs)
        if a.only:
            keys = a.only.split(",")
            runs = [r for r in runs if any(k in r["name"] or k in r["part"] for k in keys)]
            if not runs:
                raise SensError(f"no row holds {a.only}")
        mc = mc_values(a.mc_dir) if a.mc_dir else None
        sig = {}
        for r in runs:
            for d in r["members"]:
                sig[id(d)] = kit_sigma(kit, params, d["model"], d["w"], d["l"])
        work = Path(a.work)
        if work.exists():
            shutil.rmtree(work)
        jobs = [("nominal", lines)]
        # the kit copy at 0 V: must give the nominal
        zero = {k: (0.0 if not isinstance(v, tuple) else v) for k, v in sig.items()}
        mos0 = next((r for r in runs if r["kind"] == "mos"), None)
        if mos0 is None:
            raise SensError("no transistor to run")
        jobs.append(("zero_copy", shifted_lines(lines, mos0, zero, kit)))
        if a.k == 0:
            raise SensError("--k 0 measures nothing")
        shift = {k: (v[0] * a.k, v[1]) if isinstance(v, tuple) else v * a.k
                 for k, v in sig.items()}
        for i, r in enumerate(runs):
            jobs.append((f"{i:03d}", shifted_lines(lines, r, shift, kit)))
        with ThreadPoolExecutor(max_workers=a.jobs) as pool:
            res = list(pool.map(lambda j: run_deck(work / j[0], deck_text, j[1], spiceinit), jobs))
        nominal, floor = res[0], res[1] - res[0]
        rows = []
        for r, v in zip(runs, res[2:]):
            rep = r["members"][0]
            s = sig[id(rep)]
            rows.append({"part": r["part"], "name": r["name"], "kind": r["kind"],
                         "n": len(r["members"]),
                         "wl": f"{rep['w']:g}/{rep['l']:g}",
                         "sigma": s[0] * 100 if isinstance(s, tuple) else s * 1e3,
                         "d": (v - nominal) / a.k})
        rows, rss = table(rows, nominal)
        print(f"nominal offset_lsb = {nominal:.5f}; the model copy at 0 V moves it {floor:+.5f} LSB")
        print(f"{'part':<16} {'device (d g s)':<52} {'n':>3} {'W/L':>10} {'sigma':>9} "
              f"{'d/sigma LSB':>11} {'share %':>8}")
        for r in rows:
            unit = "%" if r["kind"] == "cap" else "mV"
            print(f"{r['part']:<16} {r['name'][:52]:<52} {r['n']:>3} {r['wl']:>10} "
                  f"{r['sigma']:>6.3f} {unit:<2} {r['d']:>+11.4f} {r['share']:>8.1f}")
        print("mos: d for one of n equal devices, share for all n; C: the bank's own sigma; "
              "lumped: every member +1 sigma at once")
        print(f"root-sum-square sigma = {rss:.4f} LSB")
        with open(work / "table.csv", "w", newline="") as fh:
            wr = csv.DictWriter(fh, fieldnames=["part", "name", "kind", "n", "wl", "sigma", "d",
                                                "var", "share"])
            wr.writeheader()
            wr.writerows(rows)
        if mc:
            vals, mean, sd = mc
            print(f"{len(vals)}-sample sigma = {sd:.4f} LSB (mean {mean:+.4f})")
    except (SensError, OSError, subprocess.SubprocessError) as exc:
        print(f"offset_sensitivity: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
