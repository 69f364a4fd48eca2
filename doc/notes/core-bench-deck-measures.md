# Benches: two measures that read nonsense in the skew and late decks

**Seen.**
- skew.sp, first run (tt): the six skews read -0.098 to -0.048 LSB_t, while skew_max_lsbt read 0.432.
- late.sp, first runs: the last decisions at ss read -501 ns in three conversions. c1 (CLK's rise) came out 87 ns before the real edge, which a wrdata dump of the same deck shows at 11.010 us.

**Cause.**
- skew.sp: `compose sall values $&s1 ...` took the substituted negative numbers as one expression, not as six values.
- late.sp: `vh` was half of CLK's last sample. The run ends at 15.7 us, with CLK low, so vh was ~0 and the CLK crossings were taken at ~0 V.
- late.sp: in `WHEN v(x)=vh` the vector name was not substituted.

**Fix.**
- skew.sp: the six magnitudes go into a `vector(6)` element by element, and `vecmax` picks the worst. A scratch deck with mixed signs checked it (0.081 from -0.081, -0.053 and 0.020).
- late.sp: vh is half of VDD's first sample. Each conversion's delay is a TRIG/TARG measure from its CLK rise with `$&vh`, as the levels deck does. The earlier of the two taps is (a + b - |a - b|)/2, since ngspice's `?:` returned 0 and 1 here.
- After the fix the three corners read 467.8 / 403.6 / 350.3 ns at ss / tt / ff. In this deck, a failed measure voids the run; it never gives a zero.
