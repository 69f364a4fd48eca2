* atilev_core dnl from the bit weights: codes 0, 1, 2, 4, 8, 16, 32 and 63, one a 100 ns step
* V(k) = V(0) + sum of the weights of k's bits (the bank is linear in its switched charge)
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
* step j: code 0, 1, 2, 4, 8, 16, 32, 63; edges at the step starts
VDB0 db0s 0 PWL(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 700n 0 701n {vdd})
VDB1 db1s 0 PWL(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0 700n 0 701n {vdd})
VDB2 db2s 0 PWL(0 0 300n 0 301n {vdd} 400n {vdd} 401n 0 700n 0 701n {vdd})
VDB3 db3s 0 PWL(0 0 400n 0 401n {vdd} 500n {vdd} 501n 0 700n 0 701n {vdd})
VDB4 db4s 0 PWL(0 0 500n 0 501n {vdd} 600n {vdd} 601n 0 700n 0 701n {vdd})
VDB5 db5s 0 PWL(0 0 600n 0 601n {vdd})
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
tran 0.5n 0.8u
let lm = vector(8)
let j = 0
while j < 8
  let tk = j*100e-9 + 65e-9
  meas tran vk FIND v(xc.top_d) AT=$&tk
  let lm[j] = vk
  let j = j + 1
end
* the 64 levels from the bit weights
let lv = vector(64)
let k = 0
while k < 64
  let acc = lm[0]
  let r = k
  let b = 0
  while b < 6
    let bit = r - 2*floor(r/2)
    let acc = acc + bit*(lm[b+1] - lm[0])
    let r = floor(r/2)
    let b = b + 1
  end
  let lv[k] = acc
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
* code 63 measured against its superposed level
let clo = abs(lm[7] - lv[63])/step
echo "dnl_closure_lsb = $&clo"
* analysis time, for the run-time table
rusage time
.endc
.end
