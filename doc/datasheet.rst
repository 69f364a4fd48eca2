Atilev datasheet
================

6-bit time-domain level-crossing ADC, SKY130, 1 MS/s
-----------------------------------------------------

Atilev digitises a slowly moving on-die sensor voltage (0.3 to 0.9 V, 9.375 mV a code) at
1 MS/s. Each 1 us clock a voltage-to-time converter (VTC) ramps from the sampled input and a
digital-to-time converter (DTC) from the level of the code it holds; a time subtractor says which
comparator fired first, and only when they are more than a code apart does a 3-bit Vernier
converter run and the logic move the code toward the input, at most 7 a clock. While the input
stays within one LSB of its code the Vernier converter stays off (no STROBE), so time-to-digital
energy is spent only when the input moves. Both converters share their slope, comparator delay
and supply, so supply ripple cancels between them while their comparators and switches match (ten
mismatch samples at ss: at most 3.1 ns/V of T_D - T_V, model bench). No feedback amplifier and no self-biased block:
the bias is a cascode mirror of IS, and the logic waits for it after EN.

Every figure below names its run and its view: *extracted* is the drawn core's netlist with its
wiring capacitance (Magic) simulated with the other blocks' hand-written netlists and their
estimated wire loads; *schematic* is the hand-written netlists alone; *model* is the real-number
model (model/atilev_model.sv) on block parameters simulated at the same corner; *RTL* and
*routed* are the logic's.

Block diagram
-------------

::

    VIN --10k--> atilev_core: VTC (sampling gate, 117 Cu MIM, charging source, comparator)
    VREF ------>             DTC (C_o + binary bank 32..1 Cu + C_r, set by the code)   [drawn]
                             comparators on only while CHG, outputs blanked at start-up
                    | CMP_V, CMP_D
                    v
                 atilev_tsub: arbiter -> SIGN_A; steering; 1.25 LSB_t gate -> GATE
                    |
                 atilev_vernier: 7 fast + 7 slow starved cells -> THERM[7:1]
                    |
    CLK,RST,EN -> logic (rtl/atilev_logic.sv): enable wait, decoder, accumulator
                    | CODE[5:0], SIGN, STROBE; DB[5:0] back to the DTC
    atilev_phase: sample, reset, charge phases from CLK      atilev_bias: lines from IS (NBC: comparators)

Pins
----

========== ===== ===========================================================================
pin        dir   function
========== ===== ===========================================================================
VDD        power 1.71 to 1.89 V, shared with switching logic
VSS        power ground
VIN        in    0.3 to 0.9 V, driven through at most 10 kOhm with no capacitor added at the pin:
                 each sample reconnects the sampling capacitor from near VDD, and an added
                 capacitor shifts the sample
VREF       in    1.1 V reference for both converters' comparators, the DTC's bank and the gate's plate
IS         in    1 uA reference current into the bias mirror
CLK        in    1 MHz, 1 ns edges; a conversion runs while CLK is high
RST        in    synchronous reset, sampled at CLK fall: code 32, sign 0, strobe 0
EN         in    enable; the first conversion starts 7.5 to 8.5 us after EN rises
CODE[5:0]  out   the code, updated at CLK fall
SIGN       out   direction of the last conversion (1: the input lay above the code's level)
STROBE     out   high for the cycle after each conversion in which the Vernier converter ran
========== ===== ===========================================================================

Operating conditions
--------------------

Corners signed off: tt 1.8 V 27 C; ss 1.71 V 0 C with MIM and resistors high; ff 1.89 V 100 C
with MIM and resistors low; the step and ripple benches also at ff 1.89 V 0 C. Outside CI, each
block's shortest bench ran at the other crossings of the ranges (doc/crossings.rst). Input: slowly moving (a code moves by at most 7 a clock).

Results
-------

The runs:

- (M) the local ``.ci/run`` of commit 8ec7863 (clean clone, empty HOME, the lock beside it),
  2026-12-23, 40.5 minutes on 8 cores: the drawn core's configuration SIGNOFF PASS; the whole
  ADC's failed on the SNDR at ss and the gate fault aimed at it, both since listed as open
  (``signoff/pending``), with the power row.
- (N) the local ``.ci/run`` of commit 787a5f4, the same circuits and benches: 38.4 minutes on 8
  cores, every figure equal to run M's; the drawn core SIGNOFF PASS, the whole ADC SIGNOFF OPEN
  with the power row, the SNDR at ss and the gate fault open.
- Every figure below comes from run M.

================================ ============== ================================= =========================
figure                           limit          min / typ (tt) / max over corners view, run
================================ ============== ================================= =========================
ramp error once tracked          <= 1 LSB       tt 1                              extracted, M
missing codes on the ramp        0              tt 0                              extracted, M
step 0.4 -> 0.8 V settling       <= 8 clocks    6 / 6 / 6; ff 0 C 6               extracted, M
step 0.8 -> 0.4 V settling       <= 8 clocks    6 / 6 / 6; ff 0 C 6               extracted, M
strobes while idle (step)        0              0 / 0 / 0; ff 0 C 0               extracted, M
ripple error, 30 mVpp 100 kHz    <= 1 LSB       1 / 1 / 1; ff 0 C 1               extracted, M
start-up, EN to within 1 LSB     <= 18 clocks   10 / 10 / 10                      extracted, M
offset, mean -/+ 3 sigma         +-2 LSB        -1.54 / +1.41                     extracted, M (30 samples)
DNL, 20 samples ss and ff        <= 0.5 LSB     0.08 .. 0.13                      extracted, M
levels at codes 0 / 32 / 63      +-0.15 LSB     -0.02 .. +0.04 over the corners   extracted, M
comparators' delay skew          <= 0.1 LSB_t   0.035 / 0.035 / 0.053             extracted, M
gate window (GATE opens)         1.0 to 1.5 LSB 1.15 .. 1.35                      extracted, M
last Vernier decision (ss)       <= 470 ns      464.0 ns                          extracted, M
analog power, 20 kHz -1 dBFS     (50 uW total)  tt 43.4 uW                        extracted, M
SNDR, 20 kHz -1 dBFS             >= 32 dB       30.7 (ss) / 33.8 / 34.2 (ff)      model, M (open at ss)
model against transistors, ramp  <= 0.5 LSB     tt 0.000                          model and extracted, M
logic routed, setup / hold slack >= 0 ns        21.8 ns / 0.26 ns                 routed, M
================================ ============== ================================= =========================

The integral error of the 64 levels at the extracted core's corners is the levels row's: within
0.04 LSB at codes 0, 32 and 63; at the crossings (doc/crossings.rst) within 0.15 LSB at ten of
14, +0.31 LSB at ss with the MIM low.

Every row of the specification, with its status and each corner's figure, is in the README's
results table; what is unmet is in ``signoff/pending``.

Plots
-----

.. image:: ramp_codes.png

Code against input on the typical ramp (extracted core, whole ADC; judged conversions).

.. image:: model_dnl_inl.png

DNL and INL of the DTC's 64 levels as the model takes them (one mismatch sample of the extracted
core a corner).

.. image:: model_spectrum.png

The model's output spectrum at the corner with the lowest SNDR.

.. image:: sndr_split.png

The SNDR split: quantisation alone (ideal parameters), then the corner's converter mismatch,
comparator noise (a .noise estimate: ngspice has no periodic noise analysis) and 30 mVpp of supply
ripple at 100 kHz, each alone, and all together.

.. image:: power_activity.png

Analog power (VDD, VREF and IS) at tt with a DC mid-scale input and with the 20 kHz sine; the
logic's share is not measured yet (signoff/pending).

.. image:: core_layout.png

The drawn core (run I's layout): both MIM arrays in one common-centroid array with a dummy ring,
the DTC's joiner shield left of it and the ramp-node balance plate right of it; the switch and
comparator rows below, each half the other's mirror image.
