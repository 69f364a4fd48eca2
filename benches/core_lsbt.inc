* the drawn core on the bench's bias at code 32, VIN held at 0.3 V and then at 0.9 V for two
* conversions each: its own LSB_t = (T_V(0.3 V) - T_V(0.9 V))/64 from the second of each pair
* VREF 1.1 V through 100 Ohm; VIN through 10 kOhm
VREF vrefs 0 {1.1 + 0}
RREF vrefs vref 100
VIN vins 0 PWL(0 0.3 1.95u 0.3 1.951u 0.9)
RIN vins vin 10k
* CLK through 1 kOhm into atilev_phase; clkon = 0 stops it after the first pass
.param clkon=1
VCLK clks 0 PULSE(0 {vdd*clkon} 0.5u 1n 1n 499n 1u)
RCLK clks clk 1k
VDDP vddp 0 {vdd}
XPH vddp 0 clk en ph_s ph_sb ph_r chg chgb atilev_phase
* code 32 through kit buffers
XBF5 vdd 0 0 vdd vdd db5 sky130_fd_sc_hd__buf_2
XBF0 0 0 0 vdd vdd db0 sky130_fd_sc_hd__buf_2
XC vdd 0 vin vref ph_s ph_sb ph_r chg chgb nbc nc pb pc db5 db0 db0 db0 db0 db0 ccv ccd atilev_core
* loads: the time subtractor's input, a kit buffer plus 10 fF
XLV ccv 0 0 vdd vdd lcv sky130_fd_sc_hd__buf_1
CLV lcv 0 10f
XLD ccd 0 0 vdd vdd lcd sky130_fd_sc_hd__buf_1
CLD lcd 0 10f
