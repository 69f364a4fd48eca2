# Layout: the extracted top plates carry ~4% of C_T that does not scale, not 0.5%

**Seen.** `signoff run signoff/atilev_core.toml --only pex` (commit 2f724e0): top_v 113.8 fF of
wiring, 66.4 fF of it to its own bottom plates, 31.3 fF to VSS, 5.9 fF to top_d, the rest to ramp_v,
VIN and the DTC's bottom plates: 47.5 fF (4.4% of C_T) that is not its own bottom plates. top_d
111.7 fF, 69 fF to its own bottom plates, 26.8 fF to VSS: 42.5 fF (3.9%) not. The coupling to a
converter's own bottom plates is ~0.58 fF a unit in every group, so it scales with the bit weights.
The part to VSS does not switch.

**Cause.** Extracting a lone 2 x 2 um unit with Magic (sky130A tech, the same commands as signoff's
extraction) gives 0.21 to 0.23 fF from the top plate to the substrate, whether the metal4 over it is
0.6, 1.6 or 2.0 um wide and whether the bottom plate encloses the MIM by 0.14, 0.4 or 0.8 um. Magic
holds the MIM in its metal3 plane, so the metal3-to-substrate area and perimeter capacitance under
the MIM goes to the MIM's own node, the top plate, although in the drawn structure the bottom plate
lies between the top plate and the substrate. Over 117 units that is ~26 fF a converter, ~2.4% of
C_T; the joiners, hops, strip ends and switch row add ~15 fF. Shields of metal2 on each unit's own
plate net under the gaps between units, and a wider gap to the ring rows, moved the VSS part by less
than 1 fF.

**Consequence.** The VSS part does not follow the MIM corner (+21.6% / -18.7%), so it tilts the
levels across corners: ~0.2% of the level per 1% of C_T at ss, more at ff (see "levels of the
extracted core"). The unit counts are set at tt from the extracted levels; the corners keep the
tilt.
