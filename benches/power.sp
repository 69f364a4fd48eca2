* power: VDD and VREF power over 25 us of input from 12 us, entered from reset
.include ../cells/atilev_adc.spice
.include adc_fixture.inc
* PIECE: amplitude of the 20 kHz sine's half period (0 for a DC input; tools/atilev_pieces.py sets it)
.param a_sin=0.267
VDD vdd 0 {vdd}
VEN en_s 0 {vdd}
BSRC vsrc 0 V = 0.6 + ((time >= 12u) && (time < 37u) ? a_sin*sin(2*3.14159265358979*20k*(time - 12u)) : 0)
.save v(vdd) i(VDD) v(vref_s) i(VVREF)
.tran 10n 37.5u
.control
set num_threads=1
run
* IS is drawn from VDD, so VDD's power holds it
let pw = -v(vdd)*i(VDD) - v(vref_s)*i(VVREF)
meas tran pavg AVG pw FROM=12u TO=37u
echo "piece_power_w = $&pavg"
* analysis time, for doc/run_times.rst
rusage time
.endc
.end
