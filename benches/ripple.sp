* ripple: the whole ADC at mid-scale with 30 mVpp at 100 kHz on VDD (Atilev specification, section 3)
* The ripple runs from the start; the input holds 0.6 V. The code settles from reset by ~10 us;
* the figure is judged over the record's last 21 us: the 20 conversions from 15 to 34 us (two
* ripple periods).
* tools/atilev_measure.py (the post script) gives max_error_lsb, the worst |code - ideal code|.
.include ../cells/atilev_adc.spice
.include adc_fixture.inc
VDD vdd 0 SIN({vdd} 0.015 100k)
VSRC vsrc 0 0.6
.save v(vsrc) v(clk) v(rst) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(strobe) v(sign)
.tran 10n 35.5u
.control
set num_threads=1
run
linearize vsrc clk rst code5 code4 code3 code2 code1 code0 strobe sign
set wr_singlescale
set wr_vecnames
wrdata waves.txt vsrc clk rst code5 code4 code3 code2 code1 code0 strobe sign
echo "ripple_sim_end_us = 35.5"
.endc
.end
