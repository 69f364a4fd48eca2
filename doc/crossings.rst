Atilev crossings
================

Each block's shortest bench, run once outside CI at the corners that the specification's ranges
allow beyond sign-off's three (VDD 1.71 to 1.89 V, junction 0 to 100 C, and the passives against
the transistors). The corners are defined in ``crossings/atilev_crossings.toml``, which includes
the sign-off configuration, so every own row of a bench is judged there too; ``make crossings``
(``crossings/run.sh``) runs them, two ngspice runs at a time, each bench as::

    signoff sim crossings/atilev_crossings.toml BENCH -j 2 --out build/crossings/BENCH \
        --corner ss_1v71_0C,x_ss_1v71_100C,x_ff_1v71_100C,x_ff_1v89_0C,x_ff_1v89_100C_rchigh,x_ss_1v71_0C_rclow

The bias, phase, gate and Vernier figures are from the schematic (hand-written netlists with
estimated wire loads), the levels from the drawn core's extraction; one ngspice thread a run, in a
clean worktree of the commit named with each table (bias and levels: the working tree at that
commit, from ``crossings/run.sh``).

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

bias (benches/bias.sp), commit 3247df1
--------------------------------------

Rows: bias_compliance >= 1.12 V, bias_source_current 2.85 to 3.6 uA, bias_np_ratio 0.97 to 1.03,
bias_settle (the latest of the settling times) <= 7 us.
Settling is the time from EN's rise until the charging copy's current (PB), an NMOS unit's (NB)
and a comparator unit's (NBC, the comparators' own line) stay within 1% of their final values,
with the lines loaded by the other blocks' gates.

======================== ============ ============ ========== =========== =========== ===========
corner                   compliance   copy at VREF N/P ratio  PB settles  NB settles  NBC settles
======================== ============ ============ ========== =========== =========== ===========
ss_1v71_0C               1.375 V      3.012 uA     1.0019     4.65 us     5.01 us     5.19 us
x_ss_1v71_100C           1.344 V      3.035 uA     1.0016     4.76 us     5.12 us     5.32 us
x_ff_1v71_100C           1.336 V      3.031 uA     1.0021     4.71 us     5.02 us     5.21 us
x_ff_1v89_0C             1.526 V      3.051 uA     1.0021     4.56 us     4.87 us     5.04 us
x_ff_1v89_100C_rchigh    1.511 V      3.058 uA     1.0016     4.60 us     5.00 us     5.18 us
x_ss_1v71_0C_rclow       1.375 V      3.012 uA     1.0019     4.65 us     5.01 us     5.19 us
======================== ============ ============ ========== =========== =========== ===========

Every row met at every crossing. The settling times are later than commit 0f2d09f's (PB 4.1 to
4.3 us, NB 4.9 to 5.2) because the bias bench now loads each line with every unit it drives.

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

levels (benches/levels.sp), commit 0cf5919
------------------------------------------

The core's balance levels against their bin centres, on the drawn core's extraction (Magic, "c");
the bias and phases from their netlists; the configuration's tolerance set, without the drawn
core's reltol = 1e-4 (which moved these levels by under 0.002 LSB at sign-off's corners). The rows
levels_c0, levels_c32 and levels_c63 (\|e\| <= 0.15 LSB) live in signoff/atilev_core.toml; here
they are printed against the same bound.

===================== ============ ============= ============= ========= ===============
corner                e, code 0    e, code 32    e, code 63    LSB_t     comparator delay
===================== ============ ============= ============= ========= ===============
ss_1v71_0C            -0.006 LSB   +0.020 LSB    +0.018 LSB    3.869 ns  27.8 ns
x_ss_1v71_100C        -0.126       -0.108        -0.147        3.815 ns  32.7 ns
x_ff_1v71_100C        +0.030       +0.061        +0.008        2.565 ns  31.4 ns
x_ff_1v89_0C          +0.040       +0.095        +0.059        2.586 ns  33.7 ns
x_ff_1v89_100C_rchigh **-0.153**   -0.130        **-0.164**    3.754 ns  38.8 ns
x_ss_1v71_0C_rclow    **+0.283**   **+0.307**    **+0.286**    2.644 ns  25.9 ns
===================== ============ ============= ============= ========= ===============

The levels no longer tilt across the codes (within 0.06 LSB at every crossing): the bits carry the
VTC's fixed capacitance per Cu (doc/notes/core-levels-mim-corner.md). What is left is an offset
with two parts that the sign-off corners pair against each other: the MIM corner (low MIM raises
the levels: +0.29 from ss with passives high to ss with passives low) and the transistors and
temperature (ss and cold up, ff and hot down). At sign-off's ss (MIM high) and ff (MIM low) they
cancel to within 0.04 LSB; the two crossings that pair them the other way miss by 0.01 and 0.16.
The earlier run (commit ffd7a29, with the trim) read up to +0.52 / -0.58.

gate (benches/gate.sp), commit e70e873
--------------------------------------

The time subtractor's gate in LSB_t (rows gate_g_lo >= 1.05, gate_g_hi <= 1.45), the reading of
GATE within that window (misreads), the sign arbiter's errors (signs), and the Vernier's fast step.

===================== ========== ========== ======== ====== ============ ========
corner                g, lo      g, hi      misreads signs  Vernier step LSB_t
===================== ========== ========== ======== ====== ============ ========
ss_1v71_0C            1.296      1.323      0        0      1.025        4.134 ns
x_ss_1v71_100C        **0.995**  1.035      1        0      0.775        4.103 ns
x_ff_1v71_100C        **1.004**  1.061      0        0      0.831        2.754 ns
x_ff_1v89_0C          1.470      **1.477**  2        0      1.122        2.736 ns
x_ff_1v89_100C_rchigh 1.105      1.165      0        0      0.944        4.069 ns
x_ss_1v71_0C_rclow    1.388      1.402      0        0      1.102        2.775 ns
===================== ========== ========== ======== ====== ============ ========

Missed (bold): gate_g_lo at slow and hot and at fast and hot at low supply, gate_g_hi at fast
and cold at high supply.

vernier (benches/vernier.sp), commit e70e873
--------------------------------------------

Each THERM bit's threshold in LSB_t (ideal k) and the row vernier_threshold_error <= 0.5 LSB_t.

===================== ===== ===== ===== ===== ===== ===== ===== ========== =======
corner                1     2     3     4     5     6     7     worst err  done
===================== ===== ===== ===== ===== ===== ===== ===== ========== =======
ss_1v71_0C            1.04  2.00  3.00  4.28  5.31  6.02  7.39  0.390      69.1 ns
x_ss_1v71_100C        0.78  1.64  2.40  3.23  3.98  4.84  5.66  **1.337**  51.4 ns
x_ff_1v71_100C        0.87  1.73  2.46  3.73  4.42  5.51  6.50  **0.581**  38.5 ns
x_ff_1v89_0C          1.18  2.21  3.58  4.86  5.79  7.19  8.20  **1.195**  50.2 ns
x_ff_1v89_100C_rchigh 0.98  1.99  2.84  3.74  4.72  5.70  7.02  0.296      60.0 ns
x_ss_1v71_0C_rclow    1.13  2.23  3.27  4.47  5.56  6.71  7.81  **0.814**  48.4 ns
===================== ===== ===== ===== ===== ===== ===== ===== ========== =======

Missed (bold) at four of the six crossings.

Summary
-------

============ ============== ============ ============ ============ ============== ==============
block        ss_1v71_0C     ss 1.71 V    ff 1.71 V    ff 1.89 V    ff 1.89 V      ss 1.71 V 0 C
             (slow, cold)   100 C        100 C        0 C          100 C, RC high RC low
============ ============== ============ ============ ============ ============== ==============
bias         met            met          met          met          met            met
phase        met            met          met          met          met            met
core         works; e 0.34  works; e     works; e     works; e     works; e 0.40  works; e 0.32
(levels)     at code 63     0.36         0.52         0.58         at code 63     at code 63
gate         met            g_lo 0.995   g_lo 1.004   g_hi 1.477   met            met
vernier      met            err 1.34     err 0.58     err 1.20     met            err 0.81
============ ============== ============ ============ ============ ============== ==============

The time blocks' steps follow temperature at a given process and supply: at ss and 1.71 V the
gate moves from 1.30 (0 C) to 1.00 LSB_t (100 C) and the Vernier's step from 1.03 to 0.78; at ff
the cold crossing gives the longest steps (g 1.47, step 1.12). Sign-off's corners pair slow with
cold and fast with hot, where these moves partly cancel; the crossings part them
(doc/notes/crossing-time-temperature.md). Not run: any crossing with mismatch, and the
whole-ADC benches.
