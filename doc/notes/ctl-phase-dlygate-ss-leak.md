# atilev_phase: the kit delay cell dlygate4sd3_1 leaks at the slow corner

**Seen.** With the t_no chains and the CHG-fall delay D built from 31 sky130_fd_sc_hd__dlygate4sd3_1
cells, the phase bench gave 10.6 pJ a cycle at ss_1v71_0C against 2.7 pJ at tt_1v80_27C, and
t_no came out shorter at ss (2.69 ns) than at tt (3.02 ns). An operating point with CLK and ENS
low drew 4.9 uA with every node at a rail.

**Cause.** Each dlygate4sd3_1 has an nfet_01v8 of W = 0.42 um, L = 0.5 um; at ss, 0 C this device
conducts ~158 nA with its gate at 0 V (31 cells x 158 nA = 4.9 uA), and the same bin makes the
cell faster at ss than at tt. A bench of four-cell chains (ss, tt, ff; run here) showed the
other delay cells without it: idle current below 0.05 nA a cell at ss, and clkdlybuf4s50_1 at
0.47 / 0.35 / 0.29 ns a cell (ss / tt / ff).

**Fix.** No dlygate4sd3_1 in the design. The t_no chains use clkdlybuf4s50_1; the CHG-fall delay D,
which has only a lower bound, is one asymmetric stage of the block's own (a long-channel pull-up
into a MOS gate capacitance), which also removes ~20 cells' switching energy.
