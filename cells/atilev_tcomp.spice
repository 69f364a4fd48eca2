* atilev_tcomp: time comparator (arbiter) of the time subtractor and the Vernier converter.
*
* Ports: VDD VSS A B OUT
*   OUT = 1 when A rose before B (also when A rose and B did not); 0 when B rose first or neither.
*   Both inputs low: reset (N1 = N2 = 1, OUT = 0). The decision holds while the inputs stay high.
* Cross-coupled NAND pair: N1 = nand(A, N2), N2 = nand(B, N1). The first input to rise pulls its
* NAND low and holds the other high. 10 FETs: N1 alone carries the output inverter, so the pair is
* loaded ~1 fF unevenly; the decision point then sits a few tens of ps off zero skew, the same in
* every instance (it moves the gate and all Vernier thresholds alike, and is inside the tuned lc).
* Near zero skew the pair may stay metastable for a while, which is harmless where it is used (the
* residue is then far below the gate, or the Vernier reads k vs k +- 1).
* Input load: one 0.42/0.15 nfet and one 0.42/0.15 pfet gate per input, the same as an atilev_dcell
* input, so atilev_tload is the dummy for both.

.subckt atilev_tcomp VDD VSS A B OUT
* side A
XPA1 N1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA2 N1 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA1 N1 A SA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA2 SA N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* side B
XPB1 N2 B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB1 N2 B SB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB2 SB N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output: OUT = not N1
XPO OUT N1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNO OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends atilev_tcomp

* atilev_tload  ports VDD VSS IN: the load of one atilev_tcomp or atilev_dcell input (a dummy, so
* every delay stage output sees the same load)
.subckt atilev_tload VDD VSS IN
XP VDD IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN VSS IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends atilev_tload
