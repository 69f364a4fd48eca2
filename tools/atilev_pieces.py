#!/usr/bin/env python3
"""Runs a whole-ADC bench as pieces in parallel, one ngspice thread each, then prints its figures.

    python3 tools/atilev_pieces.py ramp     (signoff's command bench ramp)
    python3 tools/atilev_pieces.py power    (signoff's command bench power)
    python3 tools/atilev_pieces.py gatewin  (signoff's command bench gatewin: one code a piece)

Each piece is the bench's deck (benches/BENCH.sp) with its PIECE .param line set, entered from
reset. The ramp also runs the model on each piece's input (tools/atilev_model_ramp.py) with the
typical corner's block parameters, simulated beside the pieces, for ramp.model_mad_lsb.
Works in $SIGNOFF_DIR, one folder a piece, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
A piece that fails, or stops short of its end, fails the whole bench (exit 1).
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import atilev_measure as am  # noqa: E402
import atilev_model_ramp as amr  # noqa: E402
import gen_gatewin  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---- ramp: 0.3 to 0.9 V over 128 us, 0.5 LSB a clock ----
RAMP_K = 128          # ramp conversions after the first, one a us
T_FIRST = 11.0        # us, the first conversion after reset
RESET_CODE = 32
STEP_MAX = 7          # codes a conversion moves at most
HOLD_MARGIN = 2       # clocks held after the code has tracked
END_HOLD = 2          # clocks at 0.9 V after the ramp
RAMP_SPANS = [(0, 27), (25, 53), (51, 79), (77, 104), (102, 128)]   # ramp conversions k of each piece


def ramp_v(k):
    return 0.3 + 0.6 * k / RAMP_K


def hold_clocks(v):
    """Clocks at the start level: the reset code's distance to it at STEP_MAX a clock, plus margin."""
    return -(-abs(am.ideal_code(v) - RESET_CODE) // STEP_MAX) + HOLD_MARGIN


def ramp_pieces():
    pieces = []
    for a, b in RAMP_SPANS:
        t_a = T_FIRST + hold_clocks(ramp_v(a))
        t_b = t_a + (b - a)
        t_end = t_b + (END_HOLD if b == RAMP_K else 0) + 1.6
        pieces.append({"v_a": f"{ramp_v(a):.7f}", "t_a": f"{t_a}u", "v_b": f"{ramp_v(b):.7f}",
                       "t_b": f"{t_b}u", "t_end": f"{t_end}u"})
    return pieces


# ---- power: the sine's two half periods (25 conversions each) and a DC input (6) ----
POWER_PIECES = [{"a_sin": 0.267, "t_end": "37.5u"}, {"a_sin": -0.267, "t_end": "37.5u"},
                {"a_sin": 0, "t_end": "18.5u"}]


KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def kit_cells(text, netlist):
    """The kit standard cells that text instantiates and the netlist does not define, from the kit."""
    with open(netlist) as f:
        defined = set(re.findall(r"^\.subckt\s+(\S+)", f.read(), re.M | re.I))
    wanted = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text)) - defined)
    if not wanted:
        return ""
    if not os.path.isfile(KIT_CELLS):
        raise am.MeasureError(f"no kit cell library at {KIT_CELLS}")
    with open(KIT_CELLS) as f:
        kit = f.read()
    out = []
    for name in wanted:
        m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", kit, re.M | re.S | re.I)
        if not m:
            raise am.MeasureError(f"the kit has no cell {name}")
        out.append(m.group(0))
    return "\n".join(out)


def piece_deck(bench, params, title):
    """The bench's deck with its PIECE .param values set and its includes made absolute."""
    path = os.path.join(ROOT, "benches", bench + ".sp")
    with open(path) as f:
        lines = f.read().splitlines()
    out = [f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}",
           f".include {os.environ['SIGNOFF_NETLIST']}"]
    set_params = False
    for line in lines[1:]:
        m = re.match(r"\.include\s+(\S+)", line, re.I)
        if m:
            inc = os.path.normpath(os.path.join(os.path.dirname(path), m.group(1)))
            if not os.path.isfile(inc):
                raise am.MeasureError(f"{path}: no file {inc}")
            with open(inc) as f:
                out.append(f.read().replace("$ROOT", ROOT))
            continue
        if re.match(r"\.param\s", line, re.I) and not set_params:
            names = re.findall(r"(\w+)\s*=", line)
            if sorted(names) != sorted(params):
                raise am.MeasureError(f"{path}: PIECE .param names {names}, runner sets {sorted(params)}")
            line = ".param " + " ".join(f"{k}={v}" for k, v in params.items())
            set_params = True
        out.append(line)
    if not set_params:
        raise am.MeasureError(f"{path}: no PIECE .param line")
    body = "\n".join(out[3:])
    out[3:3] = [kit_cells(body, os.environ["SIGNOFF_NETLIST"])]
    return "\n".join(out) + "\n"


def run_pieces(bench, pieces):
    """Writes and runs every piece at once; returns their folders."""
    base = os.environ.get("SIGNOFF_DIR")
    if not base:
        raise am.MeasureError("$SIGNOFF_DIR is not set")
    procs = []
    for i, params in enumerate(pieces, start=1):
        d = os.path.join(base, f"piece{i}")
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, "run.sp"), "w") as f:
            f.write(piece_deck(bench, params, f"{bench} piece {i} of {len(pieces)}"))
        log = open(os.path.join(d, "run.log"), "w")
        procs.append((d, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=d, stdout=log,
                                          stderr=subprocess.STDOUT), log))
    failed = []
    for d, p, log in procs:
        if p.wait() != 0:
            failed.append(d)
        log.close()
    if failed:
        raise am.MeasureError("ngspice failed in " + ", ".join(failed))
    return [d for d, _, _ in procs]


def log_figure(d, name):
    with open(os.path.join(d, "run.log")) as f:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", f.read(), re.M)
    if len(found) != 1:
        raise am.MeasureError(f"{d}/run.log: {len(found)} lines '{name} = ...'")
    return float(found[0])


def ramp(thr):
    pieces = ramp_pieces()
    # the model's typical block parameters, simulated beside the pieces
    params = amr.start_params(os.path.join(os.environ["SIGNOFF_DIR"], "model"))
    try:
        dirs = run_pieces("ramp", pieces)
    except am.MeasureError:
        params[0].kill()
        raise
    params = amr.finish_params(params)
    runs = []
    for d, p in zip(dirs, pieces):
        cols = am.read_waves(os.path.join(d, "waves.txt"))
        t_end = float(p["t_end"].rstrip("u")) * 1e-6
        if cols["time"][-1] < t_end - 1e-8:
            raise am.MeasureError(f"{d}: waves end at {cols['time'][-1]:.4g} s, before {t_end:.4g} s")
        runs.append((am.conversions(cols, thr), float(p["t_a"].rstrip("u")) * 1e-6))
    figs, rows = am.ramp_pieces_figures(runs)
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "codes.csv"), "w") as f:
        f.write("piece,t_us,vin_v,ideal,code,strobe,judged\n")
        for r in rows:
            f.write(f"{r['piece']},{r['t']*1e6:.3f},{r['vin']:.6f},{am.ideal_code(r['vin'])},"
                    f"{r['code']},{r['strobe']},{int(r['judged'])}\n")
    # the model on each piece's input, against the judged conversions
    total, n = 0.0, 0
    for i, (d, p) in enumerate(zip(dirs, pieces), start=1):
        judged = [r for r in rows if r["piece"] == i and r["judged"]]
        model = amr.piece_codes(params, p, os.path.join(d, "model"))
        total += am.model_mad(judged, model) * len(judged)
        n += len(judged)
    figs["model_mad_lsb"] = total / n
    return figs


def power(thr):
    dirs = run_pieces("power", POWER_PIECES)
    p_pos, p_neg, p_dc = (log_figure(d, "piece_power_w") for d in dirs)
    return am.power_figures(p_pos, p_neg, p_dc)


def gatewin(thr):
    """Where GATE opens: each code's sweep a piece; the window over all of them."""
    dirs = run_pieces("gatewin", [gen_gatewin.piece_params(c) for c in gen_gatewin.CODES])
    convs = []
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "gatewin.csv"), "w") as f:
        for i, d in enumerate(dirs):
            cols = am.read_waves(os.path.join(d, "waves.txt"))
            edges = am.read_waves(os.path.join(d, "edges.txt"))
            piece = am.gate_conversions(cols, thr)
            if len(piece) != gen_gatewin.conversions():
                raise am.MeasureError(f"{d}: {len(piece)} conversions, expected {gen_gatewin.conversions()}")
            am.write_gate_edges(f, am.gate_edges(piece, edges, thr), header=(i == 0))
            convs += piece
    return am.gate_window_convs(convs)


def main(argv):
    benches = {"ramp": ramp, "power": power, "gatewin": gatewin}
    if len(argv) != 2 or argv[1] not in benches:
        print(__doc__, file=sys.stderr)
        return 2
    return am.cli("atilev_pieces", argv[1], lambda: benches[argv[1]](am.env_float("SIGNOFF_VDD") / 2))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
