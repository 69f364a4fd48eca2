Atilev run times
================

Each CI run prints every bench's wall time and summed run time at the end of its log
(``tools/run_times.py`` on signoff's run folders). Wall time runs from a bench's oldest run file to
its newest. Run time is ngspice's ``Total analysis time`` (every deck prints it with ``rusage
time``), summed over the bench's simulations. It is the elapsed time of each analysis, not its CPU
time: a deck run here on a core shared with a busy loop printed 55.8 s as its analysis time and
55.8 s as ``Total elapsed time``. So on a machine with more simulations than cores a bench's run
time exceeds its CPU time, and the summed run time of a whole sign-off run exceeds its cores times
its wall time. No figure here is a CPU time: ngspice prints none, and signoff keeps none.

Every transient integrates with ``klu chgtol=1e-15 trtol=1`` (doc/notes/adc-sim-tolerance.md), and
every bench that holds the core simulates its extraction.

How the long benches run
------------------------

- ramp: four overlapping pieces of the 128 us ramp in parallel (``tools/atilev_pieces.py ramp``),
  each entered from reset, held 8 clocks at its start level, then at the ramp's own slope.
- power: the 20 kHz sine's two half periods and a DC input, three pieces in parallel.
- step (26 converting clocks), ripple (25), start-up (10): plain decks at three corners.
- dnl: 20 mismatch samples at ss and at ff, each measuring 8 codes and building the 64 levels from
  the bit weights (doc/notes/core-dnl-bit-weights.md); one nominal sweep of all 64 codes.
- the planted faults aim at short nominal rows: the bank-bit fault at dnl_nominal (one run at tt),
  the logic's at the Icarus reset test, the layout's at LVS.
- ``tools/signoff_all.sh`` starts both configurations at once, the whole ADC's with ``-j`` equal to
  the cores and the drawn core's with a quarter of them.

The last CI run
---------------

Run F: the local ``.ci/run`` of commit 80297c8 (clean clone, empty HOME, the lock beside it),
2026-12-21, on this 8-core machine: **3891 s (64.9 minutes)**, both configurations SIGNOFF OPEN.
Its log's run-time lines:

============================== ====== ========== ==================
bench                          runs   wall       summed run time
============================== ====== ========== ==================
atilev_core.toml: levels       3      16.3 min   25.2 min
ramp (four pieces)             1      37.8 min   140.6 min
step                           3      28.1 min   79.8 min
ripple                         3      18.3 min   51.8 min
power (three pieces)           1      19.1 min   49.2 min
start-up                       3      7.6 min    21.3 min
offset                         30     33.7 min   93.2 min
dnl                            40     7.6 min    41.2 min
dnl_sweep                      1      7.6 min    7.6 min
gatewin                        3      16.6 min   44.5 min
gate                           3      2.1 min    4.9 min
vernier                        3      5.0 min    8.2 min
bias                           3      0.3 min    0.3 min
phase                          3      0.8 min    0.7 min
logic (Icarus)                 1      0.0 min    not printed
============================== ====== ========== ==================

The faults check took 400 s after the benches (the bank fault rebuilds the layout and reruns the
64-code sweep), the drawn core's configuration 999 s of spec and ~19 minutes in all, and the build
and the own tests about a minute before signoff started.

Run E, the local CI of 7012eed (the same circuits and benches, the whole ADC's run then on ``-j``
6), took 3752 s (62.5 minutes); its ramp took 29.0 minutes of wall time and 108.9 of summed run
time, step 21.7 and 61.7, offset 17.5 minutes of wall time. With ``-j 8`` run F held ~12
simulations on 8 cores for most of its first 40 minutes, so each one's elapsed time grew and the
whole was not shorter.

Against the goal of 45 minutes
------------------------------

CI takes ~63 to 65 minutes on 8 cores, inside CI's 120 and not within the 45 that the review set.
The machine was busy throughout, so the run needs ~500 core-minutes of simulation (8 cores x ~62
minutes). What sets it:

- The whole ADC on its extracted core: the ramp, step, ripple, power and start-up benches, ~220
  converting clocks plus each deck's 11 us from reset to its first conversion, at ~25 s of one core
  a clock at tt when a run has a core to itself (doc/notes/adc-sim-cost.md).
- The 30 offset samples and the three gate-window sweeps (62 conversions each) of the core with
  the time blocks.
- The order: signoff starts the benches in the order of the rows, so the power bench (after offset
  and dnl in the locked limits) started ~37 minutes in, and the faults run after every bench; the
  last ~20 minutes hold fewer simulations than cores.

Not tried yet: aiming the bank fault at the 8-code dnl bench (a ~6-minute single-core tail), a
shorter lead-in from reset in the whole-ADC fixture, and a gate-window search that needs fewer
conversions than the sweep. On a machine with 2 cores the same work would take ~4 hours, past
CI's limit.

Earlier figures
---------------

The summaries before run E (doc/notes/adc-sim-tolerance.md, doc/notes/adc-sim-cost.md) quote
``Total analysis time`` as CPU time; they come from single runs with a core to themselves, where the
two agree, except where a note says the machine was loaded. Run A (commit 39b95c1, the schematic
core) reported step at ff as 38.1 minutes "of CPU" on a machine holding ~18 simulations: that was
its elapsed time, not a growth of its CPU time.
