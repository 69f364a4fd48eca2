* atilev_core levels: balance levels at codes 0, 32 and 63 against their bin centres
* level_err = (T_V - T_D)/LSB_t with VIN at the bin centre, in LSB; positive when the level sits high
.include ../cells/atilev_bias.spice
.include ../cells/atilev_phase.spice
VDD vdd 0 {vdd}
* the bias cell on its own supply, so the core's current is apart
VDDB vddb 0 {vdd}
IIS vddb is 1u
RIS vddb is 50meg
VEN en 0 {vdd}
XB vddb 0 is en nb nbc nc pb pc ng atilev_bias
* VREF 1.1 V through 100 Ohm
VREF vrefs 0 {1.1 + 0}
RREF vrefs vref 100
* VIN through 10 kOhm: conversions 1, 2, 3 at V(0), V(32), V(63), then 0.3, 0.6, 0.9 V for LSB_t
VIN vins 0 PWL(0 0.6046875 0.95u 0.6046875 0.951u 0.3046875 1.95u 0.3046875 1.951u 0.6046875
+ 2.95u 0.6046875 2.951u 0.8953125 3.95u 0.8953125 3.951u 0.3 4.95u 0.3 4.951u 0.6 5.95u 0.6 5.951u 0.9)
RIN vins vin 10k
* phases: CLK through 1 kOhm into atilev_phase (on a supply of its own), enabled throughout
.param tclk=0.5u
VCLK clks 0 PULSE(0 {vdd} {tclk} 1n 1n 499n 1u)
RCLK clks clk 1k
VDDP vddp 0 {vdd}
XPH vddp 0 clk en ph_s ph_sb ph_r chg chgb atilev_phase
* code bits through kit buffers; the code for conversion n is set 0.7 us after conversion n-1's CLK rise
* codes: n=0 32, n=1 0, n=2 32, n=3 63, n>=4 32
VDB5 db5s 0 PWL(0 {vdd} 1.2u {vdd} 1.201u 0 2.2u 0 2.201u {vdd})
VDB4 db4s 0 PWL(0 0 3.2u 0 3.201u {vdd} 4.2u {vdd} 4.201u 0)
VDB3 db3s 0 PWL(0 0 3.2u 0 3.201u {vdd} 4.2u {vdd} 4.201u 0)
VDB2 db2s 0 PWL(0 0 3.2u 0 3.201u {vdd} 4.2u {vdd} 4.201u 0)
VDB1 db1s 0 PWL(0 0 3.2u 0 3.201u {vdd} 4.2u {vdd} 4.201u 0)
VDB0 db0s 0 PWL(0 0 3.2u 0 3.201u {vdd} 4.2u {vdd} 4.201u 0)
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
save v(vdd) v(chg) v(cmpv) v(cmpd) v(xc.ramp_v) v(xc.chgk) v(vref) i(VDD) i(VREF)
tran 10n 6.75u
let vh = 0.5*v(vdd)[0]
* T_V, T_D of conversions 1..6 (first rise of CHG and of each output after that conversion's CLK rise)
meas tran a1 TRIG v(chg) VAL=$&vh RISE=1 TD=1.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=1.5u
meas tran b1 TRIG v(chg) VAL=$&vh RISE=1 TD=1.5u TARG v(cmpd) VAL=$&vh RISE=1 TD=1.5u
meas tran a2 TRIG v(chg) VAL=$&vh RISE=1 TD=2.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=2.5u
meas tran b2 TRIG v(chg) VAL=$&vh RISE=1 TD=2.5u TARG v(cmpd) VAL=$&vh RISE=1 TD=2.5u
meas tran a3 TRIG v(chg) VAL=$&vh RISE=1 TD=3.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=3.5u
meas tran b3 TRIG v(chg) VAL=$&vh RISE=1 TD=3.5u TARG v(cmpd) VAL=$&vh RISE=1 TD=3.5u
meas tran a4 TRIG v(chg) VAL=$&vh RISE=1 TD=4.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=4.5u
meas tran a5 TRIG v(chg) VAL=$&vh RISE=1 TD=5.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=5.5u
meas tran a6 TRIG v(chg) VAL=$&vh RISE=1 TD=6.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=6.5u
* comparator delay in conversion 2: ramp node through V(VREF) to CMP_V
let rmv = v(xc.ramp_v) - v(vref)
meas tran c2 TRIG rmv VAL=0 RISE=1 TD=2.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=2.5u
* blanking in conversion 6 (0.9 V, the earliest crossing): CHG to the output gates' enable, CHG to the ramp's crossing
meas tran k6 TRIG v(chg) VAL=$&vh RISE=1 TD=6.5u TARG v(xc.chgk) VAL=$&vh RISE=1 TD=6.5u
meas tran x6 TRIG v(chg) VAL=$&vh RISE=1 TD=6.5u TARG rmv VAL=0 RISE=1 TD=6.5u
* currents (conversion 2: CLK rise at 2.5 us)
meas tran q1 AVG i(VDD) FROM=2.52u TO=2.75u
meas tran q2 AVG i(VDD) FROM=3.1u TO=3.45u
meas tran q4 AVG i(VREF) FROM=2.5u TO=3.5u
let lsbt = (a4 - a6)/64
let e0 = (a1 - b1)/lsbt
let e32 = (a2 - b2)/lsbt
let e63 = (a3 - b3)/lsbt
let lsbtn = lsbt*1e9
let tv03 = a4*1e9
let tv06 = a5*1e9
let tv09 = a6*1e9
let tdl = c2*1e9
let tbk = k6*1e9
let tx09 = x6*1e9
let ichg = -q1*1e6
let iidle = -q2*1e6
let iref = -q4*1e6
echo "level_err_c0_lsb = $&e0"
echo "level_err_c32_lsb = $&e32"
echo "level_err_c63_lsb = $&e63"
echo "lsb_t_ns = $&lsbtn"
echo "tv_ns = $&tv06"
echo "tv_0v3_ns = $&tv03"
echo "tv_0v9_ns = $&tv09"
echo "comp_delay_ns = $&tdl"
echo "blank_ns = $&tbk"
echo "cross_0v9_ns = $&tx09"
echo "core_idd_charge_ua = $&ichg"
echo "core_idd_idle_ua = $&iidle"
echo "core_iref_ua = $&iref"
* analysis time, for the run-time table
rusage time
.endc
.end
