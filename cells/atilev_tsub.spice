* atilev_tsub: the time subtractor (Atilev architecture, sections 3 and 5; design review DR-2).
*
* Ports: VDD VSS CMP_V CMP_D NB PB ENS SIGN_A GATE TPV TNV NC
*   CMP_V, CMP_D  comparator outputs: low while CHG is low, rise at the ramps' crossings.
*   SIGN_A  1 when CMP_V rose first (input above V_code).
*   GATE    1 when the residue |T_V - T_D| exceeds g = 1.25 LSB_t.
*   TPV, TNV  first and second edge, each delayed by the matched D (two stages, ~4 LSB_t), passed
*           only when GATE = 1 and ENS = 1; low otherwise. They start the Vernier converter.
*   NB      bias line (atilev_bias); every delay stage takes its own current from it.
*   PB, NC  not used by this block (kept in the port list of the whole ADC).
*
* TP = CMP_V or CMP_D (first edge), TN = CMP_V and CMP_D (second edge), each two kit gates
* (nor2 + inv, nand2 + inv), so both paths have one two-input gate and one inverter.
* Gate: TP through one stage of g (lc = 2.37, set at tt in the gate bench) raced against TN in an
* arbiter: GATE = tcomp(A = pg, B = TN) = 1 when T_P + g < T_N, i.e. residue > g.
* Matched delays: TP and TN each through two stages of lc = 4.3 (~2 LSB_t each): D ~4 LSB_t exceeds
* g + the arbiter's resolve time (~0.5 ns), so GATE has settled before either delayed edge reaches
* the output gates, and TNV - TPV = T_N - T_P (both paths alike).
* Loads: TP drives two stage inputs (XP1, XG), TN one stage input and one arbiter input (alike);
* p1 and n1 one stage input each, p2 and n2 one nand3 input each.
* FETs: 5 stages x 5 + kit gates 28 + 2 atilev_tcomp x 10 = 73.

.subckt atilev_tsub VDD VSS CMP_V CMP_D NB PB ENS SIGN_A GATE TPV TNV NC
* sign arbiter straight on the comparator outputs
XSG VDD VSS CMP_V CMP_D SIGN_A atilev_tcomp
* first and second edge
XOR1 CMP_V CMP_D VSS VSS VDD VDD tpb sky130_fd_sc_hd__nor2_1
XOR2 tpb VSS VSS VDD VDD tp sky130_fd_sc_hd__inv_1
XAN1 CMP_V CMP_D VSS VSS VDD VDD tnb sky130_fd_sc_hd__nand2_1
XAN2 tnb VSS VSS VDD VDD tn sky130_fd_sc_hd__inv_1
* the gate stage and the gate arbiter
XG VDD VSS tp pg NB atilev_dcell lc=2.37
XGT VDD VSS pg tn GATE atilev_tcomp
* matched delays D, two stages each
XP1 VDD VSS tp p1 NB atilev_dcell lc=4.3
XP2 VDD VSS p1 p2 NB atilev_dcell lc=4.3
XN1 VDD VSS tn n1 NB atilev_dcell lc=4.3
XN2 VDD VSS n1 n2 NB atilev_dcell lc=4.3
* pass to the Vernier only when GATE and ENS (nand3 + inv on both, matched)
XV1 p2 GATE ENS VSS VSS VDD VDD tpvb sky130_fd_sc_hd__nand3_1
XV2 tpvb VSS VSS VDD VDD TPV sky130_fd_sc_hd__inv_1
XW1 n2 GATE ENS VSS VSS VDD VDD tnvb sky130_fd_sc_hd__nand3_1
XW2 tnvb VSS VSS VDD VDD TNV sky130_fd_sc_hd__inv_1
.ends atilev_tsub
