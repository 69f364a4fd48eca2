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

RESULTS_TABLE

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
