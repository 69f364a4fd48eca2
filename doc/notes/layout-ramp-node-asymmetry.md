# Layout: the first extracted core put its levels 4 to 6 LSB low

**Seen.** Levels bench on the first extracted core (`signoff sim signoff/atilev_core.toml levels
--corner tt_1v80_27C`): level errors -4.01 / -5.52 / -6.12 LSB at codes 0 / 32 / 63, comparator
delay 37 ns (19 ns on the schematic), T_V(0.9 V) 158 ns (106 ns).

**Cause.** Every net used in more than one device row had its vertical spine at the block's left
edge. The VTC's ramp node ran from there to the VTC comparator at the far right of a 330 um row:
101 fF of wiring on ramp_v against 76 fF on ramp_d (3 fF estimated on the schematic). The ramp
node's charge does cancel between the converters, but only as far as the two nodes are equal. The
extracted top plates also carry ~30 fF more than the schematic's C_s each (see
note "the extracted top plates carry ~4% of C_T that does not scale"), which the unit counts did not yet allow for.

**Fix.** Each converter's half of the comparator and switch rows mirrors the other's about the
array's axis, and an inner net's spine sits at the middle of its own devices: ramp_v 68 fF,
ramp_d 62 fF. The unit counts are then set from the extracted levels (note "levels of the extracted core").
