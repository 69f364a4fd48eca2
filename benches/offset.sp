* atilev_core offset: converter offset at mid-scale, in LSB
* offset_lsb = (T_V - T_D)/LSB_t with VIN at V(32); positive when the VTC fires later
VDD vdd 0 {vdd}
* the bias cell on its own (equal) supply
VDDB vddb 0 {vdd}
IIS vddb is 1u
RIS vddb is 50meg
VEN en 0 {vdd}
XB vddb 0 is en nb nbc nc pb pc ng atilev_bias
* VREF 1.1 V through 100 Ohm
VREF vrefs 0 {1.1 + 0}
RREF vrefs vref 100
* VIN through 10 kOhm
VIN vins 0 PWL(0 0.6046875 1.95u 0.6046875 1.951u 0.6796875)
RIN vins vin 10k
* phases: CLK through 1 kOhm into atilev_phase (on a supply of its own), enabled throughout
.param tclk=0.5u
VCLK clks 0 PULSE(0 {vdd} {tclk} 1n 1n 499n 1u)
RCLK clks clk 1k
VDDP vddp 0 {vdd}
XPH vddp 0 clk en ph_s ph_sb ph_r chg chgb atilev_phase
* code 32 throughout: DB5 high, DB4..DB0 low
VDB5 db5s 0 {vdd}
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
* loads: the time subtractor's input, a kit buffer plus 10 fF
XLV cmpv 0 0 vdd vdd lv sky130_fd_sc_hd__buf_1
CLV lv 0 10f
XLD cmpd 0 0 vdd vdd ld sky130_fd_sc_hd__buf_1
CLD ld 0 10f
* T = time from CHG's rise to the comparator output's rise (both at VDD/2)
.control
set num_threads=1
save v(vdd) v(chg) v(cmpv) v(cmpd)
tran 10n 2.8u
let vh = 0.5*v(vdd)[0]
meas tran a1 TRIG v(chg) VAL=$&vh RISE=1 TD=1.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=1.5u
meas tran b1 TRIG v(chg) VAL=$&vh RISE=1 TD=1.5u TARG v(cmpd) VAL=$&vh RISE=1 TD=1.5u
meas tran a2 TRIG v(chg) VAL=$&vh RISE=1 TD=2.5u TARG v(cmpv) VAL=$&vh RISE=1 TD=2.5u
let lsbt = (a1 - a2)/8
let off = (a1 - b1)/lsbt
let lsbtn = lsbt*1e9
echo "offset_lsb = $&off"
echo "offset_lsb_t_ns = $&lsbtn"
* analysis time, for the run-time table
rusage time
.endc
.end
