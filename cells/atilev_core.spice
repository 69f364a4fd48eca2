* atilev_core: both Atilev time converters (VTC and DTC), their comparators and the capacitor bank.
* (Atilev architecture, sections 1, 3, 4 and 5; design review DR-1, DR-4, DR-5, DR-6)
*
* Ports: VDD VSS VIN VREF PH_S PH_SB PH_R CHG CHGB NB NC PB PC DB5 DB4 DB3 DB2 DB1 DB0 CMP_V CMP_D EN
*   VIN        input, 0.3 .. 0.9 V (through the bench's or the pad's 10 kOhm)
*   VREF       1.1 V: the comparators' threshold and the DTC's bottom-plate level
*   PH_S/PH_SB 1/0: the VTC top plate tracks VIN (the DTC's replica gate holds its top plate at VSS)
*   PH_R       1: both ramp nodes held at VSS
*   CHG/CHGB   1/0: connect switches join ramp nodes to top plates, C_o and the set code bits go to
*              VREF, the charging sources' cascode gates go to PC; 0/1: cascode gates at VDD and each
*              source's current steered to VSS by a dump cascode (so the sources run all the time)
*   NB NC PB PC  bias lines of atilev_bias
*   DB5..DB0   the code held by the logic (VDD levels, through kit buffers)
*   CMP_V      VTC comparator: rises when the VTC ramp crosses VREF; low while CHG is low
*   CMP_D      DTC comparator, the same
*   EN         (added port) comparator tails on; tie to the synchronised enable (ENS)
*
* Each converter: top plate (C_T = 117.33 Cu with C_s) | connect switch (CHG) | ramp node: charging
* source output, comparator INP, reset switch (PH_R). The ramp node's own charge (comparator gate,
* source drain, switch junctions) comes out of both converters alike and cancels at VIN = V_code (DR-1).
* Only the sampled-side parasitic C_s stays in the levels: equal in both (the DTC's reset gate is a
* copy of the VTC's sampling gate), ~0.5 Cu, and counted in the MIM sizes of atilev_capbank.
* DR-5: the comparator tails are on while EN is high (not switched with CHG); CMP_V/CMP_D are the
* comparator outputs ANDed with CHG, so they are low while CHG is low and fall with CHG.
* Supply (levels bench): VDD ~12.4 / 12.4 / 13.0 uA while charging and ~12.6 / 12.4 / 13.1 uA idle at
* tt / ss / ff (two 3 uA sources, two ~3.1 uA comparators, drivers); bias and phases not included.

.subckt atilev_core VDD VSS VIN VREF PH_S PH_SB PH_R CHG CHGB NB NC PB PC DB5 DB4 DB3 DB2 DB1 DB0 CMP_V CMP_D EN

XCAP top_v top_d bp_v bp_o bp_r bp5 bp4 bp3 bp2 bp1 bp0 VSS atilev_capbank

* ======================= VTC =======================
* sampling gate, its PMOS lvt: with a regular PMOS, at ss, 0 C, 1.71 V and VIN 0.9 V the PMOS is off
* (Vsg 0.9 V) and the NMOS is near threshold (Vgs 0.81 V, body effect), so the top plate, left at ~1.5 V
* by the ramp, was still 3.7 mV (0.4 LSB) above VIN at the sampling edge. The NMOS stays regular: in the
* DTC's copy an lvt NMOS sits at Vgs = 0 from the top plate to VSS and leaked it down 0.3 LSB at ff,
* 100 C. Both halves near minimum size: the channel charge left on the top plate at the sampling edge
* depends on VIN (not so in the DTC's copy, at VSS), so it tilts the levels; with a W=2 lvt PMOS it
* gave -0.32 LSB at code 63 (ff). Ron ~20 kOhm at VIN 0.9 V (ss): settles to < 0.01 LSB in 490 ns
XSVN VIN PH_S top_v VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVP VIN PH_SB top_v VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWV top_v VSS 2f $ * WIRE: top-plate route (sampled side, counts in C_s), ~150 um over the array
* connect switch: carries the 3 uA charge current; its drop (~10 mV) is the same in both converters.
* PMOS side conducts near VREF where the NMOS is off at ss
XKVN top_v CHG ramp_v VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKVP top_v CHGB ramp_v VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ramp-node reset to VSS while PH_R
XRV ramp_v PH_R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* charging source: 3 PU (W*L = 203 um^2 together, Vov ~0.3 V: sigma(dI/I) ~0.4%) + 3 PUC (lvt cascode),
* separate instances so each draws its own mismatch; no series switch (DR-4): the cascode gate is switched
XPV1 sv PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XPV2 sv PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XPV3 sv PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XCV1 ramp_v pcg_v sv VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XCV2 ramp_v pcg_v sv VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XCV3 ramp_v pcg_v sv VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
* cascode gate switch: PC while CHG (transmission gate), VDD otherwise (PMOS on CHG)
XGVN PC CHG pcg_v VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGVP PC CHGB pcg_v VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGVU pcg_v CHG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* dump cascode: takes the source's current to VSS while CHG is low (its gate at PC then, at VDD while
* CHG), so the PU units stay saturated at a fixed drain voltage and never swing into triode; without it
* the PU gates pulled the shared PB line down ~70 mV at each CHG rise and the ramp current rose ~35 pct
XXV sv pcgx_v VSS VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98 m=3
XHVN PC CHGB pcgx_v VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHVP PC CHG pcgx_v VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHVU pcgx_v CHGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* comparator and its output gate
XCMV VDD VSS ramp_v VREF EN NB NC cv atilev_comp
XAV cv CHG VSS VSS VDD VDD CMP_V sky130_fd_sc_hd__and2_1
* bottom plates held at VSS through a driver stub like every DTC group (DR-6): 117 unit inverters
XDVN bp_v VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=117
XDVP bp_v VDD VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=117

* ======================= DTC =======================
* reset gate: a copy of the VTC's sampling gate, its far end at VSS, on the same phase lines, so the
* two top plates carry equal junctions (C_s) and equal gate charge; it holds top_d at VSS while PH_S
* (PH_S and PH_R have the same edges)
XSDN VSS PH_S top_d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP VSS PH_SB top_d VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWD top_d VSS 2f $ * WIRE: top-plate route, drawn like the VTC's
XKDN top_d CHG ramp_d VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKDP top_d CHGB ramp_d VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRD ramp_d PH_R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD1 sd PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XPD2 sd PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XPD3 sd PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XCD1 ramp_d pcg_d sd VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XCD2 ramp_d pcg_d sd VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XCD3 ramp_d pcg_d sd VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XGDN PC CHG pcg_d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGDP PC CHGB pcg_d VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGDU pcg_d CHG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XXD sd pcgx_d VSS VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98 m=3
XHDN PC CHGB pcgx_d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHDP PC CHG pcgx_d VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHDU pcgx_d CHGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCMD VDD VSS ramp_d VREF EN NB NC cd atilev_comp
XAD cd CHG VSS VSS VDD VDD CMP_D sky130_fd_sc_hd__and2_1

* ---- DTC bottom-plate drivers: VREF-powered inverters, one unit stub (N 0.42/P 0.84) per MIM unit
* (m = unit count, DR-6); their inputs are VDD-level: low means "bottom plate at VREF". lvt has no L = 0.15.
* The PMOS is lvt: with its source at VREF its Vsg is only 1.1 V, which leaves a regular PMOS (|Vt|
* ~1 V at ss, 0 C) almost no overdrive to lift the bank before the earliest crossing (~56 ns at ff,
* ~95 ns at ss). With its gate at VDD it is off (Vgs = +0.7 V). ----
* C_o: VREF while CHG (input CHGB); 33 stubs for its 32.5 units
XDON bp_o CHGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=33
XDOP bp_o CHGB VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=33
* C_r: always VSS (input at VDD), a driver of its own; 22 stubs
XDRN bp_r VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=22
XDRP bp_r VDD VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=22
* code bits: NAND(CHG, DBk) in VDD logic, then the VREF inverter
XNA5 CHG DB5 VSS VSS VDD VDD nb5 sky130_fd_sc_hd__nand2_1
XNA4 CHG DB4 VSS VSS VDD VDD nb4 sky130_fd_sc_hd__nand2_1
XNA3 CHG DB3 VSS VSS VDD VDD nb3 sky130_fd_sc_hd__nand2_1
XNA2 CHG DB2 VSS VSS VDD VDD nb2 sky130_fd_sc_hd__nand2_1
XNA1 CHG DB1 VSS VSS VDD VDD nb1 sky130_fd_sc_hd__nand2_1
XNA0 CHG DB0 VSS VSS VDD VDD nb0 sky130_fd_sc_hd__nand2_1
XD5N bp5 nb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
XD5P bp5 nb5 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
XD4N bp4 nb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XD4P bp4 nb4 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
XD3N bp3 nb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XD3P bp3 nb3 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8
XD2N bp2 nb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XD2P bp2 nb2 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4
XD1N bp1 nb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XD1P bp1 nb1 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
XD0N bp0 nb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD0P bp0 nb0 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends atilev_core
