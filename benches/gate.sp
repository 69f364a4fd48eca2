* gate: the time subtractor's gate g and sign, and the Vernier behind it, in the core's own LSB_t
* Per sign: g read from the edges at r = 1.25 LSB_t, (ga - first) - (gb - second), the two gate
* stages' outputs; GATE must be closed at r = 1.05 and open at 1.45. Then r = 3 runs the Vernier.
.param lsbt=3.4n
VDD vdd 0 {vdd}
VDDT vddt 0 {vdd}
IIS vdd is 1u
RIS vdd is 50meg
VEN en 0 {vdd}
XB vdd 0 is en nb nbc nc pb pc ng atilev_bias
* ---- LSB_t OF THE CORE ----
.include core_lsbt.inc
* ---- COMPARATOR OUTPUTS ----
* rise at 150 ns into each cycle, the later by r; low from 505 ns, as while CHG is low
VCV cvr 0 PWL(0 0
+ {1u+150n+0.000*lsbt} 0 {1u+150n+0.000*lsbt+1n} {vdd} {1u+505n} {vdd} {1u+506n} 0
+ {2u+150n+0.000*lsbt} 0 {2u+150n+0.000*lsbt+1n} {vdd} {2u+505n} {vdd} {2u+506n} 0
+ {3u+150n+0.000*lsbt} 0 {3u+150n+0.000*lsbt+1n} {vdd} {3u+505n} {vdd} {3u+506n} 0
+ {4u+150n+1.050*lsbt} 0 {4u+150n+1.050*lsbt+1n} {vdd} {4u+505n} {vdd} {4u+506n} 0
+ {5u+150n+1.250*lsbt} 0 {5u+150n+1.250*lsbt+1n} {vdd} {5u+505n} {vdd} {5u+506n} 0
+ {6u+150n+1.450*lsbt} 0 {6u+150n+1.450*lsbt+1n} {vdd} {6u+505n} {vdd} {6u+506n} 0
+ {7u+150n+0.000*lsbt} 0 {7u+150n+0.000*lsbt+1n} {vdd} {7u+505n} {vdd} {7u+506n} 0)
VCD cdr 0 PWL(0 0
+ {1u+150n+1.050*lsbt} 0 {1u+150n+1.050*lsbt+1n} {vdd} {1u+505n} {vdd} {1u+506n} 0
+ {2u+150n+1.250*lsbt} 0 {2u+150n+1.250*lsbt+1n} {vdd} {2u+505n} {vdd} {2u+506n} 0
+ {3u+150n+1.450*lsbt} 0 {3u+150n+1.450*lsbt+1n} {vdd} {3u+505n} {vdd} {3u+506n} 0
+ {4u+150n+0.000*lsbt} 0 {4u+150n+0.000*lsbt+1n} {vdd} {4u+505n} {vdd} {4u+506n} 0
+ {5u+150n+0.000*lsbt} 0 {5u+150n+0.000*lsbt+1n} {vdd} {5u+505n} {vdd} {5u+506n} 0
+ {6u+150n+0.000*lsbt} 0 {6u+150n+0.000*lsbt+1n} {vdd} {6u+505n} {vdd} {6u+506n} 0
+ {7u+150n+3.000*lsbt} 0 {7u+150n+3.000*lsbt+1n} {vdd} {7u+505n} {vdd} {7u+506n} 0)
* each through an inverter pair; VPV, VPD take the input charge
XIV1 cvr 0 0 vdd vdd cv1 sky130_fd_sc_hd__inv_1
XIV2 cv1 0 0 vdd vdd cv2 sky130_fd_sc_hd__inv_1
XID1 cdr 0 0 vdd vdd cd1 sky130_fd_sc_hd__inv_1
XID2 cd1 0 0 vdd vdd cd2 sky130_fd_sc_hd__inv_1
VPV cv2 cmp_v 0
VPD cd2 cmp_d 0
VENS ens 0 {vdd}
XT vddt 0 cmp_v cmp_d nb pb ens sign_a gate tpv tnv nc vref ng atilev_tsub
XV vddt 0 tpv tnv nb pb th7 th6 th5 th4 th3 th2 th1 nc atilev_vernier
* ---- LOADS ----
* the logic's bridge on each output
XLsign_a sign_a 0 0 vdd vdd lsign_a sky130_fd_sc_hd__buf_1
CLsign_a sign_a 0 5f
XLgate gate 0 0 vdd vdd lgate sky130_fd_sc_hd__buf_1
CLgate gate 0 5f
XLth1 th1 0 0 vdd vdd lth1 sky130_fd_sc_hd__buf_1
CLth1 th1 0 5f
XLth2 th2 0 0 vdd vdd lth2 sky130_fd_sc_hd__buf_1
CLth2 th2 0 5f
XLth3 th3 0 0 vdd vdd lth3 sky130_fd_sc_hd__buf_1
CLth3 th3 0 5f
XLth4 th4 0 0 vdd vdd lth4 sky130_fd_sc_hd__buf_1
CLth4 th4 0 5f
XLth5 th5 0 0 vdd vdd lth5 sky130_fd_sc_hd__buf_1
CLth5 th5 0 5f
XLth6 th6 0 0 vdd vdd lth6 sky130_fd_sc_hd__buf_1
CLth6 th6 0 5f
XLth7 th7 0 0 vdd vdd lth7 sky130_fd_sc_hd__buf_1
CLth7 th7 0 5f
.control
set num_threads=1
save v(vdd) v(chg) v(ccv)
tran 10n 3.75u
rusage time
let vc = 0.5*v(vdd)[0]
meas tran a03 TRIG v(chg) VAL=$&vc RISE=1 TD=1.2u TARG v(ccv) VAL=$&vc RISE=1 TD=1.2u
meas tran a09 TRIG v(chg) VAL=$&vc RISE=1 TD=3.2u TARG v(ccv) VAL=$&vc RISE=1 TD=3.2u
let lsbt_s = (a03 - a09)/64
set lsbts = "$&lsbt_s"
alterparam lsbt = $&lsbt_s
alterparam clkon = 0
reset
save vdd cmp_v cmp_d gate sign_a tpv tnv xt.tp xt.gb xt.ga xv.f1 xv.f7 xv.s2 xv.s14 i(VDDT) i(VPV) i(VPD)
tran 1n 8.2u
let lsbt2 = $lsbts
meas tran vd FIND v(vdd) AT=1u
let vh = vd/2
set vhs = "$&vh"
* ---- g FROM EDGES ----
* cycle 2: CMP_V first; cycle 5: CMP_D first
meas tran pv1 WHEN v(cmp_v)=$vhs RISE=1 FROM=2u
meas tran pd1 WHEN v(cmp_d)=$vhs RISE=1 FROM=2u
meas tran pa1 WHEN v(xt.ga)=$vhs RISE=1 FROM=2u
meas tran pb1 WHEN v(xt.gb)=$vhs RISE=1 FROM=2u
let gpos = ((pa1 - pv1) - (pb1 - pd1))/lsbt2
meas tran pv2 WHEN v(cmp_v)=$vhs RISE=1 FROM=5u
meas tran pd2 WHEN v(cmp_d)=$vhs RISE=1 FROM=5u
meas tran pa2 WHEN v(xt.ga)=$vhs RISE=1 FROM=5u
meas tran pb2 WHEN v(xt.gb)=$vhs RISE=1 FROM=5u
let gneg = ((pa2 - pd2) - (pb2 - pv2))/lsbt2
let glo = gpos
let ghi = gneg
if gneg lt gpos
  let glo = gneg
  let ghi = gpos
end
* ---- VERNIER, cycle 7 (r = 3) ----
meas tran e1 WHEN v(xv.f1)=$vhs RISE=1 FROM=7u
meas tran e7 WHEN v(xv.f7)=$vhs RISE=1 FROM=7u
meas tran s2 WHEN v(xv.s2)=$vhs RISE=1 FROM=7u
meas tran s14 WHEN v(xv.s14)=$vhs RISE=1 FROM=7u
meas tran tp WHEN v(tpv)=$vhs RISE=1 FROM=7u
meas tran tq WHEN v(tnv)=$vhs RISE=1 FROM=7u
let stepf = (e7-e1)/6/lsbt2
let steps = (s14-s2)/12/lsbt2
let rerr = (tq-tp)/lsbt2 - 3
* ---- ENERGY AND INPUT LOAD ----
* a conversion with the Vernier (cycle 7) and one with the gate closed (cycle 1)
meas tran qv INTEG i(VDDT) FROM=7.1u TO=8.1u
meas tran qi INTEG i(VDDT) FROM=1.1u TO=2.1u
let ev = -qv*vd*1e12
let ei = -qi*vd*1e12
meas tran qcv INTEG i(VPV) FROM=1.14u TO=1.17u
meas tran qcd INTEG i(VPD) FROM=1.14u TO=1.20u
let cv = qcv/vd*1e15
let cd = qcd/vd*1e15
let lsbtn = lsbt2*1e9
echo "lsb_t_ns = $&lsbtn"
echo "gate_pos_lsb = $&gpos"
echo "gate_neg_lsb = $&gneg"
echo "gate_lo_lsb = $&glo"
echo "gate_hi_lsb = $&ghi"
echo "vernier_step_lsb = $&stepf"
echo "vernier_slow_lsb = $&steps"
echo "tsub_residue_err_lsb = $&rerr"
echo "e_conv_vernier_pj = $&ev"
echo "e_conv_idle_pj = $&ei"
echo "cin_cmpv_ff = $&cv"
echo "cin_cmpd_ff = $&cd"
set glos = "$&glo"
set ghis = "$&ghi"
* ---- GATE AND SIGN ----
* read 15 ns before the inputs fall
linearize gate sign_a
let misreads = 0
let serr = 0
if v(gate)[1490] gt $vhs
  let misreads = misreads + 1
end
if v(sign_a)[1490] lt $vhs
  let serr = serr + 1
end
if v(sign_a)[2490] lt $vhs
  let serr = serr + 1
end
if v(gate)[3490] lt $vhs
  let misreads = misreads + 1
end
if v(sign_a)[3490] lt $vhs
  let serr = serr + 1
end
if v(gate)[4490] gt $vhs
  let misreads = misreads + 1
end
if v(sign_a)[4490] gt $vhs
  let serr = serr + 1
end
if v(sign_a)[5490] gt $vhs
  let serr = serr + 1
end
if v(gate)[6490] lt $vhs
  let misreads = misreads + 1
end
if v(sign_a)[6490] gt $vhs
  let serr = serr + 1
end
if v(sign_a)[7490] lt $vhs
  let serr = serr + 1
end
echo "gate_misreads = $&misreads"
echo "sign_errors = $&serr"
* the edges' figure must agree with GATE itself
if misreads gt 0
  if $glos ge 1.05
    if $ghis le 1.45
      echo "GATE misread while g lies within 1.05..1.45 LSB_t"
      quit 1
    end
  end
end
* analysis time, for the run-time table
rusage time
.endc
.end
