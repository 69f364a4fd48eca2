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

- ramp: five overlapping pieces of the 128 us ramp in parallel (``tools/atilev_pieces.py ramp``),
  each entered from reset, held at its start level until the code has tracked plus two clocks,
  then at the ramp's own slope; beside them the model's block simulations at tt for the agreement.
- power: the 20 kHz sine's two half periods and a DC input (6 conversions), three pieces.
- step (27 converting clocks after EN rises with the bias off; the start-up rows) and ripple (25):
  plain decks at three corners.
- model: the blocks at each corner (about 7 minutes of one core), then the model in Icarus.
- dnl: 20 mismatch samples at ss and at ff, each measuring 8 codes and building the 64 levels from
  the bit weights (doc/notes/core-dnl-bit-weights.md); one nominal sweep of all 64 codes.
- the planted faults aim at short nominal rows: the bank-bit fault at dnl_nominal (one 8-code run at tt),
  the logic's at the Icarus reset test, the layout's at LVS, the gate's at sndr (the model bench
  at three corners).
- ``tools/signoff_all.sh`` starts both configurations at once, the whole ADC's with ``-j`` of one
  and a half a core and the drawn core's with a quarter of the cores.

The last CI run
---------------

Run H: the local ``.ci/run`` of commit eda9f1b (clean clone, empty HOME, the lock beside it),
2026-12-21, on this 8-core machine: **4843 s (80.7 minutes)**, both configurations SIGNOFF OPEN.
For its last ~20 minutes, and for its first minute, a power-bench trial outside CI held three more
ngspice runs on the same machine. Its log's run-time lines:

============================== ====== ========== ==================
bench                          runs   wall       summed run time
============================== ====== ========== ==================
atilev_core.toml: levels       3      8.5 min    12.6 min
ramp (five pieces, and the     1      57.6 min   303.0 min
model's blocks at tt)
step (with the start-up rows)  3      55.5 min   155.5 min
ripple                         3      28.8 min   84.3 min
power (three pieces)           1      39.1 min   91.7 min
offset                         30     10.8 min   48.9 min
dnl                            41     42.0 min   113.3 min
dnl_sweep                      1      14.5 min   14.4 min
model (three corners)          3      15.1 min   104.9 min
flow                           1      13.9 min   not printed
gatewin                        3      27.6 min   78.8 min
gate                           3      9.5 min    20.3 min
vernier                        3      11.7 min   28.6 min
bias                           3      0.7 min    0.7 min
phase                          3      2.9 min    2.8 min
logic (Icarus)                 1      0.0 min    not printed
============================== ====== ========== ==================

The faults check took 489 s after the benches: the gate fault reruns the model bench at three
corners. The flow and the logic bench print no analysis time (OpenROAD and Icarus).

Run G, the local ``.ci/run`` of f769340 (before the model, the flow and the logic bench), took
3664 s (61.1 minutes) with the machine to itself; run F, of 80297c8, 3891 s (64.9 minutes).

Against the goal of 45 minutes
------------------------------

Not met: CI took 61 minutes on 8 cores before the model, the flow and the logic bench (run G),
and 81 with them (run H, partly shared), inside CI's 120.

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
bank drivers' 13 fingers, the sources' dummies); a gate-window sweep with fewer offsets. On a
machine with 2 cores the same work would take ~4 hours, past CI's limit.

Earlier figures
---------------

The summaries before run E (doc/notes/adc-sim-tolerance.md, doc/notes/adc-sim-cost.md) quote
``Total analysis time`` as CPU time; they come from single runs with a core to themselves, where the
two agree, except where a note says the machine was loaded. Run A (commit 39b95c1, the schematic
core) reported step at ff as 38.1 minutes "of CPU" on a machine holding ~18 simulations: that was
its elapsed time, not a growth of its CPU time.
