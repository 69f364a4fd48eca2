# Whole ADC: the first cut of the time blocks made the ramp too slow to simulate

**Seen.** The first whole-ADC runs (step bench, tt) took 40 to 60 s of CPU a conversion: 955
MOSFETs, of which 408 in the Vernier and 148 in the time subtractor (delay stages of 13 FETs with
hand-over logic and a shared source a line), and ~1300 time steps a conversion (~2800 with the
tolerance the timing needs, doc/notes/adc-sim-tolerance.md). The 146 us ramp would have taken
two to four hours, against CI's 120 minutes. The same first cut also decided differently from one
conversion to the next (doc/notes/time-gate-alternates.md).

**Cause.** Simulation time goes with the devices evaluated at each step times the steps; the
delay lines' extra logic added both devices and switching events to every conversion.

**Fix.** The second cut of the time blocks uses plain current-starved stages (5 FETs and a MIM
each, its own NB source) and a 10-FET arbiter: 266 FETs in both blocks. Kit buffers on the logic's
lines are buf_1, and the analog outputs enter the bridges directly (with their wire load). The
step bench then ran 34.6 us in 15.5 minutes at tt (~27 s a conversion with chgtol = 1e-15, on a
loaded machine).

**The redrawn core (sleeping comparators, mirrored rows, shields, balance plate).** The step bench
at tt (`signoff sim signoff/atilev.toml step --corner tt_1v80_27C`, 40.6 us, 27 converting clocks),
on worktrees of f45f6d1 and of 0cf5919 run side by side with nothing else on the machine
(2026-12-22): 695.8 s and 717.6 s of analysis time, +3%. Both gave the same step figures.

**Where a conversion's time points go** (commit df667d0, the step deck at tt cut at 22.5 us and
run alone with its time points written, 2026-12-22): 14,563 accepted and 5,536 rejected points,
215 s of analysis. A conversion whose code moves took ~1,600 accepted points, one whose code holds
~820. Folded over the clock period (conversions from 13.5 us on): ~330 a conversion in the 8 ns
from 10 ns after CLK falls, where the conversion ends at once (CHG falls: both ramps reset, the
comparators and the blanking stage turn off, the time subtractor's nodes reset); ~150 in the first
8 ns after CLK rises (sampling ends, CHG rises); ~450 from 150 to 400 ns after CLK rises (the
ramps' crossings, the comparators, the gate and the Vernier). These are the circuit's own
switching events under the common tolerance set; no idle stretch holds many points.

**What the cores give** (the same deck cut at 14 us, one conversion, 64.1 s of user CPU alone):
eight copies at once took 92.5 s of user CPU each (1.43x), sixteen copies 89.7 s each with twice
the wall time. More runs than cores cost nothing more, but eight busy cores do the work of ~5.6
cores run alone.
