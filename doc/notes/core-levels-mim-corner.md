# Core: levels over the MIM corner, and the DTC top plate's fixed capacitance

**Seen.** `signoff sim signoff/atilev_core.toml levels` on the extracted core, with the MOS trim on
ramp_v removed and the comparator row redrawn as a mirrored pair (commit b0044bb, counts of the
last layout): tt -3.80 / -2.68 / -1.50 LSB at codes 0 / 32 / 63, ss -3.27 / -2.09 / -0.88, ff
-4.49 / -3.42 / -2.27. Against tt, ss moved +0.53 / +0.59 / +0.63 and ff -0.69 / -0.74 / -0.77: an
offset that hardly depends on the code, not the tilt the trim had been placed to centre.

**Cause.** With the ramp nodes reset to 0 and the VTC's top plate sampled at VIN, the balance is
C_V (VREF - VIN) + C_rv VREF = (C_stay + F_D + C_rd) VREF, where C_stay is the DTC's MIM that stays
at VSS for the code and F_D the DTC top plate's capacitance to nets that stay put (VSS, bp_r, VDD,
the phases). F_D and the ramp nodes are charged from 0 each conversion: an offset term, which does
not follow the MIM corner, while C_V and C_stay do. The levels hold over the MIM corner when
(1) every bit carries the VTC top plate's fixed capacitance per Cu (~0.85 fF) and (2) F_D - (that
share of C_r) equals C_rv - C_rd. On b0044bb's extraction top_d had 27.1 fF to VSS, 1.9 to bp_v,
2.5 to VDD and the phases, and its bits 0.58 to 0.63 fF a Cu; the ramp nodes 68.2 and 66.2 fF.

**Where top_d's VSS share lay** (Magic on copies of the GDS with via4 removed and the strips and
the switch-row bus labelled, `signoff extract`'s own script): the joiner and its hops 10.9 fF, the
switch-row bus and switches 5.9, each DTC strip 1.2 to 1.5 (7.8), the strips' ends at the ring
dummies 5.1. A shield that removes VSS adds more capacitance than it removes: a 2 um metal4 shield
under the joiner added 9.7 fF and took 1.4 from VSS.

**Changes, each from extractions** (seconds each):
- the DTC rows' end dummies on bp_o (always switched, so outside every balance), two of them on
  bits 1 and 0; an empty DTC slot gets a bp_o plate under the strip;
- the DTC's joiner 6 um wide over a metal4 shield 1 um wider on each side, in segments: 80% on
  bits 5 to 2 by weight, 20% on bp_o, each tied by a metal3 riser to its own track;
- bp_o shield tracks on both sides of the DTC's top-plate bus in the switch row;
- top_d to VSS 27.1 -> 18.3 fF; the bits 0.93 to 1.06 fF a Cu (bits 1 and 0: 0.73, 0.82);
- the ramp-node balance: a metal4 plate on ramp_v over a VSS metal3 plate right of the array,
  10 x 32 um (ramp_v 105.2 fF of wiring against ramp_d's 66.0), which is charged from 0 like F_D. Metal on both sides, so it does not move
  with the transistor corner, as the MOS trim's charge did; it also evens the two converters' total
  capacitance (~1337 fF each, MIM at 9.52 fF a Cu), so both ramps have the same slope at the
  comparators.

**Attempts** (levels bench, extracted core; shifts are ss and ff against tt at codes 0 / 32 / 63):

| layout | tt | ss - tt | ff - tt |
| --- | --- | --- | --- |
| b0044bb, trim removed, mirrored comparators | -3.80 / -2.68 / -1.50 | +0.53 / +0.59 / +0.63 | -0.69 / -0.74 / -0.77 |
| 1: shields, balance plate 10 x 20 um, counts not refitted | -1.22 / -0.08 / +1.01 | +0.13 / +0.19 / +0.36 | -0.14 / -0.22 / -0.31 |
| 2: 1, counts refitted at tt (VTC 116.51 Cu, C_r 21.01) | +0.21 / +0.07 / -0.10 | +0.09 / +0.15 / +0.23 | -0.07 / -0.15 / -0.23 |
| 2 with 60% of the shield on the bits | +0.75 / +0.32 / -0.09 | -0.00 / +0.10 / +0.23 | +0.04 / -0.11 / -0.23 |
| 2 with the plate 10 x 30 um | +1.23 / +1.10 / +0.93 | -0.06 / -0.02 / +0.14 | +0.15 / +0.02 / -0.06 |
| 3: joiner 6 um, plate 10 x 35 um | +1.00 / +1.26 / +1.42 | -0.01 / -0.02 / +0.09 | +0.05 / +0.06 / +0.02 |
| 3, counts refitted at tt (VTC 117.30 Cu, C_r 22.58) | +0.01 / +0.06 / +0.02 | ss: -0.01 / +0.02 / +0.03 | ff: +0.09 / +0.13 / +0.09 |
| 4: 3 with the plate 10 x 24 um, not refitted | -1.10 / -1.06 / -1.08 | +0.15 / +0.14 / +0.12 | -0.15 / -0.15 / -0.14 |
| 5: plate 10 x 32 um, counts refitted at tt (VTC 117.33 Cu, C_r 22.31), committed | -0.02 / +0.02 / -0.02 | ss: -0.01 / +0.02 / +0.02 | ff: +0.00 / +0.04 / -0.01 |

Rows 3 and 5 give the levels themselves at ss and ff, not shifts; rows 3 to 5 ran with
reltol = 1e-4 added, as signoff/atilev_core.toml now does. The two sensitivity rows fixed layout
3: the bits' share moves code 0 only, the plate every code. Layout 3 left the crossings that pair
the MIM corner against the transistors' up to +0.40 LSB (ss, MIM low); the plate's size trades
that against sign-off's corners, which row 4 shows (a plate that cancels the MIM corner leaves the
transistors' own +-0.15 at ss and ff). Row 5 sits between: sign-off's corners within 0.04 LSB, the
crossings within 0.15 but for ss with MIM low (+0.31) and ff with MIM high (-0.16), doc/crossings.rst.
Refit rule: note "levels of the extracted core".
