* vernier: the Vernier converter's seven thresholds, in the core's own LSB_t
* Residue r = 0, 0.5 .. 7.5 LSB_t, one conversion each. At r = k the threshold k is read from the
* lines' edges, (s_2k - TPV) - (f_k - TNV); at r = k + 0.5 THERM must read k.
.param lsbt=3.4n
VDD vdd 0 {vdd}
VDDV vddv 0 {vdd}
IIS vdd is 1u
RIS vdd is 50meg
VEN en 0 {vdd}
XB vdd 0 is en nb nbc nc pb pc ng atilev_bias
* ---- LSB_t OF THE CORE ----
.include core_lsbt.inc
* ---- EDGES ----
* TPV at 150 ns into each cycle, TNV r later, both low from 505 ns
VTP tpr 0 PWL(0 0
+ {1u+150n+0.000*lsbt} 0 {1u+150n+0.000*lsbt+1n} {vdd} {1u+505n} {vdd} {1u+506n} 0
+ {2u+150n+0.000*lsbt} 0 {2u+150n+0.000*lsbt+1n} {vdd} {2u+505n} {vdd} {2u+506n} 0
+ {3u+150n+0.000*lsbt} 0 {3u+150n+0.000*lsbt+1n} {vdd} {3u+505n} {vdd} {3u+506n} 0
+ {4u+150n+0.000*lsbt} 0 {4u+150n+0.000*lsbt+1n} {vdd} {4u+505n} {vdd} {4u+506n} 0
+ {5u+150n+0.000*lsbt} 0 {5u+150n+0.000*lsbt+1n} {vdd} {5u+505n} {vdd} {5u+506n} 0
+ {6u+150n+0.000*lsbt} 0 {6u+150n+0.000*lsbt+1n} {vdd} {6u+505n} {vdd} {6u+506n} 0
+ {7u+150n+0.000*lsbt} 0 {7u+150n+0.000*lsbt+1n} {vdd} {7u+505n} {vdd} {7u+506n} 0
+ {8u+150n+0.000*lsbt} 0 {8u+150n+0.000*lsbt+1n} {vdd} {8u+505n} {vdd} {8u+506n} 0
+ {9u+150n+0.000*lsbt} 0 {9u+150n+0.000*lsbt+1n} {vdd} {9u+505n} {vdd} {9u+506n} 0
+ {10u+150n+0.000*lsbt} 0 {10u+150n+0.000*lsbt+1n} {vdd} {10u+505n} {vdd} {10u+506n} 0
+ {11u+150n+0.000*lsbt} 0 {11u+150n+0.000*lsbt+1n} {vdd} {11u+505n} {vdd} {11u+506n} 0
+ {12u+150n+0.000*lsbt} 0 {12u+150n+0.000*lsbt+1n} {vdd} {12u+505n} {vdd} {12u+506n} 0
+ {13u+150n+0.000*lsbt} 0 {13u+150n+0.000*lsbt+1n} {vdd} {13u+505n} {vdd} {13u+506n} 0
+ {14u+150n+0.000*lsbt} 0 {14u+150n+0.000*lsbt+1n} {vdd} {14u+505n} {vdd} {14u+506n} 0
+ {15u+150n+0.000*lsbt} 0 {15u+150n+0.000*lsbt+1n} {vdd} {15u+505n} {vdd} {15u+506n} 0
+ {16u+150n+0.000*lsbt} 0 {16u+150n+0.000*lsbt+1n} {vdd} {16u+505n} {vdd} {16u+506n} 0)
VTN tnr 0 PWL(0 0
+ {1u+150n+0.000*lsbt} 0 {1u+150n+0.000*lsbt+1n} {vdd} {1u+505n} {vdd} {1u+506n} 0
+ {2u+150n+0.500*lsbt} 0 {2u+150n+0.500*lsbt+1n} {vdd} {2u+505n} {vdd} {2u+506n} 0
+ {3u+150n+1.000*lsbt} 0 {3u+150n+1.000*lsbt+1n} {vdd} {3u+505n} {vdd} {3u+506n} 0
+ {4u+150n+1.500*lsbt} 0 {4u+150n+1.500*lsbt+1n} {vdd} {4u+505n} {vdd} {4u+506n} 0
+ {5u+150n+2.000*lsbt} 0 {5u+150n+2.000*lsbt+1n} {vdd} {5u+505n} {vdd} {5u+506n} 0
+ {6u+150n+2.500*lsbt} 0 {6u+150n+2.500*lsbt+1n} {vdd} {6u+505n} {vdd} {6u+506n} 0
+ {7u+150n+3.000*lsbt} 0 {7u+150n+3.000*lsbt+1n} {vdd} {7u+505n} {vdd} {7u+506n} 0
+ {8u+150n+3.500*lsbt} 0 {8u+150n+3.500*lsbt+1n} {vdd} {8u+505n} {vdd} {8u+506n} 0
+ {9u+150n+4.000*lsbt} 0 {9u+150n+4.000*lsbt+1n} {vdd} {9u+505n} {vdd} {9u+506n} 0
+ {10u+150n+4.500*lsbt} 0 {10u+150n+4.500*lsbt+1n} {vdd} {10u+505n} {vdd} {10u+506n} 0
+ {11u+150n+5.000*lsbt} 0 {11u+150n+5.000*lsbt+1n} {vdd} {11u+505n} {vdd} {11u+506n} 0
+ {12u+150n+5.500*lsbt} 0 {12u+150n+5.500*lsbt+1n} {vdd} {12u+505n} {vdd} {12u+506n} 0
+ {13u+150n+6.000*lsbt} 0 {13u+150n+6.000*lsbt+1n} {vdd} {13u+505n} {vdd} {13u+506n} 0
+ {14u+150n+6.500*lsbt} 0 {14u+150n+6.500*lsbt+1n} {vdd} {14u+505n} {vdd} {14u+506n} 0
+ {15u+150n+7.000*lsbt} 0 {15u+150n+7.000*lsbt+1n} {vdd} {15u+505n} {vdd} {15u+506n} 0
+ {16u+150n+7.500*lsbt} 0 {16u+150n+7.500*lsbt+1n} {vdd} {16u+505n} {vdd} {16u+506n} 0)
* the time subtractor's output inverters
XIP1 tpr 0 0 vdd vdd tp1 sky130_fd_sc_hd__inv_1
XIP2 tp1 0 0 vdd vdd tpv sky130_fd_sc_hd__inv_1
XIN1 tnr 0 0 vdd vdd tn1 sky130_fd_sc_hd__inv_1
XIN2 tn1 0 0 vdd vdd tnv sky130_fd_sc_hd__inv_1
XV vddv 0 tpv tnv nb pb th7 th6 th5 th4 th3 th2 th1 nc atilev_vernier
* ---- LOADS ----
* the logic's bridge on each THERM bit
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
save vdd tpv tnv th1 th2 th3 th4 th5 th6 th7 i(VDDV)
+ xv.s2 xv.s4 xv.s6 xv.s8 xv.s10 xv.s12 xv.s14 xv.f1 xv.f2 xv.f3 xv.f4 xv.f5 xv.f6 xv.f7
tran 1n 17u
let lsbt2 = $lsbts
meas tran vd FIND v(vdd) AT=1u
let vh = vd/2
set vhs = "$&vh"
* ---- THRESHOLDS FROM EDGES ----
let thr = vector(7)
meas tran a1 WHEN v(tpv)=$vhs RISE=1 FROM=3u
meas tran b1 WHEN v(tnv)=$vhs RISE=1 FROM=3u
meas tran s1 WHEN v(xv.s2)=$vhs RISE=1 FROM=3u
meas tran f1 WHEN v(xv.f1)=$vhs RISE=1 FROM=3u
let thr[0] = ((s1-a1) - (f1-b1))/lsbt2
meas tran a2 WHEN v(tpv)=$vhs RISE=1 FROM=5u
meas tran b2 WHEN v(tnv)=$vhs RISE=1 FROM=5u
meas tran s2 WHEN v(xv.s4)=$vhs RISE=1 FROM=5u
meas tran f2 WHEN v(xv.f2)=$vhs RISE=1 FROM=5u
let thr[1] = ((s2-a2) - (f2-b2))/lsbt2
meas tran a3 WHEN v(tpv)=$vhs RISE=1 FROM=7u
meas tran b3 WHEN v(tnv)=$vhs RISE=1 FROM=7u
meas tran s3 WHEN v(xv.s6)=$vhs RISE=1 FROM=7u
meas tran f3 WHEN v(xv.f3)=$vhs RISE=1 FROM=7u
let thr[2] = ((s3-a3) - (f3-b3))/lsbt2
meas tran a4 WHEN v(tpv)=$vhs RISE=1 FROM=9u
meas tran b4 WHEN v(tnv)=$vhs RISE=1 FROM=9u
meas tran s4 WHEN v(xv.s8)=$vhs RISE=1 FROM=9u
meas tran f4 WHEN v(xv.f4)=$vhs RISE=1 FROM=9u
let thr[3] = ((s4-a4) - (f4-b4))/lsbt2
meas tran a5 WHEN v(tpv)=$vhs RISE=1 FROM=11u
meas tran b5 WHEN v(tnv)=$vhs RISE=1 FROM=11u
meas tran s5 WHEN v(xv.s10)=$vhs RISE=1 FROM=11u
meas tran f5 WHEN v(xv.f5)=$vhs RISE=1 FROM=11u
let thr[4] = ((s5-a5) - (f5-b5))/lsbt2
meas tran a6 WHEN v(tpv)=$vhs RISE=1 FROM=13u
meas tran b6 WHEN v(tnv)=$vhs RISE=1 FROM=13u
meas tran s6 WHEN v(xv.s12)=$vhs RISE=1 FROM=13u
meas tran f6 WHEN v(xv.f6)=$vhs RISE=1 FROM=13u
let thr[5] = ((s6-a6) - (f6-b6))/lsbt2
meas tran a7 WHEN v(tpv)=$vhs RISE=1 FROM=15u
meas tran b7 WHEN v(tnv)=$vhs RISE=1 FROM=15u
meas tran s7 WHEN v(xv.s14)=$vhs RISE=1 FROM=15u
meas tran f7 WHEN v(xv.f7)=$vhs RISE=1 FROM=15u
let thr[6] = ((s7-a7) - (f7-b7))/lsbt2
let err = abs(thr - vector(7) - 1)
let worst = vecmax(err)
* ---- DONE ----
* r = 0: the slow line's last tap after TNV; r = 7.5: THERM1's delay after its slow tap
meas tran ta WHEN v(tnv)=$vhs RISE=1 FROM=1u
meas tran tb WHEN v(xv.s14)=$vhs RISE=1 FROM=1u
meas tran tc WHEN v(xv.s2)=$vhs RISE=1 FROM=16u
meas tran td WHEN v(th1)=$vhs RISE=1 FROM=16u
let done = (tb-ta+td-tc)*1e9
* energy of one conversion at r = 4
meas tran qv INTEG i(VDDV) FROM=9.1u TO=10.1u
let ev = -qv*vd*1e12
let t1 = thr[0]
echo "therm1_lsb = $&t1"
let t2 = thr[1]
echo "therm2_lsb = $&t2"
let t3 = thr[2]
echo "therm3_lsb = $&t3"
let t4 = thr[3]
echo "therm4_lsb = $&t4"
let t5 = thr[4]
echo "therm5_lsb = $&t5"
let t6 = thr[5]
echo "therm6_lsb = $&t6"
let t7 = thr[6]
echo "therm7_lsb = $&t7"
let lsbtn = lsbt2*1e9
echo "lsb_t_ns = $&lsbtn"
echo "done_ns = $&done"
echo "e_conv_pj = $&ev"
set worsts = "$&worst"
* ---- CODES ----
* read 15 ns before the edges fall; at r = k + 0.5 the code must be k ones from THERM1 up
linearize th1 th2 th3 th4 th5 th6 th7
let misreads = 0
let j = 0
while j lt 16
  let ip = (1+j)*1000 + 490
  let b1 = v(th1)[ip] gt $vhs
  let b2 = v(th2)[ip] gt $vhs
  let b3 = v(th3)[ip] gt $vhs
  let b4 = v(th4)[ip] gt $vhs
  let b5 = v(th5)[ip] gt $vhs
  let b6 = v(th6)[ip] gt $vhs
  let b7 = v(th7)[ip] gt $vhs
  let rr = j/2
  echo "r $&rr code $&b7 $&b6 $&b5 $&b4 $&b3 $&b2 $&b1"
  let odd = j - 2*floor(j/2)
  if odd gt 0
    let kk = (j - 1)/2
    let ok = (b1 eq (kk ge 1)) + (b2 eq (kk ge 2)) + (b3 eq (kk ge 3)) + (b4 eq (kk ge 4))
    let ok = ok + (b5 eq (kk ge 5)) + (b6 eq (kk ge 6)) + (b7 eq (kk ge 7))
    if ok lt 7
      let misreads = misreads + 1
    end
  end
  let j = j + 1
end
echo "therm_misreads = $&misreads"
echo "therm_worst_err_lsb = $worsts"
* the edges' figure must agree with the codes: within 0.5 no code may misread
if misreads gt 0
  if $worsts lt 0.5
    echo "codes misread while every threshold lies within 0.5 LSB_t"
    quit 1
  end
end
* analysis time, for the run-time table
rusage time
.endc
.end
