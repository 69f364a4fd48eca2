# Whole ADC: one idle strobe at ff on the extracted core (open)

**Seen.** Local CI runs of 7012eed and 80297c8, step bench at ff_1v89_100C, extracted core: at the
0.8 V hold the code went 46 -> 52 -> 53, and the last move came with the input 0.83 LSB from code
52's centre, so step_idle read 1 (limit 0). tt and ss read 0, and every corner read 0 on the
schematic (runs A and B).

**Cause.** At ff the gate opens 0.75 LSB from a level (gatewin, same runs): the extracted levels
tilt at ff (+0.48 LSB at code 0, -0.24 at code 63; note "levels of the extracted core"), and in
gatewin.csv the DTC's comparator trips ~1.35 ns (0.5 LSB_t) after the VTC's once both ramps have
crossed VREF. The extraction puts ~1.9 fF more on the DTC comparator's o2 than on the VTC's: the
two halves of the comparator row mirror each other in device order, not in geometry.

**Fix.** None yet; the row is pending. Candidates: draw the VTC half of the comparator row as a
true mirror image of the DTC half, and bring the VTC top plate's fixed wiring down (note "the
extracted top plates carry ~4% of C_T that does not scale").
