* atilev_core: the VTC, the DTC, their comparators and the capacitor bank

.subckt atilev_core VDD VSS VIN VREF PH_S PH_SB PH_R CHG CHGB NBC NC PB PC DB5 DB4 DB3 DB2 DB1 DB0 CMP_V CMP_D

XCAP top_v top_d bp_v bp_o bp_r bp5 bp4 bp3 bp2 bp1 bp0 VSS atilev_capbank

* ---- VTC ----
* sampling gate: lvt PMOS passes 0.9 V at ss; both halves small against injection tilt
XSVN VIN PH_S top_v VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVP VIN PH_SB top_v VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWV top_v VSS 115f $ * WIRE: strips, joiner and bus, as extracted
* connect switch: lvt PMOS, its body at VDD, still well on at VREF at 1.71 V 0 C
XKVN top_v CHG ramp_v VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKVP top_v CHGB ramp_v VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWRV ramp_v VSS 108f $ * WIRE: ramp node with its balance plate, as extracted
* ramp-node reset
XRV ramp_v PH_R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- VTC SOURCE ----
* three units, 203 um^2 at Vov ~0.3 V: sigma(dI/I) ~0.4%
XPV1 sv PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XPV2 sv PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XPV3 sv PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
* cascodes switched at the gate: no series switch
XCV1 ramp_v pcg_v sv VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XCV2 ramp_v pcg_v sv VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XCV3 ramp_v pcg_v sv VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
* cascode gate: PC while CHG, else VDD
XGVN PC CHG pcg_v VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: on with PC near 0.85 V at 1.71 V 0 C, where the NMOS beside it is not
XGVP PC CHGB pcg_v VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGVU pcg_v CHG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* dump cascode: units stay saturated while CHG is low, so PB is not kicked
XXV sv pcgx_v VSS VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98 m=3
XHVN PC CHGB pcgx_v VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHVP PC CHG pcgx_v VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHVU pcgx_v CHGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- BLANKING ----
* CHG's rise delayed ~40 ns, its fall passed at once: both comparators' start-up
XBKP yk CHG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long-channel pull-down sets the delay
XBKN yk CHG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* timing capacitance, nfet gate
XBKC VSS yk VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWYK yk VSS 19f $ * WIRE: stage to its capacitor and inverter, as extracted
XBKI yk VSS VSS VDD VDD chgk sky130_fd_sc_hd__inv_1
CWCK chgk VSS 28f $ * WIRE: to both output gates, as extracted

* ---- VTC COMPARATOR ----
* on only while CHG is high
XCMV VDD VSS ramp_v VREF CHG CHGB NBC NC cv atilev_comp
* output low until the blanking ends
XAV cv chgk VSS VSS VDD VDD CMP_V sky130_fd_sc_hd__and2_1

* ---- VTC BOTTOM PLATES ----
* held at VSS by one unit stub a MIM unit, like the DTC's
XDVN bp_v VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=118
XDVP bp_v VDD VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=118

* ---- DTC ----
* reset gate: a copy of the sampling gate, so both top plates carry equal C_s
XSDN VSS PH_S top_d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP VSS PH_SB top_d VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWD top_d VSS 150f $ * WIRE: strips, shielded joiner and bus, as extracted
XKDN top_d CHG ramp_d VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKDP top_d CHGB ramp_d VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWRD ramp_d VSS 66f $ * WIRE: ramp node, as extracted
XRD ramp_d PH_R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- DTC SOURCE ----
XPD1 sd PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XPD2 sd PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XPD3 sd PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XCD1 ramp_d pcg_d sd VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XCD2 ramp_d pcg_d sd VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XCD3 ramp_d pcg_d sd VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XGDN PC CHG pcg_d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt: on with PC near 0.85 V at 1.71 V 0 C, where the NMOS beside it is not
XGDP PC CHGB pcg_d VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGDU pcg_d CHG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XXD sd pcgx_d VSS VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98 m=3
XHDN PC CHGB pcgx_d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHDP PC CHG pcgx_d VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHDU pcgx_d CHGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- DTC COMPARATOR ----
XCMD VDD VSS ramp_d VREF CHG CHGB NBC NC cd atilev_comp
XAD cd chgk VSS VSS VDD VDD CMP_D sky130_fd_sc_hd__and2_1

* ---- DTC BOTTOM-PLATE DRIVERS ----
* VREF inverters, one unit stub a MIM unit; lvt PMOS for overdrive from 1.1 V
* C_o: VREF while CHG
XDON bp_o CHGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=33
XDOP bp_o CHGB VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=33
* C_r: always VSS
XDRN bp_r VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=23
XDRP bp_r VDD VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=23
* code bits: NAND(CHG, DBk), then the VREF inverter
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
