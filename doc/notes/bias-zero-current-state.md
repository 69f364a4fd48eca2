# Bias: a zero-current state at ff, 100 C

**Seen.** benches/bias.sp at ff_1v89_100C, first version of atilev_bias: the operating point had
NB = 0, NC = 0.08 V, PB = PC = VDD and the charging copy gave 30 pA instead of 3 uA (tt and ss were
right: 3.05 and 3.02 uA).

**Cause.** The IS reference was a cascoded (Sooch) stack whose cascode gate was NC; NC came from a
weak diode fed by a PMOS unit on PB; PB came from a PMOS stack fed by an NMOS pair whose cascode
gate was NC again. NC = 0 therefore turned every branch off and kept itself there: a self-biased
loop with a zero-current state, which the operating-point search found at ff. (The same first
version also left the IS pin unconnected from the NB line, a wiring slip seen as V(IS) = 52 V.)

**Fix.** IS now goes into a plain diode (no cascode), and IS alone sets PB and PC, which alone set
NB and NC: no loop, so no start-up question. NB is a second Sooch stack fed by a PMOS unit, apart
from the IS pin. Result (bias bench): 3.05 / 3.02 / 3.06 uA at tt / ss / ff, compliance to 1.44 /
1.38 / 1.51 V.
