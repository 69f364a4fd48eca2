* step: 0.4 to 0.8 to 0.4 V, every step between sampling edges
.include ../cells/atilev_adc.spice
.include adc_fixture.inc
VDD vdd 0 {vdd}
VEN en_s 0 {vdd}
* 0.4 V through reset and settling, up at 16.3 us, down at 26.3 us
VSRC vsrc 0 PWL(0 0.4 16.3u 0.4 16.305u 0.8 26.3u 0.8 26.305u 0.4 40u 0.4)
.save v(vsrc) v(clk) v(rst) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(strobe) v(sign)
.tran 10n 37.6u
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
