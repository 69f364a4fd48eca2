# Time benches: stage delays wandered with the simulator's time step

## What was seen
With `tran 1n` and ngspice's default truncation-error tolerance, consecutive stage delays of one
line read 4.0, 4.2, 4.3, 3.8, 3.7, 4.2 ns (tt): +-0.3 ns of scatter in a deterministic run, enough to
move a Vernier threshold by 0.1 LSB_t. A fixed maximum step of 0.05 ns removed it but made a
44-conversion run take well over 10 minutes.

## Cause
The timed node falls as a straight ramp, which the local-truncation-error control crosses in
steps near 1 ns; the output inverter's trip then falls somewhere inside one step. The charge
tolerance (default 1e-14 C) let the step grow on nodes that hold a few fC.

## Fix
First `option trtol=1` in each bench (scatter +-0.05 ns). Since then every bench runs under the
configuration's one tolerance set (`klu chgtol=1e-15`) with no option line of its own: the vernier
bench at tt (schematic, before the wire loads) read thresholds 0.998, 1.992, 2.999, 4.016, 5.014,
6.007, 6.911 LSB_t from the lines' edges, smooth along both lines.
