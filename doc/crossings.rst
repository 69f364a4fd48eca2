Atilev crossings
================

Each block's shortest bench, run once outside CI at the corners that the specification's ranges
allow beyond sign-off's three (VDD 1.71 to 1.89 V, junction 0 to 100 C, tt, ss and ff
transistors, and the passives against the transistors). The corners are defined in
``crossings/atilev_crossings.toml``, which includes the sign-off configuration, so every own row of
a bench is judged there too; ``make crossings`` (``crossings/run.sh``) runs them, JOBS ngspice runs
at a time (two unless set), each bench as::

    signoff sim crossings/atilev_crossings.toml BENCH -j JOBS --out build/crossings/BENCH \
        --corner x_tt_1v71_0C,x_tt_1v71_100C,x_tt_1v89_0C,x_tt_1v89_100C,ss_1v71_0C,...

The bias, phase, gate and Vernier figures are from the schematic (hand-written netlists with
estimated wire loads); the gate and Vernier benches take their LSB_t from the drawn core's
extraction, and the levels come from it. One ngspice thread a run. Every table below is from one
``crossings/run.sh`` run (JOBS = 6 for bias, gate and Vernier, 8 for phase and levels) on the
working tree of commit 44361ee, 2026-12-23 (phase and levels with only crossings/table.py, which
prints these tables, changed).

======================== ======= ======= ====== ================ ================================
corner                   process VDD     temp   MIM, resistors   case
======================== ======= ======= ====== ================ ================================
x_tt_1v71_0C             tt      1.71 V  0 C    typical          typical, low supply, cold
x_tt_1v71_100C           tt      1.71 V  100 C  typical          typical, low supply, hot
x_tt_1v89_0C             tt      1.89 V  0 C    typical          typical, high supply, cold
x_tt_1v89_100C           tt      1.89 V  100 C  typical          typical, high supply, hot
ss_1v71_0C               ss      1.71 V  0 C    high             slow and cold (sign-off's own)
x_ss_1v71_100C           ss      1.71 V  100 C  high             slow and hot
x_ss_1v89_0C             ss      1.89 V  0 C    high             slow, high supply, cold
x_ss_1v89_100C           ss      1.89 V  100 C  high             slow, high supply, hot
x_ff_1v71_0C             ff      1.71 V  0 C    low              fast, low supply, cold
x_ff_1v71_100C           ff      1.71 V  100 C  low              fast and hot at low supply
x_ff_1v89_0C             ff      1.89 V  0 C    low              fast and cold at high supply
ff_1v89_100C             ff      1.89 V  100 C  low              fast and hot (sign-off's own)
x_ff_1v89_100C_rchigh    ff      1.89 V  100 C  high             passives against transistors
x_ss_1v71_0C_rclow       ss      1.71 V  0 C    low              passives against transistors
======================== ======= ======= ====== ================ ================================

The bias and phase cells hold no MIM capacitor or resistor, so their figures at the two passive
crossings equal those at ss_1v71_0C and ff_1v89_100C.

bias (benches/bias.sp)
----------------------

Rows: bias_compliance >= 1.12 V, bias_source_current 2.85 to 3.6 uA, bias_np_ratio 0.97 to 1.03,
bias_settle (the latest of the settling times) <= 7 us.
Settling is the time from EN's rise until the charging copy's current (PB), a delay cell's unit
on NB, a comparator unit's on NBC and a gate stage's unit on NG stay within 1% of their final
values, with the lines loaded by every unit they drive.

===================== ========== ============ ========= ========== ========== =========== ==========
corner                compliance copy at VREF N/P ratio PB settles NB settles NBC settles NG settles
===================== ========== ============ ========= ========== ========== =========== ==========
x_tt_1v71_0C          1.361 V    3.015 uA     1.0026    5.08 us    5.17 us    5.50 us     5.16 us
x_tt_1v71_100C        1.339 V    3.036 uA     1.0020    5.17 us    5.24 us    5.63 us     5.23 us
x_tt_1v89_0C          1.534 V    3.047 uA     1.0019    5.03 us    5.14 us    5.47 us     5.12 us
x_tt_1v89_100C        1.514 V    3.063 uA     1.0015    5.14 us    5.22 us    5.61 us     5.21 us
ss_1v71_0C            1.375 V    3.012 uA     1.0020    5.10 us    5.21 us    5.56 us     5.20 us
x_ss_1v71_100C        1.344 V    3.035 uA     1.0017    5.16 us    5.28 us    5.69 us     5.27 us
x_ss_1v89_0C          1.550 V    3.045 uA     1.0015    5.06 us    5.18 us    5.52 us     5.16 us
x_ss_1v89_100C        1.521 V    3.062 uA     1.0013    5.13 us    5.26 us    5.66 us     5.25 us
x_ff_1v71_0C          1.354 V    3.018 uA     1.0029    5.07 us    5.13 us    5.44 us     5.11 us
x_ff_1v71_100C        1.336 V    3.031 uA     1.0022    5.09 us    5.20 us    5.58 us     5.19 us
x_ff_1v89_0C          1.526 V    3.051 uA     1.0022    5.02 us    5.09 us    5.41 us     5.08 us
ff_1v89_100C          1.511 V    3.058 uA     1.0017    5.06 us    5.18 us    5.55 us     5.17 us
x_ff_1v89_100C_rchigh 1.511 V    3.058 uA     1.0017    5.06 us    5.18 us    5.55 us     5.17 us
x_ss_1v71_0C_rclow    1.375 V    3.012 uA     1.0020    5.10 us    5.21 us    5.56 us     5.20 us
===================== ========== ============ ========= ========== ========== =========== ==========

Every row met at every crossing.

phase (benches/phase.sp)
------------------------

Rows: t_no at both edges 2 to 5 ns, CHG's fall >= 5 ns after CLK's, the ENS-low state held.
Lines loaded with the core's switch and driver gates.

===================== ========= ========= ======== ======= =======
corner                t_no rise t_no fall CHG hold energy  ENS low
===================== ========= ========= ======== ======= =======
x_tt_1v71_0C          3.680 ns  3.514 ns  12.43 ns 1.16 pJ held
x_tt_1v71_100C        3.991 ns  3.842 ns  13.50 ns 1.32 pJ held
x_tt_1v89_0C          2.695 ns  2.564 ns  9.25 ns  1.48 pJ held
x_tt_1v89_100C        3.158 ns  3.032 ns  10.69 ns 1.72 pJ held
ss_1v71_0C            4.295 ns  4.110 ns  14.24 ns 1.13 pJ held
x_ss_1v71_100C        4.677 ns  4.510 ns  15.16 ns 1.23 pJ held
x_ss_1v89_0C          3.036 ns  2.896 ns  10.38 ns 1.42 pJ held
x_ss_1v89_100C        3.644 ns  3.507 ns  11.94 ns 1.58 pJ held
x_ff_1v71_0C          3.211 ns  3.040 ns  11.01 ns 1.23 pJ held
x_ff_1v71_100C        3.488 ns  3.317 ns  12.09 ns 1.49 pJ held
x_ff_1v89_0C          2.409 ns  2.265 ns  8.30 ns  1.61 pJ held
ff_1v89_100C          2.778 ns  2.625 ns  9.57 ns  1.97 pJ held
x_ff_1v89_100C_rchigh 2.778 ns  2.625 ns  9.57 ns  1.97 pJ held
x_ss_1v71_0C_rclow    4.295 ns  4.110 ns  14.24 ns 1.13 pJ held
===================== ========= ========= ======== ======= =======

Every row met at every crossing: fast and cold at 1.89 V leaves 0.27 ns above the 2 ns floor,
slow and hot 0.32 ns below the 5 ns ceiling.

levels (benches/levels.sp)
--------------------------

The core's balance levels against their bin centres, on the drawn core's extraction (Magic, "c");
the bias and phases from their netlists; the configuration's tolerance set, without the drawn
core's reltol = 1e-4 (which moved these levels by under 0.002 LSB at sign-off's corners). The rows
levels_c0, levels_c32 and levels_c63 (\|e\| <= 0.15 LSB) live in signoff/atilev_core.toml; here
they are printed against the same bound (bold: past it). LSB_t here is the levels bench's, with
the input moving a code a conversion.

===================== ========== ========== ========== ======== ================
corner                e, code 0  e, code 32 e, code 63 LSB_t    comparator delay
===================== ========== ========== ========== ======== ================
x_tt_1v71_0C          +0.037     +0.070     +0.041     3.178 ns 25.4 ns
x_tt_1v71_100C        -0.057     -0.032     -0.078     3.138 ns 31.5 ns
x_tt_1v89_0C          -0.008     +0.033     -0.000     3.176 ns 34.4 ns
x_tt_1v89_100C        -0.078     -0.050     -0.098     3.143 ns 37.8 ns
ss_1v71_0C            -0.007     +0.020     +0.018     3.872 ns 27.8 ns
x_ss_1v71_100C        -0.126     -0.107     -0.147     3.819 ns 32.8 ns
x_ss_1v89_0C          -0.012     +0.015     -0.012     3.862 ns 36.9 ns
x_ss_1v89_100C        -0.136     -0.112     **-0.153** 3.826 ns 39.5 ns
x_ff_1v71_0C          +0.099     **+0.160** +0.111     2.595 ns 26.0 ns
x_ff_1v71_100C        +0.030     +0.061     +0.007     2.571 ns 31.4 ns
x_ff_1v89_0C          +0.040     +0.098     +0.059     2.589 ns 33.7 ns
ff_1v89_100C          +0.001     +0.035     -0.014     2.564 ns 37.1 ns
x_ff_1v89_100C_rchigh **-0.153** -0.131     **-0.164** 3.758 ns 38.8 ns
x_ss_1v71_0C_rclow    **+0.283** **+0.306** **+0.286** 2.646 ns 25.9 ns
===================== ========== ========== ========== ======== ================

The levels do not tilt across the codes (within 0.07 LSB at every crossing): the bits carry the
VTC's fixed capacitance per Cu (doc/notes/core-levels-mim-corner.md). What is left is an offset
with two parts that the sign-off corners pair against each other: the MIM corner (low MIM raises
the levels: +0.29 from ss with passives high to ss with passives low) and the transistors and
temperature (ss and hot down, ff and cold up). At sign-off's ss (MIM high) and ff (MIM low) they
cancel to within 0.04 LSB; four crossings miss: the two that pair them the other way (by 0.01 and
0.16), ff at 1.71 V and 0 C (+0.160 at code 32) and ss at 1.89 V and 100 C (-0.153 at code 63).

gate (benches/gate.sp)
----------------------

The time subtractor's gate in the core's LSB_t (rows gate_g_lo >= 1.05, gate_g_hi <= 1.45), the
reading of GATE within that window (misreads), the sign arbiter's errors (signs), the Vernier's
fast step, and the core's LSB_t (the extracted core at code 32 with the input held).

===================== ===== ===== ======== ===== ============ ==========
corner                g, lo g, hi misreads signs Vernier step core LSB_t
===================== ===== ===== ======== ===== ============ ==========
x_tt_1v71_0C          1.243 1.244 0        0     0.943        3.310 ns
x_tt_1v71_100C        1.248 1.250 0        0     0.940        3.266 ns
x_tt_1v89_0C          1.226 1.227 0        0     0.966        3.272 ns
x_tt_1v89_100C        1.233 1.235 0        0     0.993        3.238 ns
ss_1v71_0C            1.251 1.251 0        0     0.988        3.990 ns
x_ss_1v71_100C        1.266 1.268 0        0     0.964        3.937 ns
x_ss_1v89_0C          1.238 1.239 0        0     1.005        3.930 ns
x_ss_1v89_100C        1.251 1.253 0        0     1.010        3.898 ns
x_ff_1v71_0C          1.233 1.234 0        0     0.940        2.724 ns
x_ff_1v71_100C        1.230 1.232 0        0     0.955        2.690 ns
x_ff_1v89_0C          1.216 1.216 0        0     0.970        2.700 ns
ff_1v89_100C          1.215 1.217 0        0     1.013        2.671 ns
x_ff_1v89_100C_rchigh 1.255 1.256 0        0     0.947        3.840 ns
x_ss_1v71_0C_rclow    1.209 1.210 0        0     1.052        2.774 ns
===================== ===== ===== ======== ===== ============ ==========

Every row met at every crossing: g 1.209 to 1.268 LSB_t.

vernier (benches/vernier.sp)
----------------------------

Each THERM bit's threshold in the core's LSB_t (ideal k), the row vernier_threshold_error <= 0.5
LSB_t, the codes misread at r = k + 0.5, and the time from TNV to THERM1's decision.

===================== ==== ==== ==== ==== ==== ==== ==== ========= ======== =======
corner                1    2    3    4    5    6    7    worst err misreads done
===================== ==== ==== ==== ==== ==== ==== ==== ========= ======== =======
x_tt_1v71_0C          0.96 1.92 2.86 3.82 4.77 5.73 6.69 0.312     0        44.1 ns
x_tt_1v71_100C        0.96 1.91 2.86 3.82 4.77 5.73 6.68 0.320     0        43.4 ns
x_tt_1v89_0C          0.99 1.97 2.95 3.93 4.91 5.89 6.87 0.127     0        44.7 ns
x_tt_1v89_100C        1.01 2.02 3.03 4.04 5.05 6.06 7.07 0.067     0        45.4 ns
ss_1v71_0C            1.00 2.00 2.99 3.99 4.99 5.99 6.99 0.008     0        55.6 ns
x_ss_1v71_100C        0.98 1.95 2.93 3.90 4.88 5.84 6.83 0.175     0        53.6 ns
x_ss_1v89_0C          1.02 2.04 3.06 4.07 5.09 6.12 7.14 0.139     0        55.7 ns
x_ss_1v89_100C        1.03 2.05 3.07 4.10 5.12 6.15 7.17 0.171     0        55.7 ns
x_ff_1v71_0C          0.96 1.92 2.88 3.83 4.79 5.74 6.71 0.291     0        36.2 ns
x_ff_1v71_100C        0.98 1.95 2.92 3.89 4.86 5.83 6.80 0.199     0        36.3 ns
x_ff_1v89_0C          1.00 1.99 2.97 3.96 4.96 5.95 6.94 0.061     0        37.1 ns
ff_1v89_100C          1.04 2.07 3.10 4.14 5.18 6.21 7.25 0.248     0        38.3 ns
x_ff_1v89_100C_rchigh 0.97 1.93 2.89 3.85 4.82 5.78 6.74 0.256     0        51.3 ns
x_ss_1v71_0C_rclow    1.07 2.13 3.20 4.27 5.33 6.40 7.47 0.465     0        41.3 ns
===================== ==== ==== ==== ==== ==== ==== ==== ========= ======== =======

Every row met at every crossing; the closest is ss at 1.71 V and 0 C with the passives low (0.465),
where the MIM is low against slow transistors.

Summary
-------

Of the own rows of the block benches, all are met at all 14 crossings but the core's levels at the
four above. The gate and the Vernier's step follow LSB_t over supply and temperature
(doc/notes/crossing-time-temperature.md): the gate within 1.209 to 1.268 LSB_t, the Vernier's
threshold 7 within 6.68 to 7.47. Of the whole-ADC benches, step and ripple also run at ff, 1.89 V
and 0 C in CI (own rows ripple_ff_cold, step_up_ff_cold, step_down_ff_cold, step_idle_ff_cold).
Not run: any crossing with mismatch, and the other whole-ADC benches.
