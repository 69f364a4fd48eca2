* gate: the time subtractor's one-LSB gate, its sign arbiter and the Vernier step, across residues
* One transient of 23 1 us conversions after an idle one: CMP_V, CMP_D (bench PWL, 1 ns edges, each
* through a pair of sky130_fd_sc_hd__inv_1) rise at 150 ns into the cycle, one of them later by the
* residue r, and fall at 505 ns (low for the second half, as while CHG is low).
* Cycles 1..11: CMP_V first, r = 1.00..1.50 LSB_t in steps of 0.05; cycles 12..22: CMP_D first, same
* residues; cycle 23: r = 3 LSB_t (Vernier runs). Cycle 1 (r = 1.00) gives the energy with the gate closed.
* LSB_t is measured first by a short run of the replica (117.33 Cu of unit MIMs charged by a 3 PU +
* 3 PUC copy): LSB_t = LSB * dt/dV between 0.3 and 0.9 V; the residues are then set in LSB_t.
* A second replica, one MIM plate of C_T's area, is printed beside it (lsb_t_plate_ns): its edge
* term does not scale with the unit's, so it misses the corner's Cu (+12% vs +22% at ss).
* Prints: lsb_t_ns, lsb_t_plate_ns, gate_pos_lsb, gate_neg_lsb (residue where GATE switches, each
* sign, midpoint of the last 0 and the first 1), gate_monotonic (1 when GATE, read cycle by cycle,
* is 0 up to one residue and 1 above it for both signs, else 0), sign_errors, vernier_step_lsb
* (fast line, per stage, f1..f7), vernier_slow_lsb (slow line, per stage, s2..s14),
* tsub_residue_err_lsb (TNV - TPV less r, at r = 3),
* e_conv_vernier_pj and e_conv_idle_pj (tsub + Vernier supply, one conversion with and without the
* Vernier running), cin_cmpv_ff, cin_cmpd_ff (charge into each input at its rise / VDD).
.param lsbt=3.4n
VDD vdd 0 {vdd}
* tsub + Vernier on their own supply, for the energy figures
VDDT vddt 0 {vdd}
IIS vdd is 1u
RIS vdd is 50meg
VEN en 0 {vdd}
XB vdd 0 is en nb nc pb pc atilev_bias
* replica of C_T: 117 unit MIMs and a 0.33 Cu unit, 3 PU + 3 PUC, reset by a bench nfet until 100 ns
XR1 s1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XR2 s1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XR3 s1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XR4 r pc s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XR5 r pc s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XR6 r pc s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XRC1 r 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=117
XRC2 r 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=0.5595
XRS r rst 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the same with one plate of C_T's area (w = l = sqrt(117.33)*2.15 - 0.15)
XQ1 q1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XQ2 q1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XQ3 q1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XQ4 rp pc q1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XQ5 rp pc q1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XQ6 rp pc q1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XQC rp 0 sky130_fd_pr__cap_mim_m3_1 w=23.139 l=23.139
XQS rp rst 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
VRST rst 0 PWL(0 {vdd} 100n {vdd} 101n 0)
* stimulus: comparator outputs, each through an inverter pair; VPV, VPD probe the input charge
VCV cvr 0 PWL(0 0
+ {1u+150n+0} 0 {1u+150n+0+1n} {vdd} {1u+505n} {vdd} {1u+506n} 0
+ {2u+150n+0} 0 {2u+150n+0+1n} {vdd} {2u+505n} {vdd} {2u+506n} 0
+ {3u+150n+0} 0 {3u+150n+0+1n} {vdd} {3u+505n} {vdd} {3u+506n} 0
+ {4u+150n+0} 0 {4u+150n+0+1n} {vdd} {4u+505n} {vdd} {4u+506n} 0
+ {5u+150n+0} 0 {5u+150n+0+1n} {vdd} {5u+505n} {vdd} {5u+506n} 0
+ {6u+150n+0} 0 {6u+150n+0+1n} {vdd} {6u+505n} {vdd} {6u+506n} 0
+ {7u+150n+0} 0 {7u+150n+0+1n} {vdd} {7u+505n} {vdd} {7u+506n} 0
+ {8u+150n+0} 0 {8u+150n+0+1n} {vdd} {8u+505n} {vdd} {8u+506n} 0
+ {9u+150n+0} 0 {9u+150n+0+1n} {vdd} {9u+505n} {vdd} {9u+506n} 0
+ {10u+150n+0} 0 {10u+150n+0+1n} {vdd} {10u+505n} {vdd} {10u+506n} 0
+ {11u+150n+0} 0 {11u+150n+0+1n} {vdd} {11u+505n} {vdd} {11u+506n} 0
+ {12u+150n+1.000*lsbt} 0 {12u+150n+1.000*lsbt+1n} {vdd} {12u+505n} {vdd} {12u+506n} 0
+ {13u+150n+1.050*lsbt} 0 {13u+150n+1.050*lsbt+1n} {vdd} {13u+505n} {vdd} {13u+506n} 0
+ {14u+150n+1.100*lsbt} 0 {14u+150n+1.100*lsbt+1n} {vdd} {14u+505n} {vdd} {14u+506n} 0
+ {15u+150n+1.150*lsbt} 0 {15u+150n+1.150*lsbt+1n} {vdd} {15u+505n} {vdd} {15u+506n} 0
+ {16u+150n+1.200*lsbt} 0 {16u+150n+1.200*lsbt+1n} {vdd} {16u+505n} {vdd} {16u+506n} 0
+ {17u+150n+1.250*lsbt} 0 {17u+150n+1.250*lsbt+1n} {vdd} {17u+505n} {vdd} {17u+506n} 0
+ {18u+150n+1.300*lsbt} 0 {18u+150n+1.300*lsbt+1n} {vdd} {18u+505n} {vdd} {18u+506n} 0
+ {19u+150n+1.350*lsbt} 0 {19u+150n+1.350*lsbt+1n} {vdd} {19u+505n} {vdd} {19u+506n} 0
+ {20u+150n+1.400*lsbt} 0 {20u+150n+1.400*lsbt+1n} {vdd} {20u+505n} {vdd} {20u+506n} 0
+ {21u+150n+1.450*lsbt} 0 {21u+150n+1.450*lsbt+1n} {vdd} {21u+505n} {vdd} {21u+506n} 0
+ {22u+150n+1.500*lsbt} 0 {22u+150n+1.500*lsbt+1n} {vdd} {22u+505n} {vdd} {22u+506n} 0
+ {23u+150n+0} 0 {23u+150n+0+1n} {vdd} {23u+505n} {vdd} {23u+506n} 0)
VCD cdr 0 PWL(0 0
+ {1u+150n+1.000*lsbt} 0 {1u+150n+1.000*lsbt+1n} {vdd} {1u+505n} {vdd} {1u+506n} 0
+ {2u+150n+1.050*lsbt} 0 {2u+150n+1.050*lsbt+1n} {vdd} {2u+505n} {vdd} {2u+506n} 0
+ {3u+150n+1.100*lsbt} 0 {3u+150n+1.100*lsbt+1n} {vdd} {3u+505n} {vdd} {3u+506n} 0
+ {4u+150n+1.150*lsbt} 0 {4u+150n+1.150*lsbt+1n} {vdd} {4u+505n} {vdd} {4u+506n} 0
+ {5u+150n+1.200*lsbt} 0 {5u+150n+1.200*lsbt+1n} {vdd} {5u+505n} {vdd} {5u+506n} 0
+ {6u+150n+1.250*lsbt} 0 {6u+150n+1.250*lsbt+1n} {vdd} {6u+505n} {vdd} {6u+506n} 0
+ {7u+150n+1.300*lsbt} 0 {7u+150n+1.300*lsbt+1n} {vdd} {7u+505n} {vdd} {7u+506n} 0
+ {8u+150n+1.350*lsbt} 0 {8u+150n+1.350*lsbt+1n} {vdd} {8u+505n} {vdd} {8u+506n} 0
+ {9u+150n+1.400*lsbt} 0 {9u+150n+1.400*lsbt+1n} {vdd} {9u+505n} {vdd} {9u+506n} 0
+ {10u+150n+1.450*lsbt} 0 {10u+150n+1.450*lsbt+1n} {vdd} {10u+505n} {vdd} {10u+506n} 0
+ {11u+150n+1.500*lsbt} 0 {11u+150n+1.500*lsbt+1n} {vdd} {11u+505n} {vdd} {11u+506n} 0
+ {12u+150n+0} 0 {12u+150n+0+1n} {vdd} {12u+505n} {vdd} {12u+506n} 0
+ {13u+150n+0} 0 {13u+150n+0+1n} {vdd} {13u+505n} {vdd} {13u+506n} 0
+ {14u+150n+0} 0 {14u+150n+0+1n} {vdd} {14u+505n} {vdd} {14u+506n} 0
+ {15u+150n+0} 0 {15u+150n+0+1n} {vdd} {15u+505n} {vdd} {15u+506n} 0
+ {16u+150n+0} 0 {16u+150n+0+1n} {vdd} {16u+505n} {vdd} {16u+506n} 0
+ {17u+150n+0} 0 {17u+150n+0+1n} {vdd} {17u+505n} {vdd} {17u+506n} 0
+ {18u+150n+0} 0 {18u+150n+0+1n} {vdd} {18u+505n} {vdd} {18u+506n} 0
+ {19u+150n+0} 0 {19u+150n+0+1n} {vdd} {19u+505n} {vdd} {19u+506n} 0
+ {20u+150n+0} 0 {20u+150n+0+1n} {vdd} {20u+505n} {vdd} {20u+506n} 0
+ {21u+150n+0} 0 {21u+150n+0+1n} {vdd} {21u+505n} {vdd} {21u+506n} 0
+ {22u+150n+0} 0 {22u+150n+0+1n} {vdd} {22u+505n} {vdd} {22u+506n} 0
+ {23u+150n+3.0*lsbt} 0 {23u+150n+3.0*lsbt+1n} {vdd} {23u+505n} {vdd} {23u+506n} 0)
XIV1 cvr 0 0 vdd vdd cv1 sky130_fd_sc_hd__inv_1
XIV2 cv1 0 0 vdd vdd cv2 sky130_fd_sc_hd__inv_1
XID1 cdr 0 0 vdd vdd cd1 sky130_fd_sc_hd__inv_1
XID2 cd1 0 0 vdd vdd cd2 sky130_fd_sc_hd__inv_1
VPV cv2 cmp_v 0
VPD cd2 cmp_d 0
VENS ens 0 {vdd}
XT vddt 0 cmp_v cmp_d nb pb ens sign_a gate tpv tnv nc atilev_tsub
XV vddt 0 tpv tnv nb pb th7 th6 th5 th4 th3 th2 th1 nc atilev_vernier
* output loads: a kit buffer and 5 fF each
XLS sign_a 0 0 vdd vdd ls sky130_fd_sc_hd__buf_1
CLS sign_a 0 5f
XLG gate 0 0 vdd vdd lg sky130_fd_sc_hd__buf_1
CLG gate 0 5f
XLT1 th1 0 0 vdd vdd lt1 sky130_fd_sc_hd__buf_1
CLT1 th1 0 5f
XLT2 th2 0 0 vdd vdd lt2 sky130_fd_sc_hd__buf_1
CLT2 th2 0 5f
XLT3 th3 0 0 vdd vdd lt3 sky130_fd_sc_hd__buf_1
CLT3 th3 0 5f
XLT4 th4 0 0 vdd vdd lt4 sky130_fd_sc_hd__buf_1
CLT4 th4 0 5f
XLT5 th5 0 0 vdd vdd lt5 sky130_fd_sc_hd__buf_1
CLT5 th5 0 5f
XLT6 th6 0 0 vdd vdd lt6 sky130_fd_sc_hd__buf_1
CLT6 th6 0 5f
XLT7 th7 0 0 vdd vdd lt7 sky130_fd_sc_hd__buf_1
CLT7 th7 0 5f
.control
set num_threads=1
option trtol=1
option reltol=1e-4
save r rp
* pass 1: LSB_t from the replica
tran 0.2n 600n
meas tran ra WHEN v(r)=0.3 CROSS=1
meas tran rb WHEN v(r)=0.9 CROSS=1
meas tran pa WHEN v(rp)=0.3 CROSS=1
meas tran pb WHEN v(rp)=0.9 CROSS=1
let lsbt_s = 9.375e-3*(rb-ra)/0.6
let lsbp_s = 9.375e-3*(pb-pa)/0.6*1e9
set lpv = "$&lsbp_s"
alterparam lsbt = $&lsbt_s
reset
* pass 2: the conversions
save r vdd gate sign_a tpv tnv th7 xv.f1 xv.f7 xv.s2 xv.s14 cmp_v cmp_d i(VDDT) i(VPV) i(VPD)
tran 1n 25u
meas tran ra WHEN v(r)=0.3 CROSS=1
meas tran rb WHEN v(r)=0.9 CROSS=1
let lsbt2 = 9.375e-3*(rb-ra)/0.6
meas tran vd FIND v(vdd) AT=1u
* the Vernier's steps and the passed residue, in cycle 23 (r = 3 LSB_t)
meas tran e1 WHEN v(xv.f1)=0.9 RISE=1 FROM=23u
meas tran e7 WHEN v(xv.f7)=0.9 RISE=1 FROM=23u
meas tran s2 WHEN v(xv.s2)=0.9 RISE=1 FROM=23u
meas tran s14 WHEN v(xv.s14)=0.9 RISE=1 FROM=23u
meas tran tp WHEN v(tpv)=0.9 RISE=1 FROM=23u
meas tran tq WHEN v(tnv)=0.9 RISE=1 FROM=23u
let stepf = (e7-e1)/6/lsbt2
let steps = (s14-s2)/12/lsbt2
let rerr = (tq-tp)/lsbt2 - 3
* energy of one conversion from the tsub + Vernier supply (cycle start + 100 ns to next + 100 ns)
meas tran qv INTEG i(VDDT) FROM=23.1u TO=24.1u
meas tran qi INTEG i(VDDT) FROM=1.1u TO=2.1u
let ev = -qv*vd*1e12
let ei = -qi*vd*1e12
* input capacitance: charge into each input over its rise in cycle 1 / VDD
meas tran qcv INTEG i(VPV) FROM=1.14u TO=1.17u
meas tran qcd INTEG i(VPD) FROM=1.14u TO=1.20u
let cv = qcv/vd*1e15
let cd = qcd/vd*1e15
let lt = lsbt2*1e9
echo "lsb_t_ns = $&lt"
echo "lsb_t_plate_ns = $lpv"
echo "vernier_step_lsb = $&stepf"
echo "vernier_slow_lsb = $&steps"
echo "tsub_residue_err_lsb = $&rerr"
echo "e_conv_vernier_pj = $&ev"
echo "e_conv_idle_pj = $&ei"
echo "cin_cmpv_ff = $&cv"
echo "cin_cmpd_ff = $&cd"
let vh = vd/2
set vhs = "$&vh"
* GATE and SIGN_A sampled 15 ns before the inputs fall, on a 1 ns grid
linearize gate sign_a
let gp = -1
let gn = -1
let serr = 0
let mono = 1
let pp = 0
let pn = 0
let k = 0
while k lt 11
  let ip = (1+k)*1000 + 490
  let in = (1+k+11)*1000 + 490
  let gpk = v(gate)[ip]
  let gnk = v(gate)[in]
  echo "cycle $&k gate_v_first $&gpk gate_d_first $&gnk"
  if gpk lt $vhs
    let gp = k
    if pp gt 0
      let mono = 0
    end
  else
    let pp = 1
  end
  if gnk lt $vhs
    let gn = k
    if pn gt 0
      let mono = 0
    end
  else
    let pn = 1
  end
  if v(sign_a)[ip] lt $vhs
    let serr = serr + 1
  end
  if v(sign_a)[in] gt $vhs
    let serr = serr + 1
  end
  let k = k + 1
end
* the switching residue: between the last cycle with GATE = 0 and the next (void if it never switched)
if gp gt 9
  echo "gate never opened for CMP_V first"
  quit 1
end
if gn gt 9
  echo "gate never opened for CMP_D first"
  quit 1
end
if gp lt 0
  echo "gate open at the smallest residue, CMP_V first"
  quit 1
end
if gn lt 0
  echo "gate open at the smallest residue, CMP_D first"
  quit 1
end
let gpos = 1.0 + 0.05*(gp + 0.5)
let gneg = 1.0 + 0.05*(gn + 0.5)
echo "gate_pos_lsb = $&gpos"
echo "gate_neg_lsb = $&gneg"
echo "gate_monotonic = $&mono"
echo "sign_errors = $&serr"
.endc
.end
