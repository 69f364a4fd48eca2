* ramp: one piece of the 0.3 to 0.9 V ramp over 128 us, entered from reset
.include ../cells/atilev_adc.spice
.include adc_fixture.inc
* PIECE: hold v_a until t_a, ramp to v_b at t_b, hold v_b to t_end (tools/atilev_pieces.py sets them)
.param v_a=0.3 t_a=18u v_b=0.4265625 t_b=45u t_end=46.6u
VDD vdd 0 {vdd}
VEN en_s 0 {vdd}
VSRC vsrc 0 PWL(0 {v_a} {t_a} {v_a} {t_b} {v_b})
.save v(vsrc) v(clk) v(rst) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(strobe) v(sign)
.tran 10n {t_end}
.control
set num_threads=1
run
linearize vsrc clk rst code5 code4 code3 code2 code1 code0 strobe sign
set wr_singlescale
set wr_vecnames
wrdata waves.txt vsrc clk rst code5 code4 code3 code2 code1 code0 strobe sign
* analysis time, for doc/run_times.rst
rusage time
.endc
.end
