* atilev_vernier: the 3-bit Vernier time-to-digital converter (Atilev architecture, sections 4, 5).
*
* Ports: VDD VSS TPV TNV NB PB THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 NC
*   TPV  leading edge (from atilev_tsub), TNV lagging edge, residue r = T(TNV) - T(TPV) >= 0.
*   THERM[k] = 1 when r > k tau_f, k = 1..7 (tau_f = 1 LSB_t); all 0 while TPV, TNV are low.
*   NB, NC  bias lines; NC is appended to the planned port list (the stages' cascode gate).
*   PB is not used by this block.
* Slow line: 14 stages (each slow cell = two 1 Cu stages, tau_s = 2 tau_f) on its own source.
* Fast line: 7 stages of 1 Cu on its own source. Tap k compares the slow line after 2k Vernier
* stages with the fast line after k:  T_P + 2k tau_f < T_N + k tau_f  <=>  r > k tau_f.
* Each line starts with three lead stages (1 Cu, like the others): the first stages after a line's
* start run fast (~2.3, 3.5 against 4.2 ns steady at tt with a W=5.2 source) while M and the
* source's gate settle. Threshold k is the sum of the slow line's stages k+1..2k, so without the
* lead stages taps 1 and 2 read 0.5 and 1.1 LSB_t; with them every tap sums settled stages.
* Every line node sees one stage input and one tcomp input (real or dummy); the last nodes get a
* dummy stage input. Done (all taps decided) at r = 0: 17 stages after TPV, ~70 ns at ss.

.subckt atilev_vernier VDD VSS TPV TNV NB PB THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 NC
* slow line: lead stages, then the Vernier's 14
XSS VDD VSS ms NB TPV atilev_dsrc
XSL1 VDD VSS TPV sl1 ms NC atilev_dcell lc=2
XSL2 VDD VSS sl1 sl2 ms NC atilev_dcell lc=2
XSL3 VDD VSS sl2 sl3 ms NC atilev_dcell lc=2
XS1 VDD VSS sl3 s1 ms NC atilev_dcell lc=2
XS2 VDD VSS s1 s2 ms NC atilev_dcell lc=2
XS3 VDD VSS s2 s3 ms NC atilev_dcell lc=2
XS4 VDD VSS s3 s4 ms NC atilev_dcell lc=2
XS5 VDD VSS s4 s5 ms NC atilev_dcell lc=2
XS6 VDD VSS s5 s6 ms NC atilev_dcell lc=2
XS7 VDD VSS s6 s7 ms NC atilev_dcell lc=2
XS8 VDD VSS s7 s8 ms NC atilev_dcell lc=2
XS9 VDD VSS s8 s9 ms NC atilev_dcell lc=2
XS10 VDD VSS s9 s10 ms NC atilev_dcell lc=2
XS11 VDD VSS s10 s11 ms NC atilev_dcell lc=2
XS12 VDD VSS s11 s12 ms NC atilev_dcell lc=2
XS13 VDD VSS s12 s13 ms NC atilev_dcell lc=2
XS14 VDD VSS s13 s14 ms NC atilev_dcell lc=2
* fast line: lead stages, then the Vernier's 7
XSF VDD VSS mf NB TNV atilev_dsrc
XFL1 VDD VSS TNV fl1 mf NC atilev_dcell lc=2
XFL2 VDD VSS fl1 fl2 mf NC atilev_dcell lc=2
XFL3 VDD VSS fl2 fl3 mf NC atilev_dcell lc=2
XF1 VDD VSS fl3 f1 mf NC atilev_dcell lc=2
XF2 VDD VSS f1 f2 mf NC atilev_dcell lc=2
XF3 VDD VSS f2 f3 mf NC atilev_dcell lc=2
XF4 VDD VSS f3 f4 mf NC atilev_dcell lc=2
XF5 VDD VSS f4 f5 mf NC atilev_dcell lc=2
XF6 VDD VSS f5 f6 mf NC atilev_dcell lc=2
XF7 VDD VSS f6 f7 mf NC atilev_dcell lc=2
* time comparators: THERM[k] = 1 when the slow line's tap k still leads the fast line's
XT1 VDD VSS s2 f1 THERM1 atilev_tcomp
XT2 VDD VSS s4 f2 THERM2 atilev_tcomp
XT3 VDD VSS s6 f3 THERM3 atilev_tcomp
XT4 VDD VSS s8 f4 THERM4 atilev_tcomp
XT5 VDD VSS s10 f5 THERM5 atilev_tcomp
XT6 VDD VSS s12 f6 THERM6 atilev_tcomp
XT7 VDD VSS s14 f7 THERM7 atilev_tcomp
* dummies: the odd slow nodes and the lead stages' last nodes get a tcomp input; the ends a stage input
XLS1 VDD VSS s1 atilev_tload
XLS3 VDD VSS s3 atilev_tload
XLS5 VDD VSS s5 atilev_tload
XLS7 VDD VSS s7 atilev_tload
XLS9 VDD VSS s9 atilev_tload
XLS11 VDD VSS s11 atilev_tload
XLS13 VDD VSS s13 atilev_tload
XLSL VDD VSS sl3 atilev_tload
XLFL VDD VSS fl3 atilev_tload
XDS VDD VSS s14 atilev_dload
XDF VDD VSS f7 atilev_dload
.ends atilev_vernier
