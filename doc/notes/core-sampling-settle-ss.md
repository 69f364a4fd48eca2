# Core: the VTC top plate did not settle to VIN 0.9 V at ss

**Seen.** Levels bench, ss_1v71_0C: level error at code 63 was -0.45 LSB (codes 0 and 32 within
0.04). The VTC top plate ended the sample phase at 0.8994 V with VIN at 0.8957 V.

**Cause.** The ramp leaves the top plate at ~1.5 V; the sampling gate must bring it down to VIN
within the 490 ns sample phase. At 1.71 V, 0 C, ss, with VIN 0.9 V the regular PMOS half (Vsg 0.9 V,
|Vt| ~1 V) is off and the NMOS half (Vgs 0.81 V with body effect) is near threshold, so the last
few mV settle very slowly.

**Fix.** The PMOS half is pfet_01v8_lvt (in both converters' gates, so C_s stays equal). The NMOS
half stays regular (see the note on the DTC's leak). ss code 63 now +0.10 LSB.
