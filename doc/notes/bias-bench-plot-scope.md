# Bias bench: the start-up figures vanished after the sweep

**Seen.** The first bias bench with a start-up transient before its DC sweep (ss_1v71_0C) printed
the transient's measures in its log (tpb = 6.22 us) but then `vector tpb is not available`, and
every figure but the four line voltages came out empty.

**Cause.** Each ngspice analysis opens a new plot, and `let` and `meas` reach only the current
one: after `dc` and `op`, the transient's vectors were out of reach of the deck's final check.

**Fix.** Each analysis checks and prints its own figures right after it runs (start-up, sweep,
operating point), with an error line in place of the figures when a measure found no event. The
same bench then printed every figure at tt, ss and ff.
