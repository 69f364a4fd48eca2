Atilev run times
================

Measured on this project's 8-core machine, one ngspice thread a run, in the CI run of commit
8c44e84 (``.ci/run`` in a clean clone with an empty HOME, 2026-12-20), which ended SIGNOFF FAIL
on the gate-window rows at ss (measured since as pending). ``signoff run`` runs the benches in
parallel, so the whole is set by the longest bench, the ramp, and then the planted faults.

=============================================== ============== ===========================
run                                             wall time      note
=============================================== ============== ===========================
ramp, tt (146.6 us of the whole ADC)            66.8 min       ~27 s a conversion
step, each corner (34.6 us)                     ~18 min
ripple, each corner (35.5 us)                   ~11.5 min
gatewin, each corner (50 conversions, core and  ~5.5 min
time subtractor)
power, tt (74.5 us)                             > 30 min       stopped by signoff's default
                                                               30-minute limit in that run;
                                                               the bench now allows 90
offset (30 samples) and dnl (2 x 20 samples)    minutes each   core alone
all rows (spec check)                           4010 s         67 min
whole CI (install, build, own tests, signoff    85.4 min
run with its planted faults)                                   the faults check alone: 18 min
=============================================== ============== ===========================

The plan aimed at 30 minutes for CI and 15-25 minutes for the ramp (design review DR-8); the ramp
takes 67 minutes. Its cost is the whole ADC at transistor level (~600 MOSFETs, ~2000 time steps a
conversion) at the charge tolerance that its timing needs (doc/notes/adc-sim-tolerance.md,
doc/notes/adc-sim-cost.md). On a 2-core machine the same CI would run the benches two at a time
and would not fit CI's 120 minutes.
