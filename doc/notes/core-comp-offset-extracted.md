# Core: offset sigma doubles on the extracted core (comparator stage 2)

**Seen.** The offset bench (30 mismatch samples, tt) on the extracted core: sigma 0.62 LSB on the
layout of commit 2f724e0 and 0.73 LSB (mean -0.36, -3 sigma -2.55) on layout D of note "levels of
the extracted core", against 0.38 on the schematic (run B): the row, mean +- 3 sigma within +-2 LSB,
missed. The comparators' delay from the ramp's crossing to CMP_V was 48 ns at tt on the
extraction and 18.5 ns on the schematic without wire loads (levels bench).

**Cause.** The extraction put 12 to 26 fF on the comparators' inner nodes d1, o1, o2 and tail,
where the schematic had estimated 0.5 to 1 fF: their buses ran 40 to 55 um along a row of devices
each with its own body tap. o1 then moves slowly past the trip point of stage 2's PMOS (W/L
0.42/1, the smallest device in the path, so the largest threshold spread), and o2 slews from
1 uA into ~13 fF: the time at which each comparator trips takes that device's threshold spread,
divided by a slow slope.

**Attempts** (`signoff sim` on copies of the extraction, tt; layouts as in that note):
1. D: sigma 0.73 (30 samples), delay 48 ns.
2. E: the comparator's row compacted (one body tap for a run of like devices, 1.3 um between
   them, within 13 um of a tap for the latch-up rules), its devices reordered so that o1, o2 and
   d1 are short, and free tracks beside those three buses: o1 17.7 to 12.7 fF, o2 18.2 to 11.2,
   d1 26.4 to 19.5; delay 38 ns; sigma 0.77 on the first 8 samples (run stopped).
3. G: E with stage 2 at 2 uA (S1 and S3 doubled, S2 widened) and its PMOS at W/L 0.84/1: delay
   32 ns at tt (29 ss, 35 ff); sigma 0.46 LSB over the first 20 samples (run stopped to refit the
   counts), mean +0.38 before the refit; the schematic of G without wire loads gave 0.27 over 16.

**Fix.** G, with the unit counts refitted at tt (layout H, committed). Stage 2 draws 1 uA more in
each comparator (~3.6 uW at 1.8 V). The schematic's estimated loads on these nodes now follow the
extraction (10 to 20 fF). On H, local CI runs of 7012eed and 80297c8: mean -0.22, sigma 0.55,
mean - 3 sigma -1.87, mean + 3 sigma +1.42 LSB (30 samples): met, with 0.13 LSB to spare. Analog power
at tt went from 34.1 uW (schematic) to 42.3 uW (extracted core with the 2 uA stage 2).
