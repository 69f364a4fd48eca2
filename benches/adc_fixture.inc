* whole-ADC fixture: the including deck gives VDD (node vdd), the input (node vsrc) and EN (node en_s)
* CLK rises first at 1 us; RST falls at 2.7 us; the logic's enable wait runs the first conversion at 11 us

* ---- SOURCES ----
* sensor, 10 kOhm
RVIN vsrc vin 10k
* VREF 1.1 V, 100 Ohm, the same at every corner
VVREF vref_s 0 {1.1 + 0}
RVREF vref_s vref 100
* IS 1 uA from VDD, 50 MOhm
IIS vdd is 1u
RIS vdd is 50meg
* CLK 1 MHz, 1 ns edges, 1 kOhm driver
VCLK clk_s 0 PULSE(0 {vdd} 1u 1n 1n 499n 1u)
RCLK clk_s clk 1k
* RST and EN pins, 1 kOhm each
VRST rst_s 0 PWL(0 {vdd} 2.7u {vdd} 2.701u 0)
RRST rst_s rst 1k
REN en_s en 1k

XADC vdd 0 vin vref is clk rst en code5 code4 code3 code2 code1 code0 sign strobe atilev_adc

* ---- OUTPUT LOADS ----
* on-die consumer and wire, 100 fF a pin
CL5 code5 0 100f
CL4 code4 0 100f
CL3 code3 0 100f
CL2 code2 0 100f
CL1 code1 0 100f
CL0 code0 0 100f
CLS sign 0 100f
CLT strobe 0 100f
