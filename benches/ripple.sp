* ripple: mid-scale reached by tracking from 0.55 V, 30 mVpp at 100 kHz on VDD throughout
.include ../cells/atilev_adc.spice
.include adc_fixture.inc
VDD vdd 0 SIN({vdd} 0.015 100k)
VEN en_s 0 {vdd}
* one conversion at 0.55 V, then 0.6 V; judged over the last 20 conversions (15 to 34 us)
VSRC vsrc 0 PWL(0 0.55 11.3u 0.55 11.305u 0.6)
.save v(vsrc) v(clk) v(rst) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(strobe) v(sign)
.tran 10n 35.6u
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
