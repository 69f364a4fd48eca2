# Atilev

Atilev is analog IP: a 6-bit time-domain level-crossing ADC on SKY130 that digitises a slowly
moving on-die sensor voltage (0.3 to 0.9 V, 9.375 mV a code) at 1 MS/s. Each 1 us clock a
voltage-to-time converter (VTC) ramps from the sampled input and a digital-to-time converter
(DTC) ramps from the level of the code it already holds; a time subtractor says which fired first
and, only when the two are more than a code apart, a 3-bit Vernier converter measures the
difference and the logic moves the code toward the input, at most 7 a clock. While the input stays
within one LSB of its code the Vernier converter stays off, so time-to-digital energy is spent
only when the input moves; both converters share their slope, comparator delay and supply, so
supply ripple from switching logic nearby cancels between them while their comparators and
switches match: over the model bench's ten mismatch samples of the extracted core, T_D - T_V at
mid-scale moves with VDD by at most 3.1 ns/V at ss (about 0.02 LSB_t for 30 mVpp; model bench, extracted core).

Atilev has no feedback amplifier and no self-biased block: its bias is a cascode mirror of the
reference current IS, enabled from the EN pin. After EN rises the logic waits five clocks beyond
its enable synchroniser, so the first conversion starts 7.5 to 8.5 us after EN, once the bias
lines have settled (5.4 to 5.7 us at the crossings); the step bench (`benches/step.sp`) starts with EN
rising mid-run from a transient with the bias off and shows it at three corners (own rows
startup_clocks and startup_wrong_moves).

## Use

This project needs `signoff` (the project's sign-off command, installed on its machines) besides
ngspice, Verilator, Icarus Verilog, Magic, netgen, KLayout and the SKY130 kit under `$PDK_ROOT`.
Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed is on the pending list, `signoff/pending`.

From a fresh clone:

    make demo     # first look, ~5 minutes: the whole ADC from reset on a short step at tt, each
                  # code printed as it comes, the model's codes beside them, build/demo/demo.png
    make ramp     # the main job: the whole ADC on the typical ramp (five pieces in parallel);
                  # prints the codes and writes build/ramp/ramp_codes.png (code against input)
    make layout   # the drawn core, build/layout/atilev_core.gds
    make test     # the tests: builds from source, runs the own tests, `signoff run` on every
                  # configuration in signoff/, prints signoff/pending, run times and the verdicts

`.ci/run` installs what the project uses and calls `make test`; its log ends with signoff's
verdicts. `make crossings` runs each block's shortest bench at the crossings outside CI
(doc/crossings.rst); `make sndr PARAMS=FILE` runs the model's SNDR split on a parameter file
(tests/cases/model_ideal.txt is the ideal one). The datasheet is doc/datasheet.rst.

## Block diagram

```
 VIN --10k--> atilev_core (VTC: sampling gate, ~117 Cu of MIM, mirrored charging source, comparator;
 VREF ------>  DTC: the same structure, C_o + binary bank 32..1 Cu + C_r set by the code;
               comparators on only while CHG, outputs blanked for their start-up) [drawn]
                 | CMP_V, CMP_D
                 v
              atilev_tsub (arbiter -> SIGN_A; OR/NAND steering; 1.25 LSB_t gate, two like stages
                           and a VREF plate step -> GATE; TPV, TNV)
                 |
                 v
              atilev_vernier (7 fast + 7 slow current-starved cells, 7 time comparators -> THERM[7:1])
                 |
                 v
 CLK,RST,EN -> logic (rtl/atilev_logic.sv via d_cosim): enable wait, decoder, accumulator
                 | CODE[5:0], SIGN, STROBE pins; DB[5:0] back to the DTC; ENS to the phases
 atilev_phase: PH_S, PH_R, CHG from CLK      atilev_bias: NB, NBC, NC, NG, PB, PC lines from IS (1 uA)
```

Cells (one block a file, hand-written SPICE): `cells/atilev_bias.spice`, `atilev_phase`,
`atilev_comp`, `atilev_capbank`, `atilev_core`, `atilev_dcell`, `atilev_tcomp`, `atilev_tsub`,
`atilev_vernier`, and the top level `atilev_adc` (the benches include it). The core is drawn by
`layout/atilev_core.py` (doc/core_layout.png, drawn from the GDS by `tools/plot_layout.py`), and every bench that holds it simulates its
extraction.

## How the long benches run

The whole ADC at transistor level costs ~25 s of one core a conversion at tt with the common tolerance
set (`klu chgtol=1e-15 trtol=1`, every configuration's [spice] options); reltol = 1e-4 doubles
that and would take CI past its 120 minutes (doc/notes/adc-sim-tolerance.md). Two short places
take it all the same: the gate-window deck, whose gate races in a few hundred ps
(doc/notes/adc-gate-window-tt.md), and the drawn core's own configuration, whose skew row
resolves ~0.2 ns (doc/notes/core-comp-matched-pair.md). So:

- ramp (ramp_error, ramp_missing): the 128 us ramp runs as five overlapping pieces in parallel
  (`tools/atilev_pieces.py ramp`, one ngspice thread each). Each piece enters from reset and holds
  its start level until the code has tracked from mid-scale (at most 7 codes a clock) plus two
  clocks (2 to 7 clocks), then follows the ramp's own slope (0.6 V over 128 us) over ramp
  conversions 0-27, 25-53, 51-79, 77-104 and 102-128; the last holds 0.9 V for 2 clocks after. The
  first piece is judged once tracked (its hold at 0.3 V is the ramp's own), the others from their
  third ramp conversion, and codes count over the ramp conversions of all pieces.
- power: the 20 kHz sine's two half periods (25 conversions each) and the DC input (6) run as
  three pieces in parallel, each from reset with the input at mid-scale; the sine's power is the
  mean of the two halves.
- step and ripple are plain decks, cut to what their figures need; the step bench starts with EN
  rising from a transient with the bias off, and its run also gives the start-up rows.
- dnl (20 mismatch samples at ss and at ff): each run measures codes 0, 1, 2, 4, 8, 16, 32 and 63
  and builds the 64 levels from the bit weights; the nominal sweep of all 64 codes
  (`benches/dnl_sweep.sp`) checks that DNL against the measured one (own row dnl_superposition).
- offset and levels (the core with its phases and bias) take the whole-ADC decks' 10 ns maximum
  step (doc/notes/core-bench-max-step.md); skew (the two comparators' delays from their ramps'
  crossings, six conversions) and levels run in the drawn core's configuration.
- gatewin (the gate-window rows): the core and time subtractor with the code held, one code a
  piece (codes 1, 32 and 62, three pieces in parallel, `tools/atilev_pieces.py gatewin`), each
  two warm-up conversions at the code's level, then 10 offsets above it and 10 below.
- late (late_decision): the whole ADC at ss with VIN at 0.3 V and the code coming down from
  reset, five conversions; the Vernier's last time comparator must decide by 470 ns after CLK rise.
- model (sndr, sndr_stretch, sndr_supply_samples): `model/run_model.sh` simulates the blocks at the corner
  (`tools/atilev_model_params.py`: the core's slopes, comparator delays, balance levels at codes
  0, 32 and 63, bit weights and supply sensitivity, nominal and one mismatch sample drawn with the
  bench's own seed; the gate and Vernier decks; the comparator's .noise estimate), writes the
  model's parameter files, then runs the model (model/atilev_model.sv around rtl/atilev_logic.sv,
  Icarus) on 20,050 conversions of the 20 kHz sine and fits the sine at its known frequency:
  sndr_db with every term on, and quantisation, mismatch, noise and ripple each alone. The
  supply decks also run at nine more seeds: the ten samples' sensitivity is printed
  (supply_sens_least_ns_per_v, supply_sens_greatest_ns_per_v in the bench's log and supply_samples.txt) and the model reruns on the first sample with each
  of them (`tools/atilev_supply_sndr.py`: sndr_supply_samples, the worst).
- comp (comp_trip_gain): `benches/model_noise.sp` alone, the comparator with its bias held at its
  trip (INN at VREF, INP where OUT turns, found by a DC sweep): the first stage's gain there.
- agreement: the ramp bench runs the same block simulations at tt (nominal) beside its pieces and
  the model on each piece's input (`tools/atilev_model_ramp.py`, model/ramp_tb.sv), and prints
  ramp.model_mad_lsb over the judged conversions.
- logic: `tests/logic/run.sh` runs the reset test, the seeded rule check and the self-checking bench
  around the model (tests/logic/logic_tb.sv: logic.failures) in Icarus.
- flow (flow_route, flow_setup, flow_hold): `flow/run.sh` takes the logic through the kit's stock
  OpenROAD flow on sky130hd (Yosys with its slang front end, one core, ~5 minutes), with
  flow/atilev_logic.sdc (1 MHz, falling-edge flops, the analog inputs settled 30 ns before CLK fall
  and held 5 ns after it), repairs at the slow (ss 100 C 1.60 V) and fast (ff -40 C 1.95 V)
  Liberty corners, then times the routed design with the flow's parasitics in OpenSTA, one corner
  a session with a 5% early and late derate.
- the two sign-off runs share the cores: the drawn core's configuration a quarter, the whole
  ADC's one and a half slots a core (`tools/signoff_all.sh`).

doc/run_times.rst gives the benches' wall and summed run times of the last local CI runs (40.5
minutes on 8 cores in run M, against the 45 minutes that the review set, with this machine's
earlier runs and an estimate for 2 cores); every CI log ends with its own.

## Results

Views: "extracted" is the drawn core's netlist with its wiring capacitance (Magic, "c"), simulated
with the other blocks from their hand-written netlists (with estimated wire loads); every bench that
holds the core uses it. "schematic" is the hand-written netlists alone. "model" is the real-number
model on block parameters simulated at the same corner; "routed" is the logic after the flow.

Runs, all with one ngspice thread a run and the configurations' tolerance set
`klu chgtol=1e-15 trtol=1` (with reltol = 1e-4 added in the gate-window deck and in the drawn
core's configuration):
- (I) the local `.ci/run` of commit 5c4bfeb (clean clone, empty HOME, the lock beside it;
  2026-12-21, 69.6 minutes on 8 cores, 459.6 minutes of user CPU). Its log ends with:

      signoff run signoff/atilev_core.toml: SIGNOFF PASS atilev_core: 6 passed; not applicable: lef, rebuilt, goals
      signoff run signoff/atilev.toml: SIGNOFF OPEN atilev (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
- (K) the local `.ci/run` of commit f45f6d1 (clean clone, empty HOME; 2026-12-22), run to compare
  this machine with the one where that commit took 41.5 minutes: 55.7 minutes, 411.6 minutes of
  user CPU (doc/run_times.rst).
- (L) the local `.ci/run` of commit aab6f0d (clean clone, empty HOME, the lock beside it;
  2026-12-22, 71.6 minutes on 8 cores, 546.3 minutes of user CPU). It gave every figure of run I
  again, but for the gate window, now run one code a piece: lo at ff 1.25 where run I had 1.15
  (one decision at code 32, 1.2 LSB below its level, residue 3.235 ns against 3.242 in run I,
  the gate's race between them). Its log ends with the same two verdicts as run I's.
- (M) the local `.ci/run` of commit 8ec7863 (clean clone, empty HOME, the lock beside it;
  2026-12-23, 40.5 minutes on 8 cores, 308.8 minutes of user CPU): the gate and the Vernier on
  their new cells and bias line NG, every figure below marked M. Its log ended SIGNOFF PASS for
  the drawn core and SIGNOFF FAIL for the whole ADC on sndr at ss and the gate fault aimed at it,
  both since listed in signoff/pending.
- (N) the local `.ci/run` of commit 787a5f4 (the same circuits and benches as M, with those two
  items listed; clean clone, empty HOME, the lock beside it; 2026-12-23): 38.4 minutes on 8 cores,
  282.9 minutes of user CPU (a model run at tt for the demo's parameters shared the machine for
  its first ~18 minutes), every figure equal to run M's. Its log ends with:

      signoff run signoff/atilev_core.toml: SIGNOFF PASS atilev_core: 6 passed; not applicable: lef, rebuilt, goals
      signoff run signoff/atilev.toml: SIGNOFF OPEN atilev (not signed off): 1 passed; open: spec, faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals
- (J) `signoff sim` runs while designing, on the extracted core of commits 3247df1 and 0cf5919:
  the offset's variance device by device (doc/notes/core-comp-offset-sensitivity.md); and
  `make crossings` on the working tree of 44361ee (doc/crossings.rst).
- (B) the local `.ci/run` of commit b2a8ae1 with `reltol=1e-4` added, stopped after 46 minutes, and
  (C) `signoff sim` runs while designing, both on the core's schematic, for figures quoted as
  references (doc/notes/adc-sim-tolerance.md).

| row | figure | limit | result | view, run | status |
| --- | --- | --- | --- | --- | --- |
| ramp_error | worst \|code - ideal\| once tracked, 0.3 to 0.9 V over 128 us (five pieces) | <= 1 LSB | tt: 1 (138 judged conversions) | extracted, M | met |
| ramp_missing | codes never seen on the ramp's conversions | 0 | tt: 0 | extracted, M | met |
| step_up | clocks to settle within 1 LSB, 0.4 to 0.8 V | <= 8 | tt 6, ss 6, ff 6 | extracted, M | met |
| step_down | the same, 0.8 to 0.4 V | <= 8 | tt 6, ss 6, ff 6 | extracted, M | met |
| step_idle | strobes while the input is within 1 LSB of the code | 0 | tt 0, ss 0, ff 0 | extracted, M | met |
| ripple | worst \|code - ideal\|, mid-scale reached by tracking, 30 mVpp at 100 kHz on VDD | <= 1 LSB | tt 1, ss 1, ff 1 | extracted, M | met |
| ripple_strobes (own) | strobes over the same two ripple periods | 0 | tt 0, ss 0, ff 0 | extracted, M | met |
| ripple_ff_cold (own) | the ripple row at ff, 1.89 V, 0 C | <= 1 LSB | 1 | extracted, M | met |
| step_up_ff_cold, step_down_ff_cold, step_idle_ff_cold (own) | the step rows at ff, 1.89 V, 0 C | <= 8, <= 8, 0 | 6, 6, 0 | extracted, M | met |
| offset | VTC against DTC at mid-scale, 30 mismatch samples, untrimmed | mean +- 3 sigma within +-2 LSB | tt: -1.54 / +1.41 (sigma 0.49) | extracted, M | met, within this project's +-1.6 |
| dnl | worst \|DNL\| of the 64 DTC start levels (from the bit weights), 20 samples a corner | <= 0.5 LSB | ss 0.084 to 0.104, ff 0.107 to 0.128 | extracted, M | met |
| dnl_nominal (own) | the same from the bit weights, no mismatch; the bank fault's target | <= 0.5 LSB | tt 0.099 | extracted, M | met |
| dnl_superposition (own) | DNL from the bit weights against the DNL measured, no mismatch | <= 0.05 LSB | tt 0.018 | extracted, M | met |
| power | VDD + VREF + IS power, 20 kHz sine at -1 dBFS, with the logic | <= 50 uW | tt: 43.4 uW without the logic (39.3 in run I) | extracted, M | pending: the logic's share is not measured |
| power_dc (stretch) | DC-input power over the sine's | <= 0.5 | tt: 0.93 without the logic | extracted, M | printed only; not measured with the logic |
| startup_clocks (own) | clocks from EN (bias off before) until within 1 LSB, input 0.4 V, in the step bench's run | <= 18 | tt 10, ss 10, ff 10 | extracted, M | met |
| startup_wrong_moves (own) | conversions moving away from the input from EN to the step | 0 | tt 0, ss 0, ff 0 | extracted, M | met |
| late_decision (own) | the Vernier's last decision after CLK rise, VIN 0.3 V, the code coming down from reset | <= 470 ns | ss 464.0 (judged at ss only) | extracted, M | met |
| gate_window_lo (own) | lowest input offset from V(code) where GATE opens | >= 1.0 LSB | tt 1.25, ss 1.15, ff 1.15 | extracted, M (one code a piece, at reltol = 1e-4) | met |
| gate_window_hi (own) | highest such offset | <= 1.5 LSB | tt 1.35, ss 1.35, ff 1.25 | extracted, M | met |
| gate_window_monotonic (own) | sweeps where GATE closes again | 0 | tt 0, ss 0, ff 0 | extracted, M | met |
| gate_g_lo, gate_g_hi (own) | the time subtractor's gate g, both signs, in the extracted core's LSB_t | 1.05 to 1.45 LSB_t | tt 1.236 / 1.237, ss 1.251 / 1.251, ff 1.215 / 1.217 | schematic (time blocks; LSB_t extracted), M | met |
| vernier_threshold_error (own) | worst \|threshold k - k\| of the Vernier, in the extracted core's LSB_t | <= 0.5 LSB_t | tt 0.202, ss 0.008, ff 0.248 | schematic (LSB_t extracted), M | met |
| bias_compliance, bias_source_current, bias_np_ratio, bias_settle (own) | the bias lines (NBC and NG counted in bias_settle), loaded with every unit they drive | >= 1.12 V; 2.85 to 3.6 uA; 0.97 to 1.03; <= 7 us | tt 1.445 V, 3.038 uA, 1.0020, 5.52 us; ss 1.375, 3.012, 1.0020, 5.56; ff 1.511, 3.058, 1.0017, 5.55 | schematic, M | met |
| phase_t_no_rise, phase_t_no_fall, phase_chg_hold, phase_ens_low (own) | the phases' non-overlap, CHG after CLK, ENS low | 2 to 5 ns; 2 to 5 ns; >= 5 ns; held | tt 3.22, 3.08, 11.0 ns; ss 4.30, 4.11, 14.2; ff 2.78, 2.63, 9.6; held at each | schematic, M | met |
| logic_reset | logic outputs unknown after reset (Icarus) | 0 | 0 | RTL, M | met |
| levels_c0, levels_c32, levels_c63 (drawn core, own) | balance levels against their bin centres | within +-0.15 LSB | tt -0.02 / +0.02 / -0.02, ss -0.01 / +0.02 / +0.02, ff +0.00 / +0.04 / -0.01 | extracted, M | met |
| comp_skew (drawn core, own) | worst difference of the two comparators' delays from their ramp's VREF crossing, input 1 LSB above and below the levels of codes 1, 32, 62 | <= 0.1 LSB_t | tt 0.035, ss 0.053, ff 0.041 | extracted, M | met |
| drc, lvs, pex (drawn core) | both decks, netgen, Magic "c" | clean, match | clean, matched | extracted, M | met |
| sndr | model SNDR, 20 kHz at -1 dBFS, the corner's block parameters (one mismatch sample of the core) | >= 32 dB | tt 33.77, ss **30.65**, ff 34.22 | model, M | pending: misses at ss (doc/notes/model-sndr-mismatch-supply.md) |
| sndr_stretch (stretch) | the same | >= 34 dB | tt 33.77, ss 30.65 | model, M | printed only; misses at tt and ss |
| sndr split (printed) | quantisation alone / mismatch alone / noise alone / ripple alone | - | 34.34 at every corner / tt 34.06, ss 33.61, ff 34.71 / 34.34 / tt 34.34, ss 33.75, ff 34.34 | model, M | printed |
| agreement | mean \|model code - transistor code\| over the ramp's judged conversions, typical parameters | <= 0.5 LSB | tt 0.000 (138 conversions; the review finds this row blind to a 0.5 LSB shift, DR-23) | model and extracted, M | met |
| logic_bench | failures of the self-checking bench around the model (Icarus, seeded) | 0 | 0 (2197 conversions, 976 strobes, 1036 idle checks, 17 resets, 8 enable waits) | RTL and model, M | met |
| flow_route, flow_setup, flow_hold | the logic through the stock OpenROAD flow, slow and fast with a 5% derate | 0, >= 0 ns, >= 0 ns | 0; 21.78 ns (slow); 0.255 ns (fast) | routed, M | met |

Planted faults, caught in run M: the bank bits 4 and 3 swapped (schematic and layout script;
dnl_nominal), the logic's reset forgetting sign (logic_reset), and one bank unit's bottom plate
strapped to the neighbouring bit in the layout script (LVS). The time subtractor's gate plate
given the stage's whole MIM count (g ~2.5 LSB_t; sndr) was not judged in run M: its target row
fails at ss without it (signoff/pending).

At the crossings outside CI (doc/crossings.rst: every crossing of tt, ss and ff with 1.71 and
1.89 V and 0 and 100 C, and the passives against the transistors) the bias, phases, gate and
Vernier meet every own row (g 1.209 to 1.268 LSB_t, the Vernier's worst threshold error 0.465
LSB_t), and the drawn core's levels meet +-0.15 LSB at ten of the 14; the two that pair the
passives against the transistors miss (ss with MIM low +0.31, ff with MIM high -0.16), and ff at
1.71 V, 0 C (+0.160) and ss at 1.89 V, 100 C (-0.153). What is not met or not
built is listed in `signoff/pending`, and CI prints it. The ramp's judged codes against their
inputs are doc/ramp_codes.png (run M's codes, drawn by `tools/plot_ramp.py`).

## Layout of the repository

- `cells/` the blocks; `benches/` the ngspice decks; `rtl/` the logic and its d_cosim wrapper;
  `layout/` the core's layout script; `tools/` the measurement code (`atilev_measure.py`), the
  piece runner (`atilev_pieces.py`), the offset's variance device by device
  (`offset_sensitivity.py`, `make offset_sens`), run times and plots; `tests/` the own tests
  (`tests/test_measure.py`, `tests/test_run_times.py`, `tests/logic/`) and planted faults
  (`tests/faults/`); `crossings/` the crossing corners, outside CI.
- `signoff/atilev.toml` the configuration of the whole (kind models), which includes the locked
  limits `signoff/atilev.limits.toml` and one part file a group of blocks; `signoff/atilev_core.toml`
  the drawn core alone (kind analog); `signoff/pending` the open items.
- `doc/` the design review table, run times, crossings, the core's layout and the notes on design
  failures.
