* atilev_logic through d_cosim: smoke deck of the bit order and the decoder's behaviour
* Needs build/rtl/atilev_cosim.so: run `make cosim` in the project's root first.
* The logic (Verilator, via vlnggen) sits between adc_bridge and dac_bridge only; a kit buf_2 drives
* each output, as in the whole ADC. Inputs come from bench sources through 1 kOhm with 1 ns edges.
* CLK falls at 1, 2, 3, ... us (the logic's edge); inputs change 250 ns after each fall.
* Sequence, by the falling edge that samples it:
*   1, 2  rst = 1: code 32, sign 0, strobe 0, ens 0
*   3, 4  rst = 0, en = 1, gate = 1, sign_a = 1, therm = 3 ones: ignored, ens was 0 (code 32)
*   5     gate 1, sign_a 1, therm = th1..th3: +3 -> 35 (100011, so a reversed code would read 49)
*   6     gate 1, sign_a 0, therm 0: -max(1, 0) = -1 -> 34, sign 0
*   7     gate 0: code held at 34, strobe 0
*   8..13 gate 1, sign_a 1, therm all ones: +7 a clock, 41 48 55 62 63 63 (saturation at 63)
*   14..23 gate 1, sign_a 0, therm all ones: -7 a clock, 56 ... 0, 0 (saturation at 0)
* Each figure is the code (or bit) on the buffered outputs read 400 ns after that falling edge.
* Printed: cosim_code_reset, cosim_ens_reset, cosim_code_ens_low, cosim_code_up3, cosim_sign_up3,
* cosim_strobe_up3, cosim_code_down1, cosim_sign_down1, cosim_code_idle, cosim_strobe_idle,
* cosim_code_sat_high, cosim_code_sat_low, cosim_ens_run, and cosim_clk_to_code_ns (CLK fall at
* 5 us to code0's rise on its buffered pin).

VDD vdd 0 {vdd}

* ---- stimulus (bench sources) ----
VCLK clks 0 PULSE(0 {vdd} 0.5u 1n 1n 499n 1u)
RCLK clks clk 1k
VRST rsts 0 PWL(0 {vdd} 2.25u {vdd} 2.251u 0)
RRST rsts rst 1k
VEN ens_s 0 {vdd}
REN ens_s en 1k
* gate: 1 from 2.25 us, 0 for the edge at 7 us, 1 again after
VGATE gates 0 PWL(0 0 2.25u 0 2.251u {vdd} 6.25u {vdd} 6.251u 0 7.25u 0 7.251u {vdd})
RGATE gates gate 1k
* sign_a: 1 until the edge at 6, 0 at 6 and 7, 1 for 8..13, 0 from 14
VSA sas 0 PWL(0 {vdd} 5.25u {vdd} 5.251u 0 7.25u 0 7.251u {vdd} 13.25u {vdd} 13.251u 0)
RSA sas sign_a 1k
* th1..th3 high until the edge at 5; all low at 6 and 7; all seven high from 8
VT1 t1s 0 PWL(0 {vdd} 5.25u {vdd} 5.251u 0 7.25u 0 7.251u {vdd})
VT2 t2s 0 PWL(0 {vdd} 5.25u {vdd} 5.251u 0 7.25u 0 7.251u {vdd})
VT3 t3s 0 PWL(0 {vdd} 5.25u {vdd} 5.251u 0 7.25u 0 7.251u {vdd})
VT4 t4s 0 PWL(0 0 7.25u 0 7.251u {vdd})
RT1 t1s th1 1k
RT2 t2s th2 1k
RT3 t3s th3 1k
RT4 t4s th4 1k
RT5 t4s th5 1k
RT6 t4s th6 1k
RT7 t4s th7 1k

* ---- the logic: adc_bridge -> d_cosim -> dac_bridge -> kit buffers ----
* d_cosim's own output delay defaults to 1 ns: it is set to 50 ps like the bridges'.
* d_cosim maps the first node of each bracketed list to the vector's most significant bit:
* din[11:0] = {clk, rst, en, sign_a, gate, therm[7:1]}, dout[8:0] = {ens, strobe, sign, code[5:0]}
.model atilev_adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model atilev_dacb dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model atilev_logic_m d_cosim simulation="$ROOT/build/rtl/atilev_cosim.so" delay=50p
ALIN [clk rst en sign_a gate th7 th6 th5 th4 th3 th2 th1]
+ [d_clk d_rst d_en d_sign_a d_gate d_th7 d_th6 d_th5 d_th4 d_th3 d_th2 d_th1] atilev_adcb
ALOG [d_clk d_rst d_en d_sign_a d_gate d_th7 d_th6 d_th5 d_th4 d_th3 d_th2 d_th1]
+ [d_ens d_strobe d_sign d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] atilev_logic_m
ALOUT [d_ens d_strobe d_sign d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [l_ens l_strobe l_sign l_code5 l_code4 l_code3 l_code2 l_code1 l_code0] atilev_dacb
XBC5 l_code5 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
XBC4 l_code4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
XBC3 l_code3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
XBC2 l_code2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
XBC1 l_code1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
XBC0 l_code0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
XBS l_sign 0 0 vdd vdd sign sky130_fd_sc_hd__buf_2
XBT l_strobe 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
XBE l_ens 0 0 vdd vdd ens sky130_fd_sc_hd__buf_2
* pin and wire loads of the outputs, first estimate
CO5 code5 0 20f
CO4 code4 0 20f
CO3 code3 0 20f
CO2 code2 0 20f
CO1 code1 0 20f
CO0 code0 0 20f
COS sign 0 20f
COT strobe 0 20f
COE ens 0 20f

.control
set num_threads=1
save clk code5 code4 code3 code2 code1 code0 sign strobe ens
tran 2n 23.5u 0 5n
let vh = 0.5*vecmax(v(clk))
let cv = 32*(v(code5) gt vh) + 16*(v(code4) gt vh) + 8*(v(code3) gt vh) + 4*(v(code2) gt vh) + 2*(v(code1) gt vh) + (v(code0) gt vh)
let sv = v(sign) gt vh
let tv = v(strobe) gt vh
let ev = v(ens) gt vh
* sentinels: a measure that finds nothing keeps the value it had, so start each at -1
let m1 = -1
let m2 = -1
let m3 = -1
let m4 = -1
let m5 = -1
let m6 = -1
let m7 = -1
let m8 = -1
let m9 = -1
let m10 = -1
let m11 = -1
let m12 = -1
let m13 = -1
let tkf = -1
let tq = -1
meas tran m1 FIND cv AT=2.4u
meas tran m2 FIND ev AT=2.4u
meas tran m3 FIND cv AT=4.4u
meas tran m4 FIND cv AT=5.4u
meas tran m5 FIND sv AT=5.4u
meas tran m6 FIND tv AT=5.4u
meas tran m7 FIND cv AT=6.4u
meas tran m8 FIND sv AT=6.4u
meas tran m9 FIND cv AT=7.4u
meas tran m10 FIND tv AT=7.4u
meas tran m11 FIND cv AT=13.4u
meas tran m12 FIND cv AT=23.4u
meas tran m13 FIND ev AT=23.4u
* CLK fall at 5 us to code0's rise (32 -> 35) on the buffered pin
meas tran tkf WHEN v(clk)=$&vh FALL=1 TD=4.9u
meas tran tq WHEN v(code0)=$&vh RISE=1 TD=4.9u
let dq = (tq - tkf)*1e9
let bad = (m1 lt 0) | (m2 lt 0) | (m3 lt 0) | (m4 lt 0) | (m5 lt 0) | (m6 lt 0) | (m7 lt 0) | (m8 lt 0) | (m9 lt 0) | (m10 lt 0) | (m11 lt 0) | (m12 lt 0) | (m13 lt 0) | (tkf lt 0) | (tq lt 0)
if bad
  echo "error: a measure of the cosim deck found no value"
else
echo "cosim_code_reset = $&m1"
echo "cosim_ens_reset = $&m2"
echo "cosim_code_ens_low = $&m3"
echo "cosim_code_up3 = $&m4"
echo "cosim_sign_up3 = $&m5"
echo "cosim_strobe_up3 = $&m6"
echo "cosim_code_down1 = $&m7"
echo "cosim_sign_down1 = $&m8"
echo "cosim_code_idle = $&m9"
echo "cosim_strobe_idle = $&m10"
echo "cosim_code_sat_high = $&m11"
echo "cosim_code_sat_low = $&m12"
echo "cosim_ens_run = $&m13"
echo "cosim_clk_to_code_ns = $&dq"
end
.endc
.end
