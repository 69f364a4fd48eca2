* atilev_dcell: current-starved delay stage with a MIM load

.subckt atilev_dcell VDD VSS IN OUT NB lc=1.90
* ---- RESET ----
* X to VDD while IN is low; minimum size, the reset phase lasts hundreds of ns
XPA X IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- STARVED DISCHARGE ----
* switch above the source, so S returns to 0 V and NB nets no charge a stage
XSW X IN S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L=2 balances start charge on X against tracking of the charging current
XNU S NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ---- LOAD ----
* MIM, so the delay follows the converters' C across the cap corner
XC1 X VSS sky130_fd_pr__cap_mim_m3_1 w=2 l={lc}
CWX X VSS 1.5f $ * WIRE: MIM top plate down to the four gates and drains, ~12 um
* ---- OUTPUT ----
* trip a little below VDD/2
XPO OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNO OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends atilev_dcell
