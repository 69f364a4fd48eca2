* step: the whole ADC on a 0.4 to 0.8 to 0.4 V input (Atilev specification, section 3)
* After reset the input holds 0.4 V (settling from code 32 to 11), steps to 0.8 V at 10.3 us
* and back to 0.4 V at 22.3 us (5 ns edges, between sampling edges), and holds to 34 us.
* tools/atilev_measure.py (the post script) gives settle_up_clocks and settle_down_clocks (clocks
* from the step until the code is and stays within 1 LSB of ideal; the first sampling edge after
* the step is clock 1) and idle_strobes (strobes in conversions whose input lay within 1 LSB of the
* code held at their sampling edge: the Vernier must stay off there).
.include ../cells/atilev_adc.spice
.include adc_fixture.inc
VDD vdd 0 {vdd}
VSRC vsrc 0 PWL(0 0.4 10.3u 0.4 10.305u 0.8 22.3u 0.8 22.305u 0.4 35u 0.4)
.save v(vsrc) v(clk) v(rst) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(strobe) v(sign)
.tran 10n 34.6u
.control
set num_threads=1
run
linearize vsrc clk rst code5 code4 code3 code2 code1 code0 strobe sign
set wr_singlescale
set wr_vecnames
wrdata waves.txt vsrc clk rst code5 code4 code3 code2 code1 code0 strobe sign
echo "step_sim_end_us = 34.6"
.endc
.end
