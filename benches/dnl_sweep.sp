* atilev_core dnl, swept: all 64 DTC start levels, and each against its level from the bit weights
* DNL(k) = (V(k) - V(k-1)) / ((V(63) - V(0))/63) - 1; charging sources off, level read 65 ns into each step
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IIS vddb is 1u
RIS vddb is 50meg
* bias off: the charging sources stay off, the comparators too
VENB enb 0 0
XB vddb 0 is enb nb nbc nc pb pc ng atilev_bias
VEN en 0 {vdd}
VREF vrefs 0 {1.1 + 0}
RREF vrefs vref 100
VIN vins 0 0.6
RIN vins vin 10k
VCLK clks 0 PULSE(0 {vdd} 20n 1n 1n 54n 100n)
RCLK clks clk 1k
VDDP vddp 0 {vdd}
XPH vddp 0 clk en ph_s ph_sb ph_r chg chgb atilev_phase
* code k during [k*100 ns, (k+1)*100 ns): binary counter from bench sources, edges at the step starts
VDB0 db0s 0 PULSE(0 {vdd} 100n 1n 1n 99n 200n)
VDB1 db1s 0 PULSE(0 {vdd} 200n 1n 1n 199n 400n)
VDB2 db2s 0 PULSE(0 {vdd} 400n 1n 1n 399n 800n)
VDB3 db3s 0 PULSE(0 {vdd} 800n 1n 1n 799n 1600n)
VDB4 db4s 0 PULSE(0 {vdd} 1600n 1n 1n 1599n 3200n)
VDB5 db5s 0 PULSE(0 {vdd} 3200n 1n 1n 3199n 6400n)
XBF5 db5s 0 0 vdd vdd db5 sky130_fd_sc_hd__buf_2
XBF4 db4s 0 0 vdd vdd db4 sky130_fd_sc_hd__buf_2
XBF3 db3s 0 0 vdd vdd db3 sky130_fd_sc_hd__buf_2
XBF2 db2s 0 0 vdd vdd db2 sky130_fd_sc_hd__buf_2
XBF1 db1s 0 0 vdd vdd db1 sky130_fd_sc_hd__buf_2
XBF0 db0s 0 0 vdd vdd db0 sky130_fd_sc_hd__buf_2
XC vdd 0 vin vref ph_s ph_sb ph_r chg chgb nbc nc pb pc db5 db4 db3 db2 db1 db0 cmpv cmpd atilev_core
XLV cmpv 0 0 vdd vdd lv sky130_fd_sc_hd__buf_1
CLV lv 0 10f
XLD cmpd 0 0 vdd vdd ld sky130_fd_sc_hd__buf_1
CLD ld 0 10f
.control
set num_threads=1
save v(xc.top_d)
tran 0.5n 6.4u
let lv = vector(64)
let k = 0
while k < 64
  let tk = k*100e-9 + 65e-9
  meas tran vk FIND v(xc.top_d) AT=$&tk
  let lv[k] = vk
  let k = k + 1
end
let step = (lv[63] - lv[0])/63
let dnl = vector(63)
let inl = vector(64)
let k = 1
while k < 64
  let dnl[k-1] = (lv[k] - lv[k-1])/step - 1
  let inl[k] = (lv[k] - lv[0])/step - k
  let k = k + 1
end
let adnl = abs(dnl)
let ainl = abs(inl)
let dmax = vecmax(adnl)
let imax = vecmax(ainl)
let k = 0
let kw = 0
while k < 63
  if adnl[k] >= dmax
    let kw = k + 1
  end
  let k = k + 1
end
let stepmv = step*1e3
echo "dnl_max_lsb = $&dmax"
echo "inl_max_lsb = $&imax"
echo "dnl_step_mv = $&stepmv"
echo "dnl_worst_code = $&kw"
* each level against V(0) plus the weights of its bits
let sup = vector(64)
let k = 0
while k < 64
  let acc = lv[0]
  let r = k
  let b = 0
  let w = 1
  while b < 6
    let bit = r - 2*floor(r/2)
    let acc = acc + bit*(lv[w] - lv[0])
    let r = floor(r/2)
    let w = 2*w
    let b = b + 1
  end
  let sup[k] = acc
  let k = k + 1
end
let serr = vecmax(abs(sup - lv))/step
echo "superposition_err_lsb = $&serr"
* DNL from those levels against the measured DNL
let sstep = (sup[63] - sup[0])/63
let sdnl = vector(63)
let k = 1
while k < 64
  let sdnl[k-1] = (sup[k] - sup[k-1])/sstep - 1
  let k = k + 1
end
let sderr = vecmax(abs(sdnl - dnl))
echo "superposition_dnl_err_lsb = $&sderr"
* analysis time, for the run-time table
rusage time
.endc
.end
