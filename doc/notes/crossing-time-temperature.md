# Crossings: the gate and the Vernier's steps did not track LSB_t

## Seen
- Whole ADC at ff, 1.89 V, 0 C (row ripple_ff_cold: the ripple deck at the ff corner with the
  temperature set to 0 C; extracted core, commit 6160faf, `signoff sim signoff/atilev.toml ripple
  --corner ff_1v89_100C --at temp=0`): after the move from 0.55 to 0.6 V the code held 30 over all
  20 judged conversions, ideal 32, so max_error 2 LSB against 1. The step deck there settled in 7
  clocks both ways (limit 8) with no idle strobe.
- `make crossings` on commit e70e873 (schematic, gate and Vernier benches, LSB_t from a replica
  ramp): g 0.995 LSB_t at ss, 1.71 V, 100 C and 1.477 at ff, 1.89 V, 0 C; the Vernier's worst
  threshold error 1.34 LSB_t. The replica's LSB_t was 2.736 ns at ff, 1.89 V, 0 C where the drawn
  core's own is 2.697 ns (input held two conversions) or 2.586 ns (levels bench, the input moving
  a code a conversion), so in the core's unit g lay at 1.50 to 1.56, where a code 1.5 LSB below
  the input holds: 2 LSB from ideal for an input just above a code edge met from below.

## Cause
The old delay cell discharged its MIM from VDD to the output inverter's trip through an L = 2
NMOS on NB, which the bias mirrored from an L = 8 diode: delay = C (VDD - V_trip) / I. That scales
with VDD and with the L = 2 to L = 8 current ratio over temperature, while LSB_t = C_T (VREF / 64) /
I_PB follows neither. Sign-off's corners pair slow with cold and fast with hot, where the two
drifts cancel. The gate alone sets where a held code may lie, so its g past 1.5 at this crossing
is enough for the 2 LSB hold; the Vernier's long steps there added the under-count of the move.

## Fix
- Benches: the gate and Vernier decks take LSB_t from the drawn core itself (benches/core_lsbt.inc:
  the extracted core at code 32 with the input held, the ramp's time over 64 LSB), not a replica.
- Gate: two like stages on a line of their own, NG (an L = 2 diode fed by a PU copy through the PC
  cascode, so the stages' L = 2 units see the same VDS ratio at every supply). TN's stage has a
  plate of mk Cu that an inverter on VREF drops when TN rises, so it fires
  g = mk Cu VREF / (mu I_NG) earlier: a unit MIM's charge at VREF over a PU-mirrored current, as
  LSB_t is. The stages' own delays cancel between them.
- Vernier: its slow cells are two fast cells, so the step is one cell's absolute delay and cannot
  cancel. The starved units are copies (L = 0.2) of NB's diode, whose current rises with VDD
  through channel-length modulation as the swing does, and the output inverter's NMOS is wide, so
  that its trip rises at slow transistors.

## Attempts on the Vernier's step
Scratch runs of the Vernier with the bias (`signoff sim` at 12 crossings and tt, schematic), the
step as the slope of threshold k against k, in the core's LSB_t at each corner (the extracted core
with the input held):
1. The cells on a supply from VREF: the output inverters ran subthreshold at ss, 0 C.
2. An auto-zeroed cell that counts a charge step: its zero level and start charge did not settle
   within a conversion; dropped.
3. Units of NB's own and the output inverter's sizes. The step over the 13 corners, and the
   Vernier's idle supply current at ff, 1.89 V, 100 C (0.38 uA of it the time comparators'):

   | units on NB | output PMOS | output NMOS | step, lowest to highest | spread | idle, ff hot |
   | --- | --- | --- | --- | --- | --- |
   | 5, L = 0.25 | lvt 0.42/0.35 | 0.42/0.35 | 0.885 to 1.199 | +-15.1% | not read |
   | 5, L = 0.25 | lvt 0.84/0.35 | 0.42/0.15 | 0.812 to 1.019 | +-11.3% | not read |
   | 5, L = 0.2 | lvt 0.84/0.35 | 1.5/0.35 | 1.187 to 1.320 | +-5.3% | not read |
   | 5 of W 1.22, L = 0.2 | lvt 0.84/0.35 | 1.5/0.35 | 0.960 to 1.043 | +-4.1% | 11.8 uA |
   | 6, L = 0.2 | regular 0.84/0.35 | 1.5/0.35 | 1.287 to 1.523 | +-8.4% | 0.38 uA |
   | 6 of W 1.14, L = 0.2 | lvt 0.84/0.5 | 1.5/0.35 | 0.953 to 1.030 | +-3.9% | 2.3 uA |

   The last row is the cell now. With a regular output PMOS the step runs long when cold at every
   NMOS width tried (0.42 to 3 um), with lvt at L = 0.35 it leaks; at L = 0.5 the cells' share of
   the idle current is about six times smaller. Unit widths stay in the model bin of NB's diode
   (W 1 to 1.26 um at L = 0.2): with a regular output PMOS, units of W 1.63 gave +-9.0% where
   units of W 1.22 gave +-5.9%.

## Result
`make crossings` on 44361ee (doc/crossings.rst, schematic with the core's LSB_t from its
extraction): g 1.209 to 1.268 LSB_t and the Vernier's worst threshold error 0.465 LSB_t (ss,
1.71 V, 0 C, MIM low) over the 14 crossings. The ripple deck at ff, 1.89 V, 0 C on 44361ee
(extracted core): max_error 1 LSB (code 31 for the ideal 32), no strobe; the step deck 6 clocks
both ways, no idle strobe. The gate stages' bias line NG adds ~1 uA of static current.
