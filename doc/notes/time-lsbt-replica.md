# LSB_t replica: one plate of C_T's area misses the corner's Cu by ~8%

## What was seen
The time benches take LSB_t = LSB * dt/dV from a replica ramp: C_T charged by a 3 PU + 3 PUC copy.
Drawn as one MIM plate of C_T's area (w = l = sqrt(117.33)*2.15 - 0.15 = 23.139 um), the replica
gave LSB_t = 3.37 ns (tt), 3.82 ns (ss), 2.96 ns (ff): +13% and -12%, where the converters'
capacitance moves +21.6% and -18.7%.

## Cause
The kit's MIM is C = ca * (w + dw)(l + dw), and the cap corner moves both ca (2.00 -> 2.23 fF/um^2
at cap high, 1.78 at cap low) and dw (0.15 -> 0.245 um, 0.055 um). For a 2 um unit the dw term is
~+9% / -8% of C on top of ca; for a 23 um plate it is < 1%. C_T is built of unit MIMs (117.33 Cu),
so it follows the unit's corner, not the plate's.

## Fix
The replica is 117 unit MIMs (one instance, m = 117: its own mismatch does not matter) plus one
unit of 0.33 Cu (w = 2, l = 0.5595). It gives 3.37 / 4.13 / 2.73 ns (tt / ss / ff), which are the
figures the converters' C/I gives (Atilev architecture, section 5). The plate replica was
printed beside it for a while and was dropped when the gate bench was cut to seven conversions.
