# Phase bench: `>` inside a .control expression

**Seen.** The first phase bench stopped with "ambiguous output redirect" and left a file named
`0.9*vdd_now)` in its run folder.

**Cause.** In ngspice's control language `>` and `<` redirect a command's output, also inside a
`let` expression; the comparison `(s_min > 0.9*vdd_now)` was read as a redirection.

**Fix.** Comparisons in .control use `gt` and `lt`. Each measured vector is also set to a sentinel
before its `meas` (a failed measure keeps its old value), and a deck whose sentinel survives
prints an `error:` line in place of its figures, which voids the run.
