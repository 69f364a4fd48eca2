* atilev_tsub: the time subtractor (Atilev architecture, sections 3 and 5; design review DR-2).
*
* Ports: VDD VSS CMP_V CMP_D NB PB ENS SIGN_A GATE TPV TNV NC
*   CMP_V, CMP_D  comparator outputs: low while CHG is low, rise at the ramps' crossings.
*   SIGN_A  1 when CMP_V rose first (input above V_code).
*   GATE    1 when the residue |T_V - T_D| exceeds g ~1.25 LSB_t.
*   TPV, TNV  first and second edge, each delayed by the matched D (~5 LSB_t), passed only when
*           GATE = 1 and ENS = 1; low otherwise. They start the Vernier converter.
*   NB, NC  bias lines (atilev_bias). PB is not used by this block.
* NC is appended to the planned port list (last): the delay stages' cascode gate comes from it.
*
* TP = cmp_v or cmp_d (first edge), TN = cmp_v and cmp_d (second edge), each two kit gates
* (nor2 + inv, nand2 + inv), so both paths have one two-input gate and one inverter.
* Two matched delay lines, one for TP and one for TN, each on its own current source: three
* stages of 1 Cu, the gate stage (lc = 2.11, set at tt for g ~1.25 LSB_t), one stage of 1 Cu. The gate compares TP after four
* stages with TN after three:  GATE = tcomp(A = p4, B = n3) = 1 when T_P + d1 + d2 + d3 + g <
* T_N + d1 + d2 + d3, i.e. residue > g. The first stages after a line's start run fast (~2.3, 3.5
* against 4.2 ns steady at tt, W=5.2) and are alike in both lines, so they cancel; the gate stage
* sits where the line has settled, so g is the steady delay of the 1.25 Cu stage.
* TPV, TNV leave the lines after the fifth stage: D ~5 LSB_t, which exceeds the gate's decision
* (at n3, or at p4 when GATE = 1) by ~1 LSB_t plus the arbiter.
* Loads: each tapped node and its counterpart see one tcomp input (real or dummy).

.subckt atilev_tsub VDD VSS CMP_V CMP_D NB PB ENS SIGN_A GATE TPV TNV NC
* sign arbiter straight on the comparator outputs
XSG VDD VSS CMP_V CMP_D SIGN_A atilev_tcomp
* first and second edge
XOR1 CMP_V CMP_D VSS VSS VDD VDD tpb sky130_fd_sc_hd__nor2_1
XOR2 tpb VSS VSS VDD VDD tp sky130_fd_sc_hd__inv_1
XAN1 CMP_V CMP_D VSS VSS VDD VDD tnb sky130_fd_sc_hd__nand2_1
XAN2 tnb VSS VSS VDD VDD tn sky130_fd_sc_hd__inv_1
* TP line: three 1 Cu stages (the line's start settles over them), the gate stage, one more stage
XSP VDD VSS mp NB tp atilev_dsrc
XP1 VDD VSS tp p1 mp NC atilev_dcell lc=2
XP2 VDD VSS p1 p2 mp NC atilev_dcell lc=2
XP3 VDD VSS p2 p3 mp NC atilev_dcell lc=2
XP4 VDD VSS p3 p4 mp NC atilev_dcell lc=2.11
XP5 VDD VSS p4 p5 mp NC atilev_dcell lc=2
* TN line (the same)
XSN VDD VSS mn NB tn atilev_dsrc
XN1 VDD VSS tn n1 mn NC atilev_dcell lc=2
XN2 VDD VSS n1 n2 mn NC atilev_dcell lc=2
XN3 VDD VSS n2 n3 mn NC atilev_dcell lc=2
XN4 VDD VSS n3 n4 mn NC atilev_dcell lc=2.11
XN5 VDD VSS n4 n5 mn NC atilev_dcell lc=2
* the gate: TP after the gate stage against TN after the matching three stages
XGT VDD VSS p4 n3 GATE atilev_tcomp
* equal loads: p3 and n4 get a dummy tcomp input like p4 and n3
XL1 VDD VSS p3 atilev_tload
XL2 VDD VSS n4 atilev_tload
* pass to the Vernier only when GATE and ENS (nand3 + inv on both, matched)
XV1 p5 GATE ENS VSS VSS VDD VDD tpvb sky130_fd_sc_hd__nand3_1
XV2 tpvb VSS VSS VDD VDD TPV sky130_fd_sc_hd__inv_1
XW1 n5 GATE ENS VSS VSS VDD VDD tnvb sky130_fd_sc_hd__nand3_1
XW2 tnvb VSS VSS VDD VDD TNV sky130_fd_sc_hd__inv_1
.ends atilev_tsub
