* startup: EN rises mid-run from a transient with the bias off; the input waits at 0.75 V
.include ../cells/atilev_adc.spice
.include adc_fixture.inc
VDD vdd 0 {vdd}
* EN low from the start (bias and phases off), up at 5.3 us between clock edges
VEN en_s 0 PWL(0 0 5.3u 0 5.301u {vdd})
VSRC vsrc 0 0.75
.save v(vsrc) v(clk) v(rst) v(en) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(strobe) v(sign) v(xadc.pb) v(xadc.nb)
.tran 10n 22.6u
.control
set num_threads=1
run
linearize vsrc clk rst en code5 code4 code3 code2 code1 code0 strobe sign xadc.pb xadc.nb
set wr_singlescale
set wr_vecnames
wrdata waves.txt vsrc clk rst en code5 code4 code3 code2 code1 code0 strobe sign xadc.pb xadc.nb
* analysis time, for doc/run_times.rst
rusage time
.endc
.end
