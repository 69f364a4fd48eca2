# Whole ADC: conversions mis-timed by the simulator's default charge tolerance

**Seen.** The step bench's first three conversions at tt (8 us of the whole ADC), timed at each
comparator's output: the residue T_V - T_D of the third conversion was 27.72 ns with ngspice's
default tolerances, 26.22 ns with reltol = 1e-4, and 26.38 ns with chgtol = 1e-15. With the first
cut of the time blocks the same comparison gave 28.29 ns (defaults), 26.29 ns (reltol = 1e-4) and
26.29 ns (reltol = 1e-4, chgtol = 1e-16), so reltol = 1e-4 is taken as the reference. The core's
levels bench, run with a 10 ns maximum step and default tolerances, printed level errors of exactly
0: both comparators switched inside one time step.

**Cause.** ngspice's local truncation error check compares each capacitor's charge error with
reltol x |q| + chgtol. The comparators' output stages and the delay cells' nodes hold a few fC;
with chgtol = 1e-14 C nothing limits the step on them, so an edge lands anywhere inside a step of
up to a few ns. trtol made no difference; bypass = 1 shifted residues by ~0.5 ns.

**Fix.** The whole-ADC benches (benches/adc_fixture.inc) set chgtol = 1e-15: residues within
0.2 ns (0.05 LSB_t) of that reference at ~1.3x the CPU time of the defaults (reltol = 1e-4 costs
~1.5x). Block benches that time edges use reltol = 1e-4 or a small maximum step.
