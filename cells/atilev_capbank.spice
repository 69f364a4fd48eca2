* atilev_capbank: MIM array of both converters; top plate first

.subckt atilev_capbank TOP_V TOP_D BP_V BP_O BP_R BP5 BP4 BP3 BP2 BP1 BP0 VSS
* ---- VTC: 117 units and a 0.33 Cu unit ----
XV0 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV1 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV2 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV3 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV4 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV5 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV6 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV7 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV8 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV9 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV10 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV11 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV12 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV13 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV14 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV15 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV16 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV17 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV18 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV19 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV20 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV21 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV22 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV23 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV24 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV25 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV26 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV27 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV28 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV29 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV30 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV31 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV32 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV33 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV34 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV35 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV36 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV37 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV38 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV39 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV40 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV41 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV42 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV43 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV44 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV45 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV46 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV47 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV48 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV49 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV50 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV51 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV52 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV53 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV54 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV55 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV56 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV57 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV58 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV59 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV60 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV61 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV62 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV63 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV64 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV65 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV66 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV67 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV68 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV69 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV70 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV71 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV72 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV73 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV74 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV75 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV76 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV77 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV78 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV79 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV80 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV81 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV82 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV83 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV84 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV85 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV86 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV87 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV88 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV89 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV90 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV91 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV92 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV93 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV94 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV95 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV96 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV97 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV98 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV99 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV100 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV101 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV102 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV103 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV104 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV105 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV106 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV107 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV108 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV109 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV110 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV111 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV112 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV113 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV114 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV115 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XV116 TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XVF TOP_V BP_V sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07
* ---- C_O: 32 units and a half unit ----
XO0 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO1 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO2 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO3 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO4 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO5 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO6 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO7 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO8 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO9 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO10 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO11 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO12 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO13 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO14 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO15 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO16 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO17 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO18 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO19 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO20 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO21 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO22 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO23 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO24 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO25 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO26 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO27 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO28 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO29 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO30 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XO31 TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XOH TOP_D BP_O sky130_fd_pr__cap_mim_m3_1 w=1.37 l=1.37
* ---- BIT 5: 32 ----
XB5_0 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_1 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_2 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_3 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_4 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_5 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_6 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_7 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_8 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_9 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_10 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_11 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_12 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_13 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_14 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_15 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_16 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_17 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_18 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_19 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_20 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_21 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_22 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_23 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_24 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_25 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_26 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_27 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_28 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_29 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_30 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB5_31 TOP_D BP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* ---- BIT 4: 16 ----
XB4_0 TOP_D BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB4_1 TOP_D BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB4_2 TOP_D BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB4_3 TOP_D BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB4_4 TOP_D BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB4_5 TOP_D BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB4_6 TOP_D BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB4_7 TOP_D BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB4_8 TOP_D BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB4_9 TOP_D BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB4_10 TOP_D BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB4_11 TOP_D BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB4_12 TOP_D BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB4_13 TOP_D BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB4_14 TOP_D BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB4_15 TOP_D BP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* ---- BIT 3: 8 ----
XB3_0 TOP_D BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB3_1 TOP_D BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB3_2 TOP_D BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB3_3 TOP_D BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB3_4 TOP_D BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB3_5 TOP_D BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB3_6 TOP_D BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB3_7 TOP_D BP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* ---- BIT 2: 4 ----
XB2_0 TOP_D BP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB2_1 TOP_D BP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB2_2 TOP_D BP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB2_3 TOP_D BP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* ---- BIT 1: 2 ----
XB1_0 TOP_D BP1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB1_1 TOP_D BP1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* ---- BIT 0: 1 ----
XB0_0 TOP_D BP0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* ---- C_R: 22 units and a 0.31 Cu unit ----
XR0 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR1 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR2 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR3 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR4 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR5 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR6 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR7 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR8 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR9 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR10 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR11 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR12 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR13 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR14 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR15 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR16 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR17 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR18 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR19 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR20 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XR21 TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XRF TOP_D BP_R sky130_fd_pr__cap_mim_m3_1 w=1.04 l=1.04
.ends atilev_capbank
