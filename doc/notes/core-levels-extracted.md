# Core: levels of the extracted core, and the unit counts fitted to them

The layouts below (up to H) carried a MOS trim on ramp_v; it is gone since the redraw of note
"levels over the MIM corner", which also holds the counts now fitted. The fit rule below stands.

Runs: `signoff sim signoff/atilev_core.toml levels --corner C` (extracted core, parasitics "c",
bias and phases from the schematic), level error at codes 0 / 32 / 63 in LSB; 5 to 7.5 min a
corner. VTC units and C_r as on the schematic unless named.

| layout | VTC, C_r (Cu) | tt | ss | ff |
| --- | --- | --- | --- | --- |
| first, inner nets' spines at the left edge, drivers finger by finger | 116.79, 21.29 | -4.01 / -5.52 / -6.12 | - | - |
| same, drivers of up to 16 stubs a device | 116.79, 21.29 | -4.91 / -6.40 / -7.07 | - | - |
| same, counts fitted at tt | 112.77, 13.47 | +0.34 / -0.02 / +0.39 | +1.31 / +1.19 / +1.83 | - |
| mirrored halves, ramp spines on the axis | 112.77, 13.47 | +3.07 / +2.71 / +2.74 | +3.37 / +3.29 / +3.59 | - |
| same, counts refitted at tt | 112.16, 16.03 | +0.00 / -0.16 / -0.01 | - | -1.01 / -1.68 / -1.81 |
| mirrored, counts as on the schematic (commit 2f724e0) | 116.79, 21.29 | -2.25 / -3.70 / -4.77 | -1.78 / -2.97 / -3.85 | -2.93 / -4.74 / -6.04 |
| A: source rows' tracks mirrored about VDD | 116.79, 21.29 | -2.41 / -3.75 / -4.83 | -1.98 / -3.07 / -3.95 | -2.96 / -4.62 / -5.95 |
| B: A with the ramp-node trim (nfet 2 x 2.2 um on ramp_v) | 116.79, 21.29 | +0.75 / -0.89 / -2.08 | +0.55 / -0.64 / -1.71 | +1.03 / -1.06 / -2.48 |
| C: B, counts fitted at tt | 111.56, 18.16 | +0.09 / +0.11 / +0.45 | +0.01 / +0.27 / +0.87 | +0.34 / +0.03 / +0.02 |
| D: C, counts refitted at tt | 112.29, 18.73 | +0.05 / -0.07 / +0.00 | -0.03 / +0.02 / +0.36 | +0.29 / -0.18 / -0.64 |
| E: D, comparator row compacted (note "offset sigma doubles on the extracted core") | 112.29, 18.73 | +0.39 / +0.19 / +0.34 | +0.20 / +0.31 / +0.70 | +0.72 / +0.17 / +0.02 |
| G: E, comparator stage 2 at 2 uA | 112.29, 18.73 | +0.54 / +0.37 / +0.49 | +0.34 / +0.44 / +0.80 | +0.96 / +0.45 / +0.25 |
| H (committed): G, C_r refitted at tt | 112.29, 19.19 | +0.05 / -0.06 / +0.02 | -0.05 / +0.01 / +0.35 | +0.48 / -0.02 / -0.24 |

Rows A to G: `signoff sim` of the levels bench on copies of the extraction (`extracted =` in a copy
of signoff/atilev_core.toml), 2026-12-21; A and B on the counts of the schematic, C, D and H fitted
with the rule below; H is `signoff sim signoff/atilev_core.toml levels` on the committed layout. B's trim moved every level up by ~3 LSB at tt and turned the corners' shift
from an offset into a tilt about mid-range (note "the extracted top plates carry ~4% of C_T that
does not scale"). What is left, ~0.4 LSB at ss and ~0.9 LSB from code 0 to 63 at ff, is the VTC
top plate's fixed wiring and, at ff, leakage at 100 C; levels_c0 and levels_c63 stay pending at ss and ff.

**Fit.** With VIN_k = VREF (1 - (C_D - C_sw,k)/C_V), one Cu more on C_V moves a level by
(VREF - VIN_k)/C_V (+0.72 LSB at code 0, +0.19 at code 63) and one Cu more on C_D by -1 LSB.
Two runs at tt fixed both, to within the -0.16 LSB bow at code 32 (bit 5 against bits 0..4).

**Why the corners move.** The refit counts take ~4.6 Cu of C_V and ~5.3 Cu of C_D out of MIM to
make room for wiring and couplings that do not follow the MIM corner; the ss-to-tt shift of the
earlier runs (+0.31 at code 0 to +0.85 at code 63) fits ~45 fF of such capacitance on the VTC's
top plate (note "the extracted top plates carry ~4% of C_T that does not scale"). To hold 0.15 LSB at ss and ff it must come down to
~5 fF, the 0.5% of C_T that the plan allows for C_s. Since layout D the schematic's counts are the ones fitted to the extraction, and signoff/atilev.toml
simulates the extracted core.

**Offset on the committed layout.** `signoff sim` of the offset bench on the extracted core, tt,
30 mismatch samples (commit 2f724e0; 34 min on two cores): offset -4.91 to -2.42 LSB, sigma 0.62
LSB (0.39 on the schematic), mean -3.72; mean - 3 sigma -5.58, mean + 3 sigma -1.85 against
+-2 LSB. The mean is the level error at code 32 of the counts above; the sigma alone would leave
+-1.87 LSB about a centred mean.
