# Core benches: the input stepped during the conversion being timed

**Seen.** The model bench's own core deck (benches/model_core.sp) changes VIN 0.45 us after each
CLK rise and read the extracted core's level at code 63 at ff as -0.39 LSB (-0.40 with
reltol = 1e-4, and with a 1 ns step), where benches/levels.sp read -0.23.

**Cause.** levels.sp and offset.sp stepped VIN 20 ns after a CLK rise (1.52 us, 2.52 us, ...),
during the ramps of the very conversion that they time: the step reaches the held top plate
through the open sampling gate's capacitance and moves T_V. levels.sp's third conversion saw a
300 mV step, offset.sp's first a 75 mV one.

**Fix.** Both decks step VIN 0.45 us after the CLK rise, after both comparators have fired (T_V
is at most ~420 ns at ss) and before the sample phase. `signoff sim` of the committed layout:

| figure | before | after |
|---|---|---|
| levels c0 / c32 / c63, tt | +0.057 / -0.053 / +0.019 | +0.077 / -0.034 / -0.013 |
| ss | -0.046 / +0.010 / +0.362 | -0.032 / +0.022 / +0.308 |
| ff | +0.487 / -0.014 / -0.229 | +0.512 / +0.006 / -0.380 |
| offset, tt, 30 samples: mean - 3 sigma, + 3 sigma | -1.8745, +1.4324 LSB | -1.8611, +1.4352 LSB |
