# Time benches: stage delays wandered with the simulator's time step

## What was seen
With `tran 1n` and ngspice's default truncation-error tolerance, consecutive stage delays of one
line read 4.0, 4.2, 4.3, 3.8, 3.7, 4.2 ns (tt): +-0.3 ns of scatter in a deterministic run, enough to
move a Vernier threshold by 0.1 LSB_t. A fixed maximum step of 0.05 ns removed it but made a
44-conversion run take well over 10 minutes.

## Cause
The timed node falls as a straight ramp, which the local-truncation-error control crosses in
steps near 1 ns; the output inverter's trip then falls somewhere inside one step.

## Fix
`option trtol=1` (default 7) in the benches' control sections: the scatter dropped to 4.2/4.3 ns
alternating (+-0.05 ns), at no visible cost in run time (a 2-conversion Vernier run: 1 m 15 s).
