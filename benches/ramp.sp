* ramp: the whole ADC on a 0.3 to 0.9 V ramp over 128 us (Atilev specification, section 3)
* RST falls at 2.7 us; the logic's enable synchroniser, cleared by reset, lets the first conversion
* run at 5 us. The input holds 0.3 V for 8 conversions (5 to 12 us), ramps to 0.9 V over 128 us
* (13 to 141 us) and holds 0.9 V for 5 clocks (to 146 us), so that codes 0 and 63 can be reached
* (design review DR-3). Waves go to waves.txt; tools/atilev_measure.py (the post script) gives
* max_error_lsb (worst |code - ideal code| once tracked) and missing_codes (codes 0..63 never
* seen over the record), and writes codes.csv.
.include ../cells/atilev_adc.spice
.include adc_fixture.inc
VDD vdd 0 {vdd}
VSRC vsrc 0 PWL(0 0.3 13u 0.3 141u 0.9 147u 0.9)
.save v(vsrc) v(clk) v(rst) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(strobe) v(sign)
.tran 10n 146.6u
.control
set num_threads=1
run
linearize vsrc clk rst code5 code4 code3 code2 code1 code0 strobe sign
set wr_singlescale
set wr_vecnames
wrdata waves.txt vsrc clk rst code5 code4 code3 code2 code1 code0 strobe sign
echo "ramp_sim_end_us = 146.6"
.endc
.end
