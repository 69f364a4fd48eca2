# Crossings: the gate and the Vernier's steps move with temperature

**Seen.** `make crossings` on commit e70e873 (schematic; gate and vernier benches; the table is in
Atilev crossings): the gate's threshold g fell to 0.995 LSB_t at ss, 1.71 V, 100 C and 1.004 at
ff, 1.71 V, 100 C (row gate_g_lo >= 1.05), and rose to 1.477 at ff, 1.89 V, 0 C (gate_g_hi <=
1.45). The Vernier's worst threshold error reached 1.34, 0.58, 1.20 and 0.81 LSB_t at those
three and at ss with MIM and resistors low (row <= 0.5). At sign-off's ss_1v71_0C and at ff,
1.89 V, 100 C with MIM high, both blocks met their rows.

**Cause.** Shown so far: at one process and supply the steps follow temperature (ss, 1.71 V: g
1.30 at 0 C, 1.00 at 100 C; the Vernier's step 1.03 and 0.78 LSB_t). The delay cells' starved
NMOS (L = 2 um, on NB) and the charging source (PMOS units, L = 13 um, on PB) that sets LSB_t
do not keep their current ratio over temperature, and the bias keeps only its own units' ratio
(bias_np_ratio 1.0016 to 1.0021 at every crossing). Sign-off's corners pair slow with cold and
fast with hot, where process and temperature move g in opposite directions, so they hid it.

**Fix.** Not made: it lies in the time subtractor's and the Vernier's delay cells. The crossings
stay open in signoff/pending with these figures. A delay cell whose starved source tracks the
charging source over temperature (or a line of its own from the bias that does) is the likely
mend; each crossing above is then its test.
