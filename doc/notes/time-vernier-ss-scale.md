# Vernier: thresholds run ~6% long at ss against LSB_t

## What was seen
vernier bench, stage lc = 1.93 (tuned at tt): thresholds 0.9, 2.1, 2.9, 4.1, 4.9, 6.1, 7.1 LSB_t at
tt, but 1.1, 2.1, 3.3, 4.3, 5.5, 6.5, 7.5 at ss_1v71_0C (0.2 LSB_t grid): THERM5..THERM7 missed
the +-0.3 LSB_t target by ~0.2. No bubbles at either corner.

## Cause
The stage delay is C_X (VDD - V_trip) / I(NU). NU (L=2) mirrors NB's L=8 reference ~10% low at ss
against the charging current I_chg that sets LSB_t (DC run: 0.45 against 0.50 per um of W at tt);
the lower supply (VDD - V_trip smaller by ~5%) takes back only part of it, and the output
inverter is slower at ss. Net: ~+6% per stage, which adds up to +0.4 LSB_t at k = 7.

## Fix (partial)
The stage lc was cut from 1.93 to 1.90 so that tt sits slightly short and ss long. vernier bench
with lc = 1.90: 0.9, 1.9, 2.9, 3.9, 4.9, 6.1, 6.9 at tt and 1.1, 2.1, 3.3, 4.3, 5.3, 6.3, 7.5 at ss,
no bubbles at either: THERM7 still misses at ss (+0.4..+0.6). This does not remove the corner error;
a source that mirrors I_chg (a PMOS-starved stage on PB, or an NMOS at the reference's L with its
start charge handled) would.

## Also seen (not understood)
lc = 1.86 at tt read 1.1, 2.1, 2.9, 3.7, 4.7, 5.3, 6.5 with one bubble (THERM2 at r = 1.8 set,
at 2.0 clear, at 2.2 set): THERM7 moved ~3 times as far per um of lc as the chain runs predict
(0.46 LSB_t per um of lc a stage), and THERM2 was not monotonic in r within 0.2 LSB_t. Not
investigated: the bias line NB moves by a few mV while the two lines run, and how much depends on r.

## With wire loads
The wire part of each stage's load does not follow the MIM, so at ss (cap high) it runs short
against LSB_t and takes back part of the +6%. Loaded, lc 1.52: 1.09, 2.14, 3.16, 4.33, 5.31, 6.31,
7.52 LSB_t at ss (worst 0.52, THERM7 misread at r = 7.5); lc 1.48: 1.04, 2.00, 3.00, 4.28, 5.31,
6.02, 7.39 (worst 0.39), tt 0.99..7.00 (worst 0.16 at THERM2).
