# Gate and Vernier: decisions depend on the conversion before (open)

## What was seen
gate bench, tt, 11 residues a sign (0.95..1.95 LSB_t, 0.1 apart), gate stage lc = 2.746, after 22
conversions in one transient. GATE with CMP_D first: open at 1.05, 1.25, 1.45, closed at 1.15,
1.35, 1.55, open from 1.65 on; with CMP_V first: open at 1.35 only below 1.65, open from 1.65 on.
Where it opens depends on the conversion before it: the switching residue moves between
~1.0 and ~1.6 LSB_t on alternate conversions. The figures printed by that run (gate_pos_lsb =
gate_neg_lsb = 1.6, the last closed residue plus half a step) hide this.
A diagnostic run of two conversions only (r = 3 LSB_t, each sign) had the TP and TN lines equal to
0.1 ns stage by stage, and the passed residue right (10.1 ns for 3 LSB_t).

With the gate stage cut to lc = 2.11 (tt): CMP_V first open at 1.35, 1.45, closed at 1.55, open
from 1.65; CMP_D first open at 1.05, closed at 1.15, 1.25, open from 1.35 (printed: gate_pos_lsb
1.6, gate_neg_lsb 1.3; the passed residue at r = 3 was off by +0.33 LSB_t, against -0.01 in the run
before). The vernier bench (tt, r = 0..8 LSB_t by 0.2, Vernier alone, 41 conversions) shows the
same: the code follows r only on average (r = 4.0 read 6, r = 4.4 read 4; r = 1.0 gave 0101001),
15 non-thermometer or non-monotonic codes; printed thresholds 1.3, 2.1, 3.9, 3.7, 4.9, 6.1, 7.3.

## Likely cause (not yet confirmed)
A conversion that opens the gate runs the Vernier (27 stages, two more line starts); one that does
not, does not. The bias lines the delay lines take (NB through the sampling switches, which put
~1.5 pF of each line's NBL capacitance on NB while idle, so NB has ~10 pF behind a ~40 kOhm
diode, tau ~0.4 us; NC, whose stage drivers draw ~2 fC a stage) then start the next conversion from
different points, and the gate stage, at the fourth place of a line whose start transient lasts
~15 ns (stage delays 2.0, 2.3, 3.4, 3.9 ns then ~3.25 ns), reads it.

## To do
Log NB, NC and each NBL at each conversion start across such a run; then either move the sampled
NBL reference off NB (a local low-impedance copy) or give the gate stage settled neighbours (more
lead stages), and rerun the gate bench with a fine step at all three corners.

## Second cut (closed)
The delay stages were rebuilt without a shared source, sampled bias or hand-over logic: each stage
takes its own current from NB through a short source (see the note on the starved source's
length), and the gate is one stage from TP raced against TN. The gate bench (residues 1.00..1.50
LSB_t in steps of 0.05, 22 conversions in one transient) then read GATE monotonic in the residue
for both signs at tt and ss (gate_monotonic = 1): switching between 1.25 and 1.30 (CMP_V first)
and between 1.20 and 1.25 (CMP_D first) at tt, lc = 2.37. The vernier bench (41 conversions,
r = 0..8 LSB_t) read no bubbles at tt and ss.
