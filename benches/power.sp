* power: VDD and VREF power from 12 us to 0.5 us before the end, entered from reset
.include ../cells/atilev_adc.spice
.include adc_fixture.inc
* PIECE: the 20 kHz sine's half-period amplitude (0 for DC) and the end (tools/atilev_pieces.py sets them)
.param a_sin=0.267 t_end=37.5u
VDD vdd 0 {vdd}
VEN en_s 0 {vdd}
BSRC vsrc 0 V = 0.6 + ((time >= 12u) && (time < 37u) ? a_sin*sin(2*3.14159265358979*20k*(time - 12u)) : 0)
.save v(vdd) i(VDD) v(vref_s) i(VVREF)
.tran 10n {t_end}
.control
set num_threads=1
run
* IS is drawn from VDD, so VDD's power holds it
let pw = -v(vdd)*i(VDD) - v(vref_s)*i(VVREF)
let t_to = time[length(time) - 1] - 0.5u
meas tran pavg AVG pw FROM=12u TO=$&t_to
echo "piece_power_w = $&pavg"
* analysis time, for doc/run_times.rst
rusage time
.endc
.end
