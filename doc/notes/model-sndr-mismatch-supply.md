# Model SNDR at ss: under mismatch the converters' balance followed VDD

## Seen
Local CI run of 8ec7863 (model bench, the extracted core's parameters, one mismatch sample, seed
20261): sndr_db 30.651 at ss_1v71_0C against the row's 32 (tt 33.768, ff 34.223). That sample's
d(T_D - T_V)/dVDD at code 32 was -82.2 ns/V (1.7 ns/V without mismatch); with it set to 0 in
the parameter file the model gave 33.815 dB. So 30 mVpp of ripple on a core whose balance moves
with VDD under mismatch took ss below 32. The ripple row runs without mismatch and the offset row
at tt, so neither saw it.

## Cause, as far as runs separate it
Three places where a device works at the edge of conduction at ss, 1.71 V, 0 C, so that its
operating point follows VDD and its threshold's draw sets by how much:

1. Comparator stage 2. Scratch deck: atilev_comp with atilev_bias, INN at VREF, DC sweep of INP
   at VDD 1.695 and 1.725 V. The regular-Vt stage-2 PMOS (0.84/1) needs ~1.25 V of VSG there, so
   the comparator turned with o1 at 0.448 to 0.477 V, 42 to 71 mV above the tail: the o1-side
   input device in triode, the first stage's gain at the trip 2.7 to 7.3 (64 to 87 at tt, 1.8 V,
   27 C), the trip moving 0.23 V/V with VDD, 0.17 to 0.27 V/V over ten mismatch samples. With INP
   ramped at 2.76 mV/ns through VREF, the delay moved +66 to +79 ns/V over those samples.
2. The cascode-gate switch of each source (PC to pcg while CHG). PC sits at 0.81 to 0.88 V there;
   the switch's NMOS (0.42/0.15, gate at VDD) and its regular PMOS (gate at 0 V) are both barely
   on, and 50 to 150 ns after CHG pcg still sat 10 to 13 mV above PC (model_vdd deck, nominal).
   Each device's threshold shifted by +1 sigma in turn (model_vdd decks at ss, extracted core of
   the second attempt below): the sensitivity's sigma was 29.4 ns/V, 83% of its variance from the
   two NMOS of these switches (+-19 ns/V a sigma), the comparators' devices ~1%.
3. The connect switch of each converter (top plate to ramp node while CHG). Its regular PMOS
   (2/0.15), its body at VDD, passes VREF with ~0.2 V of overdrive there, and its NMOS is off
   above ~0.85 V. On the third attempt's sample of seed 20261 (-35.3 ns/V, T_D - T_V -8.6 ns),
   the kit's mismatch taken off one group of the core's devices at a time in a copy of the
   netlist (the draws kept, so every other device drew the same): all 494 devices -2.4 ns/V;
   the comparators' 48 -39.6; the sources' 48 -35.5; the MIM units -35.0; the ten switches on
   the top plates and ramp nodes +0.9 (and T_D - T_V -1.1 ns). Of those ten alone, the DTC's
   connect PMOS gave -21.2 and the VTC's connect NMOS -20.0; the sampling, reset and ramp-reset
   switches moved it by under 0.4 ns/V.

## Attempts
All at ss, 1.71 V, 0 C.

1. Stage 2 an lvt PMOS 0.42/1.75, which turns just under o1's rest (mirror unchanged). Scratch
   deck, ten samples: the trip's VDD slope 0.000 to 0.002 V/V, gain at the trip 111 to 123; the
   ramp delay +18.1 to +21.4 ns/V. But o1 must now climb ~0.18 V from the tail instead of
   ~0.06 V: the comparator's delay in the core (model_core deck, schematic core) rose from 21.2
   to 31.7 ns, and late_decision read 473.8 ns against 470 (signoff sim, extracted core). Model
   bench: the sample at -22.2 ns/V, sndr_db 33.363.
2. Also the load's output side 1.5x its diode (1.8/8 against 1.2/8), so both comparators trip
   ~18 mV before balance: core delay 18.1 ns (schematic core), late_decision 460.5 ns. Scratch
   deck, ten samples: trip slope 0.000 to 0.007 V/V, gain at the trip 81 to 99, ramp delay
   +20.6 to +22.2 ns/V. Model bench (the ten samples' decks now in it): the sample at
   -42.6 ns/V, the ten from -67.1 to +30.0, sndr_db 34.081, worst over the ten 32.810.
   The noise deck had biased the comparator with both inputs at VREF, now 18 mV off its trip
   (gain 6.3); it now finds the trip with a DC sweep first.
3. Also the cascode-gate switches' PMOS lvt 0.84/0.35. Device by device (the two devices edited
   in the second attempt's extraction): the sensitivity's sigma 11.1 ns/V, the connect switches
   now first (+-6 to 7 ns/V a sigma). Redrawn, model bench: the sample at -35.3 ns/V, the ten
   from -41.3 to +21.1, sndr_db 34.029.

## Fix
The three attempts' changes, and the connect switches' PMOS lvt 2/0.35. On the third attempt's
extraction with those two devices edited, the ten samples' sensitivity read -1.6 to +2.9 ns/V.
- W 1 was tried first (on the edited netlist -3.5 to +4.4 ns/V, levels as before), but the
  redrawn rows moved the levels to +0.150 LSB at ff (drawn core's own run: SIGNOFF FAIL).
- With W 2 the balance levels at ss sit ~0.1 LSB lower (-0.118 at code 63) than with the regular
  switch, from its larger channel's charge.
- The lower drop across the stronger switch lets the ramp node cross VREF ~10 ns later at ss,
  so late_decision read 471.5 ns. The load's output side went to 2x its diode (2.4/8): both
  comparators trip ~30 mV early, and late_decision reads 469.0 ns (signoff sim, extracted core).
- Redrawn at 1.5x: model bench at three corners, sndr_db tt 34.137, ss 34.525, ff 35.263; the
  ten samples' sensitivity within -1.5 to +2.1 ns/V at each corner, worst SNDR over them ss
  34.432.
- A planted regular-Vt stage 2 (0.84/1) is no longer caught by the SNDR rows on this design:
  with the switches mended, its ten samples read -11.6 to +7.6 ns/V and 33.95 dB at ss. Its
  mark is the first stage's gain at the trip, 4.87 (noise deck at ss) against ~99 now; the own
  row comp_trip_gain (at least 30) catches it.

## Result
