# d_cosim: the logic's outputs came 1 ns late

**Seen.** The cosim smoke deck (tt_1v80_27C; dropped since, as the whole-ADC benches run the logic through d_cosim) gave 1.41 ns from CLK's fall to code0's rise on its
buffered pin, with both bridges set to 50 ps.

**Cause.** The d_cosim code model has an output delay parameter of its own, `delay`, which
defaults to 1 ns, like XSPICE's gates and bridges.

**Fix.** The model line sets `delay=50p`; the same deck then gives 0.46 ns (bridges, d_cosim and
the kit buf_2 with 20 fF). The line given for the whole ADC carries it too.
