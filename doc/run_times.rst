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

Run L: the local ``.ci/run`` of commit aab6f0d (clean clone, empty HOME, the lock beside it),
2026-12-22, on this 8-core machine with nothing else running: **4295 s (71.6 minutes)**; ``time``
gave real 71m34s, **user 546.3 minutes**, sys 2.6 minutes. The drawn core's configuration ended
SIGNOFF PASS, the whole ADC's SIGNOFF OPEN (the power row). Its log's run-time lines, with each
bench's start and end in minutes from the start of CI (from its run folders' file times), and
run I's (commit 5c4bfeb, 2026-12-21: 69.6 minutes, user 459.6) beside them:

============================== ====== ========== ================== ============== ===============
bench                          runs   wall       summed run time    from, to       run I: summed,
                                                                                   from, to
============================== ====== ========== ================== ============== ===============
atilev_core.toml: levels       3      13.4 min   20.6 min           1.1 to 14.5    17.8
atilev_core.toml: skew         3      16.2 min   24.2 min           8.6 to 24.8    22.7
ramp (five pieces, and the     1      53.9 min   277.0 min          0.7 to 54.6    235.1, 0.6-44.7
model's blocks at tt)
step (with the start-up rows)  3      49.0 min   141.0 min          0.7 to 49.7    120.6, 0.6-42.3
ripple                         3      27.6 min   80.4 min           0.7 to 28.3    73.6, 0.6-25.9
power (three pieces)           1      38.7 min   89.5 min           28.6 to 67.3   61.1, 26.1-52.6
offset                         30     8.6 min    39.9 min           0.7 to 9.3     36.3, 0.6-8.8
dnl                            41     41.6 min   114.8 min          9.0 to 50.6    101.0, 8.1-42.1
dnl_sweep                      1      16.3 min   16.2 min           47.7 to 64.0   9.5, 40.3-49.9
model (three corners)          3      13.2 min   93.8 min           28.6 to 41.8   64.6, 26.2-35.6
late (ss)                      1      15.3 min   15.1 min           32.3 to 47.7   11.3, 28.5-39.9
flow                           1      12.5 min   not printed        32.1 to 44.6   28.1-37.5
gatewin (three pieces a        3      25.2 min   196.8 min          41.8 to 67.0   87.1, 35.6-66.0
corner, reltol 1e-4)                                                               (one deck)
gate                           3      12.2 min   15.6 min           32.4 to 44.6   11.3, 28.7-37.0
vernier                        3      10.6 min   24.1 min           39.9 to 50.5   16.7, 34.2-41.6
bias                           3      1.0 min    1.1 min            32.1 to 33.1   0.8
phase                          3      2.3 min    2.2 min            45.3 to 47.6   1.6
logic (Icarus)                 1      0.0 min    not printed        32.1           28.1
============================== ====== ========== ================== ============== ===============

The faults check ran from 67.3 to 71.6 minutes (the whole ADC's three; 258 s) and took 14 s for
the drawn core's layout fault. The flow and the logic bench print no analysis time (OpenROAD and
Icarus).

What changed from run I: only the gate window, run as three pieces a corner (one code a piece,
each with its own two warm-up conversions: 66 conversions a corner against 62), so that it would
end with the other benches. It did not: every bench that ran before it was already 7 to 17%
slower than in run I over the same first 40 minutes, where the two runs held the same decks
(levels +16%, skew +7%, offset +10%, dnl +14%, step +17%), so the rows before it reached the
gate window at 41.8 minutes, not 35.6; its nine pieces then shared the cores with the power
bench's three and the dnl sweep to the end (power 38.7 minutes of wall against 26.4). Run L ended
2 minutes later than run I with 87 minutes more user CPU: the machine's own speed moved between
the two days by about as much as the change could gain, and the nine pieces at once added
contention at the end. Its figures are run I's but for the gate window's lo at ff (README, run L).

A machine with 2 cores: the clean clone of f45f6d1 pinned to two cores took 70 minutes (136
minutes of user CPU) on the machine where the 41.5 minutes were measured. Since f45f6d1 this work
added, at one core's speed alone here, about 6 minutes for the skew runs, 5 for levels at reltol =
1e-4, 4 for the late run, 16 for the gate window's reltol (its 46% on ~12 minutes a corner), ~2
for the gate window's four more conversions a corner and ~4 for the 3% dearer step (the redrawn
core against f45f6d1's, side by side, doc/notes/adc-sim-cost.md): ~37 minutes, ~28 on that
machine (run K's ratio of 1.34, below), ~14 minutes of wall on two cores, so **~84 minutes**
estimated, under the ~100 that the review allowed. Not measured: no run here was pinned to two
cores.

Against the goal of 45 minutes
------------------------------

Not met. Run K measured this machine against the one where the goal's 41.5 minutes were taken:
the local ``.ci/run`` of f45f6d1 itself (clean clone, empty HOME, 2026-12-22) took **3340 s (55.7
minutes)**, user 411.6 minutes, here, against 41.5 minutes and 282 minutes of user CPU there: this
machine takes 1.34 times the wall time on the same work. Its benches' wall times: ramp 46.0 min,
step 43.0, dnl 30.3, power 26.5, ripple 25.7, gatewin 19.1 (one deck a corner, the common
tolerance set), model 9.3.

The CI that ran when each landed printed 4189 s (69.8 minutes) for f45f6d1 and 4289 s (71.5
minutes) for 9810582 (the repeat of run I's figures): machines differ by more than these runs
change between them, and only run K compares two commits on one machine.

Scaled by 1.34, run I (69.6 minutes) would take ~52 minutes on that machine and run L (71.6) ~53:
still over 45. Run I and run L here: 69.6 and 71.6 minutes; the previous landing's runs here took
61 (run G, before the model, the flow and the logic bench) and 81 (run H, partly shared).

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
  (24.4 s alone, 28.3 to 33.3 s with eight), so 8 cores give ~6.2 cores of one run alone; eight
  copies of a whole-ADC deck (the step deck cut at 14 us) took 1.43x the user CPU of one alone and
  sixteen the same CPU in twice the wall (doc/notes/adc-sim-cost.md): ~5.6 cores. More runs than
  cores share them without adding throughput.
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
circuit, or a circuit cheaper to simulate (~15% less on the machine of the goal, by run K's
ratio). Where a conversion's time points go (doc/notes/adc-sim-cost.md): the circuit's own
switching events, with no idle stretch to cut. Tried: the gate window as pieces (run L, above),
which did not shorten the run. Not tried: a drawn core with fewer, wider fingers (the bank
drivers' 13 fingers, the sources' dummies); a gate-window sweep with fewer offsets; the gate and
Vernier rows read from the model bench's own simulations of the same decks (its three corners
run them again, ~20 minutes of summed run time).

Earlier figures
---------------

The summaries before run E (doc/notes/adc-sim-tolerance.md, doc/notes/adc-sim-cost.md) quote
``Total analysis time`` as CPU time; they come from single runs with a core to themselves, where the
two agree, except where a note says the machine was loaded. Run A (commit 39b95c1, the schematic
core) reported step at ff as 38.1 minutes "of CPU" on a machine holding ~18 simulations: that was
its elapsed time, not a growth of its CPU time.
