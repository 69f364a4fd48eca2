# Atilev

Atilev is analog IP: a 6-bit time-domain level-crossing ADC on SKY130 that digitises a slowly
moving on-die sensor voltage (0.3 to 0.9 V, 9.375 mV a code) at 1 MS/s. Each 1 us clock a
voltage-to-time converter (VTC) ramps from the sampled input and a digital-to-time converter
(DTC) ramps from the level of the code it already holds; a time subtractor says which fired first
and, only when the two are more than a code apart, a 3-bit Vernier converter measures the
difference and the logic moves the code toward the input, at most 7 a clock. While the input stays
within one LSB of its code the Vernier converter stays off, so time-to-digital energy is spent
only when the input moves; both converters share their slope, comparator delay and supply, so
supply ripple from switching logic nearby cancels between them.

## Block diagram

```
 VIN --10k--> atilev_core (VTC: sampling gate, ~117 Cu of MIM, mirrored charging source, comparator;
 VREF ------>  DTC: the same structure, C_o + binary bank 32..1 Cu + C_r set by the code)
                 | CMP_V, CMP_D
                 v
              atilev_tsub (arbiter -> SIGN_A; OR/NAND steering; 1.25 LSB_t gate -> GATE; TPV, TNV)
                 |
                 v
              atilev_vernier (7 fast + 7 slow current-starved cells, 7 time comparators -> THERM[7:1])
                 |
                 v
 CLK,RST,EN -> logic (rtl/atilev_logic.sv via d_cosim): decoder, accumulator, enable
                 | CODE[5:0], SIGN, STROBE pins; DB[5:0] back to the DTC; ENS to the phases
 atilev_phase: PH_S, PH_R, CHG from CLK      atilev_bias: NB, NC, PB, PC lines from IS (1 uA)
```

Cells (one block a file, hand-written SPICE): `cells/atilev_bias.spice`, `atilev_phase`,
`atilev_comp`, `atilev_capbank`, `atilev_core`, `atilev_dcell`, `atilev_tcomp`, `atilev_tsub`,
`atilev_vernier`, and the top level `atilev_adc` (the benches include it).

## Results

Every figure below is from the schematic (hand-written transistor netlists with estimated wire
loads; no block is drawn yet, so nothing is from an extracted layout, and no figure is from the
model, which is not built). Run: `signoff run signoff/atilev.toml` in a clean clone of commit
8c44e84 (`.ci/run`, 2026-12-20, 85 minutes), unless the row says otherwise. That run ended SIGNOFF
FAIL, on the gate-window rows at ss only (footnote b), with both planted faults caught; the
gate-window miss is listed in `signoff/pending` since. The rows, limits and corners are the
specification's (`signoff/atilev.limits.toml`); "own" rows are this project's.

| row | figure | limit | corners (result) | status |
| --- | --- | --- | --- | --- |
| ramp_error | worst \|code - ideal\| once tracked, 0.3 to 0.9 V over 128 us | <= 1 LSB | tt: 1 (126 of 137 tracked conversions one code below ideal, 11 equal) | met |
| ramp_missing | codes never seen on that ramp | 0 | tt: 0 | met |
| step_up | clocks to settle within 1 LSB, 0.4 to 0.8 V | <= 8 | tt 6, ss 6, ff 6 | met |
| step_down | the same, 0.8 to 0.4 V | <= 8 | tt 6, ss 6, ff 6 | met |
| step_idle | strobes while the input is within 1 LSB of the code | 0 | tt 0, ss 0, ff 0 | met |
| ripple | worst \|code - ideal\|, 0.6 V, 30 mVpp at 100 kHz on VDD | <= 1 LSB | tt 0, ss 0, ff 0 (a) | met |
| offset | VTC against DTC at mid-scale, 30 mismatch samples | mean +- 3 sigma within +-2 LSB | tt: mean -0.03, +3 sigma +1.08, -3 sigma -1.14 | met on the schematic; the extracted core is pending |
| dnl | worst \|DNL\| of the 64 DTC start levels, 20 samples | <= 0.5 LSB | ss 0.046, ff 0.049 | met on the schematic; the extracted core is pending |
| power | VDD + VREF + IS power, 20 kHz sine at -1 dBFS, with the logic | <= 50 uW | tt: 33.6 uW without the logic (c) | pending: the logic's share is not measured |
| power_dc (stretch) | DC-input power over the sine's | <= 0.5 | tt: 0.94 without the logic (c) | printed only; not measured with the logic |
| gate_window_lo (own) | lowest input offset from V(code) where GATE opens | >= 1.0 LSB | tt 1.15, ss below 0.9 (b), ff 1.05 | pending: missed at ss |
| gate_window_hi (own) | highest such offset | <= 1.5 LSB | tt 1.15, ss 1.35, ff 1.35 | met |
| gate_window_monotonic (own) | sweeps where GATE closes again | 0 | tt 0, ss 0, ff 0 | met |
| logic_reset | logic outputs unknown after reset (Icarus) | 0 | 0 | met |
| sndr, sndr_stretch, agreement | model figures | >= 32 dB, >= 34 dB, <= 0.5 LSB | - | pending: the model is not built |
| logic_bench | failures of the bench around the model | 0 | - | pending: needs the model |
| flow_route, flow_setup, flow_hold | the logic through OpenROAD | 0, >= 0 ns, >= 0 ns | - | pending: the flow is not built |

(a) The CI run's post script printed 1 at each corner: mid-scale, 0.6 V, is the edge between codes
31 and 32, and the file's rounding put the input a picovolt below it. The measurement now keeps an
input on a bin edge in the upper bin (tools/atilev_measure.py); the same waves then give 0.
(b) In the CI run the gatewin bench's post script stopped at ss, as GATE never closed on one side;
the measurement now prints a bound there, and `signoff sim signoff/atilev.toml gatewin --corner
ss_1v71_0C` (schematic, after that change) gave the ss figures in the table. With VIN below V(code)
(the DTC fires first) at codes 1 and 32, GATE was open at every offset down to 0.9 LSB, so the
threshold lies below the sweep and 0.85 LSB is its bound (doc/notes/adc-gate-window-ss.md).
The step bench's held residues (0.83 LSB) still left GATE closed there (step_idle = 0 at ss).

(c) From `signoff sim signoff/atilev.toml power --corner tt_1v80_27C` after the CI run (whose
30-minute default limit stopped this bench): everything but the logic, which runs in d_cosim and
draws nothing; the bench prints it as analog_uw and analog_dc_ratio. The tails, sources and bias
run all the time, so a DC input saves only the time blocks' and drivers' share.

Block figures from the own benches (levels, gate) at the three corners are in doc/blocks.rst; the
ramp's code against its input is doc/ramp_codes.png. What is not met or not built is listed in
`signoff/pending`, and CI prints it.

## Use

This project needs `signoff` (the project's sign-off command, installed on its machines) besides
ngspice, Verilator, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list, `signoff/pending`.

From a fresh clone:

    make ramp     # the main job: the whole ADC on the typical ramp; prints the codes and
                  # writes build/ramp/ramp_codes.png (code against input)
    make test     # the tests: builds from source, runs the own tests, `signoff run` on
                  # signoff/atilev.toml, and prints signoff/pending

`.ci/run` installs what the project uses and calls `make test`.

## Layout of the repository

- `cells/` the blocks; `benches/` the ngspice decks; `rtl/` the logic and its d_cosim wrapper;
  `tools/` the measurement code (`atilev_measure.py`) and plots; `tests/` the own tests
  (`tests/test_measure.py`, `tests/logic/`) and planted faults (`tests/faults/`).
- `signoff/atilev.toml` the configuration (kind models), which includes the locked limits
  `signoff/atilev.limits.toml` and one part file a group of blocks; `signoff/pending` the open items.
- `doc/` the design review table, run times, block figures and the notes on design failures.
