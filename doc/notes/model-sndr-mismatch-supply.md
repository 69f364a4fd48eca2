# Model SNDR at ss: one mismatch sample with a large supply sensitivity

## Seen
Local CI run of 8ec7863 (model bench, the extracted core's parameters, one mismatch sample, seed
20261): sndr_db 30.651 at ss_1v71_0C against the row's 32 (tt 33.768, ff 34.223). Alone, each term
stayed above 32 at ss: quantisation 34.344, mismatch 33.605, noise 34.342, ripple 33.746.

## Cause, as far as runs separate it
- The sample is another one. The bias gained five devices (the NG leg), which come before the
  core in every model deck, so the seed's draws reach the core's devices in another order. In a
  copy of the ss supply decks with those five devices taken out (NG held by a resistor), the two
  marked draws read 12.7 and 88.1 mV instead of 3.2 and 85.2.
- That sample's supply sensitivity is large. The model takes d(T_D - T_V)/dVDD at code 32 from two
  decks 30 mV above and below VDD: -82.2 ns/V for this sample (T_D - T_V 8.46 ns at 1.74 V, 13.40
  at 1.68 V), 1.7 ns/V without mismatch; the copy without the five devices gave +48 ns/V
  (-0.91 and -3.79 ns).
- With this sample's sensitivity set to 0 in its parameter file, the model gives 33.815 dB; at
  -41 ns/V, 32.801. With the gate g swept from 1.10 to 1.40 LSB_t it reads 32.0 at 1.10 and 1.15,
  30.89 at 1.20 and 30.65 to 30.67 from 1.24 up; the Vernier's thresholds (ideal, 5% long, 5%
  short) move it by under 0.4 dB.

So 30 mVpp of ripple on a core whose offset moves with VDD under mismatch takes ss below 32.
Which devices of the sample set that sensitivity has not been run.

## Fix
Not made. The row and the gate fault that aims at it stay in signoff/pending.
