Atilev block figures (own benches)
==================================

The own benches that no locked row reads, run once at each corner on the schematic (no block is
drawn yet) with ``signoff sim signoff/atilev.toml BENCH --corner CORNER`` on commit 8c44e84, one
ngspice thread a run. Figures are as the benches printed them; the benches' headers define them.

levels (benches/levels.sp): the core's balance levels against their bin centres
---------------------------------------------------------------------------------

Target \|e\| <= 0.15 LSB at every corner (Atilev architecture, section 5; design review DR-1, DR-10).

============== ============= ============== ============== ========= ===============
corner         e, code 0     e, code 32     e, code 63     LSB_t     comparator delay
============== ============= ============== ============== ========= ===============
tt_1v80_27C    +0.004 LSB    +0.060 LSB     +0.060 LSB     3.240 ns  18.6 ns
ss_1v71_0C     +0.001 LSB    +0.054 LSB     +0.108 LSB     3.993 ns  17.2 ns
ff_1v89_100C   +0.038 LSB    -0.001 LSB     -0.074 LSB     2.608 ns  20.1 ns
============== ============= ============== ============== ========= ===============

The comparator delay misses the plan's 15 ns (Atilev architecture, section 5, slow-corner timing);
it is alike in both converters and cancels in the residue, and the slow corner's last decisions
still land before the logic samples (the step bench's rows are met at ss).

gate (benches/gate.sp): the time subtractor's gate and the Vernier's step, in LSB_t
-------------------------------------------------------------------------------------

Target g = 1.25 +- 0.05 LSB_t at tt and +- 0.1 at ss and ff, monotonic in the residue; the Vernier's
fast step 1 LSB_t (design review DR-2). Residues 1.00 to 1.50 LSB_t by 0.05, each sign.

============== ========== ========== ========= ============ ====== ============================
corner         g, VTC     g, DTC     monotonic Vernier step LSB_t  energy a conversion (Vernier
               first      first                                    on / off)
============== ========== ========== ========= ============ ====== ============================
tt_1v80_27C    1.275      1.225      yes       0.956        3.377  2.78 / 0.94 pJ
ss_1v71_0C     1.325      1.275      yes       1.041        4.138  1.94 / 0.61 pJ
ff_1v89_100C   1.175      1.125      yes       1.078        2.730  8.60 / 5.38 pJ
============== ========== ========== ========= ============ ====== ============================

At ff the DTC-first gate (1.125) lies 0.025 outside its +-0.1 target, and the energy (leakage of the
delay stages' output inverters at 100 C) exceeds the plan's 4 uW for the time blocks
(doc/notes/time-leakage-ff.md). The input-referred window that the specification needs is judged
on the core and the time subtractor together by the own rows gate_window_lo/hi (benches/gatewin.sp).
