# Time blocks: estimated wire loads lengthened g by 15% and the Vernier step by 21%

## What was seen
Every routed node of atilev_dcell, atilev_tcomp, atilev_tsub and atilev_vernier got an estimated
wire load (1.5 fF on each delay stage's X node and on each Vernier stage output, 0.5 fF on the
arbiters' cross wires, 0.3 to 2 fF on the steering and pass nodes, 3 fF on the Vernier's TPV/TNV
lines). The gate bench at tt (schematic, `signoff sim signoff/atilev.toml gate --corner
tt_1v80_27C`) then read g = 1.422 / 1.381 LSB_t (CMP_V first / CMP_D first) against 1.233 / 1.206
without the loads, and a Vernier step of 1.170 LSB_t against 0.969.

## Cause
The loads add ~2 fF to each stage's ~13 fF (MIM, gates, junctions); the output wire also slows
the inverter's edge into the next stage. The wire part does not follow the MIM across the cap
corner, so it also moves g and tau_f against LSB_t at ss (cap high, shorter) and ff (cap low,
longer).

## Fix
lc cut from 2.37 to 2.12 (gate stage) and from 1.90 to 1.48 (Vernier stages); the matched
delays (4.3) need no retune. Figures from `signoff sim signoff/atilev.toml gate|vernier --corner C`
on the schematic, the benches of commit 01e1121 (cells as there, lc as in each column):

| corner | g before loads | g, loads, lc 2.04 | g, loads, lc 2.12 | Vernier worst error before | lc 1.52 | lc 1.48 |
| --- | --- | --- | --- | --- | --- | --- |
| tt_1v80_27C | 1.233 / 1.206 | 1.240 / 1.211 | 1.275 / 1.280 | 0.089 | 0.155 | 0.164 |
| ss_1v71_0C | 1.319 / 1.272 | 1.301 / 1.270 | 1.323 / 1.296 | 0.421 | 0.523 (1 code misread) | 0.390 |
| ff_1v89_100C | 1.112 / 1.087 | 1.162 / 1.129 | 1.204 / 1.193 | 0.372 | 0.520 (1 code misread) | 0.424 |

g in LSB_t, CMP_V first / CMP_D first; Vernier worst |threshold k - k| in LSB_t over k = 1..7.
lc 2.12 puts g's corner spread (ff low, ss high) around 1.25 with ~0.1 LSB_t to either row
limit. lc 1.48 keeps every threshold within 0.5 LSB_t; the errors are not a plain scale factor
(at ff THERM5 jumps by 0.4 over THERM4), see the note on the Vernier at ff.
