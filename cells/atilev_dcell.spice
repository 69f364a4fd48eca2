* atilev_dcell: current-starved delay stage with a MIM load and a switched plate

.subckt atilev_dcell VDD VSS IN OUT NB K mb=1 mk=1 mu=6 lu=0.2 wu=1
* ---- RESET ----
* X to VDD while IN is low; minimum size, the reset phase lasts hundreds of ns
XPA X IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- STARVED DISCHARGE ----
* switch above the source, so S returns to 0 V and NB nets no charge a stage
XSW X IN S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the bias line's own unit (length lu, width wu), mu in parallel; at L = 0.2 the current rises
* with VDD as the swing does
XNU S NB VSS VSS sky130_fd_pr__nfet_01v8 w={wu} l={lu} ad={0.29*wu} as={0.29*wu} pd={2*wu+0.58} ps={2*wu+0.58} m={mu}
* ---- LOAD ----
* the converters' unit MIM, so the delay follows their C across the cap corner
XCB X VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={mb}
* plate on K: a step of K moves X by a charge of mk Cu times the step
XCK X K sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m={mk}
CWX X VSS 0.5f $ * WIRE: MIM top plates to the gates and drains, ~6 um
* ---- OUTPUT ----
* lvt PMOS, wide NMOS: the trip rises at slow transistors and the delay's process spread is
* smallest; L = 0.5 keeps the lvt device's leak at fast and hot to ~0.1 uA
XPO OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNO OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends atilev_dcell
