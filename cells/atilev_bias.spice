* atilev_bias: cascode bias lines for every Atilev block, from the reference current IS (1 uA in).
*
* Ports: VDD VSS IS EN NB NC PB PC
*   IS  1 uA flows into this pin from the bench's source and down the NMOS reference stack.
*   NB  gate line of the NMOS unit NU  = nfet_01v8 W=2 L=8: sinks 1 uA with VDS >= 0.3 V.
*   NC  gate line of the NMOS cascode NUC = nfet_01v8 W=2 L=1 stacked on NU: holds NU's drain near 0.3 V.
*   PB  gate line of the PMOS unit PU  = pfet_01v8 W=5.2 L=13 (source at VDD): sources 1 uA with VSD >= 0.3 V.
*   PC  gate line of the PMOS cascode PUC = pfet_01v8_lvt W=5.2 L=0.5 stacked on PU: holds PU's VSD near 0.35 V.
*   EN  high: on. Low: NB, NC pulled to VSS and PB, PC to VDD, so every mirror in the design is off.
* A block takes k uA as k unit instances (separate instances where their mismatch matters), each with its
* own cascode unit, so every mirror copies the reference's geometry and drain voltage.
*
* The PB and NB references are low-voltage (Sooch) cascodes: the unit's gate is tied to the cascode's
* drain, so the unit sits at VDS ~0.3 V (NMOS) or VSD ~0.35 V (PMOS) like the mirrors it feeds.
* Not self-biased: IS -> PB, PC -> NB, NC, with no loop back, so there is no zero-current state.

.subckt atilev_bias VDD VSS IS EN NB NC PB PC

* enable: ENB = not EN (small, slow is fine: EN is a static pin synchronised by the logic)
XEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- NMOS reference: IS into a plain diode. It is not cascoded: its cascode gate would have to
* come from NC, which comes from PB, and that loop has a zero-current state (seen at ff, 100 C).
* So IS alone sets PB and PC, and PB, PC alone set NB and NC: no loop, no start-up question. ----
* NU: W*L = 16 um^2 for mirror matching; Vgs ~0.72 V, Vdsat ~0.17 V at 1 uA (tt)
XMN0 IS IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- NB: a second Sooch stack fed 1 uA by a PMOS unit, so that the IS pin (and what the bench or a
* pad hangs on it) is apart from the line that every block's NMOS units share ----
XPNB1 pnb PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XPNB2 NB PC pnb VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMN1 n1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1 NB NC n1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NC: a weak diode (W/L = 1/19) at 1 uA from a PMOS unit: Vgs ~0.98 V = 0.3 V + Vgs(NUC)
XPNC1 pnc PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XPNC2 NC PC pnc VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XDNC NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- PMOS reference: an NMOS unit on the IS diode sinks 1 uA from the PMOS Sooch stack; that node is PB ----
* (uncascoded like the diode: PB sits at ~0.5 V against the diode's 0.72 V; the ~1% this costs in the
* absolute current is common to every block, and C/I is measured, not assumed)
XNPB1 PB IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PU: W*L = 67.6 um^2; |Vth| ~1.05 V, Vov ~0.29 V (2Id/gm) at 1 uA (tt)
XMP0 p0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
* PUC: lvt, because a regular-Vt cascode would need its gate below 0.2 V at ss, 1.71 V, 0 C
XMPC0 PB PC p0 VDD sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98

* PC: a weak lvt diode at 1 uA: Vsg ~0.82 V = VSD(PU) 0.35 V + Vsg(PUC) ~0.47 V
XNPC1 PC IS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPC PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- decoupling: the switched cascodes of the charging sources and the delay cells kick PC, NC, NB ----
* MOS capacitors, ~2 pF each (8.5 fF/um^2 of thin oxide); they also slow the lines against supply ripple
* PC's capacitor is lvt so that it stays inverted at Vsg ~0.8 V (a regular PMOS would sit in depletion)
XCPC VDD PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
XCNC VSS NC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
* NB: every delay cell's starved source hangs on it and each start couples a little charge in
* through its gate-drain overlap; ~2 pF keeps a whole conversion's kicks to a few mV
XCNB VSS NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2

* ---- power-down switches (EN low) ----
XSIS IS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNB NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNC NC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPB PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPC PC EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends atilev_bias
