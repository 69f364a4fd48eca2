# Core: levels of the extracted core, and the unit counts fitted to them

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
| committed: mirrored, counts as on the schematic | 116.79, 21.29 | -2.25 / -3.70 / -4.77 | -1.78 / -2.97 / -3.85 | -2.93 / -4.74 / -6.04 |

**Fit.** With VIN_k = VREF (1 - (C_D - C_sw,k)/C_V), one Cu more on C_V moves a level by
(VREF - VIN_k)/C_V (+0.72 LSB at code 0, +0.19 at code 63) and one Cu more on C_D by -1 LSB.
Two runs at tt fixed both, to within the -0.16 LSB bow at code 32 (bit 5 against bits 0..4).

**Why the corners move.** The refit counts take ~4.6 Cu of C_V and ~5.3 Cu of C_D out of MIM to
make room for wiring and couplings that do not follow the MIM corner; the ss-to-tt shift of the
earlier runs (+0.31 at code 0 to +0.85 at code 63) fits ~45 fF of such capacitance on the VTC's
top plate (note "the extracted top plates carry ~4% of C_T that does not scale"). To hold 0.15 LSB at ss and ff it must come down to
~5 fF, the 0.5% of C_T that the plan allows for C_s. The refit counts are not committed: the
schematic keeps its own, which signoff/atilev.toml still simulates, and the layout matches it.

**Offset on the committed layout.** `signoff sim` of the offset bench on the extracted core, tt,
30 mismatch samples (commit 2f724e0; 34 min on two cores): offset -4.91 to -2.42 LSB, sigma 0.62
LSB (0.39 on the schematic), mean -3.72; mean - 3 sigma -5.58, mean + 3 sigma -1.85 against
+-2 LSB. The mean is the level error at code 32 of the counts above; the sigma alone would leave
+-1.87 LSB about a centred mean.
