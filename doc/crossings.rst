Atilev crossings
================

Each block's shortest bench, run once outside CI at the corners that the specification's ranges
allow beyond sign-off's three (VDD 1.71 to 1.89 V, junction 0 to 100 C, and the passives against
the transistors). The corners are defined in ``crossings/atilev_crossings.toml``, which includes
the sign-off configuration, so every own row of a bench is judged there too; ``make crossings``
(``crossings/run.sh``) runs them, two ngspice runs at a time, each bench as::

    signoff sim crossings/atilev_crossings.toml BENCH -j 2 --out build/crossings/BENCH \
        --corner ss_1v71_0C,x_ss_1v71_100C,x_ff_1v71_100C,x_ff_1v89_0C,x_ff_1v89_100C_rchigh,x_ss_1v71_0C_rclow

Every figure here is from the schematic (hand-written netlists with estimated wire loads; nothing
is drawn yet), one ngspice thread a run, in a clean worktree of the commit named with each table.

======================== ======= ======= ====== ================ ================================
corner                   process VDD     temp   MIM, resistors   case
======================== ======= ======= ====== ================ ================================
ss_1v71_0C               ss      1.71 V  0 C    high             slow and cold (sign-off's own)
x_ss_1v71_100C           ss      1.71 V  100 C  high             slow and hot
x_ff_1v71_100C           ff      1.71 V  100 C  low              fast and hot at low supply
x_ff_1v89_0C             ff      1.89 V  0 C    low              fast and cold at high supply
x_ff_1v89_100C_rchigh    ff      1.89 V  100 C  high             passives against transistors
x_ss_1v71_0C_rclow       ss      1.71 V  0 C    low              passives against transistors
======================== ======= ======= ====== ================ ================================

The bias and phase cells hold no MIM capacitor or resistor, so their figures at the two passive
crossings equal those at ss_1v71_0C and ff_1v89_100C.

bias (benches/bias.sp), commit 0f2d09f
--------------------------------------

Rows: bias_compliance >= 1.12 V, bias_source_current 2.85 to 3.6 uA, bias_np_ratio 0.97 to 1.03,
bias_settle (the later of the two settling times) <= 7 us.
Settling is the time from EN's rise until the charging copy's current (PB) and an NMOS unit's
(NB) stay within 1% of their final values, with the lines loaded by the other blocks' gates.

======================== ============ ============ ========== =========== ===========
corner                   compliance   copy at VREF N/P ratio  PB settles  NB settles
======================== ============ ============ ========== =========== ===========
ss_1v71_0C               1.375 V      3.012 uA     1.0019     4.22 us     5.03 us
x_ss_1v71_100C           1.344 V      3.035 uA     1.0016     4.24 us     5.18 us
x_ff_1v71_100C           1.336 V      3.031 uA     1.0021     4.18 us     5.06 us
x_ff_1v89_0C             1.526 V      3.051 uA     1.0021     4.10 us     4.88 us
x_ff_1v89_100C_rchigh    1.511 V      3.058 uA     1.0016     4.30 us     5.03 us
x_ss_1v71_0C_rclow       1.375 V      3.012 uA     1.0019     4.22 us     5.03 us
======================== ============ ============ ========== =========== ===========

Every row met at every crossing.

phase (benches/phase.sp), commit 0f2d09f
----------------------------------------

Rows: t_no at both edges 2 to 5 ns, CHG's fall >= 5 ns after CLK's, the ENS-low state held.
Lines loaded with the core's switch and driver gates.

======================== ========== ========== ============ ========= =======
corner                   t_no rise  t_no fall  CHG hold     energy    ENS low
======================== ========== ========== ============ ========= =======
ss_1v71_0C               4.309 ns   4.087 ns   14.14 ns     1.13 pJ   held
x_ss_1v71_100C           4.677 ns   4.543 ns   15.21 ns     1.21 pJ   held
x_ff_1v71_100C           3.485 ns   3.313 ns   12.10 ns     1.49 pJ   held
x_ff_1v89_0C             2.360 ns   2.250 ns   8.24 ns      1.62 pJ   held
x_ff_1v89_100C_rchigh    2.794 ns   2.569 ns   9.29 ns      2.03 pJ   held
x_ss_1v71_0C_rclow       4.309 ns   4.087 ns   14.14 ns     1.13 pJ   held
======================== ========== ========== ============ ========= =======

Every row met at every crossing. The gap's spread over the crossings (2.25 to 4.68 ns) is wider
than over sign-off's corners (2.57 to 4.31 ns): fast and cold at 1.89 V leaves 0.25 ns above the
2 ns floor, slow and hot 0.32 ns below the 5 ns ceiling.
