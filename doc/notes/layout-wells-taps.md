# Layout: nwell slivers and a source unit too far from its tap

**Seen.** Same first DRC: four nwell.1 (width < 0.84 um) slivers 0.06 um tall in the cascode and
comparator rows, and one LU.3 (P-diff 15 um or more from an N-tap) on a 13 um long source unit.

**Cause.** Adjacent PMOS wells of one body were merged by growing and shrinking them, which left
a step where two wells differed in height by 0.06 um. Each device had its tap on the left only.

**Fix.** The wells of a row and body span the row's full well height before merging; a device
longer than 8 um gets a second tap on its right.
