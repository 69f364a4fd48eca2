# Layout: the extracted top plates carry ~4% of C_T that does not scale, not 0.5%

**Seen.** `signoff run signoff/atilev_core.toml --only pex` (commit 2f724e0): top_v 113.8 fF of
wiring, 66.4 fF of it to its own bottom plates, 31.3 fF to VSS, 5.9 fF to top_d, the rest to ramp_v,
VIN and the DTC's bottom plates: 47.5 fF (4.4% of C_T) that is not its own bottom plates. top_d
111.7 fF, 69 fF to its own bottom plates, 26.8 fF to VSS: 42.5 fF (3.9%) not. The coupling to a
converter's own bottom plates is ~0.57 to 0.63 fF a unit in every group, so it scales with the bit
weights. The rest does not follow the MIM corner (+21.6% / -18.7%) and tilts the levels across
corners.

**Where it lies** (Magic on copies of the drawn GDS, same extraction style as signoff's):
- A metal2 plate under every MIM on its own bottom-plate net moved the VSS part by less than 1 fF
  (31.6 fF with it). An earlier guess, that Magic gives the top plate the substrate capacitance
  under each MIM, was wrong: a lone unit's 0.22 fF is fringe to open ground, which the array's
  neighbours shield.
- With the via4 layer removed, so that each row's metal4 strip, the metal5 joiner with its hops,
  and the switch-row bus come out as nets of their own: joiner and hops 12.2 fF to VSS (VTC) and
  11.1 (DTC); each inner row's strip 1.5 to 1.9 fF; the two edge rows, next to the ring of dummies,
  3.8 and 4.0 fF (both are VTC rows, as the point-symmetric array puts rows 0 and 11 together);
  the bus and switches the remaining ~5 fF. top_v to top_d, 5.9 fF, is the strips of the two rows
  of a pair, 6.7 um apart across their channel.

**What cancels and what does not.** With W_v the VTC top plate's fixed capacitance and B the DTC's
(its top plate's fixed wiring plus the ramp nodes' difference C_rd - C_rv), a MIM change e moves
level k by about VREF e (B - a_k W_v) / C_V, a_k = 1 - VIN_k / VREF (0.72 at code 0, 0.19 at code
63). B gives the same shift at every code; W_v a tilt. Netlist runs confirmed the split (levels
bench, extracted core, tt and ff, with the top plates' fixed couplings deleted from the netlist:
the tt-to-ff shift fell from -0.68 / -1.03 / -1.27 to -0.54 / -0.60 / -0.73 LSB at codes 0 / 32 /
63, and the rest went with the ramp nodes' and comparators' asymmetric couplings).

**Fix.** Not a smaller W: every route of the top plate has a fixed capacitance of this size. Two
steps instead (note "levels of the extracted core"): the source rows' tracks mirrored about VDD
so that the two ramp nodes and source nodes carry equal couplings, and a fixed charge on ramp_v (an
nfet of 2 x 2.2 um, gate on the ramp node) that brings B to about half of W_v, so that the tilt
centres on the range instead of adding to an offset. What is left is the tilt from W_v.
