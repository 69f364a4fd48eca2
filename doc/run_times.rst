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

Run R: the local ``.ci/run`` of commit eda6818 (clean clone, empty HOME, the lock beside it),
2026-12-23: **5320 s (88.7 minutes)**, user 673.2 minutes, sys 3.4 minutes, over the 45-minute
goal. A scratch model run at three corners (about 61 minutes of CPU) shared the machine for its
first ~30 minutes. The drawn core ended SIGNOFF PASS; the whole ADC SIGNOFF FAIL on two goals that
named figures no row keeps (dropped in 7199b85), with spec and faults open only on rows listed in
signoff/pending (power; the gate fault tsub_gate_long). Against run M's 308.8 minutes of user CPU
the change added the model bench's 18 supply decks a corner (~5 s each), a comp bench of seconds,
a fault that reruns it, and slower comparators and switches to simulate; how much of the growth
is each was not measured. The per-bench table below is still run M's.

Run M: the local ``.ci/run`` of commit 8ec7863 (clean clone, empty HOME, the lock beside it),
2026-12-23, on this 8-core machine with nothing else running: **2430 s (40.5 minutes)**; ``time``
gave real 40m30s, **user 308.8 minutes**, sys 1.2 minutes. The drawn core's configuration ended
SIGNOFF PASS, the whole ADC's SIGNOFF FAIL on the SNDR at ss and the gate fault aimed at it (both
since listed in signoff/pending; run N below). Its log's run-time lines, with each bench's start
and end in minutes from the start of CI (from its run folders' file times), and run L's (commit
aab6f0d, 2026-12-22: 71.6 minutes, user 546.3) beside them:

============================== ====== ========== ================== ============== ===============
bench                          runs   wall       summed run time    from, to       run L: summed,
                                                                                   from, to
============================== ====== ========== ================== ============== ===============
atilev_core.toml: levels       3      5.4 min    8.6 min            0.5 to 5.9     20.6, 1.1-14.5
atilev_core.toml: skew         3      7.2 min    11.0 min           3.9 to 11.1    24.2, 8.6-24.8
ramp (five pieces, and the     1      27.9 min   153.3 min          0.4 to 28.3    277.0, 0.7-54.6
model's blocks at tt)
step (with the start-up rows;  4      36.3 min   93.6 min           0.4 to 36.7    141.0, 0.7-49.7
ff at 0 C added)                                                                   (3 runs)
ripple (ff at 0 C added)       4      29.2 min   59.1 min           0.4 to 29.6    80.4, 0.7-28.3
                                                                                   (3 runs)
power (three pieces)           1      22.9 min   51.1 min           13.0 to 35.9   89.5, 28.6-67.3
offset                         30     3.7 min    17.3 min           0.4 to 4.1     39.9, 0.7-9.3
dnl                            41     25.5 min   45.1 min           4.1 to 29.6    114.8, 9.0-50.6
dnl_sweep                      1      7.5 min    7.5 min            28.6 to 36.1   16.2, 47.7-64.0
model (three corners)          3      11.8 min   71.6 min           13.0 to 24.9   93.8, 28.6-41.8
late (ss)                      1      6.6 min    6.5 min            15.9 to 22.5   15.1, 32.3-47.7
flow                           1      5.1 min    not printed        13.4 to 18.5   32.1-44.6
gatewin (three pieces a        3      11.5 min   99.3 min           25.1 to 36.6   196.8, 41.8-67.0
corner, reltol 1e-4)
gate (LSB_t from the core)     3      12.7 min   20.0 min           18.5 to 31.2   15.6, 32.4-44.6
vernier (LSB_t from the core)  3      10.5 min   30.2 min           24.8 to 35.2   24.1, 39.9-50.5
bias                           3      0.4 min    0.5 min            15.1 to 15.6   1.1
phase                          3      0.6 min    0.8 min            27.9 to 28.6   2.2
logic (Icarus)                 1      0.0 min    not printed        13.4           32.1
============================== ====== ========== ================== ============== ===============

The faults check ran from 36.7 to 40.5 minutes (226 s) and took 6 s for the drawn core's layout
fault. The flow and the logic bench print no analysis time (OpenROAD and Icarus).

What changed from run L: the step and ripple decks run a fourth time (ff at 0 C), the gate and
Vernier decks first run the extracted core for its LSB_t (also inside the model bench), and the
bias has one more line. Run M still took 31 minutes less wall and 238 minutes less user CPU than
run L: every bench that holds the same deck in both ran faster, by about half (offset 17.3
against 39.9 minutes of summed run time, levels 8.6 against 20.6, dnl 45.1 against 114.8). The
machine's speed moved between the two days by far more than the change costs, so these two runs
compare the machine, not the commits.

Run N: the local ``.ci/run`` of commit 787a5f4 (the same circuits and benches as run M, with the
SNDR at ss and the gate fault listed in signoff/pending): **2303 s (38.4 minutes)**,
user 282.9 minutes, every figure equal to run M's, both verdicts as listed (SIGNOFF PASS, SIGNOFF
OPEN). A model run at tt for the demo's parameters (``make demo_params``) shared the machine for
its first ~18 minutes. Its benches' wall times: ramp 26.7 min, step 34.2, ripple 27.9, dnl 25.1,
power 21.2, model 11.1, gate 11.8, gatewin 10.7, vernier 10.0.

A machine with 2 cores: the clean clone of f45f6d1 pinned to two cores took 70 minutes (136
minutes of user CPU) on the machine where the 41.5 minutes were measured, where that commit took
411.6 minutes of user CPU on 8 cores here (run K). Scaled by those two ratios, run M's 308.8
minutes of user CPU would be ~102 minutes of CPU and ~53 minutes of wall on two cores there. This
machine's speed moved between days (run L: 546.3 minutes of user CPU for less work), so that is an
estimate only, under the ~100 minutes that the review allowed. Not measured: no run here was
pinned to two cores.

Against the goal of 45 minutes
------------------------------

Run M took 40.5 minutes here on 2026-12-23, under 45, on a day when this machine ran the same
decks about twice as fast as on 2026-12-22 (above); no run on the same day compares it with an
earlier commit, so whether the goal holds on the goal's machine is not known. Run K measured this
machine, on 2026-12-22, against the one where the goal's 41.5 minutes were taken:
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
