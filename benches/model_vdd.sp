* model_vdd: T_D - T_V at V(32), code 32, with the supply held dvdd off the corner's
* the first conversion after the operating point, as model_core.sp checks (dt_c32_first_ns)
* the same instances, in the same order, as model_core.sp: one seed draws one sample in both
.param dvdd=0.03
* ---- SUPPLY ----
* model_core.sp's sources, every supply dvdd off
VDD vdd 0 {vdd+dvdd}
VDDB vddb 0 {vdd+dvdd}
IIS vddb is 1u
RIS vddb is 50meg
VEN en 0 {vdd+dvdd}
XB vddb 0 is en nb nbc nc pb pc ng atilev_bias
* VREF 1.1 V through 100 Ohm
VREF vrefs 0 {1.1 + 0}
RREF vrefs vref 100
* ---- INPUT ----
VIN vins 0 0.6046875
RIN vins vin 10k
* ---- PHASES ----
* the conversion from CLK's rise at 0.5 us
VCLK clks 0 PULSE(0 {vdd+dvdd} 0.5u 1n 1n 499n 1u)
RCLK clks clk 1k
VDDP vddp 0 {vdd+dvdd}
XPH vddp 0 clk en ph_s ph_sb ph_r chg chgb atilev_phase
* ---- CODES ----
* 32
VDB5 db5s 0 {vdd+dvdd}
VDB4 db4s 0 0
VDB3 db3s 0 0
VDB2 db2s 0 0
VDB1 db1s 0 0
VDB0 db0s 0 0
XBF5 db5s 0 0 vdd vdd db5 sky130_fd_sc_hd__buf_2
XBF4 db4s 0 0 vdd vdd db4 sky130_fd_sc_hd__buf_2
XBF3 db3s 0 0 vdd vdd db3 sky130_fd_sc_hd__buf_2
XBF2 db2s 0 0 vdd vdd db2 sky130_fd_sc_hd__buf_2
XBF1 db1s 0 0 vdd vdd db1 sky130_fd_sc_hd__buf_2
XBF0 db0s 0 0 vdd vdd db0 sky130_fd_sc_hd__buf_2
XC vdd 0 vin vref ph_s ph_sb ph_r chg chgb nbc nc pb pc db5 db4 db3 db2 db1 db0 cmpv cmpd atilev_core
* ---- LOADS ----
* the time subtractor's input, a kit buffer plus 10 fF
XLV cmpv 0 0 vdd vdd lv sky130_fd_sc_hd__buf_1
CLV lv 0 10f
XLD cmpd 0 0 vdd vdd ld sky130_fd_sc_hd__buf_1
CLD ld 0 10f
.control
set num_threads=1
save v(vdd) v(chg) v(cmpv) v(cmpd)
tran 10n 0.85u
let vh = 0.5*v(vdd)[0]
meas tran tv0 TRIG v(chg) VAL=$&vh RISE=1 TD=0.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=0.5u
meas tran td0 TRIG v(chg) VAL=$&vh RISE=1 TD=0.5u TARG v(cmpd) VAL=$&vh RISE=1 TD=0.5u
meas tran vs FIND v(vdd) AT=0.6u
let dt0 = (td0 - tv0)*1e9
echo "vdd_v = $&vs"
echo "dt_c32_ns = $&dt0"
* ---- DRAW ----
* the same two devices as in model_core.sp
let fpa = @m.xld.x0.msky130_fd_pr__nfet_01v8[delvto]*1e3
let fpb = @m.xbf5.x0.msky130_fd_pr__nfet_01v8[delvto]*1e3
echo "draw_a_mv = $&fpa"
echo "draw_b_mv = $&fpb"
* analysis time, for the run-time table
rusage time
.endc
.end
