* step: EN rises with the bias off, then 0.4 to 0.8 to 0.4 V, every step between sampling edges
.include ../cells/atilev_adc.spice
.include adc_fixture.inc
VDD vdd 0 {vdd}
* EN low from the start (bias and phases off), up at 5.3 us between clock edges
VEN en_s 0 PWL(0 0 5.3u 0 5.301u {vdd})
* 0.4 V through reset and start-up, up at 19.3 us, down at 29.3 us
VSRC vsrc 0 PWL(0 0.4 19.3u 0.4 19.305u 0.8 29.3u 0.8 29.305u 0.4 45u 0.4)
.save v(vsrc) v(clk) v(rst) v(en) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(strobe) v(sign)
.tran 10n 40.6u
.control
set num_threads=1
run
linearize vsrc clk rst en code5 code4 code3 code2 code1 code0 strobe sign
set wr_singlescale
set wr_vecnames
wrdata waves.txt vsrc clk rst en code5 code4 code3 code2 code1 code0 strobe sign
* analysis time, for doc/run_times.rst
rusage time
.endc
.end
