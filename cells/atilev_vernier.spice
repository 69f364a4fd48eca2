* atilev_vernier: the 3-bit Vernier time-to-digital converter (Atilev architecture, sections 4, 5).
*
* Ports: VDD VSS TPV TNV NB PB THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 NC
*   TPV  leading edge (from atilev_tsub), TNV lagging edge, residue r = T(TNV) - T(TPV) >= 0.
*   THERM[k] = 1 when r > k tau_f, k = 1..7 (tau_f = 1 LSB_t); all 0 while TPV, TNV are low.
*   NB   bias line; every delay stage takes its own current from it (no shared source, no lead
*        stages: a stage's delay does not depend on its place in the line).
*   PB, NC  not used by this block (kept in the port list of the whole ADC).
* Slow line: 7 Vernier stages of two atilev_dcell each (s1..s14, tau_s = 2 tau_f); fast line: 7
* atilev_dcell (f1..f7). All 21 stages are the same cell (lc = 1.90, tau_f = 1 LSB_t at tt).
* Tap k compares the slow line after 2k stages with the fast line after k:
*   T_P + 2k tau_f < T_N + k tau_f  <=>  r > k tau_f.
* Every stage output sees one stage input and one tcomp input, real or dummy (atilev_tload has the
* input load of both). With equal stages the thresholds are k times one stage delay.
* Done (all taps decided) at r = 0: 14 stages after TPV, ~15 LSB_t (~60 ns at ss).
* FETs: 21 stages x 5 + 7 tcomp x 10 + 9 dummies x 2 = 193.

.subckt atilev_vernier VDD VSS TPV TNV NB PB THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 NC
* slow line
XS1 VDD VSS TPV s1 NB atilev_dcell lc=1.90
XS2 VDD VSS s1 s2 NB atilev_dcell lc=1.90
XS3 VDD VSS s2 s3 NB atilev_dcell lc=1.90
XS4 VDD VSS s3 s4 NB atilev_dcell lc=1.90
XS5 VDD VSS s4 s5 NB atilev_dcell lc=1.90
XS6 VDD VSS s5 s6 NB atilev_dcell lc=1.90
XS7 VDD VSS s6 s7 NB atilev_dcell lc=1.90
XS8 VDD VSS s7 s8 NB atilev_dcell lc=1.90
XS9 VDD VSS s8 s9 NB atilev_dcell lc=1.90
XS10 VDD VSS s9 s10 NB atilev_dcell lc=1.90
XS11 VDD VSS s10 s11 NB atilev_dcell lc=1.90
XS12 VDD VSS s11 s12 NB atilev_dcell lc=1.90
XS13 VDD VSS s12 s13 NB atilev_dcell lc=1.90
XS14 VDD VSS s13 s14 NB atilev_dcell lc=1.90
* fast line
XF1 VDD VSS TNV f1 NB atilev_dcell lc=1.90
XF2 VDD VSS f1 f2 NB atilev_dcell lc=1.90
XF3 VDD VSS f2 f3 NB atilev_dcell lc=1.90
XF4 VDD VSS f3 f4 NB atilev_dcell lc=1.90
XF5 VDD VSS f4 f5 NB atilev_dcell lc=1.90
XF6 VDD VSS f5 f6 NB atilev_dcell lc=1.90
XF7 VDD VSS f6 f7 NB atilev_dcell lc=1.90
* time comparators: THERM[k] = 1 when the slow line's tap k still leads the fast line's
XT1 VDD VSS s2 f1 THERM1 atilev_tcomp
XT2 VDD VSS s4 f2 THERM2 atilev_tcomp
XT3 VDD VSS s6 f3 THERM3 atilev_tcomp
XT4 VDD VSS s8 f4 THERM4 atilev_tcomp
XT5 VDD VSS s10 f5 THERM5 atilev_tcomp
XT6 VDD VSS s12 f6 THERM6 atilev_tcomp
XT7 VDD VSS s14 f7 THERM7 atilev_tcomp
* dummies: the odd slow nodes get a tcomp input, the line ends a stage input
XLS1 VDD VSS s1 atilev_tload
XLS3 VDD VSS s3 atilev_tload
XLS5 VDD VSS s5 atilev_tload
XLS7 VDD VSS s7 atilev_tload
XLS9 VDD VSS s9 atilev_tload
XLS11 VDD VSS s11 atilev_tload
XLS13 VDD VSS s13 atilev_tload
XDS VDD VSS s14 atilev_tload
XDF VDD VSS f7 atilev_tload
.ends atilev_vernier
