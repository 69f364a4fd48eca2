# Core benches: a 0.2 ns maximum step cost 4.5x and moved nothing

**Seen.** In the local CI run of 80297c8 (run F) the offset bench took 93 minutes of summed run
time for its 30 samples and the core's levels bench 25 minutes for three corners: each deck ran
`tran 0.2n`, so ngspice's maximum step was 0.2 ns over the whole 2.8 us (or 6.75 us), against
10 ns in the whole-ADC decks under the same tolerance set (`klu chgtol=1e-15 trtol=1`).

**Tried** (extracted core, `signoff sim` of commit 37c5a53 with the deck's step changed, machine
shared with 7 other ngspice runs; analysis time is elapsed, not CPU):

| deck, corner | step | figure | analysis time |
|---|---|---|---|
| offset, tt, sample 1 | 0.2 ns | -0.0608 LSB | 167 s |
| | 1 ns | -0.0630 LSB | 51 s |
| | 10 ns | -0.0579 LSB | 34 s |
| offset, tt, sample 2 | 0.2 ns | +0.6943 LSB | 156 s |
| | 1 ns | +0.6927 LSB | 53 s |
| | 10 ns | +0.6992 LSB | 33 s |
| offset, tt, 30 samples | 0.2 ns | mean - 3 sigma -1.8670, + 3 sigma +1.4204 LSB | |
| | 10 ns | -1.8745, +1.4324 LSB | ~36 s a sample |
| levels c0 / c32 / c63, tt | 10 ns | +0.057 / -0.053 / +0.019 LSB (0.2 ns: +0.05 / -0.06 / +0.02) | 98 s |
| levels, ss | 10 ns | -0.046 / +0.010 / +0.362 (0.2 ns: -0.05 / +0.01 / +0.35) | 98 s |
| levels, ff | 10 ns | +0.487 / -0.014 / -0.229 (0.2 ns: +0.48 / -0.02 / -0.24) | 98 s |
| dnl_sweep, tt | 0.5 ns | dnl 0.1560, superposition 0.0313 LSB | 439 s |
| | 10 ns | dnl 0.1563, superposition 0.0310 LSB | 451 s |

**Cause.** With chgtol = 1e-15 the truncation check already holds the step at the comparators'
edges; the fixed 0.2 ns step only added points where nothing moves. The dnl decks are different:
their 10 MHz clock and code edges set the step (4370 accepted and 1195 rejected points in 0.8 us
at tt), so a larger maximum step gains nothing there.

**Fix.** offset.sp and levels.sp run `tran 10n`, as the whole-ADC decks do; the offset rows
move by less than 0.01 LSB. dnl.sp and dnl_sweep.sp keep 0.5 ns.
