# Core and time subtractor: the gate opens below 0.9 LSB at ss when the DTC fires first (open)

**Seen.** benches/gatewin.sp at ss_1v71_0C (CI run of commit 8c44e84): with VIN = V(code) - x LSB
at codes 1 and 32, GATE was open at every offset x from 1.6 down to 0.9 LSB; with VIN above V(code)
it opened between 1.2 and 1.4 LSB; at code 62 the two sides opened at 1.25 and 1.15 LSB. At tt all
six sweeps opened between 1.1 and 1.2 LSB, at ff between 1.0 and 1.4. The own row gate_window_lo
(>= 1.0 LSB) is missed at ss; the specification's idle rule needs the Vernier off while the input
is within 1 LSB of its code's level. The step bench at ss still had no idle strobe: its held
residue is 0.83 LSB, below this threshold.

**What is known.** The time subtractor alone (benches/gate.sp, ss) gates at 1.325 LSB_t with CMP_V
first and 1.275 with CMP_D first, and the core alone (benches/levels.sp, ss) has level errors of
+0.001, +0.054, +0.108 LSB at codes 0, 32, 63. Neither explains a side that opens ~0.4 LSB early;
the asymmetry grows with the ramp's length (codes 1 and 32 against 62), as a difference between
the two converters' currents while one ramp runs on past its crossing would.

**Diagnosed so far.** The same deck cut at 12.6 us, with the comparators' outputs saved (ss, under
signoff's ngspice settings), code 1 throughout: the DTC's comparator fired 367.2 to 367.6 ns after
CHG whenever the VTC had fired first by 1 LSB_t or more, and 364.8 to 365.3 ns when the DTC fired
first (or the VTC led by only 0.9 LSB_t). The DTC's start level does not depend on VIN, so the
later comparator is delayed by ~2.3 ns (~0.55 LSB_t) once the other has fired: a kick between the
converters after the first crossing (their shared VREF input, or the bias lines). With VIN 0.9 LSB
below V(1) the residue handed on was 1.46 LSB_t, above the gate's 1.26. Run directly in ngspice
without signoff's .spiceinit (ngbehavior=hsa) the same deck gave 1.08 LSB_t there: the result also
leans on the simulator's settings, which is itself a warning about the margin.

**Attempts.** 1. ~2 pF of MOS capacitance on VREF at the two comparators (a copy of the project,
gatewin at ss): no change (lo_lsb 0.85, and one sweep went non-monotonic); not kept, so the
shared VREF input is not the main path.

**Fix.** Not found yet. Next: save NB, NC, PB and both sources' drains around the first crossing,
and try the comparators' tails on lines of their own.
