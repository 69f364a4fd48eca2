Atilev run times
================

Each CI run prints every bench's wall and CPU time at the end of its log (``tools/run_times.py``
on signoff's run folders): wall time runs from a bench's oldest run file to its newest; CPU time is
the sum of ngspice's ``Total analysis time`` over its runs, which the whole-ADC decks print with
``rusage time`` (the block benches print none, so only their wall time shows). The figures below
are those measured in this project's runs on its 8-core machine, one ngspice thread a run; the
whole-ADC benches ran on a loaded machine, so their wall times exceed their CPU times.

Every transient integrates with ``klu chgtol=1e-15 trtol=1``, the set the whole-ADC decks always
had (ngspice sets trtol = 1 itself with XSPICE devices), now in every configuration's [spice]
options (doc/notes/adc-sim-tolerance.md).

How the long benches run
------------------------

- ramp: four overlapping pieces of the 128 us ramp in parallel (``tools/atilev_pieces.py ramp``),
  each entered from reset, held 8 clocks at its start level, then at the ramp's own slope; 42 to
  47 converting clocks a piece, judged as the README says. The continuous ramp of the first cut
  took 67 minutes of one core.
- power: the 20 kHz sine's two half periods and a DC input, three pieces in parallel.
- step (26 converting clocks), ripple (25), start-up (10): plain decks at three corners.
- the planted faults aim at short nominal rows: the bank-bit fault at dnl_nominal (one run at tt),
  the logic's at the Icarus reset test, the layout's at LVS.

Measured
--------

================================ ================================================ ==============
bench                            run                                              time
================================ ================================================ ==============
ramp, tt, four pieces            C, benches as in 0067b6b, loaded machine         23.8 min wall
power, tt, three pieces          C, abd71e7                                       14.4 min wall,
                                                                                  37.4 min CPU
step, tt                         C, 0067b6b, loaded machine                       15.3 min wall
ripple, tt                       C, 0067b6b                                       9.3 min CPU
start-up, tt / ss                C, 61486aa / abd71e7                             3.8 / 4.3 min CPU
gatewin, tt                      C, 61486aa, trtol = 1                            10.4 min wall
step, three corners              B (reltol = 1e-4)                                112.8 min CPU
ripple, three corners            B (reltol = 1e-4)                                75.8 min CPU
offset, 30 samples               B (reltol = 1e-4)                                35.3 min wall
ripple, tt / ss / ff             A, 39b95c1, whole sign-off run                  23.6 / 24.2 /
                                                                                  22.1 min CPU,
                                                                                  ~38 min wall
step, ff                         A, whole sign-off run                            38.1 min CPU,
                                                                                  38 min wall
atilev_core.toml whole (DRC,     A                                                18 min wall,
LVS, pex, levels at three                                                         the levels'
corners on the extracted core,                                                    three runs
layout fault)                                                                     1062 s
================================ ================================================ ==============

Runs: (A) the local ``.ci/run`` of commit 39b95c1, clean clone, empty HOME (2026-12-21); its
``signoff run signoff/atilev.toml`` had not finished when this page was written, so the whole CI's
wall time and each of its benches' times are the ones its own log prints. (B) the local ``.ci/run``
of commit b2a8ae1 with ``reltol=1e-4`` added, stopped after 46 minutes. (C) ``signoff sim`` while
designing.

In run A the ripple and step decks took more than twice their CPU time on an idle machine
(ripple at tt 9.3 min in run C): with ~18 ngspice processes on 8 cores that share their caches
and hyperthreads, each process's own CPU time grows too. Step at tt and ss then ran past that
commit's 40-minute guard, the ramp's four pieces past its 45 (after ~16 CPU minutes each) and
the Vernier at ss and ff past its 10, and were stopped; the guards are now 90, 100 and 45
minutes, sized for the whole run, not for one bench alone.

From these, the whole ADC costs ~25 s of CPU a converting clock at tt with the final set and
about twice that with reltol = 1e-4 (start-up at tt: 3.8 against 7.8 CPU minutes). The sign-off
run holds about eight runs at once and the ramp and power runs start several ngspice processes
each, and the 40 dnl and 30 offset samples run beside the whole-ADC benches, so the machine is
oversubscribed for most of the run. With the final set the whole CI was expected at 60 to 75
minutes on 8 cores, past the 45 that the review set as its goal and inside CI's 120; with
reltol = 1e-4 run B was heading for ~110. On a machine with 2 cores the same CPU time would take
several hours, past CI's limit.
