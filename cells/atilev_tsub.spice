* atilev_tsub: time subtractor (sign arbiter, OR/NAND steering, 1.25 LSB_t gate, matched delay)

.subckt atilev_tsub VDD VSS CMP_V CMP_D NB PB ENS SIGN_A GATE TPV TNV NC VREF NG
* ---- INPUTS ----
CWCV CMP_V VSS 2f $ * WIRE: fan-out to arbiter, nor2, nand2, ~20 um
CWCD CMP_D VSS 2f $ * WIRE: the same, drawn alike
* ---- SIGN ARBITER ----
* straight on the comparator outputs: no gate delay between them
XSG VDD VSS CMP_V CMP_D SIGN_A atilev_tcomp
CWSA SIGN_A VSS 1f $ * WIRE: to the block edge, ~10 um
* ---- STEERING ----
* first edge: nor2 + inv; second edge: nand2 + inv, one gate and one inverter each
XOR1 CMP_V CMP_D VSS VSS VDD VDD tpb sky130_fd_sc_hd__nor2_1
XOR2 tpb VSS VSS VDD VDD tp sky130_fd_sc_hd__inv_1
XAN1 CMP_V CMP_D VSS VSS VDD VDD tnb sky130_fd_sc_hd__nand2_1
XAN2 tnb VSS VSS VDD VDD tn sky130_fd_sc_hd__inv_1
CWTPB tpb VSS 0.3f $ * WIRE: abutted cells
CWTNB tnb VSS 0.3f $ * WIRE: abutted cells
CWTP tp VSS 1.5f $ * WIRE: to its gate stage and the first delay stage, ~15 um
CWTN tn VSS 1.5f $ * WIRE: to its gate stage, the plate inverter and the first delay stage, ~15 um
* ---- GATE ----
* two like stages; TN's drops K from VREF, taking mk Cu x VREF off its X: it fires
* g = mk Cu VREF / I earlier, one DTC unit's charge over the charging current per Cu
XGA VDD VSS tp ga NG VSS atilev_dcell mb=5 mk=5 mu=11 lu=2
XGB VDD VSS tn gb NG kg atilev_dcell mb=5 mk=5 mu=11 lu=2
* VREF inverter: K at VREF while TN is low
XKP kg tn VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKN kg tn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWKG kg VSS 1f $ * WIRE: inverter to the plate, ~10 um
CWGA ga VSS 0.5f $ * WIRE: stage to arbiter, ~5 um
CWGB gb VSS 0.5f $ * WIRE: stage to arbiter, drawn alike
* GATE = 1 when TP's stage fires first: the residue exceeds g
XGT VDD VSS ga gb GATE atilev_tcomp
CWG GATE VSS 2f $ * WIRE: to both pass gates and the block edge, ~20 um
* ---- MATCHED DELAY ----
* two stages of ~2.9 LSB_t each (5 Cu over 6 units against the Vernier stage's 2 Cu over
* 6 of W 1.14): GATE settles before either edge is passed
XP1 VDD VSS tp p1 NB VSS atilev_dcell mb=3 mk=2 mu=6
XP2 VDD VSS p1 p2 NB VSS atilev_dcell mb=3 mk=2 mu=6
XN1 VDD VSS tn n1 NB VSS atilev_dcell mb=3 mk=2 mu=6
XN2 VDD VSS n1 n2 NB VSS atilev_dcell mb=3 mk=2 mu=6
CWP1 p1 VSS 0.5f $ * WIRE: stage to stage, ~5 um
CWP2 p2 VSS 0.5f $ * WIRE: stage to pass gate, ~5 um
CWN1 n1 VSS 0.5f $ * WIRE: stage to stage, ~5 um
CWN2 n2 VSS 0.5f $ * WIRE: stage to pass gate, ~5 um
* ---- PASS ----
* nand3 + inv on both edges, matched; open only while GATE and ENS
XV1 p2 GATE ENS VSS VSS VDD VDD tpvb sky130_fd_sc_hd__nand3_1
XV2 tpvb VSS VSS VDD VDD TPV sky130_fd_sc_hd__inv_1
XW1 n2 GATE ENS VSS VSS VDD VDD tnvb sky130_fd_sc_hd__nand3_1
XW2 tnvb VSS VSS VDD VDD TNV sky130_fd_sc_hd__inv_1
CWTPVB tpvb VSS 0.3f $ * WIRE: abutted cells
CWTNVB tnvb VSS 0.3f $ * WIRE: abutted cells
.ends atilev_tsub
