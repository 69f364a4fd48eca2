# Core: an lvt NMOS in the DTC's reset gate leaked its top plate at ff

**Seen.** Levels bench, ff_1v89_100C, with both halves of the sampling gates made lvt: code 32 went
from -0.08 to -0.15 LSB and code 63 from -0.15 to -0.30 LSB.

**Cause.** The DTC's copy of the sampling gate has its far end at VSS, so during the ramp its NMOS
sits at Vgs = 0 with 0.3..1.1 V across it; an lvt device leaks nA at 100 C and pulls the DTC top
plate down (the VTC's gate sees only the small difference between top plate and VIN).

**Fix.** The NMOS halves stay regular Vt; only the PMOS halves are lvt (their off state has Vgs
> +0.5 V in both converters).
