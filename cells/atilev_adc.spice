* atilev_adc: the whole ADC; decks include it (the logic runs through d_cosim, rtl/atilev_cosim.v)
* d_cosim vectors: the first node of a bracketed list is the most significant bit

.subckt atilev_adc VDD VSS VIN VREF IS CLK RST EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 SIGN STROBE

* ---- BIAS ----
* enabled from the EN pin directly: its lines settle during the logic's enable wait
XBEN EN VSS VSS VDD VDD en_b sky130_fd_sc_hd__buf_1
XBIAS VDD VSS IS en_b NB NBC NC PB PC NG atilev_bias

* ---- PHASES ----
XPH VDD VSS CLK ENS PH_S PH_SB PH_R CHG CHGB atilev_phase

* ---- CORE ----
XCORE VDD VSS VIN VREF PH_S PH_SB PH_R CHG CHGB NBC NC PB PC DB5 DB4 DB3 DB2 DB1 DB0 CMP_V CMP_D
+ atilev_core
* core to time subtractor, ~100 um each, drawn alike
CWCV CMP_V VSS 10f $ * WIRE
CWCD CMP_D VSS 10f $ * WIRE
* enable to phases, core and time blocks, ~200 um
CWEN ENS VSS 20f $ * WIRE

* ---- TIME SUBTRACTOR AND VERNIER ----
XTSUB VDD VSS CMP_V CMP_D NB PB ENS SIGN_A GATE TPV TNV NC VREF NG atilev_tsub
XVER VDD VSS TPV TNV NB PB TH7 TH6 TH5 TH4 TH3 TH2 TH1 NC atilev_vernier

* ---- ANALOG TO LOGIC ----
* the bridges read the cells' own output inverters; CLK and RST enter through kit buffers
XBCK CLK VSS VSS VDD VDD clk_b sky130_fd_sc_hd__clkbuf_1
XBRS RST VSS VSS VDD VDD rst_b sky130_fd_sc_hd__buf_1
* logic input and its short wire on each bridged signal: * WIRE
CWSA SIGN_A VSS 3f
CWGT GATE VSS 3f
CWT7 TH7 VSS 3f
CWT6 TH6 VSS 3f
CWT5 TH5 VSS 3f
CWT4 TH4 VSS 3f
CWT3 TH3 VSS 3f
CWT2 TH2 VSS 3f
CWT1 TH1 VSS 3f
AIN [clk_b rst_b en_b SIGN_A GATE TH7 TH6 TH5 TH4 TH3 TH2 TH1]
+ [d_clk d_rst d_en d_sa d_gt d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1] atilev_to_logic
.model atilev_to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p

* ---- LOGIC ----
ALOGIC [d_clk d_rst d_en d_sa d_gt d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1]
+ [d_ens d_stb d_sgn d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] atilev_logic_model
.model atilev_logic_model d_cosim simulation="$ROOT/build/rtl/atilev_cosim.so" delay=50p

* ---- LOGIC TO ANALOG ----
* the bridge, then a kit buffer on each line
AOUT [d_ens d_stb d_sgn d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [ens_l stb_l sgn_l c5_l c4_l c3_l c2_l c1_l c0_l] atilev_from_logic
.model atilev_from_logic dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
XBENS ens_l VSS VSS VDD VDD ENS sky130_fd_sc_hd__buf_1
* the DTC's code bits, ~100 um to the bank drivers
XBD5 c5_l VSS VSS VDD VDD DB5 sky130_fd_sc_hd__buf_1
XBD4 c4_l VSS VSS VDD VDD DB4 sky130_fd_sc_hd__buf_1
XBD3 c3_l VSS VSS VDD VDD DB3 sky130_fd_sc_hd__buf_1
XBD2 c2_l VSS VSS VDD VDD DB2 sky130_fd_sc_hd__buf_1
XBD1 c1_l VSS VSS VDD VDD DB1 sky130_fd_sc_hd__buf_1
XBD0 c0_l VSS VSS VDD VDD DB0 sky130_fd_sc_hd__buf_1
CWD5 DB5 VSS 10f $ * WIRE
CWD4 DB4 VSS 10f $ * WIRE
CWD3 DB3 VSS 10f $ * WIRE
CWD2 DB2 VSS 10f $ * WIRE
CWD1 DB1 VSS 10f $ * WIRE
CWD0 DB0 VSS 10f $ * WIRE
* the output pins
XBO5 c5_l VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_1
XBO4 c4_l VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_1
XBO3 c3_l VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_1
XBO2 c2_l VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_1
XBO1 c1_l VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_1
XBO0 c0_l VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_1
XBOS sgn_l VSS VSS VDD VDD SIGN sky130_fd_sc_hd__buf_1
XBOT stb_l VSS VSS VDD VDD STROBE sky130_fd_sc_hd__buf_1

.ends atilev_adc
