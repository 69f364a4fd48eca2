* late: the Vernier's last decision after CLK rise, VIN at the bottom of the range
* the code comes down from mid-scale in residues of 32, 25, 18, 11 and 4.5 LSB, the last one with
* the VTC firing at its latest (0.3 V); a time comparator has decided at the earlier of its taps
.include ../cells/atilev_adc.spice
.include adc_fixture.inc
VDD vdd 0 {vdd}
VEN en_s 0 {vdd}
VSRC vsrc 0 0.3
.save v(vdd) v(clk) v(xadc.xver.s14) v(xadc.xver.f7)
.tran 10n 15.7u
.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]
* conversions 1..5: CLK rises at 11..15 us; each tap's rise from that CLK rise
meas tran s1 TRIG v(clk) VAL=$&vh RISE=1 TD=10.9u TARG v(xadc.xver.s14) VAL=$&vh RISE=1 TD=11u
meas tran f1 TRIG v(clk) VAL=$&vh RISE=1 TD=10.9u TARG v(xadc.xver.f7) VAL=$&vh RISE=1 TD=11u
meas tran s2 TRIG v(clk) VAL=$&vh RISE=1 TD=11.9u TARG v(xadc.xver.s14) VAL=$&vh RISE=1 TD=12u
meas tran f2 TRIG v(clk) VAL=$&vh RISE=1 TD=11.9u TARG v(xadc.xver.f7) VAL=$&vh RISE=1 TD=12u
meas tran s3 TRIG v(clk) VAL=$&vh RISE=1 TD=12.9u TARG v(xadc.xver.s14) VAL=$&vh RISE=1 TD=13u
meas tran f3 TRIG v(clk) VAL=$&vh RISE=1 TD=12.9u TARG v(xadc.xver.f7) VAL=$&vh RISE=1 TD=13u
meas tran s4 TRIG v(clk) VAL=$&vh RISE=1 TD=13.9u TARG v(xadc.xver.s14) VAL=$&vh RISE=1 TD=14u
meas tran f4 TRIG v(clk) VAL=$&vh RISE=1 TD=13.9u TARG v(xadc.xver.f7) VAL=$&vh RISE=1 TD=14u
meas tran s5 TRIG v(clk) VAL=$&vh RISE=1 TD=14.9u TARG v(xadc.xver.s14) VAL=$&vh RISE=1 TD=15u
meas tran f5 TRIG v(clk) VAL=$&vh RISE=1 TD=14.9u TARG v(xadc.xver.f7) VAL=$&vh RISE=1 TD=15u
* each conversion's last decision: the earlier of the two taps
let d = vector(5)
let d[0] = (s1 + f1 - abs(s1 - f1))/2
let d[1] = (s2 + f2 - abs(s2 - f2))/2
let d[2] = (s3 + f3 - abs(s3 - f3))/2
let d[3] = (s4 + f4 - abs(s4 - f4))/2
let d[4] = (s5 + f5 - abs(s5 - f5))/2
let dmax = vecmax(d)*1e9
let d5 = d[4]*1e9
echo "last_decision_ns = $&dmax"
echo "last_decision_c5_ns = $&d5"
* analysis time, for doc/run_times.rst
rusage time
.endc
.end
