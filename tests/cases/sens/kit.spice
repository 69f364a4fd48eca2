* kit excerpt in the kit's own form, numbers chosen for the test
.option scale=1.0u
.param
+ sw_mm_vth0_n = 4.0e-03 ;  Nmos VT
+ sw_mm_vth0_p = 6.0e-03 ;  Pmos VT
+ sw_vth0_n = 0.0
+ sw_vth0_n_mc = 0
+ sw_vth0_p = 0.0
+ sw_mm_cmim = 5.0e-03
+ sw_cap_mim_ca = {2e-15+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param corner_factor=1 process_mc_factor=1

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0
+ swx_vth = {sw_vth0_n+sw_mm_vth0_n*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_n_mc}

Msky130_fd_pr__nfet_01v8  d g s b nmodel l = {l} w = {w} ad = {ad} as = {as}
* + deltox = sw_mm_tox_lv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {swx_vth*(0.5*8/l+0.5)}
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8_lvt  d g s b pmodel l = {l} w = {w}
+ delvto = {sw_vth0_p*(2/w)+sw_mm_vth0_p*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__pfet_01v8  d g s b pmodel l = {l} w = {w}
+ delvto = {sw_vth0_p*(2/w)}
.ends sky130_fd_pr__pfet_01v8

.subckt  sky130_fd_pr__pfet_01v8_hvt  d g s b  mult=1
.param  l = 1 w = 1
+ a = {sw_mm_vth0_p*AGAUSS(0,1.0,1)}
Msky130_fd_pr__pfet_01v8_hvt  d g s b pmodel l = {l} w = {w}
+ delvto = {a + sw_mm_vth0_p*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_01v8_hvt

.subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1  mult=1
+ w=1 l=1
+ 
.param  wc = {w+0.5}
+ lc = {l+0.5}
+ carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}
c1 c0  c1 c = {carea}
.ends sky130_fd_pr__cap_mim_m3_1
