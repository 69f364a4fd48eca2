# Core: comparator fired a false pulse ~7 ns after CHG

**Seen.** Levels bench, tt, first cut of atilev_comp: in the conversions at VIN 0.9 V both CMP_V and
CMP_D rose ~7 ns after CHG, fell ~9 ns later, then rose again at the real crossing. The measures
counted the false edge and the code-63 figures came out as nonsense (T_V = 6.7 ns).

**Cause.** While CHG is low the ramp node (INP) is held at VSS. The mirror side of the input pair
then carries nothing, so INN's device cannot conduct either (its drain has no current source) and
the tail node falls to ~0 V. When the connect switch joins the ramp node to the top plate, INP jumps
to ~0.9 V against a tail at 0 V: the INP device turns hard on, the mirror drives the first stage's
output up before the tail recovers, and the gain stage trips.

**Fix.** A third device on INN (M2B, W/L 2/2, drain at VDD) carries the tail current while INP is
low and holds the tail near its working level (~0.5 V). INP's jump to 0.3..0.9 V then leaves the
INP device off until the ramp nears VREF. It takes ~15% of the pair's gm at the crossing. Covered by
the levels bench (T_V, T_D from the first output edge after each CHG rise) at three corners.
