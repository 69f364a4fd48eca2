* atilev_bias: cascode bias lines from the reference current IS

.subckt atilev_bias VDD VSS IS EN NB NBC NC PB PC NG

* ---- ENABLE ----
* small and slow: EN is a static pin
XEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWEN EN VSS 2f $ * WIRE: pin to inverter and PB, PC switches, ~40 um
CWENB ENB VSS 3f $ * WIRE: to the four NMOS power-down switches, ~60 um

* ---- IS DIODE ----
* plain diode, no cascode: IS alone sets every line, so there is no zero-current state
XMN0 IS IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWIS IS VSS 3f $ * WIRE: pin to diode and three mirror gates, ~60 um

* ---- PB REFERENCE ----
* NMOS unit on the diode: 1 uA out of the PMOS stack
XNPB1 PB IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PU: 67.6 um^2 for matching, Vov ~0.29 V at 1 uA
XMP0 p0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
* PUC: lvt, a regular cascode would need its gate below 0.2 V at ss
XMPC0 PB PC p0 VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98

* ---- PC ----
* NMOS unit on the diode
XNPC1 PC IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak lvt diode: Vsg ~0.82 V = VSD(PU) + Vsg(PUC)
XDPC PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- NB ----
* a PU copy into the delay cells' unit, apart from the IS pin
XPNB1 pnb PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XPNB2 NB PC pnb VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
* the delay cells' own unit as a diode: their starved sources copy it unit for unit
XMN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- NG ----
* a PU copy into the gate stages' unit, L = 2: their current must not move with VDS
XPNG1 png PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XPNG2 NG PC png VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMNG NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- NBC ----
* Sooch stack fed by a PU copy, for the comparators alone: their turn-on at CHG kicks this line
XPNBC1 pnbc PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XPNBC2 NBC PC pnbc VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMN2 n2 NBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 NBC NC n2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- NC ----
XPNC1 pnc PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XPNC2 NC PC pnc VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
* weak diode (W/L = 1/19): Vgs ~0.98 V = 0.3 V + Vgs(NUC)
XDNC NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- DECOUPLING ----
* ~2 pF MOS capacitors against the switched cascodes' kicks
* lvt, so that it stays inverted at Vsg ~0.8 V
XCPC VDD PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
XCNC VSS NC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
* every delay cell's start kicks NB through its gate-drain overlap
XCNB VSS NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
* the gate stages' start kicks NG the same way
XCNG VSS NG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the comparators' turn-on at CHG kicks NBC through their units' channel charge
XCNBC VSS NBC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2

* ---- POWER-DOWN ----
XSIS IS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNB NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNG NG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNBC NBC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNC NC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPB PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPC PC EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- LINES ----
* each line runs to the core, the time subtractor and the Vernier: ~500 um at ~0.08 fF/um
CWNB NB VSS 40f $ * WIRE: line to every block, ~500 um
CWNBC NBC VSS 12f $ * WIRE: line to the core's comparators, ~150 um
CWNG NG VSS 8f $ * WIRE: line to the time subtractor, ~100 um
CWNC NC VSS 40f $ * WIRE: line to every block, ~500 um
CWPB PB VSS 40f $ * WIRE: line to every block, ~500 um
CWPC PC VSS 40f $ * WIRE: line to every block, ~500 um

.ends atilev_bias
