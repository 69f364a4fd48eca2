# Gate and Vernier benches: figures lost after linearize

## What was seen
The first run of the rewritten gate bench (tt) printed every figure empty, with
"vector lsbt2 is not available" and "&gpos: no such variable", though each measure had found
its event.

## Cause
`linearize` makes a new plot and makes it current; vectors made by `let` in the transient's plot
are not seen from it. The GATE and SIGN_A reads came before the figures were echoed.

## Fix
Both benches echo every figure taken from the transient before `linearize`, and keep the two
values the last check needs as strings (`set glos = "$&glo"`).
