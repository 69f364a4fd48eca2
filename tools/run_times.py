#!/usr/bin/env python3
"""Wall time and summed run time of each bench of a signoff run, from its run folders.

    python3 tools/run_times.py build/signoff/atilev [...]

A run is a folder holding run.log.cmd or command.log.cmd. A bench's wall time runs from its runs'
oldest file to their newest. Its run time is the sum over its simulations of ngspice's `Total
analysis time` (the decks print it with `rusage time`): the elapsed time of each analysis, which
equals its CPU time only while the simulation has a core to itself. A bench whose runs print no
such line shows none. Prints one line a bench.
"""
import os
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def runs(spec):
    for d, _, files in os.walk(spec):
        if "run.log.cmd" in files or "command.log.cmd" in files:
            yield d


def run_times(d):
    """(start, end, analysis seconds or None) of the run in folder d."""
    stamps, spent, found = [], 0.0, False
    for sub, _, files in os.walk(d):
        for f in files:
            path = os.path.join(sub, f)
            stamps.append(os.path.getmtime(path))
            if f == "run.log":
                with open(path, errors="replace") as fh:
                    vals = ANALYSIS.findall(fh.read())
                spent += sum(float(v) for v in vals)
                found = found or bool(vals)
    return min(stamps), max(stamps), spent if found else None


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    status = 0
    for top in argv[1:]:
        spec = os.path.join(top, "spec")
        if not os.path.isdir(spec):
            print(f"run_times: no folder {spec}", file=sys.stderr)
            status = 1
            continue
        for bench in sorted(os.listdir(spec)):
            if not os.path.isdir(os.path.join(spec, bench)):
                continue
            times = [run_times(d) for d in runs(os.path.join(spec, bench))]
            if not times:
                continue
            wall = max(t[1] for t in times) - min(t[0] for t in times)
            spent = [t[2] for t in times if t[2] is not None]
            total = f"{sum(spent) / 60:.1f} min" if len(spent) == len(times) else "not printed"
            print(f"{os.path.basename(top)}: {bench}, {len(times)} runs, wall {wall / 60:.1f} min, "
                  f"summed run time {total}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
