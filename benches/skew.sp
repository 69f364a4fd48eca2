* atilev_core skew: the two comparators' delays from their ramp's VREF crossing, compared
* skew = (CMP_V - ramp_v at VREF) - (CMP_D - ramp_d at VREF), in LSB_t; VIN 1 LSB above and below
* the levels of codes 1, 32 and 62, so that each converter fires first in turn
.include ../cells/atilev_bias.spice
.include ../cells/atilev_phase.spice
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
* VIN through 10 kOhm, stepped after each conversion's decisions
* conversions 1..6: code 1 +-1 LSB, code 32 +-1 LSB, code 62 +-1 LSB; 7, 8: 0.3 and 0.9 V for LSB_t
VIN vins 0 PWL(0 0.6046875 0.951u 0.6046875 0.952u 0.3234375 1.951u 0.3234375 1.952u 0.3046875
+ 2.951u 0.3046875 2.952u 0.6140625 3.951u 0.6140625 3.952u 0.5953125 4.951u 0.5953125 4.952u 0.8953125
+ 5.951u 0.8953125 5.952u 0.8765625 6.951u 0.8765625 6.952u 0.3 7.951u 0.3 7.952u 0.9)
RIN vins vin 10k
* phases: CLK through 1 kOhm into atilev_phase (on a supply of its own), enabled throughout
.param tclk=0.5u
VCLK clks 0 PULSE(0 {vdd} {tclk} 1n 1n 499n 1u)
RCLK clks clk 1k
VDDP vddp 0 {vdd}
XPH vddp 0 clk en ph_s ph_sb ph_r chg chgb atilev_phase
* code bits through kit buffers, set 0.3 us before each CLK rise
* codes: n=0 32, n=1,2 1, n=3,4 32, n=5,6 62, n>=7 32
VDB5 db5s 0 PWL(0 {vdd} 1.2u {vdd} 1.201u 0 3.2u 0 3.201u {vdd})
VDB4 db4s 0 PWL(0 0 5.2u 0 5.201u {vdd} 7.2u {vdd} 7.201u 0)
VDB3 db3s 0 PWL(0 0 5.2u 0 5.201u {vdd} 7.2u {vdd} 7.201u 0)
VDB2 db2s 0 PWL(0 0 5.2u 0 5.201u {vdd} 7.2u {vdd} 7.201u 0)
VDB1 db1s 0 PWL(0 0 5.2u 0 5.201u {vdd} 7.2u {vdd} 7.201u 0)
VDB0 db0s 0 PWL(0 0 1.2u 0 1.201u {vdd} 3.2u {vdd} 3.201u 0)
XBF5 db5s 0 0 vdd vdd db5 sky130_fd_sc_hd__buf_2
XBF4 db4s 0 0 vdd vdd db4 sky130_fd_sc_hd__buf_2
XBF3 db3s 0 0 vdd vdd db3 sky130_fd_sc_hd__buf_2
XBF2 db2s 0 0 vdd vdd db2 sky130_fd_sc_hd__buf_2
XBF1 db1s 0 0 vdd vdd db1 sky130_fd_sc_hd__buf_2
XBF0 db0s 0 0 vdd vdd db0 sky130_fd_sc_hd__buf_2
XC vdd 0 vin vref ph_s ph_sb ph_r chg chgb nbc nc pb pc db5 db4 db3 db2 db1 db0 cmpv cmpd atilev_core
* loads: the time subtractor's input, a kit buffer plus 10 fF
XLV cmpv 0 0 vdd vdd lv sky130_fd_sc_hd__buf_1
CLV lv 0 10f
XLD cmpd 0 0 vdd vdd ld sky130_fd_sc_hd__buf_1
CLD ld 0 10f
.control
set num_threads=1
save v(vdd) v(chg) v(cmpv) v(cmpd) v(xc.ramp_v) v(xc.ramp_d) v(vref)
tran 10n 8.75u
let vh = 0.5*v(vdd)[0]
let rmv = v(xc.ramp_v) - v(vref)
let rmd = v(xc.ramp_d) - v(vref)
* each side's delay in conversions 1..6 (CLK rise at n + 0.5 us)
meas tran dv1 TRIG rmv VAL=0 RISE=1 TD=1.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=1.5u
meas tran dd1 TRIG rmd VAL=0 RISE=1 TD=1.5u TARG v(cmpd) VAL=$&vh RISE=1 TD=1.5u
meas tran dv2 TRIG rmv VAL=0 RISE=1 TD=2.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=2.5u
meas tran dd2 TRIG rmd VAL=0 RISE=1 TD=2.5u TARG v(cmpd) VAL=$&vh RISE=1 TD=2.5u
meas tran dv3 TRIG rmv VAL=0 RISE=1 TD=3.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=3.5u
meas tran dd3 TRIG rmd VAL=0 RISE=1 TD=3.5u TARG v(cmpd) VAL=$&vh RISE=1 TD=3.5u
meas tran dv4 TRIG rmv VAL=0 RISE=1 TD=4.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=4.5u
meas tran dd4 TRIG rmd VAL=0 RISE=1 TD=4.5u TARG v(cmpd) VAL=$&vh RISE=1 TD=4.5u
meas tran dv5 TRIG rmv VAL=0 RISE=1 TD=5.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=5.5u
meas tran dd5 TRIG rmd VAL=0 RISE=1 TD=5.5u TARG v(cmpd) VAL=$&vh RISE=1 TD=5.5u
meas tran dv6 TRIG rmv VAL=0 RISE=1 TD=6.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=6.5u
meas tran dd6 TRIG rmd VAL=0 RISE=1 TD=6.5u TARG v(cmpd) VAL=$&vh RISE=1 TD=6.5u
* which side fired first: the ramps' crossings in conversions 1 and 2
meas tran rv1 WHEN rmv=0 RISE=1 TD=1.5u
meas tran rd1 WHEN rmd=0 RISE=1 TD=1.5u
meas tran rv2 WHEN rmv=0 RISE=1 TD=2.5u
meas tran rd2 WHEN rmd=0 RISE=1 TD=2.5u
* LSB_t from conversions 7 and 8 (0.3 and 0.9 V)
meas tran a7 TRIG v(chg) VAL=$&vh RISE=1 TD=7.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=7.5u
meas tran a8 TRIG v(chg) VAL=$&vh RISE=1 TD=8.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=8.5u
let lsbt = (a7 - a8)/64
let s1 = (dv1 - dd1)/lsbt
let s2 = (dv2 - dd2)/lsbt
let s3 = (dv3 - dd3)/lsbt
let s4 = (dv4 - dd4)/lsbt
let s5 = (dv5 - dd5)/lsbt
let s6 = (dv6 - dd6)/lsbt
let sall = vector(6)
let sall[0] = abs(s1)
let sall[1] = abs(s2)
let sall[2] = abs(s3)
let sall[3] = abs(s4)
let sall[4] = abs(s5)
let sall[5] = abs(s6)
let smax = vecmax(sall)
let vfirst = (rd1 - rv1)/lsbt
let dfirst = (rv2 - rd2)/lsbt
let lsbtn = lsbt*1e9
let dvn = dv3*1e9
let ddn = dd3*1e9
echo "skew_c1_above_lsbt = $&s1"
echo "skew_c1_below_lsbt = $&s2"
echo "skew_c32_above_lsbt = $&s3"
echo "skew_c32_below_lsbt = $&s4"
echo "skew_c62_above_lsbt = $&s5"
echo "skew_c62_below_lsbt = $&s6"
echo "skew_max_lsbt = $&smax"
echo "vtc_lead_c1_lsbt = $&vfirst"
echo "dtc_lead_c1_lsbt = $&dfirst"
echo "comp_delay_v_ns = $&dvn"
echo "comp_delay_d_ns = $&ddn"
echo "lsb_t_ns = $&lsbtn"
* analysis time, for the run-time table
rusage time
.endc
.end
