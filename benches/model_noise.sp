* model_noise: a ramp comparator's input-referred noise at its crossing, for the model's jitter
* An ESTIMATE: ngspice has no periodic noise analysis. This is the small-signal noise of the
* comparator biased at its trip, INN at VREF and INP where OUT turns (a DC sweep finds it), the
* point where the ramp crosses; the time jitter is this noise over the ramp's slope, which the model
* takes as one draw a conversion.
* Output noise at o1, the first stage's output where the decision forms, integrated from 1 kHz
* (about one over the model's record) to 10 GHz, i.e. over o1's own noise bandwidth, and referred
* to the input through the gain at 1 kHz.
.include ../cells/atilev_comp.spice
VDD vdd 0 {vdd}
IIS vdd is 1u
RIS vdd is 50meg
VEN en 0 {vdd}
XB vdd 0 is en nb nbc nc pb pc ng atilev_bias
* VREF 1.1 V through 100 Ohm
VREF vrefs 0 {1.1 + 0}
RREF vrefs vref 100
* ---- COMPARATOR ----
* INP at VREF plus the trip's offset through the noise input; INN on VREF, as in the core
VINP inp vref DC 0 AC 1
XCMP vdd 0 inp vref en 0 nbc nc cv atilev_comp
* ---- LOADS ----
* the core's and2 with CHG high, then the time subtractor's input
XA cv vdd 0 0 vdd vdd cmp sky130_fd_sc_hd__and2_1
XL cmp 0 0 vdd vdd l sky130_fd_sc_hd__buf_1
CL l 0 10f
* KLU breaks .noise: Sparse 1.3 for this deck
.option sparse
.control
set num_threads=1
* the trip: OUT's rise through VDD/2 as INP rises
dc VINP -0.1 0.05 0.0001
let vh = 0.5*v(vdd)[0]
meas dc vtrip WHEN v(cv)=vh RISE=1
let vt = vtrip
let vtm = vtrip*1e3
echo "trip_offset_mv = $&vtm"
alter VINP dc = $&vt
op
let vo1 = v(xcmp.o1)
let vd1 = v(xcmp.d1)
let vtl = v(xcmp.tail)
echo "o1_v = $&vo1"
echo "d1_v = $&vd1"
echo "tail_v = $&vtl"
noise v(xcmp.o1) VINP dec 20 1k 10g
setplot noise1
* the first stage's gain at the trip, at 1 kHz
let g0 = onoise_spectrum[0]/inoise_spectrum[0]
echo "trip_gain = $&g0"
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum inoise_spectrum
setplot noise2
let ont = onoise_total
echo "onoise_total_v = $&ont"
* analysis time, for the run-time table
rusage time
.endc
.end
