# Vernier bench: '>' in a control-section expression is an output redirect

## What was seen
The first Vernier runs printed thresholds 0.5, 2.1, 3.3, 4.5, 4.7, 7.1, 6.9 LSB_t and 56 or 57
"bubbles" in 41 conversions; a later run stopped with "ambiguous output redirect".

## Cause
In ngspice's control language, '>' (and '<') in a `let` line is taken as output redirection, so
`let b1 = v(th1)[ip] > $vhs` did not compare anything and the bit values were garbage.

## Fix
The relational operators are written gt, lt in every control line of the time benches.
