# Delay stage, second cut: the starved source's length trades charge against corner tracking

## What was seen
Scratch chain runs (8 atilev_dcell stages in a row, each output loaded by one atilev_tload, bias
from atilev_bias, LSB_t from the 117.33 Cu replica; stage delays in LSB_t):
- NU = two NB units' worth, W=2 L=8: X fell from 1.8 V to ~0.3 V as soon as the switch closed;
  stage delays 0.18..0.41 LSB_t at tt, 0.05..0.51 at ff, wandering along the chain.
- L=4 (W=2.4) and L=3 (W=1.8): X still dropped to 0.93 V and 1.18 V at the start; delays wandered
  by 35% (L=4) and 15% (L=3) along the chain.
- L=1 (W=0.8, lc=2): delay 1.47..1.56 LSB_t at tt, 1.68..1.76 at ss (+14%), 1.31..1.40 at ff (-11%).
- L=2 (W=1.2, lc=2): 1.27..1.36 at tt, 1.38..1.49 at ss (+10%), 1.21..1.34 at ff (-3%).
- L=0.35 (W=0.7): +29% at ss, -22% at ff.

## Cause
Idle, the source sits in triode at VDS = 0 with its channel formed; when S steps up at the start,
the charge it gives up or takes comes from X. At a given current it grows as L^2, so the long
units that mirror NB's reference well cannot be used. A short source mirrors the L=8 reference
less well across corners: in a DC run the L=2 current against I_chg of the charging copy was
0.50 (tt), 0.45 (ss), 0.60 (ff) per um of W (L=8: within -6.5% / +2%). The stage's
(VDD - V_trip) term, which moves with the supply, takes back part of it.

## Fix (chosen)
NU = nfet_01v8 W=1.5 L=2, one per stage: the best balance seen between the start charge
(X 1.8 -> 1.28 V, about the same as the output inverter's delay in time) and tracking. The
remaining corner error is reported with the benches' figures at ss and ff.
