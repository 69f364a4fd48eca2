# Core: comparator delay 86..110 ns in its first sizing

**Seen.** Comparator scratch bench (INP ramped at 2.8 mV/ns through INN = 1.1 V, output into a
sky130_fd_sc_hd__buf_1 and 10 fF): delay 110 ns at tt and 87 ns at ss, against a 15 ns budget.

**Cause.** The first stage's output node o1 carried the gate of a W/L 4/4 stage-2 PMOS (~140 fF)
and had to swing from its rest at the tail node (~0.45 V) up to the mirror gate (~1.05 V) on the
pair's 0.5 uA. For a ramp input the delay goes as sqrt(C_o1 * swing / (gm * slope)).

**Fix.** (1) Stage 2 is a small regular-Vt PMOS (W/L 0.42/1) that trips with o1 at VDD - Vsg(1 uA),
~0.7 V at ss, so o1 swings ~0.25-0.45 V, and its gate adds only ~4 fF. (2) Pair W/L 5/2 (same
W*L = 10 um^2 for offset, half the drain junction). (3) Tail 2 uA. Scratch bench: 14.0 / 11.3 /
16.7 ns at tt / ss / ff; inside the core (ramp-node crossing to CMP_V, and2 included) 14.4 / 12.2 /
16.1 ns. The budget (<= 15 ns at ss) holds; ff is the slowest corner (its trip point sits highest).
Current 3.1..3.3 uA with the tail at 2 uA and stage 2 at 1 uA.
