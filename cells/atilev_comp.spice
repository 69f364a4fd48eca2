* atilev_comp: continuous-time ramp comparator of the Atilev time converters.
*
* Ports: VDD VSS INP INN EN NB NC OUT
*   INP  the converter's ramp node (0 .. ~1.4 V); INN  VREF (1.1 V): the pair works at VCM 1.1 V.
*   OUT  high while INP > INN (plus offset); low while EN is low.
*   EN   high: tails on. Low: both stage currents cut and the gain stage pulled up, so OUT is low.
*   NB, NC  the bias lines of atilev_bias (NMOS unit and its cascode).
*
* DR-5 choice: the tails are on all the time while enabled (EN follows the synchronised enable),
* not switched with CHG, so no settling race at the earliest crossing (~56 ns at ff). While CHG is
* low the ramp node is held at VSS, far below INN, so OUT sits low; the core gates OUT with CHG.
*
* Stage 1: NMOS pair in moderate inversion (1 uA each, high gm/Id for offset and delay), long lvt
* PMOS mirror load. Stage 2: small regular PMOS common source against one NMOS unit (1 uA). Stage 3:
* a small inverter.
* Measured in the core (levels bench: ramp node through V(VREF) to CMP_V at VDD/2, the core's and2 and
* a buf_1 + 10 fF load included, ramp ~2.5 mV/ns): 17.3 / 18.6 / 20.1 ns at ss / tt / ff. Input offset
* sigma ~1.5 mV (12 tt mismatch runs of the delay at 2.8 mV/ns, bias cell included).
* Current: 2 uA tail + 1 uA stage 2: 3.08 / 3.14 / 3.29 uA at ss / tt / ff (levels bench, input held low).

.subckt atilev_comp VDD VSS INP INN EN NB NC OUT

* ---- tail: two NMOS units and their cascodes (2 uA), switched by EN at the cascodes' source ----
* NU: same geometry as atilev_bias's unit, so each copies 1 uA (m=2: the tail's own mismatch is common
* to both sides of the pair and does not count)
XT1 t1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* enable switch: wide, short, so its drop (~10 mV) does not eat the units' 0.3 V
XT2 t2 EN t1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NUC cascodes: the tail's output resistance keeps the pair's common-mode rejection
XT3 tail NC t2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* ---- input pair: W*L = 20 um^2 each, sigma(dVt) ~1.1 mV between the two; W/L = 3.2 keeps 1 uA in
* moderate inversion; W = 8 is a compromise with o1's drain junction (o1 must swing fast) ----
XM1 d1 INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 o1 INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bleeder: a third device on INN, drain at VDD. While INP is held low, M2 can pass no current (the
* mirror is off), so without it the tail node falls to ~0 V and the jump of INP to the sampled level
* at CHG turns M1 hard on: a false output pulse ~7 ns after CHG (seen at VIN 0.9 V). The bleeder
* carries the tail current then and holds the tail near its working level (~0.5 V); at the
* crossing it takes W/L 0.5 of 6.9 of the tail (~7% of the pair's gm).
XM2B VDD INN tail VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- mirror load: lvt, because a regular PMOS (|Vt| ~1 V) would leave the pair's drains below its
* source at 1.71 V. Its input-referred offset is sigma(dVt_p)*gm_p/gm_n, which in strong inversion goes
* as 1/L alone: long (L = 4) and narrow (W = 0.6, Vsg ~1.05 V, the most that the pair's headroom at
* 1.71 V allows) keeps it ~1 mV with little gate capacitance on the mirror node. With W/L 2/2 the
* load gave ~2.9 mV of the comparator's 3.2 mV (tt mismatch runs) ----
XM3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4 o1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78

* ---- stage 2: weak regular-Vt PMOS (W/L 0.42) against one NMOS unit (1 uA): it trips with o1 at
* VDD - Vsg(1 uA) ~0.7 V (ss) .. ~1 V (ff), well above o1's rest at the tail node (~0.45 V) yet close
* to it, so o1 swings only ~0.25-0.45 V (the delay goes as the square root of that swing times o1's
* capacitance over the pair's gm); its gate is small (~4 fF) for the same reason. Its own offset is
* divided by stage 1's gain. ----
XM5 o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 s2 EN s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 o2 NC s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* EN low: o2 pulled to VDD, so OUT is low; the mirror gate d1 pulled to VDD, so stage 1 draws nothing
XEN1 o2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN2 d1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- stage 3: minimum inverter (o2 falls at ~1 uA into a few fF, so its edge is quick enough) ----
XM6 OUT o2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM7 OUT o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends atilev_comp
