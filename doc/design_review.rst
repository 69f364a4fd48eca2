Atilev design review
====================

The plan (Atilev architecture) was reviewed before any design work, by reading and hand
calculation against the specification and the locked limits (Atilev design review). A second
reading of the plan and the specification added DR-9 and DR-10; nothing was simulated for either
finding when it was made. This table keeps each failing case, its severity, the fix, and the row,
bench or run that covers it in this project now, or "not covered yet" with the reason.

The review of the first cut (whole ADC at three corners, schematic) added DR-11 to DR-15; each
was worked through the landed circuit and its run costs before the fix. The review of the drawn
core (on CI's extracted netlist, with short runs on copies) added DR-16 to DR-25; DR-21 to DR-24
belong to later work and stand open below. DR-26 came from a run at a crossing, DR-27 from the model's mismatch sample at ss.

Views: "schematic" is the hand-written transistor netlist with estimated wire loads; "extracted"
is the drawn core's netlist with its capacitances, simulated with the rest as schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - The DTC's start levels lose the charge of its top-plate parasitics (comparator input pair,
       source drain), which the VTC's top-plate sampling keeps: levels 0.65 to 1.71 LSB low at
       codes 0 to 63, worse at the MIM corners.
     - blocks offset, ramp_error
     - Both ramp nodes are reset to VSS and joined to their top plates at the charge phase, so
       that charge cancels at balance; C_T = 117.33 Cu counts the sampled-side parasitic C_s;
       the DTC's switches replicate the VTC's; C_o and C_r sized on the core bench with the
       comparator attached. Since the core is drawn, the VTC's MIM (112.29 Cu) and C_r (19.19 Cu)
       are fitted to the extraction's levels at tt (doc/notes/core-levels-extracted.md).
     - own rows levels_c0, levels_c32, levels_c63 on the extracted core (signoff/atilev_core.toml,
       three corners); rows offset, ramp_error
   * - DR-2
     - A one-LSB gate sits where the step bench lands (residue 0.83 LSB): with 0.15 LSB of level
       error it fires and strobes; a 1.25 LSB gate with level error lets the ramp error reach 2.
     - blocks step_idle, ramp_error
     - The gate is a delay cell of its own at 1.25 LSB_t; the Vernier's step is 1 LSB_t; the
       window 1 + |e| <= g < 1.5 - |e| is held at every corner; the decoder moves max(1, count).
     - own bench ``gate`` (three corners); own rows gate_window_lo, gate_window_hi,
       gate_window_monotonic (``gatewin``, three corners); rows step_idle, ramp_error
   * - DR-3
     - A ramp started from reset (code 32) never shows codes 0 and 1; code 63 needs the last
       sample.
     - blocks ramp_missing
     - The ramp bench holds 0.3 V for 8 clocks after reset and 0.9 V for 5 clocks after the ramp,
       and counts codes over the whole record.
     - row ramp_missing (benches/ramp.sp)
   * - DR-4
     - Source Vov for matching (0.4 V) and for headroom (0.25 V) contradict: the stack leaves
       saturation below VREF at ss, 1.71 V, or the offset budget breaks.
     - costs offset margin or headroom
     - Sources W*L >= 200 um^2 at Vov ~0.3 V; cascode ~0.15 V switched at its gate; no series
       switch.
     - own bench ``bias`` (the charging copy's compliance at three corners); row offset
   * - DR-5
     - No phase turned the comparator tails off: the power plan was low by ~5 uW and power_dc
       comes to ~0.85.
     - costs power margin; stretch out of reach
     - Comparator budget stated with the tails' mode (see the comparator's header); power_dc
       printed unmet with its figure.
     - rows power, power_dc (benches/power.sp)
   * - DR-6
     - A fixed wiring-coupling allowance a bit does not scale with the MIM corner: -0.50 LSB of
       DNL at ff, up to 0.74 LSB with mixed signs.
     - blocks dnl at ff
     - Every bank unit has the same bottom-plate connection, so the bank scales by count.
     - row dnl on the extracted core (20 samples at ss and ff, the 64 levels built from the bit
       weights, benches/dnl.sp); own rows dnl_nominal (tt, all 64 codes measured, the bank-bit
       fault's target) and dnl_superposition (the DNL from the bit weights against the DNL
       measured, tt) on benches/dnl_sweep.sp
   * - DR-7
     - The SNDR budget had no margin, and the 1.25 LSB dead-band alone gives 33.8 dB.
     - costs margin; stretch out of reach
     - Other errors <= 0.25 LSB rms; sndr_stretch printed unmet.
     - not covered yet: the model is not built (pending)
   * - DR-8
     - The whole-ADC ramp at transistor level is ~15-25 minutes of one core.
     - CI time
     - CI budget rewritten; the ramp's run time recorded.
     - doc/run_times.rst (the ramp's and the whole CI's wall time)
   * - DR-9
     - No row measured the gate threshold against the input: every held residue of the step bench
       is 0.83 LSB, so a gate at 0.90 LSB (ff) or at 2 LSB (ss) passes step, ripple and levels
       while an input 0.95 LSB from its code's level would start the Vernier.
     - hides a step_idle or ramp_error failure
     - An own row at all three corners: the input where GATE switches, for both signs, at codes
       near 0, 32 and 63, between 1.0 and 1.5 LSB from the ideal V(code).
     - own rows gate_window_lo (>= 1.0 LSB), gate_window_hi (<= 1.5 LSB) and
       gate_window_monotonic (0 sweeps) on benches/gatewin.sp: the core and the time subtractor
       at codes 1, 32 and 62, both signs, offsets 0.9 to 1.6 LSB by 0.1, three corners. The case
       held: at ss the gate opens below 0.9 LSB with the DTC first (doc/notes/adc-gate-window-ss.md),
       while step_idle is still 0 there; the deck now integrates with reltol = 1e-4, which brackets
       tt too (doc/notes/adc-gate-window-tt.md)
   * - DR-10
     - A C_s of 1% of C_T, allowed by the plan, does not follow the MIM corner: at cap low the
       code-63 level moves 0.22 LSB, at cap high 0.17 LSB, past the 0.15 LSB level budget.
     - blocks the level budget at the capacitor corners
     - C_s <= 0.5% of C_T, with its estimate in the schematic before the array is drawn.
     - the core's schematic carries C_s ~0.54 Cu (0.46% of C_T: a 2 fF ``* WIRE`` top-plate load
       and the switch junctions) and sizes C_o and C_r with it; own bench ``levels`` at ss and ff.
       The drawn core (layout/atilev_core.py) extracts ~47 fF (VTC) and ~42 fF (DTC) of top-plate
       wiring that does not follow the MIM corner, 4% of C_T, and no route of the top plate came
       smaller (doc/notes/layout-top-plate-parasitic.md): the case holds. Since the redraw of
       DR-17 the bits carry the VTC's fixed capacitance per Cu, and what stays fixed on the DTC's
       top plate is balanced by a metal plate on ramp_v; the levels of the extracted core are
       within 0.04 LSB at three corners (own rows levels_c0, levels_c32, levels_c63 in
       signoff/atilev_core.toml; doc/notes/core-levels-mim-corner.md)
   * - DR-11
     - Enable start-up: PB carries ~5 pF of source gates slewed by 1 uA, so after EN the bias lines
       settle in ~4-5 us at ss, while the logic ran its first conversion 1.5-2.5 us after EN; no
       bench raised EN during a run.
     - can break the first codes after every enable; untested
     - The logic holds ENS low for five more clocks after its two-flop enable synchroniser, so
       the first conversion starts 7.5 to 8.5 us after EN rises (rtl/atilev_logic.sv, WAIT).
       Atilev has no feedback amplifier and no self-biased block: the bias is a mirror of IS.
     - own rows startup_clocks and startup_wrong_moves on the step bench's run (benches/step.sp:
       EN rises at 5.3 us from a transient with the bias off, input 0.4 V until the step, three
       corners); the logic's reset test and seeded rule check follow the wait
   * - DR-12
     - The ripple bench was nearly blind: its input, 0.6 V, is the 31/32 bin edge, so codes 31 to
       33 all pass, and the reset code is mid-scale, so the loop never tracked under ripple.
     - misleads
     - The input reaches mid-scale by tracking from 0.55 V after reset; strobes are counted over
       the same two judged ripple periods.
     - row ripple and own row ripple_strobes (0 strobes) on benches/ripple.sp, three corners
   * - DR-13
     - Estimated wire loads were missing on the ramp nodes, the comparators' inner nodes, the
       delay cells' X nodes and the arbiters; 1.5 fF on each X node lengthens g by ~11%.
     - erodes margin; likely fails own rows once drawn
     - Every routed node of a block that stays schematic carries an estimated load with its
       route length (``* WIRE`` in the cells and at the top level); lc retuned with them; the
       drawn core's own wires come from its extraction. There the comparators' inner nodes came
       out at 10 to 20 fF against 0.5 to 1 fF estimated: their delay rose from 18 to 48 ns and
       the offset sigma from 0.38 to 0.73 LSB. Their row was compacted and stage 2 given 2 uA
       (doc/notes/core-comp-offset-extracted.md); the schematic's estimates follow the extraction.
     - own rows gate_window_lo, gate_window_hi, gate_window_monotonic and the gate and Vernier
       block rows at three corners; own row on the levels bench of the extracted core
   * - DR-14
     - The gate was characterised apart from the comparators, and the decks used three
       tolerance sets; the ss miss of gate_window_lo (0.85) came from a sweep that never
       bracketed the threshold, integrated without the charge tolerance the timing needs.
     - misleads; one own row missed
     - One tolerance set for every transient, the configuration's [spice] options (KLU,
       chgtol = 1e-15, trtol = 1: the block decks hold no XSPICE device, so ngspice left them
       trtol = 7, which timed the comparators up to 10 ns off); the gate-window sweep brackets
       the threshold on both sides, and an unbracketed sweep is an error; the comparator edges
       are saved. reltol = 1e-4 brackets every sweep but doubles the CI's CPU time.
     - own rows gate_window_lo, gate_window_hi, gate_window_monotonic at three corners
       (doc/notes/adc-gate-window-ss.md, doc/notes/adc-sim-tolerance.md)
   * - DR-15
     - CI cost is the circuit, not a setting: ~600 MOSFETs with five internal nodes each, ~1500
       accepted points a conversion; the continuous 128 us ramp took 67 minutes and CI 85.
     - blocks every later landing
     - KLU in every transient; the ramp runs as five overlapping pieces in parallel, each entered
       from reset and held at its start level until the code has tracked plus two clocks, judged
       from its third ramp conversion (the first piece once tracked); the power bench runs the
       sine's two half periods and the DC input (6 conversions) as three pieces; step and ripple
       records cut, and the start-up rows read from the step bench's run; the bank-bit fault aims
       at a nominal row at tt on the 8-code dnl bench; the dnl row's 40 samples build the 64
       levels from the bit weights (8 codes a run instead of 64, ~8x less CPU;
       doc/notes/core-dnl-bit-weights.md); the offset and levels benches of the core take the
       whole-ADC decks' 10 ns maximum step instead of 0.2 ns (~4.5x less CPU, offsets within
       0.005 LSB; doc/notes/core-bench-max-step.md); the two sign-off runs share the cores.
     - doc/run_times.rst (each bench's wall and summed run time from the last local CI run: about
       an hour on 8 cores, past the 45-minute goal, with the measurements that bound it)
   * - DR-16
     - The idle strobe at ff is the layout: CMP_V's bus crossed the DTC half of the comparator row
       and coupled 0.50 fF into the DTC comparator's o2; the row's halves were mirrored in device
       order only, and the DTC comparator's o1, o2 and tail carried 3 to 7% more capacitance. At
       ff the outputs of a 0.83 LSB input came 3.37 ns apart, past the gate.
     - fails step_idle at ff, the gate window at ff and tt
     - The switch and comparator rows' VTC halves drawn as true mirror images of the DTC halves;
       CMP_V's spine (and VIN's) on the VTC's side; VSS dummies where the left spines cross the
       DTC comparator; a VSS shield track between the outputs and o1, o2, s1, s2; the load mirror
       beside the pair (o1 9.06 / 9.06 fF, o2 11.70 / 11.68, VTC / DTC). No coupling from one
       half into the other comparator's inner nodes is left in the extraction
       (doc/notes/core-comp-matched-pair.md).
     - own row comp_skew (benches/skew.sp, signoff/atilev_core.toml, three corners, reltol = 1e-4);
       step_idle and the gate-window rows at three corners on the extracted core
   * - DR-17
     - The levels move with the MIM corner: the DTC top plate's fixed capacitance to static nets
       (27 fF to VSS) is charged from 0 each conversion, an offset term, while the bits carried
       0.58 to 0.63 fF a Cu against the VTC top plate's ~0.85; the MOS trim on ramp_v carried
       charge that follows the transistor corner.
     - fails levels at ss and ff; costs the gate window
     - Trim removed. The bits carry the VTC's fixed capacitance per Cu, from a metal4 shield under
       the DTC's joiner in segments by weight (bits 5 to 2), two end dummies (bits 1 and 0); what
       would stay at VSS moved onto bp_o (end dummies, the shield's rest, shields beside the
       top-plate bus), which is switched at every code. The fixed capacitance left on the DTC top
       plate is balanced by a metal plate on ramp_v (~39 fF), charged from 0 like it: the two ramp
       nodes differ on purpose, and the two converters' totals are equal (~1337 fF), so both
       ramps share their slope. Counts refitted at tt (VTC 117.33 Cu, C_r 22.31 Cu). A deviation from the
       fix as written ("equal ramp-node C"): with 18 fF of top_d's wiring still at VSS after the
       shields, equal ramp nodes left a +-0.6 LSB offset across the MIM corner
       (doc/notes/core-levels-mim-corner.md).
     - own rows levels_c0, levels_c32, levels_c63 at three corners on the extracted core; the
       levels at the crossings (doc/crossings.rst)
   * - DR-18
     - Offset sigma 0.54 LSB on the extraction, 54% of its variance from the comparator's 0.6/4
       load mirror; 0.14 LSB of margin at -3 sigma.
     - thin margin on offset
     - Load mirror at 1.2/8; o1's and o2's wiring cut by a third (12.7 to 9.1 fF, 12.9 to 11.7);
       stage 2 kept at 2 uA (see DR-20). The offset's variance device by device
       (tools/offset_sensitivity.py, doc/notes/core-comp-offset-sensitivity.md).
     - row offset (30 samples, extracted core, within +-1.6 LSB as this project's margin)
   * - DR-19
     - The gate and Vernier delays do not track the charging current over temperature (+14% from
       0 to 100 C); g 0.995 to 1.477 at the crossings.
     - fails own rows at crossings
     - The gate's two stages on a line of their own, NG, with a VREF plate step; the Vernier's
       units copies of NB's L = 0.2 diode (DR-26).
     - own rows gate_g_lo, gate_g_hi, vernier_threshold_error; the crossings (doc/crossings.rst)
   * - DR-20
     - Power 94% static: the comparators drew 14.6 uW always on.
     - thin margin on power; power_dc out of reach
     - The comparator part: each comparator on only while CHG is high (EN = CHG), o1 held low
       while off so that it starts in its resting state, outputs blanked until CHG's rise delayed
       ~40 ns (the earliest crossing at ff comes 94 ns after CHG), tails and sinks on a bias line
       of their own, NBC, which joins bias_settle (doc/notes/core-comp-sleep.md). Stage 2 stays
       at 2 uA: the last Vernier decision at ss already comes close to the logic's budget (row
       late_decision). The PC and NC legs, and the logic's share, are open.
     - rows power (analog figure), bias_settle, late_decision; levels, offset, step, ripple,
       the gate window and start-up with the sleeping comparators
   * - DR-21
     - The SNDR figure depends on the sine's start phase (32.30 to 36.32 dB).
     - the sndr figures mislead
     - Open: the minimum over start phases, the coherent 20.05 kHz figure beside it.
     - not covered yet
   * - DR-22
     - logic_bench misses wrong step sizes; no row reads the rule check.
     - a row that cannot fail
     - Open: the step rule in logic_bench, own row logic_rules, a second logic fault.
     - not covered yet
   * - DR-23
     - agreement cannot tell measured from ideal parameters; the model's g is scaled between two
       benches' LSB_t.
     - a row that cannot fail
     - Open: g and the thresholds in the core's LSB_t, a piece that g decides, the ideal model's
       figure beside agreement.
     - not covered yet
   * - DR-24
     - The logic's 4.8 uW is a trial that nothing reproduces; total_uw is not printed.
     - power row not measured
     - Open: the logic's power measured in the power bench.
     - not covered yet (signoff/pending: power)
   * - DR-25
     - The Vernier and gate rows are measured in their replica's LSB_t, 9-10% longer than the
       core's; in the core's unit the worst threshold error is 1.12 LSB_t at ss.
     - a row that cannot see its figure
     - The gate and Vernier benches take LSB_t from the extracted core (its ramp at code 32 with
       the input held); the cells are sized to it.
     - own rows gate_g_lo, gate_g_hi, vernier_threshold_error
   * - DR-26
     - Gate and Vernier delays followed VDD and temperature, not LSB_t: at ff, 1.89 V, 0 C the
       ripple code held 2 LSB off.
     - spec row missed
     - Gate on line NG with a VREF plate step; Vernier units track VDD.
     - rows ripple_ff_cold, step_*_ff_cold
   * - DR-27
     - At ss, 1.71 V, 0 C under mismatch, T_D - T_V followed VDD: stage 2 and two switches
       barely conducted.
     - spec row missed
     - lvt stage 2, cascode-gate and connect switches.
     - rows sndr, sndr_supply_samples, comp_trip_gain
