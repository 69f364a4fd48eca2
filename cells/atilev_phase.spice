* atilev_phase: non-overlapping conversion phases from CLK and the synchronised enable ENS.
*
* Ports: VDD VSS CLK ENS PH_S PH_SB PH_R CHG CHGB
*   CLK   1 MHz; high = charge phase, low = sample/reset (Atilev architecture, section 3).
*   ENS   enable from the logic's two-flop synchroniser; it changes only at CLK fall.
*   PH_S  1: VTC top plate tracks VIN (PH_SB its complement).  PH_R 1: DTC top plate, ramp nodes
*         and bank bottom plates held at VSS.  CHG 1: connect switches closed, sources on (CHGB
*         its complement).
* Timing: CLK rise -> PH_S, PH_R fall at once; CHG rises t_no later.  CLK fall -> CHG falls a
* fixed delay D later (the logic samples at CLK fall, so the analog reset must follow it);
* PH_S, PH_R rise t_no after CHG falls.  ENS low: run = 0, so PH_S = PH_R = 1, CHG = 0.
*
* Structure (kit standard cells at transistor level, and three delay stages of the block's own):
*   run  = CLK and ENS                       (ENS moves while CLK is low: no glitch)
*   runw = run, its falling edge delayed by D (one asymmetric stage)
*   A    = nor(runw, CHG's fall delayed)     sample/reset phase, before its drivers
*   B    = nor(not runw, PH_S's fall delayed) charge phase, before its drivers
* Each side waits for the other's driven output (with its load), delayed by a t_no stage, so the
* gap holds at the pins, not only inside. With runw = 0, B = 0 is forced and A follows; with
* runw = 1, A = 0 is forced and B follows: the cross-coupled pair has no free state, so it starts
* up the same way every time.
* A delay stage is an inverter with a minimum-length pull-down and a long-channel pull-up into a
* MOS gate capacitance, read by a kit inverter: it delays only its input's falling edge, the one
* edge that matters in each place. One stage stands for a chain of ~8 kit delay cells: with
* chains the block took 2.37 pJ a cycle at tt, with these stages 1.64 pJ (phase bench, 60 fF a
* line). Spread over the corners (phase bench): t_no 2.7..4.1 ns (ff..ss), ss/ff ~1.5, inside
* the 2-5 ns window's 2.5.

.subckt atilev_phase VDD VSS CLK ENS PH_S PH_SB PH_R CHG CHGB

* input gating: and2_1 is the only load on CLK's ~1 kOhm source (a few fF)
XG0 CLK ENS VSS VSS VDD VDD run sky130_fd_sc_hd__and2_1

* D: CHG's fall after CLK fall, >= 5 ns at every corner. One asymmetric stage: y = not run, pulled
* down at once by MN1 but pulled up only by the long-channel MP1 into the gate capacitance of MC1,
* so runw = not y rises with run and falls D ~ C_y * (VDD/2) / I(MP1) after it. Only a lower bound
* matters here (a longer D just shortens the 500 ns sample phase, which needs <= 130 ns), so
* one slow stage replaces a chain of ~20 kit delay cells and their energy.
* MP1: W/L = 0.42/5, ~1.5 uA at |Vgs| = VDD (tt): D ~10 ns at tt, >= 5 ns at ff (L = 2 gave
* 4.4 ns at tt and 3.6 ns at ff); MN1: minimum length, fast pull-down
XMP1 y run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 y run VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MC1: y's timing capacitance, nfet gate 2 x 2 um (~35 fF while y is above its threshold)
XMC1 VSS y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1 y VSS VSS VDD VDD runw sky130_fd_sc_hd__inv_1
XG2 runw VSS VSS VDD VDD runwb sky130_fd_sc_hd__inv_2

* the non-overlap pair
XNA runw chgd VSS VSS VDD VDD a sky130_fd_sc_hd__nor2_1
XNB runwb phsd VSS VSS VDD VDD b sky130_fd_sc_hd__nor2_1

* t_no stages: from the driven PH_S to B, from the driven CHG to A. Only the falling edge of each
* feedback matters (on the other edge the NOR is already held by runw), so each is one asymmetric
* stage like D's: fast pull-down, long-channel pull-up into a small MOS capacitance, ~2.8 ns at tt.
* (Eight clkdlybuf4s50_1 cells a side gave the same gaps, 2.5..4.2 ns over the corners, for ~0.7 pJ
* more a cycle.)
* MP2, MP3: W/L = 0.42/2 (~4 uA, tt); MC2, MC3: nfet gate 1.7 x 1.7 um (~25 fF); 1.5 x 1.5 gave
* t_no = 2.3 ns at ff, too near the 2 ns floor
XMP2 yp PH_S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 yp PH_S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2 VSS yp VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=1.7 ad=0.493 as=0.493 pd=3.98 ps=3.98
XT1 yp VSS VSS VDD VDD phsd sky130_fd_sc_hd__inv_1
XMP3 yc CHG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 yc CHG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC3 VSS yc VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=1.7 ad=0.493 as=0.493 pd=3.98 ps=3.98
XU1 yc VSS VSS VDD VDD chgd sky130_fd_sc_hd__inv_1

* drivers, ~60 fF a line: inv_2 predriver, inv_4 for the true lines, buf_4 for the complement
* (one stage later than its true line, ~0.1 ns of the 2-5 ns gap; the gap is measured at the pins
* on the later of the two lines)
XA1 a VSS VSS VDD VDD an sky130_fd_sc_hd__inv_2
XA2 an VSS VSS VDD VDD PH_S sky130_fd_sc_hd__inv_4
XA3 an VSS VSS VDD VDD PH_R sky130_fd_sc_hd__inv_4
XA4 an VSS VSS VDD VDD PH_SB sky130_fd_sc_hd__buf_4
XB1 b VSS VSS VDD VDD bn sky130_fd_sc_hd__inv_2
XB2 bn VSS VSS VDD VDD CHG sky130_fd_sc_hd__inv_4
XB3 bn VSS VSS VDD VDD CHGB sky130_fd_sc_hd__buf_4

.ends
