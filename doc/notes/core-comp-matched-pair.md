# Core: the two comparators drawn as a matched pair

**Seen.** On the layout of f45f6d1 the whole ADC strobed once at ff while the input sat 0.83 LSB
from code 52's level. The ramps crossed VREF 2.01 ns apart there, the comparator outputs 3.37 ns
apart, past the gate's 3.24 ns. Every port spine ran left of the array, so CMP_V's bus crossed the
DTC half of the comparator row and coupled 0.50 fF into the DTC comparator's o2 (0.25 into s1,
0.15 into s2): when the VTC fired first the DTC comparator fired 1.35 ns late at ff. The row's
halves were mirrored in device order only (taps and gate contacts on the left in both), and the
DTC comparator's o1, o2 and tail carried 3 to 7% more capacitance.

**Fix** (layout/atilev_core.py, checked on each extraction with `signoff extract`):
- The VTC half of the switch row and of the comparator row is the DTC half drawn through a mirror
  about the floorplan's axis (taps, gate contacts and stubs included), on its twin nets.
- CMP_V's spine is CMP_D's mirror image right of the array, VIN's beside it; no VTC net's bus
  crosses the DTC half, and no coupling from one half's nets into the other comparator's inner
  nodes is left in the extraction (the two top plates' strips, 5.9 fF, and the two ramp spines on
  the axis, 4.1 fF, are shared by both sides alike).
- Where the left spines cross the DTC comparator, VSS dummies of metal4 cross the VTC comparator
  at the mirrored places, tied to VSS; the blanking stage sits on the axis between the halves.
- The comparator row's tracks: quiet nodes (o1, o2, d1, ramp, s1, s2) nearest the devices with
  free tracks between them, a VSS shield track between them and the outputs (cd, CMP_D, chgk); the
  load mirror beside the pair, so o1 runs over the pair alone.
- Extracted, VTC against DTC: o1 9.06 / 9.06 fF (12.7 / 13.5 before), o2 11.70 / 11.68 (12.9 /
  13.8), d1 16.18 / 16.29, tail 34.2 / 33.6.

**Skew row.** `benches/skew.sp` on the extracted core: each side's delay from its ramp's VREF
crossing to its output, with VIN 1 LSB above and below the levels of codes 1, 32 and 62;
comp_skew is the worst difference in LSB_t (limit 0.1). On the committed layout (`signoff sim`
of the skew bench, tt / ss / ff): 0.042 / 0.094 / 0.053 with the common tolerance set
(`klu chgtol=1e-15 trtol=1`), 0.034 / 0.055 / 0.039 with reltol = 1e-4 added. The two differ by
0.04 LSB_t at ss, more than the row can spare, so signoff/atilev_core.toml integrates with
reltol = 1e-4 (~175 s a skew run against ~65 s; the levels moved by under 0.002 LSB). The VTC side
is the faster one in most cases, more so when it fires first. Before the two converters' total
capacitances were evened (note "levels over the MIM corner"; DTC 4% above the VTC) the row read
0.107 / 0.174 / 0.166 (common set).
