# Core: the dnl samples from the bit weights, and the sweep that checks them

**Seen.** benches/dnl.sp swept all 64 codes, one 100 ns step a code (6.4 us), at ~4 CPU minutes a
run on the schematic and ~5 on the extracted core. The dnl row runs it 20 times at ss and 20 at
ff: ~160 to 200 CPU minutes, the largest single part of CI.

**Change.** The bank is linear in its switched charge, so a code's start level is V(0) plus the
weights of its bits. benches/dnl.sp now steps through codes 0, 1, 2, 4, 8, 16, 32 and 63 only
(0.8 us) and builds the 64 levels from the seven weights; it also prints how far the measured
code 63 lies from its level so built (dnl_closure_lsb). benches/dnl_sweep.sp keeps the whole sweep
for the nominal rows: dnl_nominal (the bank fault's target) and dnl_superposition, which compares
the DNL built from the bit weights with the DNL measured, over all 64 codes.

**Runs** (`signoff sim signoff/atilev.toml dnl|dnl_sweep --corner tt_1v80_27C`, schematic core,
before the core's layout key): the 20 samples of the new deck took 10.8 CPU minutes in all (~32 s
each) against ~4 minutes each before; dnl_max_lsb 0.015 to 0.084, closure 0.088 to 0.099 LSB. The
nominal sweep gave DNL 0.0027 LSB and levels from the bit weights up to 0.093 LSB off the measured
ones, largest at code 63: the bank's top plate carries junction and gate capacitance that varies
with its voltage, a bow that is smooth over the codes. A quadratic bow of 0.093 LSB at code 63
moves the DNL built from the weights by at most ~0.02 LSB (at the 31/32 carry), which the
dnl_superposition row bounds at 0.05 LSB.
