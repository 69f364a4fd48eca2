* demo: the whole ADC from reset on a short step, each code printed as it comes
.include ../cells/atilev_adc.spice
.include adc_fixture.inc
VDD vdd 0 {vdd}
VEN en_s 0 {vdd}
* 0.455 V from reset (code 16), up to 0.698 V (code 42) at 14.3 us; both mid-code
VSRC vsrc 0 PWL(0 0.455 14.3u 0.455 14.305u 0.698)
.save v(vdd) v(vsrc) v(clk) v(rst) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(strobe) v(sign)
.tran 10n 20u
.control
set num_threads=1
* each conversion's code, read 50 ns before the next CLK rise
stop when time = 11.95u
stop when time = 12.95u
stop when time = 13.95u
stop when time = 14.95u
stop when time = 15.95u
stop when time = 16.95u
stop when time = 17.95u
stop when time = 18.95u
stop when time = 19.95u
run
let vh = 0.5*v(vdd)[0]
let k = 0
while k < 9
  let n = length(time) - 1
  let tus = time[n]*1e6
  let vin = v(vsrc)[n]
  let c = 32*(v(code5)[n] gt vh) + 16*(v(code4)[n] gt vh) + 8*(v(code3)[n] gt vh)
  let c = c + 4*(v(code2)[n] gt vh) + 2*(v(code1)[n] gt vh) + (v(code0)[n] gt vh)
  let st = v(strobe)[n] gt vh
  let sg = v(sign)[n] gt vh
  echo "demo_code t_us=$&tus vin=$&vin code=$&c strobe=$&st sign=$&sg"
  resume
  let k = k + 1
end
linearize vsrc clk rst code5 code4 code3 code2 code1 code0 strobe sign
set wr_singlescale
set wr_vecnames
wrdata waves.txt vsrc clk rst code5 code4 code3 code2 code1 code0 strobe sign
echo "demo_conversions = 9"
rusage time
.endc
.end
