* atilev_phase: non-overlapping conversion phases from CLK and ENS

.subckt atilev_phase VDD VSS CLK ENS PH_S PH_SB PH_R CHG CHGB

* ---- INPUT GATING ----
* run = CLK and ENS; ENS moves only while CLK is low, so no glitch
XG0 CLK ENS VSS VSS VDD VDD run sky130_fd_sc_hd__and2_1
CWCK CLK VSS 1f $ * WIRE: pin to and2, ~15 um
CWES ENS VSS 1f $ * WIRE: pin to and2, ~15 um
CWRN run VSS 0.5f $ * WIRE: and2 to D stage, ~10 um

* ---- CHG FALL DELAY ----
* one asymmetric stage delays only run's fall: D ~ C_y (VDD/2) / I(MP1)
* long-channel pull-up, ~1.5 uA: D ~10 ns at tt, >= 5 ns at ff
XMP1 y run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum length: fast pull-down
XMN1 y run VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* timing capacitance, ~35 fF of nfet gate
XMC1 VSS y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWY y VSS 0.5f $ * WIRE: stage to its capacitor and inverter, ~10 um
XG1 y VSS VSS VDD VDD runw sky130_fd_sc_hd__inv_1
XG2 runw VSS VSS VDD VDD runwb sky130_fd_sc_hd__inv_2
CWRW runw VSS 1f $ * WIRE: to inv_2 and the sample NOR, ~20 um
CWRB runwb VSS 0.5f $ * WIRE: to the charge NOR, ~10 um

* ---- NON-OVERLAP PAIR ----
* each NOR waits for the other side's driven pin, delayed by a t_no stage
XNA runw chgd VSS VSS VDD VDD a sky130_fd_sc_hd__nor2_1
XNB runwb phsd VSS VSS VDD VDD b sky130_fd_sc_hd__nor2_1
CWA a VSS 0.5f $ * WIRE: NOR to predriver, ~10 um
CWB b VSS 0.5f $ * WIRE: NOR to predriver, ~10 um

* ---- T_NO STAGES ----
* like the D stage, only the feedback's fall is delayed, ~2.8 ns at tt
* pull-up W/L = 0.42/2, ~4 uA
XMP2 yp PH_S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 yp PH_S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ~25 fF of gate; 1.5 x 1.5 um left t_no near 2 ns at ff
XMC2 VSS yp VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=1.7 ad=0.493 as=0.493 pd=3.98 ps=3.98
CWYP yp VSS 0.5f $ * WIRE: stage to its capacitor and inverter, ~10 um
XT1 yp VSS VSS VDD VDD phsd sky130_fd_sc_hd__inv_1
CWPD phsd VSS 1f $ * WIRE: back to the charge NOR, ~20 um
XMP3 yc CHG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 yc CHG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC3 VSS yc VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=1.7 ad=0.493 as=0.493 pd=3.98 ps=3.98
CWYC yc VSS 0.5f $ * WIRE: stage to its capacitor and inverter, ~10 um
XU1 yc VSS VSS VDD VDD chgd sky130_fd_sc_hd__inv_1
CWCD chgd VSS 1f $ * WIRE: back to the sample NOR, ~20 um

* ---- DRIVERS ----
* inv_4 for the true lines; buf_4 for the complements, one stage later
XA1 a VSS VSS VDD VDD an sky130_fd_sc_hd__inv_2
XA2 an VSS VSS VDD VDD PH_S sky130_fd_sc_hd__inv_4
XA3 an VSS VSS VDD VDD PH_R sky130_fd_sc_hd__inv_4
XA4 an VSS VSS VDD VDD PH_SB sky130_fd_sc_hd__buf_4
CWAN an VSS 1f $ * WIRE: predriver to three drivers, ~20 um
XB1 b VSS VSS VDD VDD bn sky130_fd_sc_hd__inv_2
XB2 bn VSS VSS VDD VDD CHG sky130_fd_sc_hd__inv_4
XB3 bn VSS VSS VDD VDD CHGB sky130_fd_sc_hd__buf_4
CWBN bn VSS 1f $ * WIRE: predriver to two drivers, ~20 um

* ---- LINES ----
* each line runs along both converters' switches
CWPS PH_S VSS 15f $ * WIRE: line to the core, ~200 um
CWSB PH_SB VSS 15f $ * WIRE: line to the core, ~200 um
CWPR PH_R VSS 15f $ * WIRE: line to the core, ~200 um
CWCG CHG VSS 15f $ * WIRE: line to the core, ~200 um
CWGB CHGB VSS 15f $ * WIRE: line to the core, ~200 um

.ends atilev_phase
