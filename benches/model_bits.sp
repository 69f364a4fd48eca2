* model_bits: the DTC's top-plate start levels at codes 0, 1, 2, 4, 8, 16, 32 and 63
* charging sources off, one code a 100 ns step, level read 65 ns into each step
* the same instances, in the same order, as model_core.sp: one seed draws one sample in both
* ---- SUPPLY ----
* the sources of dnl.sp, in its order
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
* ---- PHASES ----
VCLK clks 0 PULSE(0 {vdd} 20n 1n 1n 54n 100n)
RCLK clks clk 1k
VDDP vddp 0 {vdd}
XPH vddp 0 clk en ph_s ph_sb ph_r chg chgb atilev_phase
* ---- CODES ----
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
* ---- LOADS ----
XLV cmpv 0 0 vdd vdd lv sky130_fd_sc_hd__buf_1
CLV lv 0 10f
XLD cmpd 0 0 vdd vdd ld sky130_fd_sc_hd__buf_1
CLD ld 0 10f
.control
set num_threads=1
save v(xc.top_d)
tran 0.5n 0.8u
meas tran l0 FIND v(xc.top_d) AT=65n
meas tran l1 FIND v(xc.top_d) AT=165n
meas tran l2 FIND v(xc.top_d) AT=265n
meas tran l4 FIND v(xc.top_d) AT=365n
meas tran l8 FIND v(xc.top_d) AT=465n
meas tran l16 FIND v(xc.top_d) AT=565n
meas tran l32 FIND v(xc.top_d) AT=665n
meas tran l63 FIND v(xc.top_d) AT=765n
echo "top_c0_v = $&l0"
echo "top_c1_v = $&l1"
echo "top_c2_v = $&l2"
echo "top_c4_v = $&l4"
echo "top_c8_v = $&l8"
echo "top_c16_v = $&l16"
echo "top_c32_v = $&l32"
echo "top_c63_v = $&l63"
* ---- DRAW ----
let fpa = @m.xld.x0.msky130_fd_pr__nfet_01v8[delvto]*1e3
let fpb = @m.xbf5.x0.msky130_fd_pr__nfet_01v8[delvto]*1e3
echo "draw_a_mv = $&fpa"
echo "draw_b_mv = $&fpb"
* analysis time, for the run-time table
rusage time
.endc
.end
