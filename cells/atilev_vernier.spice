* atilev_vernier: 3-bit Vernier converter, 7 fast and 7 two-stage slow cells, 7 time comparators

.subckt atilev_vernier VDD VSS TPV TNV NB PB THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 NC
* ---- INPUT LINES ----
CWTPV TPV VSS 3f $ * WIRE: from the time subtractor's pass gates, ~30 um
CWTNV TNV VSS 3f $ * WIRE: the same, drawn alike
* ---- SLOW LINE ----
* tau_s = 2 tau_f: two stages a tap, every stage the same cell (2 Cu over 6 units of
* w = 1.14, in NB's diode's width bin: tau_f = one LSB_t)
XS1 VDD VSS TPV s1 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
XS2 VDD VSS s1 s2 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
XS3 VDD VSS s2 s3 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
XS4 VDD VSS s3 s4 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
XS5 VDD VSS s4 s5 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
XS6 VDD VSS s5 s6 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
XS7 VDD VSS s6 s7 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
XS8 VDD VSS s7 s8 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
XS9 VDD VSS s8 s9 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
XS10 VDD VSS s9 s10 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
XS11 VDD VSS s10 s11 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
XS12 VDD VSS s11 s12 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
XS13 VDD VSS s12 s13 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
XS14 VDD VSS s13 s14 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
* ---- FAST LINE ----
XF1 VDD VSS TNV f1 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
XF2 VDD VSS f1 f2 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
XF3 VDD VSS f2 f3 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
XF4 VDD VSS f3 f4 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
XF5 VDD VSS f4 f5 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
XF6 VDD VSS f5 f6 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
XF7 VDD VSS f6 f7 NB VSS atilev_dcell mb=1 mk=1 mu=6 wu=1.14
* ---- STAGE WIRES ----
CWS1 s1 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWS2 s2 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWS3 s3 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWS4 s4 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWS5 s5 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWS6 s6 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWS7 s7 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWS8 s8 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWS9 s9 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWS10 s10 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWS11 s11 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWS12 s12 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWS13 s13 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWS14 s14 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWF1 f1 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWF2 f2 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWF3 f3 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWF4 f4 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWF5 f5 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWF6 f6 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
CWF7 f7 VSS 1.5f $ * WIRE: next stage and a comparator input, ~15 um
* ---- TIME COMPARATORS ----
* THERM[k] = 1 while slow tap 2k leads fast tap k, i.e. residue > k tau_f
XT1 VDD VSS s2 f1 THERM1 atilev_tcomp
XT2 VDD VSS s4 f2 THERM2 atilev_tcomp
XT3 VDD VSS s6 f3 THERM3 atilev_tcomp
XT4 VDD VSS s8 f4 THERM4 atilev_tcomp
XT5 VDD VSS s10 f5 THERM5 atilev_tcomp
XT6 VDD VSS s12 f6 THERM6 atilev_tcomp
XT7 VDD VSS s14 f7 THERM7 atilev_tcomp
CWT1 THERM1 VSS 1f $ * WIRE: to the block edge, ~10 um
CWT2 THERM2 VSS 1f $ * WIRE: to the block edge, ~10 um
CWT3 THERM3 VSS 1f $ * WIRE: to the block edge, ~10 um
CWT4 THERM4 VSS 1f $ * WIRE: to the block edge, ~10 um
CWT5 THERM5 VSS 1f $ * WIRE: to the block edge, ~10 um
CWT6 THERM6 VSS 1f $ * WIRE: to the block edge, ~10 um
CWT7 THERM7 VSS 1f $ * WIRE: to the block edge, ~10 um
* ---- DUMMIES ----
* odd slow taps and both line ends see a comparator input, as the rest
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
