# Core: how the sizes were found

**Capacitor bank.** Unit Cu = cap_mim_m3_1 2 x 2 um: 2 fF/um^2 x (w + 0.15)(l + 0.15) = 9.245 fF
at tt (+21.6% at cap high, -18.7% at cap low). A fractional unit of f Cu is w = l =
sqrt(4.6225 f) - 0.15 um, rounded to the 5 nm grid. Each converter's C_T = VREF x Cu / LSB =
117.33 Cu counts its sampled-side parasitic C_s (~0.54 Cu taken from the schematic's switch
junctions and a 2 fF top-plate wire): VTC 116 units and 0.79 Cu (1.76 um); DTC C_o 32 units and
0.5 Cu (1.37 um), bank 32..1 units, C_r 21 units and 0.29 Cu (1.01 um). Every unit is an
instance of its own so that each draws its own mismatch (unit sigma ~0.22% in the kit model).

**Sampling gate.** A regular PMOS left the VTC top plate 3.7 mV above VIN 0.9 V at ss, 0 C, 1.71 V
(note "the VTC top plate did not settle to VIN 0.9 V at ss"); the PMOS is lvt, the NMOS regular (an lvt NMOS in the DTC's
copy leaked the top plate at ff, 100 C: note "an lvt NMOS in the DTC's reset gate leaked its top plate at ff"). Both are near minimum for the
channel-charge tilt (note "the sampling gate's channel charge tilted the levels").

**Connect switch.** Carries the 3 uA ramp current; its ~10 mV drop is the same in both converters.
The PMOS half conducts near VREF, where the NMOS is off at ss.

**Charging source.** Three PU units of 5.2/13 (203 um^2 together) at Vov ~0.3 V give
sigma(dI/I) ~0.4%; lvt cascodes, switched at the gate, so the stack has no series switch and stays
under 0.45 V. The dump cascode is in note "switching the source's cascode gate kicked the shared PB line".

**Bottom-plate drivers.** VREF-powered inverters, one stub (N 0.42/0.15, P lvt 0.84/0.35) a MIM
unit, so wiring coupling scales with bit weight. The PMOS is lvt: from a 1.1 V source a regular
PMOS (|Vt| ~1 V at ss, 0 C) has almost no overdrive before the earliest crossing (~56 ns at ff).

**Comparator.** Sizes and their offset and delay are in note "converter offset missed 2 LSB" and note "comparator delay 86..110 ns in its first sizing"; the
bleeder in note "comparator fired a false pulse ~7 ns after CHG". Current 3.08 / 3.14 / 3.29 uA at ss / tt / ff.

**Estimated wire loads (schematic).** Ramp nodes 3 fF (~60 um from source to comparator), top
plates 2 fF, comparator tail, d1 and o1 1 fF, o2 0.5 fF. With them in place, levels bench
(`signoff sim signoff/atilev.toml levels --corner C`, schematic, commit 117278a), level
error at codes 0 / 32 / 63 in LSB: tt +0.003 / +0.034 / +0.050, ss +0.036 / +0.075 / +0.106,
ff +0.060 / -0.000 / -0.016; 3 min a corner. Core VDD current ~12.5 uA at tt. The loads were
taken out again once the core was drawn (LVS refuses ideal elements); the extracted wiring is in
note "the extracted top plates carry ~4% of C_T that does not scale" and note "the first extracted core put its levels 4 to 6 LSB low".
