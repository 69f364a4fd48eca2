# Core: comparators on only while CHG is high

**Seen.** Levels bench, schematic, before the change: the core drew 14.8 / 14.6 / 15.2 uA idle at
tt / ss / ff, with both comparators (~4 uA each) on from ENS for the whole clock although the ramps
cross only while CHG is high.

**First cut, and what it showed.** Enable pins on CHG, tail and sink units on NB:
(1) at CHG the units leave triode for saturation and their channel charge kicked the bias line up
by 57..66 mV, which decayed over ~100 ns; the comparators ran fast for the early crossings, and the
code-63 level moved +1.1 LSB at ss against the later codes; NB also feeds the delay cells, so the
comparators got a line of their own, NBC. (2) While off, o1 kept the previous trip's high level; at
turn-on stage 2 was off and the sink pulled o2 down: the raw outputs stood high for 25..50 ns after
CHG, up to the blanking's end at ss. Holding o1 to VSS drew ~12 uA through the bleeder (VDD, M2B,
tail, M2, o1).

**Fix.**
- atilev_comp: EN = CHG, new pin ENB = CHGB; XEN3/XEN4 sink ~0.2 uA (a 0.42/8 unit on the
  comparator's bias) from o1 while off, so o1 rests a Vgs below INN, stage 2 starts on and OUT
  starts low. The raw outputs still dip high for under 10 ns at ss right at CHG (o2 to ~0.6 V),
  under 0.5 V at tt and ff.
- atilev_core: blanking stage (XBKP, XBKN 0.42/12, XBKC 4x4 gate, inv_1) gives chgk, CHG's rise
  delayed 31 / 37 / 31 ns at tt / ss / ff; both output and2 gates take chgk in place of CHG. The
  earliest ramp crossing (VIN 0.9 V, ramp node through VREF) is 92.6 / 100.7 / 83.2 ns after CHG;
  the earliest output edge in the bench is the DTC's at code 63, 98.8 / 95.4 / 94.8 ns on this schematic.
  Scratch sizing at tt / ss / ff: 0.42/12 with a 3x3 gate gave 20 / 24 / 20 ns, 4x4 gave 31 / 38 / 31.
- atilev_bias: NBC, a copy of NB's leg (PU copy, lvt cascode, NMOS unit and cascode), its
  power-down switch and a 2 pF MOS capacitor like NB's. The capacitor cut the kick to 25..31 mV and
  slowed its decay; code 63's level then moved -0.08 / +0.14 / -0.17 LSB at tt / ss / ff from
  before the change, codes 0 and 32 under 0.02. Tried and dropped: an opposite-switched gate area
  of 128 um^2 (1/32 the units' current) on NBC, which took the kick only from 66 to 57 mV.
- benches/bias.sp: an NMOS unit on NBC is measured and counted in bias_settle (5.15 / 5.19 / 5.18 us
  at tt / ss / ff); the comparators' off units (8 on NBC, 8 cascodes on NC) load the lines.
- benches/levels.sp: blank_ns and cross_0v9_ns printed.

**Left.** The kick still leaves NBC ~10..25 mV high during the ramps, so the comparator delay at
~200 ns is 1.7..3.2 ns shorter than before and LSB_t 0.8..1.9% longer.

**Drawn.** The comparators' new devices and the blanking stage are in the drawn core (the stage on
the axis between the two comparators, so chgk reaches both output gates alike). On the extracted
core (levels bench, reltol = 1e-4, tt / ss / ff): the blanking ends 38 / 48 / 37 ns after CHG, the
ramp at 0.9 V crosses VREF 120 / 132 / 108 ns after it; the core draws 7.6 / 7.4 / 8.0 uA between
ramps (15.8 / 15.8 / 16.3 before). The whole-ADC step runs at three corners (step_idle 0, the step
rows 6 clocks, start-up 10 clocks), the mismatch offset (30 samples) and the gate window at ss and
ff were run with it; see the README's results for the runs.
