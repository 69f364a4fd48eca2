* a kit-shaped subckt around a small BSIM4 card
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__nfet_01v8  d g s b nm l = {l} w = {w}
+ delvto = {0.01}
.model nm nmos level=54 version=4.5 vth0=0.45 toxe=4e-9 mobmod=0
.ends sky130_fd_pr__nfet_01v8
.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__pfet_01v8_lvt  d g s b pm l = {l} w = {w}
+ delvto = {-0.01}
.model pm pmos level=54 version=4.5 vth0=-0.45 toxe=4e-9 mobmod=0
.ends sky130_fd_pr__pfet_01v8_lvt
