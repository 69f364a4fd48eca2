* The whole-ADC fixture shared by the ramp, step, ripple and power benches (Atilev specification,
* section 4: real source impedances and edges, every output loaded).
* The including deck supplies the VDD source (node vdd) and the input source (node vsrc, the
* input's value, which the figures judge), and includes cells/atilev_adc.spice.
*
* Timing: CLK's first rising edge at 1 us; RST high until 2.7 us, so the cycles at 1 and 2 us end
* under reset (code 32). EN is high throughout; reset clears the logic's two-flop enable
* synchroniser, which raises ENS at the 4.5 us falling edge: the cycles at 3 and 4 us hold code
* 32 with no conversion, and the first conversion runs at 5 us.


* input through 10 kOhm (the sensor's source resistance)
RVIN vsrc vin 10k
* VREF 1.1 V through 100 Ohm; the same at every corner
VVREF vref_s 0 {1.1 + 0}
RVREF vref_s vref 100
* IS: 1 uA drawn from the VDD source (so VDD's power includes it) with 50 MOhm output resistance
IIS vdd is 1u
RIS vdd is 50meg
* CLK: 1 MHz, 1 ns edges, through a driver's 1 kOhm
VCLK clk_s 0 PULSE(0 {vdd} 1u 1n 1n 499n 1u)
RCLK clk_s clk 1k
* RST and EN pins through 1 kOhm each
VRST rst_s 0 PWL(0 {vdd} 2.7u {vdd} 2.701u 0)
RRST rst_s rst 1k
VEN en_s 0 {vdd}
REN en_s en 1k

XADC vdd 0 vin vref is clk rst en code5 code4 code3 code2 code1 code0 sign strobe atilev_adc

* output pins loaded with 100 fF each (a pad-less on-die consumer's input and wire)
CL5 code5 0 100f
CL4 code4 0 100f
CL3 code3 0 100f
CL2 code2 0 100f
CL1 code1 0 100f
CL0 code0 0 100f
CLS sign 0 100f
CLT strobe 0 100f
