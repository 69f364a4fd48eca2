# Core and time subtractor: the gate opens below 1 LSB at ss (open: the tolerance set)

**Seen.** benches/gatewin.sp at ss_1v71_0C (CI run of commit 8c44e84, deck tolerance reltol = 1e-4,
default chgtol): with VIN = V(code) - x LSB at codes 1 and 32, GATE was open at every offset x from
1.6 down to 0.9 LSB; gate_window_lo (>= 1.0 LSB) missed. At tt all six sweeps opened between 1.1
and 1.2 LSB, at ff between 1.0 and 1.4.

**What was known.** The time subtractor alone (gate bench, ss) gated at 1.325 / 1.275 LSB_t and the
core's level errors were +0.001..+0.108 LSB: neither explains a side that opens ~0.4 LSB early. In a
12.6 us cut of the same deck the later comparator fired ~2.3 ns (~0.55 LSB_t) late once the other
had fired, and run without signoff's .spiceinit the residue moved from 1.46 to 1.08 LSB_t: the
result leaned on the simulator's settings.

**Attempts.** Every run below is the schematic, `signoff sim signoff/atilev.toml gatewin --corner
ss_1v71_0C` on a copy; the deck is the regenerated one (offsets 0.6, 0.9..1.6, 1.9 LSB, both sides
bracketed, edges saved to gatewin.csv), which stops with an error when a sweep is not bracketed.

1. ~2 pF of MOS capacitance on VREF at the two comparators (commit 8c44e84): no change (lo 0.85,
   one sweep non-monotonic). The shared VREF input is not the path.
2. Core of commit b4f13be, time blocks with wire loads (gate lc 2.12), the configuration's tolerance
   set only (klu chgtol=1e-15): not bracketed (code 32 above its level opened at 0.6 LSB). In
   gatewin.csv the comparators' delays after their ramps' crossings of VREF scatter from 10.8 to
   19.2 ns from one conversion to the next; in 15 of 62 conversions both outputs rise within 10 ps
   although the ramps crossed more than 1 ns apart; the residue misses the crossings' gap by up to
   6.5 ns (1.6 LSB_t).
3. The same with the time blocks as in commit e62c090 (no wire loads): delays 10.3..18.3 ns, 3
   coincident, not bracketed. The loads are not the cause.
4. The same as 2 with the time subtractor on a second bias cell of its own (no delay cell on the
   comparators' NB): delays 10.8..18.4 ns, 8 coincident, not bracketed. The delay cells' kicks on
   NB are not the cause.
5. Core of commit e62c090 with the loaded time blocks: delays 9.9..19.1 ns, 11 coincident.
6. 4 (one bias cell again) and 5 with `.option reltol=1e-4` added to the deck: delays 17.2..18.0
   and 16.5..17.4 ns, none coincident, every residue within 0.26 ns of its crossings' gap. Core
   b4f13be: lo 1.15, hi 1.35 LSB, monotonic; core e62c090: lo 1.15, hi 1.45, monotonic. CPU time
   13.5 min against 3.6 min (machine loaded with other runs).

7. Commit abd71e7 (these time blocks, gatewin as committed), tt and ff. Under the configuration's set
   only: not bracketed at either (comparator delays 11.0..20.6 ns at tt and 13.8..23.3 ns at ff;
   27 and 36 of 62 conversions coincident). With reltol=1e-4 added: delays 18.7..19.5 and
   20.4..21.3 ns, none coincident; tt lo 1.25, hi 1.35 LSB; ff lo 1.15, hi 1.25; monotonic at both.
   (The ss run of attempt 6 had the same cells and deck as abd71e7.)

**Cause.** The configuration's tolerance set (klu chgtol=1e-15, default reltol 1e-3) does not time
the comparators: near its trip point the comparator's second stage is a high-gain node, and at
reltol 1e-3 the step taken there lets an edge land several ns off, or lets one comparator's
switching carry the other over. The circuit itself gates within the window at ss.

**Fix.** Not in the time blocks: the configuration's [spice] options need reltol=1e-4 beside klu
chgtol=1e-15 for every bench that times the comparators (gatewin, and the whole-ADC benches,
whose residues pass the same comparators). Until then gate_window_lo and gate_window_hi stay
pending at ss.
