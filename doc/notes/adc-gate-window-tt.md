# Whole ADC: the gate window at tt, unbracketed under the common tolerance set

**Seen.** `signoff sim signoff/atilev.toml gatewin` on the redrawn core (commit 048cbd6, the
configuration's set `klu chgtol=1e-15 trtol=1`): ss lo 1.25, hi 1.45 and ff lo 1.15, hi 1.45, both
bracketed and monotonic; tt unbracketed, GATE already open at 0.6 LSB above code 1. Its sweep at
code 1 read open, open, open, open, closed, open, closed, open as x went 0.6 to 1.5 LSB, while the
comparators' edges gave residues of 2.0 to 5.0 ns in order, steadily, against a gate of ~3.9 ns.
The same had happened on every earlier layout and on the schematic (doc/notes/adc-sim-tolerance.md).

**Cause.** The integration of the gate's race, not the circuit: the same deck and netlist at tt
with reltol = 1e-4 added (a copy of signoff/atilev.toml with it in [spice] options) gave lo 1.25,
hi 1.45, monotonic, 62 conversions.

**Fix.** The gatewin deck (tools/gen_gatewin.py) adds `.options reltol=1e-4` to the
configuration's set. Cost: 1583 s of analysis time at tt against 1085 s under the common set, both
with 5 to 9 other ngspice runs on the machine (1.46x); doc/run_times.rst has the CI run's figures.
