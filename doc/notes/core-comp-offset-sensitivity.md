# Core: converter offset variance, device by device, on the extracted core (load 1.2/8)

**Command.** On commit 3247df1's layout (the ramp-node balance plate at 10 x 35 um; the committed one
has it 3 um shorter and C_r 0.28 Cu smaller), from the project's root:

    make all && signoff extract signoff/atilev_core.toml atilev_core
    signoff sim signoff/atilev.toml offset --corner tt_1v80_27C --samples 0
    signoff sim -j 5 --out build/runs/J_offset signoff/atilev.toml offset --corner tt_1v80_27C
    python3 tools/offset_sensitivity.py --jobs 4 --mc-dir build/runs/J_offset --work build/offset_sens_final

(`make offset_sens MC=1` runs the same with two jobs.) The tool takes signoff's own deck and extracted
netlist (tt, KLU, chgtol=1e-15, trtol=1, kit mismatch off), finds each device's one-sigma
threshold from the kit's own delvto expression (combined models: sw_mm_vth0 of the device type
x mismatch_factor / sqrt(W L mult), with nfet_01v8's geometry factor), and runs the deck once a
device group with that device in a renamed copy of the kit subckt whose delvto carries + sigma.
Identical parallel fingers (same nets and W/L) run once; their share counts n draws.

**Table at balance** (VIN at V(32); nominal offset_lsb = 0.05305; the model copy at 0 V moves it +0.00000 LSB). Rows of 0.1% and more; the other 65 rows (enable and
gate switches, sampling and reset switches, blanking, MIM banks, lumped bank drivers) hold 0.0%
together.

```
part             device (d g s)                                         n        W/L     sigma d/sigma LSB  share %
VTC source       pfet d=VDD g=PB s=sv                                   6     2.6/13  1.007 mV     -0.0726     15.5
DTC source       pfet d=VDD g=PB s=sd                                   6     2.6/13  1.007 mV     +0.0724     15.5
VTC source       pfet_lvt d=sv g=pcg_v s=ramp_v                         6    2.6/0.5  9.551 mV     -0.0480      6.8
DTC source       pfet_lvt d=sd g=pcg_d s=ramp_d                         6    2.6/0.5  9.551 mV     +0.0455      6.1
DTC switches     pfet d=ramp_d g=CHGB s=top_d                           1     2/0.15 10.692 mV     -0.1063      5.6
DTC comparator   nfet d=xcmd_tail g=ramp_d s=xcmd_d1                    2      4/2.5  1.113 mV     -0.0735      5.3
VTC comparator   nfet d=xcmv_d1 g=ramp_v s=xcmv_tail                    2      4/2.5  1.113 mV     +0.0721      5.1
VTC switches     pfet d=top_v g=CHGB s=ramp_v                           1     2/0.15 10.692 mV     +0.0998      4.9
VTC comparator   nfet d=VDD g=VREF s=xcmv_tail                          1        1/2  3.020 mV     -0.0986      4.8
DTC comparator   nfet d=xcmd_tail g=VREF s=VDD                          1        1/2  3.020 mV     +0.0984      4.8
VTC comparator   pfet d=xcmv_o2 g=xcmv_o1 s=VDD                         1     0.84/1  6.389 mV     +0.0738      2.7
DTC comparator   pfet d=VDD g=xcmd_o1 s=xcmd_o2                         1     0.84/1  6.389 mV     -0.0733      2.6
DTC comparator   nfet d=xcmd_tail g=VREF s=xcmd_o1                      2      4/2.5  1.113 mV     +0.0493      2.4
VTC comparator   nfet d=xcmv_o1 g=VREF s=xcmv_tail                      2      4/2.5  1.113 mV     -0.0493      2.4
VTC comparator   pfet_lvt d=VDD g=xcmv_d1 s=xcmv_o1                     1      1.2/8  3.515 mV     -0.0591      1.7
DTC comparator   pfet_lvt d=xcmd_o1 g=xcmd_d1 s=VDD                     1      1.2/8  3.515 mV     +0.0591      1.7
DTC comparator   pfet_lvt d=VDD g=xcmd_d1 s=xcmd_d1                     1      1.2/8  3.515 mV     -0.0564      1.6
VTC comparator   pfet_lvt d=xcmv_d1 g=xcmv_d1 s=VDD                     1      1.2/8  3.515 mV     +0.0563      1.6
DTC comparator   nfet d=VSS g=xcmd_o2 s=cd                              1  0.42/0.15 55.446 mV     +0.0556      1.5
VTC comparator   nfet d=cv g=xcmv_o2 s=VSS                              1  0.42/0.15 55.446 mV     -0.0555      1.5
VTC source       pfet_lvt d=VSS g=pcgx_v s=sv                           6    2.6/0.5  9.551 mV     +0.0177      0.9
DTC switches     nfet d=ramp_d g=CHG s=top_d                            1     1/0.15 20.413 mV     +0.0401      0.8
VTC switches     nfet d=top_v g=CHG s=ramp_v                            1     1/0.15 20.413 mV     -0.0388      0.7
DTC source       pfet_lvt d=VSS g=pcgx_d s=sd                           6    2.6/0.5  9.551 mV     -0.0157      0.7
VTC comparator   nfet d=VSS g=NBC s=xcmv_t1                             2        2/8  0.915 mV     +0.0227      0.5
DTC comparator   nfet d=VSS g=NBC s=xcmd_t1                             2        2/8  0.915 mV     -0.0226      0.5
DTC and gate     nfet d=xad_a_145_75 g=cd s=xad_a_59_75                 1  0.42/0.15 55.446 mV     -0.0270      0.4
VTC and gate     nfet d=xav_a_59_75 g=cv s=xav_a_145_75                 1  0.42/0.15 55.446 mV     +0.0264      0.3
DTC comparator   nfet d=VSS g=NBC s=xcmd_s1                             2        2/8  0.915 mV     -0.0175      0.3
VTC comparator   nfet d=VSS g=NBC s=xcmv_s1                             2        2/8  0.915 mV     +0.0169      0.3
DTC comparator   pfet d=VDD g=xcmd_o2 s=cd                              1  0.84/0.15 16.497 mV     +0.0200      0.2
VTC comparator   pfet d=cv g=xcmv_o2 s=VDD                              1  0.84/0.15 16.497 mV     -0.0199      0.2
root-sum-square sigma = 0.4511 LSB      30-sample sigma = 0.4321 LSB (mean +0.0290)
```

The table is symmetric: each device and its twin on the other converter move the offset by the
same amount with the opposite sign (within 0.005 LSB), and the root-sum-square of the terms meets
the 30 samples' sigma. By group: charging source units 31%, source cascodes 13%, input pairs 15%,
connect-switch PMOS 10.5%, bleeders 9.6%, stage-2 PMOS 5.3%, load mirrors 6.6%, output-inverter
NMOS 3%. The review's split at 0.6/4 (load mirror 54%) is gone.

MIM banks: the kit's MIM mismatch is 0.22% a 2x2 unit (sw_mm_cmim 4.7e-3); each bank's
own sigma moved the offset by 0.005 LSB at most. Bank drivers, lumped (every device +1 sigma at
once): below 0.0001 LSB.

**The earlier layout compressed the offset** (commit 0987490: load at 1.2/8, comparators always
on, CMP_V's spine across the DTC half). Its RSS (0.30) fell short of its 30 samples (0.47), while:
- the kit's mismatch outside the core (bias, phases, deck buffers) alone gave sigma 0.0016 LSB
  over 12 samples, and the core's alone reproduced the full samples (12 samples, sigma 0.56;
  samples 1, 3, 4 within 0.05 LSB of the full draw);
- eight draws of every core threshold at once (own seeds) landed 1.3 to 2.0 times the linear sum
  of the table's terms, always with its sign;
- one source unit at k = 0.3, 1 and 3 sigma gave -0.043, -0.043 and -0.065 LSB a sigma, the same
  with reltol = 1e-4 (-0.043, -0.065): not the integration;
- shifting a VTC device moves the DTC's firing time too, toward the VTC's (a source unit at +1
  sigma: T_V -0.18 ns, T_D -0.05 ns; at +3 sigma: T_V -0.59, T_D +0.03): while the two
  comparators fire within ~0.3 ns of each other, each pulls the other by up to ~30%, so small
  shifts read low. The coupling path was not separated in a run.

**Table apart** (VIN raised 14 mV, the converters 1.68 LSB apart; the 24 rows that held 94.5%
of the variance at balance):

    python3 tools/offset_sensitivity.py --jobs 2 --work build/offset_sens_apart --vin-mv 14 \
      --only "g=PB s=sd,g=PB s=sv,g=pcg_d s=ramp_d,g=pcg_v s=ramp_v,g=CHGB s=ramp_v,d=ramp_d g=CHGB,g=ramp_v s=xcmv_d1,g=ramp_d s=xcmd_d1,g=VREF s=VDD,g=xcmd_o2 s=cd,g=xcmv_o2 s=cv,g=xcmv_o1,g=xcmd_o1,s=xcmv_d1,s=xcmd_d1,g=VREF s=xcmv_o1,g=VREF s=xcmd_o1,g=xcmv_d1 s=xcmv_o1,g=xcmd_d1 s=xcmd_o1"

```
part             device (d g s)                                         n        W/L     sigma d/sigma LSB  share %
DTC source       pfet d=VDD g=PB s=sd                                   6     2.6/13  1.007 mV     +0.0734     15.5
VTC source       pfet d=VDD g=PB s=sv                                   6     2.6/13  1.007 mV     -0.0715     14.7
DTC source       pfet_lvt d=sd g=pcg_d s=ramp_d                         6    2.6/0.5  9.551 mV     +0.0514      7.6
VTC comparator   nfet d=xcmv_tail g=ramp_v s=xcmv_d1                    2      4/2.5  1.113 mV     +0.0785      5.9
DTC switches     pfet d=ramp_d g=CHGB s=top_d                           1     2/0.15 10.692 mV     -0.1054      5.3
VTC source       pfet_lvt d=sv g=pcg_v s=ramp_v                         6    2.6/0.5  9.551 mV     -0.0430      5.3
DTC comparator   nfet d=xcmd_tail g=ramp_d s=xcmd_d1                    2      4/2.5  1.113 mV     -0.0723      5.0
VTC switches     pfet d=top_v g=CHGB s=ramp_v                           1     2/0.15 10.692 mV     +0.0995      4.8
DTC comparator   nfet d=xcmd_tail g=VREF s=VDD                          1        1/2  3.020 mV     +0.0946      4.3
VTC comparator   nfet d=xcmv_tail g=VREF s=VDD                          1        1/2  3.020 mV     -0.0939      4.2
DTC comparator   nfet d=VSS g=xcmd_o2 s=cd                              1  0.42/0.15 55.446 mV     +0.0899      3.9
DTC comparator   pfet d=VDD g=xcmd_o1 s=xcmd_o2                         1     0.84/1  6.389 mV     -0.0853      3.5
VTC comparator   nfet d=VSS g=xcmv_o2 s=cv                              1  0.42/0.15 55.446 mV     -0.0852      3.5
VTC comparator   pfet d=VDD g=xcmv_o1 s=xcmv_o2                         1     0.84/1  6.389 mV     +0.0844      3.4
DTC comparator   nfet d=xcmd_tail g=VREF s=xcmd_o1                      2      4/2.5  1.113 mV     +0.0542      2.8
DTC comparator   pfet_lvt d=VDD g=xcmd_d1 s=xcmd_d1                     1      1.2/8  3.515 mV     -0.0668      2.1
VTC comparator   nfet d=xcmv_tail g=VREF s=xcmv_o1                      2      4/2.5  1.113 mV     -0.0465      2.1
VTC comparator   pfet_lvt d=VDD g=xcmv_d1 s=xcmv_d1                     1      1.2/8  3.515 mV     +0.0652      2.0
DTC comparator   pfet_lvt d=VDD g=xcmd_d1 s=xcmd_o1                     1      1.2/8  3.515 mV     +0.0612      1.8
VTC comparator   pfet_lvt d=VDD g=xcmv_d1 s=xcmv_o1                     1      1.2/8  3.515 mV     -0.0590      1.7
DTC comparator   pfet d=VDD g=xcmd_o2 s=cd                              1  0.84/0.15 16.497 mV     +0.0231      0.3
VTC comparator   pfet d=VDD g=xcmv_o2 s=cv                              1  0.84/0.15 16.497 mV     -0.0197      0.2
VTC comparator   pfet d=VDD g=EN s=xcmv_d1                              1  0.42/0.15 23.331 mV     -0.0079      0.0
DTC comparator   pfet d=VDD g=EN s=xcmd_d1                              1  0.42/0.15 23.331 mV     -0.0010      0.0
root-sum-square sigma = 0.4564 LSB (these 24 rows)
```

Every term is ~1.5x its value at balance (2.44x in variance). The other rows (0.070 LSB at
balance), scaled alike, give 0.110 LSB; the root-sum-square is then 0.469 LSB, against 0.471 from
the 30 samples. Shares of these 24 rows, by group: source units 30%, input pairs 16%, source
cascodes 13%, connect-switch PMOS 10%, bleeders 8.5%, stage-2 PMOS 6.9%, output-inverter NMOS
7.4%, load mirrors 7.6%. The review's split at 0.6/4 (load 54%) is now load ~8%.

**Not included.** Threshold only: the kit's combined models (signoff's) carry no other MOS
mismatch (their deltox and mulu0 lines are commented out). Only tt, code 32, one VIN. The bias,
phase and deck buffers' devices (measured negligible above). The bank drivers as lumps, not
device by device. Each row is a first-order term; interactions between devices are not.

**Next sizes** (from the scaling sigma ~ 1/sqrt(W L) at equal W/L, on the earlier layout's shares apart,
within two points of the committed layout's; none simulated yet):
- source cascodes 2.6/0.5 to 5.2/1 a finger (+23 um^2 a converter): 13% to ~3%; their gate
  charge, switched at CHG, grows 4x, so the ramp's start must be checked;
- connect-switch PMOS 2/0.15 to 4/0.3: 10% to ~2.5%, with 4x its injection (equal on both sides);
- bleeder 1/2 to 2/4: 8.5% to ~2%, same current;
- output-inverter NMOS 0.42/0.15 to 0.84/0.3 and stage-2 PMOS 0.84/1 to 1.68/2: 14% to ~4%,
  with more load on o2 and o1;
- source units: 4x area to halve (203 to ~800 um^2 a converter), or a lower W/L at the same
  area for more overdrive, as the ramp's headroom at 1.71 V allows.
The first three together: sigma ~0.47 to ~0.41 LSB on the earlier layout; ~0.43 to ~0.37 on the
committed one, by the same shares.

**Delay with the larger mirror.** The load mirror at 1.2/8 quadruples d1's gate area, and the
sleeping comparators start each ramp with d1 held at VDD. On the extracted core at ss the
comparator's delay from the ramp's VREF crossing to CMP_V is 27.8 ns (levels bench, the crossings
run of 0cf5919 at ss_1v71_0C; 32.0 ns at tt, 37.2 ns at ff in the drawn core's configuration),
and the Vernier's last decision comes 466.9 ns after CLK rise at ss (row late_decision, run I),
3 ns inside the logic's 470 ns. Stage 2 therefore stays at 2 uA: at 1 uA the comparator took
~6 ns longer at tt on an earlier extraction (38 against 32 ns, note "offset sigma doubles on the
extracted core"), which would take that decision past the budget; not rerun.
