# Core: the sampling gate's channel charge tilted the levels

**Seen.** Levels bench, ff_1v89_100C, with an lvt PMOS of W/L 2/0.35 in the sampling gates: level
errors 0.00, -0.15, -0.32 LSB at codes 0, 32, 63, a straight line through the codes.

**Cause.** At the sampling edge the gate's channel charge goes mostly to the top plate (1 pF,
low impedance for a 1 ns edge) rather than back through 10 kOhm. In the VTC that charge depends on
VIN (the PMOS carries ~2.4 fC at VIN 0.9 V and almost none at 0.3 V); in the DTC's copy, at VSS, it
does not. The difference acts as a gain error between the converters.

**Fix.** Both halves near minimum: NMOS W/L 0.42/0.15, lvt PMOS 0.84/0.35 (channel charge ~0.7 fC
at most). Ron ~20 kOhm at VIN 0.9 V at ss still settles to < 0.01 LSB. Level errors then (levels
bench, phases from bench sources): tt +0.04/+0.05/+0.00, ss +0.02/+0.05/+0.10, ff 0.00/-0.00/-0.08
LSB at codes 0/32/63; with atilev_phase driving the core and the final comparator: tt
0.00/+0.06/+0.06, ss 0.00/+0.07/+0.14, ff 0.00/-0.00/-0.06. What remains is a corner-dependent tilt
(+0.14 LSB over the range at ss, -0.06 at ff); ss code 63 has only 0.01 LSB left to the 0.15 target.
A bottom-plate-first sampling edge would remove it and needs a phase that the block does not have.
