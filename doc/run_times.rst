Atilev run times
================

Each CI run prints every bench's wall time and summed run time at the end of its log
(``tools/run_times.py`` on signoff's run folders). Wall time runs from a bench's oldest run file to
its newest. Run time is ngspice's ``Total analysis time`` (every deck prints it with ``rusage
time``), summed over the bench's simulations. It is the elapsed time of each analysis, not its CPU
time: a deck run here on a core shared with a busy loop printed 55.8 s as its analysis time and
55.8 s as ``Total elapsed time``. So on a machine with more simulations than cores a bench's run
time exceeds its CPU time, and the summed run time of a whole sign-off run exceeds its cores times
its wall time. No bench figure here is a CPU time: ngspice prints none, and signoff keeps none; a
run's user CPU comes from ``time`` around ``.ci/run``.

Every transient integrates with ``klu chgtol=1e-15 trtol=1`` (doc/notes/adc-sim-tolerance.md), and
every bench that holds the core simulates its extraction.

How the long benches run
------------------------

- ramp: five overlapping pieces of the 128 us ramp in parallel (``tools/atilev_pieces.py ramp``),
  each entered from reset, held at its start level until the code has tracked plus two clocks,
  then at the ramp's own slope; beside them the model's block simulations at tt for the agreement.
- power: the 20 kHz sine's two half periods and a DC input (6 conversions), three pieces.
- step (27 converting clocks after EN rises with the bias off; the start-up rows) and ripple (25):
  plain decks at three corners.
- model: the blocks at each corner (about 7 minutes of one core), then the model in Icarus.
- dnl: 20 mismatch samples at ss and at ff, each measuring 8 codes and building the 64 levels from
  the bit weights (doc/notes/core-dnl-bit-weights.md); one nominal sweep of all 64 codes.
- gatewin: the core and time subtractor with the code held, one code a piece (1, 32 and 62,
  ``tools/atilev_pieces.py gatewin``), 22 conversions each (two warm-ups at the code's level,
  then 10 offsets above and 10 below), at reltol = 1e-4.
- the planted faults aim at short nominal rows: the bank-bit fault at dnl_nominal (one 8-code run at tt),
  the logic's at the Icarus reset test, the layout's at LVS, the gate's at sndr (the model bench
  at three corners).
- ``tools/signoff_all.sh`` starts both configurations at once, the whole ADC's with ``-j`` of one
  and a half a core and the drawn core's with a quarter of the cores.

The last CI run
---------------

Run I: the local ``.ci/run`` of commit 5c4bfeb (clean clone, empty HOME, the lock beside it),
2026-12-21, on this 8-core machine with nothing else running: **4176 s (69.6 minutes)**; ``time``
gave real 69m36s, **user 459.6 minutes**, sys 2.1 minutes. The drawn core's configuration ended
SIGNOFF PASS, the whole ADC's SIGNOFF OPEN (the power row). Its log's run-time lines, with each
bench's start and end in minutes from the start of CI (from its run folders' file times):

============================== ====== ========== ================== ==============
bench                          runs   wall       summed run time    from, to
============================== ====== ========== ================== ==============
atilev_core.toml: levels       3      11.7 min   17.8 min           (reltol 1e-4)
atilev_core.toml: skew         3      15.2 min   22.7 min           (reltol 1e-4)
ramp (five pieces, and the     1      44.1 min   235.1 min          0.6 to 44.7
model's blocks at tt)
step (with the start-up rows)  3      41.7 min   120.6 min          0.6 to 42.3
ripple                         3      25.2 min   73.6 min           0.6 to 25.9
power (three pieces)           1      26.4 min   61.1 min           26.1 to 52.6
offset                         30     8.1 min    36.3 min           0.6 to 8.8
dnl                            41     34.0 min   101.0 min          8.1 to 42.1
dnl_sweep                      1      9.6 min    9.5 min            40.3 to 49.9
model (three corners)          3      9.4 min    64.6 min           26.2 to 35.6
late (ss)                      1      11.4 min   11.3 min           28.5 to 39.9
flow                           1      9.3 min    not printed        28.1 to 37.5
gatewin (reltol 1e-4)          3      30.4 min   87.1 min           35.6 to 66.0
gate                           3      8.4 min    11.3 min           28.7 to 37.0
vernier                        3      7.5 min    16.7 min           34.2 to 41.6
bias                           3      0.8 min    0.8 min            28.2 to 29.0
phase                          3      1.3 min    1.6 min            39.1 to 40.4
logic (Icarus)                 1      0.0 min    not printed        28.1
============================== ====== ========== ================== ==============

The faults check took 210 s after the benches (the whole ADC's three) and 11 s (the drawn core's
layout fault). The flow and the logic bench print no analysis time (OpenROAD and Icarus).

What this run added to the previous landing's work: the drawn core's configuration integrates
with reltol = 1e-4 and holds the skew bench (levels 17.8 and skew 22.7 minutes of summed run time
against 12.6 for levels in run H); the late bench at ss (11.3); the gate-window deck at reltol =
1e-4 (87.1 against 78.8 in run H, which shared its machine; 1583 s against 1085 s for the tt deck
alone under a like load, doc/notes/adc-gate-window-tt.md). The other benches' summed run times
are all below run H's.

The gate window starts last: signoff fills its slots in the order of the rows (the locked rows
first, whose offset and dnl samples hold many slots early), so the three gate-window runs, own
rows, start at 35.6 minutes and end the run at 66.0; the other benches are done by 52.6. Run as
pieces, as the ramp is, the gate window would end with them.

A machine with 2 cores: the clean clone of f45f6d1 pinned to two cores took 70 minutes with 136
minutes of user CPU (as measured before this work). This work adds, at one core's speed alone,
about 6 minutes for the skew runs, 5 for levels at reltol = 1e-4, 4 for the late run and 16 for
the gate window's reltol (its 46% on ~12 minutes a corner): ~31 minutes of CPU, ~16 minutes of
wall on two cores, so **~86 minutes** estimated, under the ~100 that the review allowed. That
estimate holds the whole-ADC conversion's cost as it was: the step deck at tt took 3% longer on
the redrawn core than on f45f6d1's, side by side (doc/notes/adc-sim-cost.md), which adds ~4
minutes more on two cores.

Against the goal of 45 minutes
------------------------------

Not met on this machine: run I took 69.6 minutes on 8 cores, inside CI's 120; the previous
landing's runs here took 61 (run G, before the model, the flow and the logic bench) and 81
(run H, partly shared). A clean clone of f45f6d1 has run in 41.5 minutes on 8 cores (282 minutes
of user CPU), a run not repeated on this machine.

What was cut between runs F and G (commit f769340, doc/notes/core-bench-max-step.md):

- offset and levels decks at a 10 ns maximum step instead of 0.2 ns: offset 93 -> 42 minutes of
  summed run time, levels 25 -> 11;
- the start-up rows read from the step bench's run (EN rises at 5.3 us with the bias off), so the
  start-up deck (three corners, ~10 converting clocks each) is gone;
- the ramp in five pieces, each held at its start level only until the code has tracked plus two
  clocks (2 to 7 clocks instead of 8): 169 converting clocks in all instead of 179, and each
  piece ~36 clocks instead of ~44;
- the power bench's DC piece averaged over 6 conversions instead of 25;
- the bank fault aimed at a nominal row on the 8-code dnl bench: the faults check took 52 s
  instead of 400;
- the whole ADC's configuration on one and a half slots a core (12 on 8 cores), so that the
  benches of the later rows start sooner.

Run G, the local ``.ci/run`` of f769340 (clean clone, empty HOME, the lock beside it), still took
3664 s (61 minutes). Its benches ran (minutes from the start of CI): ramp 0 to 51, step 0 to 49,
ripple 0 to 32, offset 0 to 10, dnl 9 to 44, power 31 to 59, gate-window 35 to 60, dnl sweep 42 to
54, faults to 61. The load stood at 15 to 18 on 8 cores until ~55 minutes.

Why it stays near an hour, from measurements on this machine:

- Throughput: eight copies of one offset deck at once each took 1.29x the time of one alone
  (24.4 s alone, 28.3 to 33.3 s with eight), so 8 cores give ~6.2 cores of one run alone; more
  runs than cores share them without adding throughput.
- The work: a whole-ADC conversion costs ~37 to 40 s of one core alone on the extracted core at
  tt while the input moves (the step deck at tt, 27 conversions after 14 us of lead-in, took
  1026 s with 7 other runs; 842 s with the core's schematic: the extraction's 181 MOSFETs, where
  the schematic has 87 instances, and its 1899 capacitors cost ~22%); the 11 us from reset to the
  first conversion costs ~33 s in all. CI holds ~380 whole-ADC conversions (ramp 169, step 81,
  ripple 75, power 56), ~240 minutes of one core, plus the core's and time blocks' decks (dnl 40
  runs of ~65 s, offset 30 of ~25 s, the gate window's 3 x 62 conversions, the model's block
  simulations at three corners and the ramp's at tt, ~7 minutes each, the flow ~5), ~360 minutes
  in all: at ~6.2 cores that is ~58 minutes before any tail.
- The records are the specification's: the 128 us ramp, the step and ripple at three corners, the
  sine's whole period, 30 offset and 40 dnl samples.

So 45 minutes on 8 cores would need ~25% less simulation than the rows themselves ask for on this
circuit, or a circuit cheaper to simulate. Not tried: a drawn core with fewer, wider fingers (the
bank drivers' 13 fingers, the sources' dummies); a gate-window sweep with fewer offsets, or run as
pieces.

Earlier figures
---------------

The summaries before run E (doc/notes/adc-sim-tolerance.md, doc/notes/adc-sim-cost.md) quote
``Total analysis time`` as CPU time; they come from single runs with a core to themselves, where the
two agree, except where a note says the machine was loaded. Run A (commit 39b95c1, the schematic
core) reported step at ff as 38.1 minutes "of CPU" on a machine holding ~18 simulations: that was
its elapsed time, not a growth of its CPU time.
