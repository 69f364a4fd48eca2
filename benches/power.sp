* power: the whole ADC's supply power on a 20 kHz sine at -1 dBFS, then at a DC mid-scale input
* (Atilev specification, sections 2 and 3). Total power is the average of VDD's and VREF's power
* over one whole sine period (12 to 62 us); IS is drawn from the VDD source, so VDD's power holds
* it at 1 uA x VDD. The logic runs in d_cosim and draws nothing here, so this deck prints the
* share of everything else, analog_uw, and analog_dc_ratio, the DC-input power (64 to 74 us, 10
* whole clocks) over the sine's; total_uw and dc_ratio, which must hold the logic's share, are
* not printed until it is measured.
.include ../cells/atilev_adc.spice
.include adc_fixture.inc
VDD vdd 0 {vdd}
* -1 dBFS: 0.267 V about 0.6 V, one whole 50 us period from 12 us, then 0.6 V
BSRC vsrc 0 V = 0.6 + ((time >= 12u) && (time < 62u) ? 0.267*sin(2*3.14159265358979*20k*(time - 12u)) : 0)
.save v(vdd) i(VDD) v(vref_s) i(VVREF)
.tran 10n 74.5u
.control
set num_threads=1
run
let pw = -v(vdd)*i(VDD) - v(vref_s)*i(VVREF)
meas tran psin AVG pw FROM=12u TO=62u
meas tran pdc AVG pw FROM=64u TO=74u
let tot = psin*1e6
let ratio = pdc/psin
echo "analog_uw = $&tot"
echo "analog_dc_ratio = $&ratio"
.endc
.end
