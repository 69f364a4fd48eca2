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

## Later: one set for every bench, with reltol = 1e-4

**Seen.** With `klu chgtol=1e-15` as the configuration's only options, the gate-window bench
(core, time subtractor, phases, bias; no XSPICE device) timed the comparators 10.8 to 20.6 ns after
their ramps crossed VREF, and in up to half the conversions both comparators fired within 10 ps of
each other; no sweep bracketed its threshold (doc/notes/adc-gate-window-ss.md, attempts 1 to 5).

**Cause.** The whole-ADC decks hold XSPICE devices, for which ngspice lowers trtol to 1; the block
decks keep trtol = 7, so the same chgtol allowed seven times the charge error there. The truncation
check scales chgtol by reltol as well, and the comparators' second stage and the gate's delay cell
hold a few fC.

**Tried** (schematic, commit 61486aa, gatewin at tt unless said; `signoff sim ... --out` in copies):
1. `klu chgtol=1e-15 trtol=1`: ss met (lo 1.15, hi 1.45 LSB, monotonic); tt unbracketed, the
   gate opening at 0.6 LSB below code 62 although both comparators were timed consistently.
2. `klu chgtol=1e-16` (trtol 7): tt unbracketed at code 32.
3. `klu chgtol=1e-16 trtol=1`: still running after 12.6 CPU minutes (3.5x the first set), stopped.
4. `klu chgtol=1e-15 reltol=1e-4`: every sweep bracketed and monotonic at tt, ss and ff (lo 1.25,
   1.15, 1.15; hi 1.35, 1.35, 1.25 LSB), the Vernier's thresholds on straight lines.

**Cost.** The start-up bench (whole ADC, 22.6 us) at tt took 3.8 minutes of ngspice's analysis
time (elapsed, not CPU) with the first set, 6.6 with chgtol = 1e-16 and 7.8 with reltol = 1e-4 (2.05x); its figures were the same in all three.

**A whole CI with reltol = 1e-4** (local `.ci/run` of commit b2a8ae1, stopped after 46 minutes):
step 6 / 6 clocks and 0 idle strobes, ripple 1 LSB and 0 strobes, at tt, ss and ff; offset at tt
mean -0.03 LSB, -3 sigma -1.17, +3 sigma +1.11 (30 samples, schematic). Step took 112.8 minutes of summed
run time (ngspice's analysis time, elapsed on a loaded machine, not CPU time; doc/run_times.rst)
for its three corners and ripple 75.8, against ~36 and ~28 with the set without reltol; the whole
run was heading for ~110 minutes on 8 cores, against CI's limit of 120.

**Fix.** `klu chgtol=1e-15 trtol=1` in the [spice] options of every configuration: the set the
whole-ADC decks already had (ngspice's trtol = 1 with XSPICE), now for the block decks too. It
costs the whole ADC nothing more, mends the gate window at ss and the comparators' timing, and
leaves the gate window at tt unbracketed at code 62 (pending, with the reltol = 1e-4 figures).
