* atilev_comp: continuous-time ramp comparator

.subckt atilev_comp VDD VSS INP INN EN ENB NB NC OUT

* ---- TAIL ----
* two NMOS units (2 uA), shared by both sides of the pair
XT1 t1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* enable switch: wide and short, ~10 mV drop
XT2 t2 EN t1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascodes keep the tail's output resistance
XT3 tail NC t2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
CWT tail VSS 34f $ * WIRE: pair's sources, bleeder and cascode on one bus, as extracted

* ---- INPUT PAIR ----
* 20 um^2 each, moderate inversion at 1 uA
XM1 d1 INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 o1 INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bleeder: holds the tail while INP sits low, no false pulse at CHG
XM2B VDD INN tail VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- MIRROR LOAD ----
* lvt, 9.6 um^2: the largest share of the offset at 0.6/4
XM3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
* 2x the diode: both comparators trip ~30 mV early, which pays for stage 2's higher trip
XM4 o1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
CWD1 d1 VSS 16f $ * WIRE: pair drains to mirror and enable, as extracted
CWO1 o1 VSS 9f $ * WIRE: pair drains to load and stage 2, as extracted

* ---- STAGE 2 ----
* lvt like the load: trips just under o1's rest, so the pair stays saturated at 1.71 V 0 C
XM5 o2 o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two sink units (2 uA): o2 slews past the inverter's spread in a few ns
XS1 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XS2 s2 EN s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3 o2 NC s2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
CWO2 o2 VSS 11f $ * WIRE: stage 2, enable and inverter, as extracted
* EN low: o2 and d1 pulled up, OUT low
XEN1 o2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN2 d1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low: ~0.2 uA holds o1 a Vgs below INN, so stage 2 starts on and OUT starts low
XEN3 r1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN4 o1 NB r1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- OUTPUT ----
XM6 OUT o2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM7 OUT o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends atilev_comp
