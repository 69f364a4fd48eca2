#!/usr/bin/env python3
"""Figures of the logic's OpenROAD run, read from its logs and reports.

    python3 tools/atilev_flow.py ROUTE_LOG DRC_REPORT FINAL_LOG STA_SLOW STA_FAST

prints `name = number` lines; any missing or unreadable report raises and exits 1.
"""
import math
import re
import sys

CORNERS = ("slow", "fast")


class ReportError(ValueError):
    """A report that is missing, incomplete or not understood."""


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise ReportError(f"{path}: {e.strerror}") from e


def route_violations(log, drc):
    """Violations left by the detailed router: the count after its last iteration, which the
    router's DRC report must list one entry each."""
    done = log.rfind("[INFO DRT-0198] Complete detail routing.")
    if done < 0:
        raise ReportError("route log: detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                        log[:done], re.M)
    if not counts:
        raise ReportError("route log: no violation count before the end of routing")
    n = int(counts[-1])
    entries = len(re.findall(r"^\s*violation type:", drc, re.M))
    if drc.strip() and not entries:
        raise ReportError("DRC report: no violation entries in a non-empty report")
    if entries != n:
        raise ReportError(f"route log says {n} violations, DRC report lists {entries}")
    return n


def worst_slacks(sta):
    """(setup, hold) worst slack in ns from one corner's OpenSTA report."""
    if not re.search(r"^\s*time 1ns\s*$", sta, re.M):
        raise ReportError("STA report: time unit is not 1ns")
    out = []
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", sta, re.M)
        if len(found) != 1:
            raise ReportError(f"STA report: {len(found)} 'worst slack {kind}' lines, not 1")
        try:
            v = float(found[0])
        except ValueError:
            raise ReportError(f"STA report: worst slack {kind} '{found[0]}'") from None
        if not math.isfinite(v):
            raise ReportError(f"STA report: worst slack {kind} is {found[0]} (no timed path)")
        out.append(v)
    return tuple(out)


def worst(by_corner):
    """(value, corner) of the least slack."""
    if not by_corner:
        raise ReportError("no corner timed")
    corner = min(by_corner, key=lambda c: by_corner[c])
    return by_corner[corner], corner


def design_figures(final):
    """Cells (not fill or tap), flops, standard-cell area and utilisation from the final log."""
    area = re.findall(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.\s*$",
                      final, re.M)
    if not area:
        raise ReportError("final log: no design area line")
    start = final.find("Cell type report:")
    if start < 0:
        raise ReportError("final log: no cell type report")
    rows = {}
    for line in final[start:].splitlines()[1:]:
        m = re.match(r"^\s+(\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)\s*$", line)
        if not m:
            break
        rows[m.group(1)] = int(m.group(2))
    if "Total" not in rows or "Sequential cell" not in rows:
        raise ReportError("final log: cell type report without Total or Sequential cell")
    cells = rows["Total"] - rows.get("Fill cell", 0) - rows.get("Tap cell", 0)
    return {"cells": cells, "flops": rows["Sequential cell"],
            "cell_area_um2": float(area[-1][0]), "utilisation_pct": float(area[-1][1])}


def figures(route_log, drc_report, final_log, sta_by_corner):
    """All figures, in print order."""
    fig = {"route_violations": route_violations(route_log, drc_report)}
    setup, hold = {}, {}
    for corner, text in sta_by_corner.items():
        setup[corner], hold[corner] = worst_slacks(text)
    fig["setup_slack_ns"] = worst(setup)[0]
    fig["hold_slack_ns"] = worst(hold)[0]
    for corner in sta_by_corner:
        fig[f"setup_slack_{corner}_ns"] = setup[corner]
        fig[f"hold_slack_{corner}_ns"] = hold[corner]
    fig.update(design_figures(final_log))
    return fig


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    route_log, drc, final, *sta = argv
    try:
        fig = figures(read(route_log), read(drc), read(final),
                      {c: read(p) for c, p in zip(CORNERS, sta)})
    except ReportError as e:
        print(f"atilev_flow: {e}", file=sys.stderr)
        return 1
    for name, value in fig.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
