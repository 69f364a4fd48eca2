# Layout: the first MIM array broke the bottom-plate spacing rules

**Seen.** First DRC of the drawn core (`signoff run signoff/atilev_core.toml --only drc`): 385 of
KLayout's capm.2b (met3 bottom plates 1.2 um apart) and 5,934 of Magic's capm.11 (a MIM 1.34 um
from any unrelated metal3), plus 28 of Magic's "MiM cap contact width < 0.32 um" at the ends of the
top-plate strips.

**Cause.** Units sat at a 3.2 um pitch (plates 0.92 um apart), and each bottom plate reached its
track through a metal3 stub across the shared channel, 0.8 um from the other row's stub and 0.5 um
from its plate. Metal3 under a MIM counts as bottom plate, the stub with it. The hop from a
top-plate strip to metal5 put its via4 over the last unit's via3 array.

**Fix.** A 3.7 um pitch and 1.25 um between row pairs; each plate keeps only a short metal3 tab,
and a metal2 strip of the same length for every unit crosses the channel to a metal1 track. The
strips start 2.05 um before the first unit, so the via4 clears the MIM. DRC then clean in both
decks.
