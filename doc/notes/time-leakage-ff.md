# Time blocks: ~5 uW of leakage at ff, 100 C

## What was seen
gate bench at ff_1v89_100C: e_conv_idle_pj = 5.39 (tsub + Vernier supply, one conversion with the
gate closed) and e_conv_vernier_pj = 8.49, against 0.94 and 2.72 at tt. The budget (4 uW at one
conversion a us with the Vernier running) is met at tt only.

## Cause
A DC run at ff, 100 C: an idle atilev_dcell (IN low) draws 55 nA, an idle atilev_tcomp 55 nA, a
kit inv_1 0.04 nA. The leak is the output inverters' pfet_01v8 W=0.84 L=0.15, off while idle
(55 nA alone); with L=0.25 the same device leaks 0.013 nA. The kit cells use hvt pfets.

## Not fixed
Scratch chain runs (8 stages, lc = 1.9): with that pfet at L=0.25 the stage delay reads 1.131 /
1.264 / 1.091 LSB_t (tt / ss / ff) against 0.897 / 0.995 / 0.882 now, so lc must drop to ~1.4 and
the ss error grows from +11% to +14%; with an hvt pfet, +20% at ss. The change (and the retune of
both lc values) was left for after the whole ADC's first run, since the power row of the
specification is checked at tt.
