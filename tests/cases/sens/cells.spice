* atilev_core, extracted by Magic
.subckt atilev_core VDD VSS VIN VREF CHG NB
X0 xcmv_tail ramp_v xcmv_d1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=2.5
X1 xcmv_d1 ramp_v xcmv_tail VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=2.5
X2 VDD xcmv_d1 xcmv_d1 VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=1.2 l=8
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2.6 l=13
X4 top_v bp_v sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 top_v bp_v sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 top_v bp_v sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X7 top_v bp_v sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X9 VSS VDD bp_v VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=6.72 l=0.15
X10 VREF VDD bp_v VREF sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=13.44 l=0.35
X11 VDD PB sv VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2.6 l=13
C0 top_v VSS 2f
.ends
