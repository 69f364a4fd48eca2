# atilev_phase: CHG fell too soon after CLK fall

**Seen.** With the CHG-fall delay D made by one asymmetric stage whose pull-up was
pfet_01v8 W/L = 0.42/2 into a 2 x 2 um nfet gate, the phase bench gave chg_fall_after_clk_ns =
4.42 (tt_1v80_27C), 5.92 (ss_1v71_0C) and 3.65 (ff_1v89_100C), against >= 5 ns at every corner.

**Cause.** The stage was sized for ~4 ns from a hand estimate of the pull-up's current; the rest of
the path (and2, two inverters, the NOR and its driver) adds only ~0.5 ns, and the fast corner
runs the stage ~15% faster than tt.

**Fix.** The pull-up's length went from 2 to 5 um (same width and capacitance), which scales the
stage's delay with 1/I: the same bench then gave 10.86 / 13.78 / 9.03 ns (tt / ss / ff). Only a
lower bound applies to D; a longer D shortens the 500 ns sample phase, which needs <= 130 ns.
