* atilev_dcell, atilev_dsrc: the delay line of the time subtractor and the Vernier converter.
*
* A delay line is a chain of atilev_dcell stages that share one current source, atilev_dsrc, on
* their common node M. A stage is active from the rise of its input until its output rises; only the
* active stage (and, for ~0.2 ns at each hand-over, its successor) is joined to M. So the source's
* drain stays at a steady ~0.3 V for the whole run of the line, and the stage's MIM node X falls at
* I/C from VDD with nothing to share its charge with.
* Why a shared source: a long-L mirror switched on and off in every stage moves its own drain from
* 0 V to its saturation voltage each time; with W=6 L=8 that took ~20 fC out of a 9 fF node (X fell
* to 0.2 V at once) and kicked NB by +45 mV (see the time-subtractor delay-cell note). Shared, the
* source starts once per line; its start is alike in every line, and it cancels wherever two lines
* are compared (Vernier taps, gate against reference, matched delays).
*
* atilev_dcell  ports VDD VSS IN OUT M NC, parameter lc (MIM length, um; width 2 um)
*   IN   rising = the timed event; all inputs are low during the reset phase.
*   OUT  rises one stage delay after IN; low again ~0.3 ns after IN falls.
*   M    the line's current node (atilev_dsrc).  NC  cascode gate line from atilev_bias.
*   Delay ~ (C_mim + C_par) * (VDD - V_trip) / I_line + three gate delays (hand-over).
*   lc = 2: one Cu (tau_f = 1 LSB_t with I_line = 2.8 uA). Gate stage (in atilev_tsub): lc = 2.11,
*   set at tt: at the fourth place of a line, where the line's start transient still slows stages,
*   1.35 Cu of area (lc = 2.746) gave g ~1.6 LSB_t. The tt gate bench still reads 1.3..1.6 with a
*   conversion-to-conversion spread (see the note on decisions that depend on the conversion before).
*   Active window: G = NC while IN = 1 and OB = 1 (not yet done), else 0. N2 is then a cascode:
*   M = NC - Vgs(N2) ~0.3 V, whichever stage is active. When done, G falls and F1-F3 pull X to 0, so
*   X never floats near the output inverter's trip point (no crowbar, no noise re-trigger).
*   No static current: every node is at a rail in both idle states (IN = 0, and IN = 1 done).

.subckt atilev_dcell VDD VSS IN OUT M NC lc=2
* reset pull-up of X (IN low); off during the timed edge
XPA X IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* N2: path from X to the line, a cascode at NC while active. lvt so that M = NC - Vgs sits at ~0.3 V,
* which keeps the source (W=5.2 L=8) saturated at ss, 0 C (regular Vt left M at 0.11 V there)
XN2 X G M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* load: MIM (top plate on X), one Cu at lc = 2; its C follows the converters' C_T across the cap corner
XC1 X VSS sky130_fd_pr__cap_mim_m3_1 w=2 l={lc}
* output inverter (trip ~0.8 V at tt) and its complement OB
XPO OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNO OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB OB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB OB OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAB = not (IN and OB): low only while the stage is active
XP1 NAB IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 NAB OB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 NAB OB N3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4 N3 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* G driver, powered from NC (a few fF of N2 gate: ~1 fC from the NC line per stage)
XPG G NAB NC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG G NAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* done: X to 0 once G is off: NAB and OUT and IN. OUT keeps the path open at the start (NAB is
* still high for a gate delay after IN rises: with NAB and IN alone, X lost charge there and some
* stages fired at once); IN opens it at reset, so PA does not fight it
XF1 X NAB F1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2 F1 OUT F2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF3 F2 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends atilev_dcell

* atilev_dsrc  ports VDD VSS M NB ST: the current source of one delay line, 2.8 uA
*   ST   the line's input (its first stage's IN): low = idle, high = the line runs.
*   NS: 2.8 NMOS units by W at the unit's L (W*L = 45 um^2: sigma(I)/I ~1%, so the lines match);
*   W set at tt for a steady stage delay of 1 LSB_t (W=5.2 gave 1.25 LSB_t, W=6.5 gave 0.85).
*   Its gate NBL is a sampled copy of NB: joined to NB by SW while the line is idle, held on
*   ~1.5 pF of MOS capacitance while it runs. When the line starts, M steps from 0 to ~0.3 V and,
*   through NS's channel, lifts NBL by a few mV; with NBL held, the current then stays constant
*   for the whole run (a fixed scale factor, alike in every line), and the charge comes back when
*   M returns to 0 at the end of the line. With NBL on a 60 kOhm RC instead, the lift decayed
*   during the run (~90 ns): early stages ran ~12% faster than late ones, and the Vernier's fast
*   line (7 stages) and slow line (14) differed in step (see the time-subtractor delay-cell note).
.subckt atilev_dsrc VDD VSS M NB ST
XNS M NBL VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=8 ad=1.624 as=1.624 pd=11.78 ps=11.78
* SW opens on ST's rise, two gate delays before the first stage reaches M
XIP STB ST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN STB ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSW NB STB NBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MOS capacitors (8.5 fF/um^2, moderate inversion at NB ~0.72 V)
XCF1 VSS NBL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCF2 VSS NBL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends atilev_dsrc

* atilev_dload  ports VDD VSS IN: the load of one atilev_dcell input (dummy at the end of a line)
.subckt atilev_dload VDD VSS IN
XP1 VDD IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 VDD IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 VSS IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 VSS IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends atilev_dload
