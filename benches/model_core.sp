* model_core: the core's balance levels, slopes and comparator delays
* level_err = (T_V - T_D)/LSB_t with VIN at the bin centre, in LSB; positive when the level sits high
* the same instances, in the same order, as model_bits.sp and model_vdd.sp: one seed draws one
* sample in all three
* ---- SUPPLY ----
* the sources of levels.sp, in its order
VDD vdd 0 {vdd}
* the bias cell on its own supply
VDDB vddb 0 {vdd}
IIS vddb is 1u
RIS vddb is 50meg
VEN en 0 {vdd}
XB vddb 0 is en nb nbc nc pb pc ng atilev_bias
* VREF 1.1 V through 100 Ohm
VREF vrefs 0 {1.1 + 0}
RREF vrefs vref 100
* ---- INPUT ----
* conversions 0..3 at V(32), V(0), V(32), V(63); each step 0.45 us after CLK's rise, once both
* comparators have fired: a step during the ramp couples through the off sampling gate
VIN vins 0 PWL(0 0.6046875 0.95u 0.6046875 0.951u 0.3046875 1.95u 0.3046875 1.951u 0.6046875
+ 2.95u 0.6046875 2.951u 0.8953125)
RIN vins vin 10k
* ---- PHASES ----
* conversion k from CLK's rise at k + 0.5 us; the phases on a supply of their own
VCLK clks 0 PULSE(0 {vdd} 0.5u 1n 1n 499n 1u)
RCLK clks clk 1k
VDDP vddp 0 {vdd}
XPH vddp 0 clk en ph_s ph_sb ph_r chg chgb atilev_phase
* ---- CODES ----
* 32, 0, 32, 63; set 0.7 us after the conversion before
VDB5 db5s 0 PWL(0 {vdd} 1.2u {vdd} 1.201u 0 2.2u 0 2.201u {vdd})
VDB4 db4s 0 PWL(0 0 3.2u 0 3.201u {vdd})
VDB3 db3s 0 PWL(0 0 3.2u 0 3.201u {vdd})
VDB2 db2s 0 PWL(0 0 3.2u 0 3.201u {vdd})
VDB1 db1s 0 PWL(0 0 3.2u 0 3.201u {vdd})
VDB0 db0s 0 PWL(0 0 3.2u 0 3.201u {vdd})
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
save v(vdd) v(chg) v(cmpv) v(cmpd) v(xc.ramp_v) v(xc.ramp_d) v(vref)
tran 10n 3.85u
let vh = 0.5*v(vdd)[0]
* ---- T_V, T_D ----
* CHG's first rise after each conversion's CLK rise to each output's
meas tran tv0 TRIG v(chg) VAL=$&vh RISE=1 TD=0.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=0.5u
meas tran td0 TRIG v(chg) VAL=$&vh RISE=1 TD=0.5u TARG v(cmpd) VAL=$&vh RISE=1 TD=0.5u
meas tran tv1 TRIG v(chg) VAL=$&vh RISE=1 TD=1.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=1.5u
meas tran td1 TRIG v(chg) VAL=$&vh RISE=1 TD=1.5u TARG v(cmpd) VAL=$&vh RISE=1 TD=1.5u
meas tran tv2 TRIG v(chg) VAL=$&vh RISE=1 TD=2.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=2.5u
meas tran td2 TRIG v(chg) VAL=$&vh RISE=1 TD=2.5u TARG v(cmpd) VAL=$&vh RISE=1 TD=2.5u
meas tran tv3 TRIG v(chg) VAL=$&vh RISE=1 TD=3.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=3.5u
meas tran td3 TRIG v(chg) VAL=$&vh RISE=1 TD=3.5u TARG v(cmpd) VAL=$&vh RISE=1 TD=3.5u
* ---- COMPARATOR DELAYS ----
* conversion 2: ramp node through V(VREF) to the output
let rmv = v(xc.ramp_v) - v(vref)
let rmd = v(xc.ramp_d) - v(vref)
meas tran dv TRIG rmv VAL=0 RISE=1 TD=2.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=2.5u
meas tran dd TRIG rmd VAL=0 RISE=1 TD=2.5u TARG v(cmpd) VAL=$&vh RISE=1 TD=2.5u
* ---- RAMP SLOPES ----
* conversion 1, both ramps from about 0.3 V: time from 0.4 to 0.65 V, below the bend where
* each comparator's input pair takes the tail (from ~0.7 V at ss)
meas tran rva WHEN v(xc.ramp_v)=0.4 RISE=1 TD=1.5u
meas tran rvb WHEN v(xc.ramp_v)=0.65 RISE=1 TD=1.5u
meas tran rda WHEN v(xc.ramp_d)=0.4 RISE=1 TD=1.5u
meas tran rdb WHEN v(xc.ramp_d)=0.65 RISE=1 TD=1.5u
* ---- FIGURES ----
let lsbt = (tv1 - tv3)/63
let av = lsbt/9.375e-3*1e9
let e0 = (tv1 - td1)/lsbt
let e32 = (tv2 - td2)/lsbt
let e63 = (tv3 - td3)/lsbt
let rr = (rdb - rda)/(rvb - rva)
let dt0 = (td0 - tv0)*1e9
let dt2 = (td2 - tv2)*1e9
let lsbtn = lsbt*1e9
let dvn = dv*1e9
let ddn = dd*1e9
let tvn = tv2*1e9
echo "lsb_t_ns = $&lsbtn"
echo "a_v_ns_per_v = $&av"
echo "ramp_ratio_dv = $&rr"
echo "comp_delay_v_ns = $&dvn"
echo "comp_delay_d_ns = $&ddn"
echo "tv_c32_ns = $&tvn"
echo "level_err_c0_lsb = $&e0"
echo "level_err_c32_lsb = $&e32"
echo "level_err_c63_lsb = $&e63"
* T_D - T_V at V(32), code 32: the first conversion against the third
echo "dt_c32_first_ns = $&dt0"
echo "dt_c32_ns = $&dt2"
* ---- DRAW ----
* threshold shifts of two devices, after the core and before it: equal in the other two decks
let fpa = @m.xld.x0.msky130_fd_pr__nfet_01v8[delvto]*1e3
let fpb = @m.xbf5.x0.msky130_fd_pr__nfet_01v8[delvto]*1e3
echo "draw_a_mv = $&fpa"
echo "draw_b_mv = $&fpb"
* analysis time, for the run-time table
rusage time
.endc
.end
