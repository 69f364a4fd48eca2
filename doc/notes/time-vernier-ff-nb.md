# Vernier: thresholds long and two bubbles at ff (the scatter was the simulator's tolerance)

## What was seen
vernier bench, stage lc = 1.90: thresholds 1.1, 2.1, 3.7, 4.9, 5.7, 6.9, 7.9 LSB_t and
therm_bubbles = 2 at ff_1v89_100C (tt: 0.9 .. 6.9, no bubbles; ss: 1.1 .. 7.5, no bubbles).
The gate bench at ff read a Vernier step of 1.07 LSB_t a stage, where an 8-stage chain alone read
0.88 at ff against 0.90 at tt (the chain tracks; the Vernier does not).
The gate bench also read tsub_residue_err_lsb (TNV - TPV less r, r = 3 LSB_t, tt) of -0.006,
-0.033, -0.104 with the Vernier's stage lc at 2.1, 1.93, 1.90, though the time subtractor did not
change between the last two runs.

## Likely cause (not confirmed)
Every stage kicks NB when its switch closes (S from 0 to ~1.2 V through the source's triode
capacitance) and takes the charge back when it is done. In the Vernier 21 stages run at once in
two lines, and the slow line starts while the time subtractor's TN delay line is still running,
so each line's stage delays depend on what the others are doing and on r. At ff, 100 C, NB sits
at 0.68 V and the bias cell's MOS decoupling on NB is in weaker inversion, so the same kicks move
NB further.

## To do
Log NB across a Vernier run at ff; then either give each stage a local MOS capacitor on NB (the
stage has room for a sixth FET), or cut the kick at its source (a smaller S swing).

## With wire loads (still open)
vernier bench reading the thresholds from the lines' edges, loaded stages (schematic): at lc 1.52
ff read 1.06, 2.28, 2.96, 4.52, 5.40, 6.26, 7.01 LSB_t with one code misread (THERM7 stayed 0 at
r = 7.5, where the slow line's last tap came 1.9 ns later than at r = 7: the slow line's delay
depends on when the fast line starts); at lc 1.48, 1.02, 1.99, 3.04, 4.01, 5.39, 6.30, 7.42, no
misread (worst 0.42, inside the row's 0.5).

## The jumps are the simulator's, not the lines'
The same bench (commit 61486aa, lc 1.48) with `.option reltol=1e-4` added on a copy reads straight
lines: 1.035 k at ff (1.035, 2.071, .., 7.248; worst 0.25), 1.053 k at ss (worst 0.37) and
0.986 k at tt (worst 0.10), where the configuration's set alone gives 0.42, 0.39 and 0.16 with
steps of 0.4 LSB_t between neighbours. Under the tighter tolerance the lines do not talk to each
other measurably; what remains is a corner scale of -1.4% / +5.3% / +3.6% (tt / ss / ff), which
an lc ~2% shorter would centre (worst ~0.23 at k = 7). Not retuned: the configuration's set, which
the row is judged under, moves the thresholds by more than that.
