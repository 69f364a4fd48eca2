* vernier: the Vernier converter's thresholds THERM1..THERM7 across residues 0..8.0 LSB_t
* One transient of 41 1 us conversions after an idle one. TPV and TNV (bench PWL, 1 ns edges, each
* through a pair of sky130_fd_sc_hd__inv_1, as the time subtractor's output gates drive them) rise at
* 150 ns into the cycle, TNV later by r = 0, 0.2, .. 8.0 LSB_t, and fall at 505 ns. The Vernier is
* driven directly so that THERM1, whose threshold (1 LSB_t) lies below the gate, can be seen.
* LSB_t is measured first by a short run of the replica (117.33 Cu of unit MIMs charged by a 3 PU +
* 3 PUC copy, LSB_t = LSB * dt/dV between 0.3 and 0.9 V); the residues are then set in LSB_t.
* Prints: lsb_t_ns; therm1_lsb .. therm7_lsb (residue where THERM[k] switches: midpoint of the last
* cycle with 0 and the next); therm_bubbles (cycles whose code is not a thermometer code or not
* monotonic in r); done_ns (worst settle after the later input: slow line's last tap at r = 0,
* plus the comparator's output delay at r = 8); e_conv_pj (Vernier supply, one conversion at r = 4).
.param lsbt=3.4n
VDD vdd 0 {vdd}
VDDV vddv 0 {vdd}
IIS vdd is 1u
RIS vdd is 50meg
VEN en 0 {vdd}
XB vdd 0 is en nb nc pb pc atilev_bias
XR1 s1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XR2 s1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XR3 s1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XR4 r pc s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XR5 r pc s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XR6 r pc s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XRC1 r 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=117
XRC2 r 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=0.5595
XRS r rst 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
VRST rst 0 PWL(0 {vdd} 100n {vdd} 101n 0)
VTP tpr 0 PWL(0 0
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
+ {23u+150n+0} 0 {23u+150n+0+1n} {vdd} {23u+505n} {vdd} {23u+506n} 0
+ {24u+150n+0} 0 {24u+150n+0+1n} {vdd} {24u+505n} {vdd} {24u+506n} 0
+ {25u+150n+0} 0 {25u+150n+0+1n} {vdd} {25u+505n} {vdd} {25u+506n} 0
+ {26u+150n+0} 0 {26u+150n+0+1n} {vdd} {26u+505n} {vdd} {26u+506n} 0
+ {27u+150n+0} 0 {27u+150n+0+1n} {vdd} {27u+505n} {vdd} {27u+506n} 0
+ {28u+150n+0} 0 {28u+150n+0+1n} {vdd} {28u+505n} {vdd} {28u+506n} 0
+ {29u+150n+0} 0 {29u+150n+0+1n} {vdd} {29u+505n} {vdd} {29u+506n} 0
+ {30u+150n+0} 0 {30u+150n+0+1n} {vdd} {30u+505n} {vdd} {30u+506n} 0
+ {31u+150n+0} 0 {31u+150n+0+1n} {vdd} {31u+505n} {vdd} {31u+506n} 0
+ {32u+150n+0} 0 {32u+150n+0+1n} {vdd} {32u+505n} {vdd} {32u+506n} 0
+ {33u+150n+0} 0 {33u+150n+0+1n} {vdd} {33u+505n} {vdd} {33u+506n} 0
+ {34u+150n+0} 0 {34u+150n+0+1n} {vdd} {34u+505n} {vdd} {34u+506n} 0
+ {35u+150n+0} 0 {35u+150n+0+1n} {vdd} {35u+505n} {vdd} {35u+506n} 0
+ {36u+150n+0} 0 {36u+150n+0+1n} {vdd} {36u+505n} {vdd} {36u+506n} 0
+ {37u+150n+0} 0 {37u+150n+0+1n} {vdd} {37u+505n} {vdd} {37u+506n} 0
+ {38u+150n+0} 0 {38u+150n+0+1n} {vdd} {38u+505n} {vdd} {38u+506n} 0
+ {39u+150n+0} 0 {39u+150n+0+1n} {vdd} {39u+505n} {vdd} {39u+506n} 0
+ {40u+150n+0} 0 {40u+150n+0+1n} {vdd} {40u+505n} {vdd} {40u+506n} 0
+ {41u+150n+0} 0 {41u+150n+0+1n} {vdd} {41u+505n} {vdd} {41u+506n} 0)
VTN tnr 0 PWL(0 0
+ {1u+150n+0.000*lsbt} 0 {1u+150n+0.000*lsbt+1n} {vdd} {1u+505n} {vdd} {1u+506n} 0
+ {2u+150n+0.200*lsbt} 0 {2u+150n+0.200*lsbt+1n} {vdd} {2u+505n} {vdd} {2u+506n} 0
+ {3u+150n+0.400*lsbt} 0 {3u+150n+0.400*lsbt+1n} {vdd} {3u+505n} {vdd} {3u+506n} 0
+ {4u+150n+0.600*lsbt} 0 {4u+150n+0.600*lsbt+1n} {vdd} {4u+505n} {vdd} {4u+506n} 0
+ {5u+150n+0.800*lsbt} 0 {5u+150n+0.800*lsbt+1n} {vdd} {5u+505n} {vdd} {5u+506n} 0
+ {6u+150n+1.000*lsbt} 0 {6u+150n+1.000*lsbt+1n} {vdd} {6u+505n} {vdd} {6u+506n} 0
+ {7u+150n+1.200*lsbt} 0 {7u+150n+1.200*lsbt+1n} {vdd} {7u+505n} {vdd} {7u+506n} 0
+ {8u+150n+1.400*lsbt} 0 {8u+150n+1.400*lsbt+1n} {vdd} {8u+505n} {vdd} {8u+506n} 0
+ {9u+150n+1.600*lsbt} 0 {9u+150n+1.600*lsbt+1n} {vdd} {9u+505n} {vdd} {9u+506n} 0
+ {10u+150n+1.800*lsbt} 0 {10u+150n+1.800*lsbt+1n} {vdd} {10u+505n} {vdd} {10u+506n} 0
+ {11u+150n+2.000*lsbt} 0 {11u+150n+2.000*lsbt+1n} {vdd} {11u+505n} {vdd} {11u+506n} 0
+ {12u+150n+2.200*lsbt} 0 {12u+150n+2.200*lsbt+1n} {vdd} {12u+505n} {vdd} {12u+506n} 0
+ {13u+150n+2.400*lsbt} 0 {13u+150n+2.400*lsbt+1n} {vdd} {13u+505n} {vdd} {13u+506n} 0
+ {14u+150n+2.600*lsbt} 0 {14u+150n+2.600*lsbt+1n} {vdd} {14u+505n} {vdd} {14u+506n} 0
+ {15u+150n+2.800*lsbt} 0 {15u+150n+2.800*lsbt+1n} {vdd} {15u+505n} {vdd} {15u+506n} 0
+ {16u+150n+3.000*lsbt} 0 {16u+150n+3.000*lsbt+1n} {vdd} {16u+505n} {vdd} {16u+506n} 0
+ {17u+150n+3.200*lsbt} 0 {17u+150n+3.200*lsbt+1n} {vdd} {17u+505n} {vdd} {17u+506n} 0
+ {18u+150n+3.400*lsbt} 0 {18u+150n+3.400*lsbt+1n} {vdd} {18u+505n} {vdd} {18u+506n} 0
+ {19u+150n+3.600*lsbt} 0 {19u+150n+3.600*lsbt+1n} {vdd} {19u+505n} {vdd} {19u+506n} 0
+ {20u+150n+3.800*lsbt} 0 {20u+150n+3.800*lsbt+1n} {vdd} {20u+505n} {vdd} {20u+506n} 0
+ {21u+150n+4.000*lsbt} 0 {21u+150n+4.000*lsbt+1n} {vdd} {21u+505n} {vdd} {21u+506n} 0
+ {22u+150n+4.200*lsbt} 0 {22u+150n+4.200*lsbt+1n} {vdd} {22u+505n} {vdd} {22u+506n} 0
+ {23u+150n+4.400*lsbt} 0 {23u+150n+4.400*lsbt+1n} {vdd} {23u+505n} {vdd} {23u+506n} 0
+ {24u+150n+4.600*lsbt} 0 {24u+150n+4.600*lsbt+1n} {vdd} {24u+505n} {vdd} {24u+506n} 0
+ {25u+150n+4.800*lsbt} 0 {25u+150n+4.800*lsbt+1n} {vdd} {25u+505n} {vdd} {25u+506n} 0
+ {26u+150n+5.000*lsbt} 0 {26u+150n+5.000*lsbt+1n} {vdd} {26u+505n} {vdd} {26u+506n} 0
+ {27u+150n+5.200*lsbt} 0 {27u+150n+5.200*lsbt+1n} {vdd} {27u+505n} {vdd} {27u+506n} 0
+ {28u+150n+5.400*lsbt} 0 {28u+150n+5.400*lsbt+1n} {vdd} {28u+505n} {vdd} {28u+506n} 0
+ {29u+150n+5.600*lsbt} 0 {29u+150n+5.600*lsbt+1n} {vdd} {29u+505n} {vdd} {29u+506n} 0
+ {30u+150n+5.800*lsbt} 0 {30u+150n+5.800*lsbt+1n} {vdd} {30u+505n} {vdd} {30u+506n} 0
+ {31u+150n+6.000*lsbt} 0 {31u+150n+6.000*lsbt+1n} {vdd} {31u+505n} {vdd} {31u+506n} 0
+ {32u+150n+6.200*lsbt} 0 {32u+150n+6.200*lsbt+1n} {vdd} {32u+505n} {vdd} {32u+506n} 0
+ {33u+150n+6.400*lsbt} 0 {33u+150n+6.400*lsbt+1n} {vdd} {33u+505n} {vdd} {33u+506n} 0
+ {34u+150n+6.600*lsbt} 0 {34u+150n+6.600*lsbt+1n} {vdd} {34u+505n} {vdd} {34u+506n} 0
+ {35u+150n+6.800*lsbt} 0 {35u+150n+6.800*lsbt+1n} {vdd} {35u+505n} {vdd} {35u+506n} 0
+ {36u+150n+7.000*lsbt} 0 {36u+150n+7.000*lsbt+1n} {vdd} {36u+505n} {vdd} {36u+506n} 0
+ {37u+150n+7.200*lsbt} 0 {37u+150n+7.200*lsbt+1n} {vdd} {37u+505n} {vdd} {37u+506n} 0
+ {38u+150n+7.400*lsbt} 0 {38u+150n+7.400*lsbt+1n} {vdd} {38u+505n} {vdd} {38u+506n} 0
+ {39u+150n+7.600*lsbt} 0 {39u+150n+7.600*lsbt+1n} {vdd} {39u+505n} {vdd} {39u+506n} 0
+ {40u+150n+7.800*lsbt} 0 {40u+150n+7.800*lsbt+1n} {vdd} {40u+505n} {vdd} {40u+506n} 0
+ {41u+150n+8.000*lsbt} 0 {41u+150n+8.000*lsbt+1n} {vdd} {41u+505n} {vdd} {41u+506n} 0)
XIP1 tpr 0 0 vdd vdd tp1 sky130_fd_sc_hd__inv_1
XIP2 tp1 0 0 vdd vdd tpv sky130_fd_sc_hd__inv_1
XIN1 tnr 0 0 vdd vdd tn1 sky130_fd_sc_hd__inv_1
XIN2 tn1 0 0 vdd vdd tnv sky130_fd_sc_hd__inv_1
XV vddv 0 tpv tnv nb pb th7 th6 th5 th4 th3 th2 th1 nc atilev_vernier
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
save r
tran 0.2n 600n
meas tran ra WHEN v(r)=0.3 CROSS=1
meas tran rb WHEN v(r)=0.9 CROSS=1
let lsbt_s = 9.375e-3*(rb-ra)/0.6
alterparam lsbt = $&lsbt_s
reset
save r vdd tpv tnv th1 th2 th3 th4 th5 th6 th7 xv.s14 i(VDDV)
tran 1n 42u
meas tran ra WHEN v(r)=0.3 CROSS=1
meas tran rb WHEN v(r)=0.9 CROSS=1
let lsbt2 = 9.375e-3*(rb-ra)/0.6
meas tran vd FIND v(vdd) AT=1u
* done: r = 0 (cycle 1), slow line's last tap after TNV; THERM7's own delay at r = 8 (cycle 41)
meas tran ta WHEN v(tnv)=0.9 RISE=1 FROM=1u
meas tran tb WHEN v(xv.s14)=0.9 RISE=1 FROM=1u
meas tran tc WHEN v(xv.s14)=0.9 RISE=1 FROM=41u
meas tran td WHEN v(th7)=0.9 RISE=1 FROM=41u
let done = (tb-ta+td-tc)*1e9
meas tran qv INTEG i(VDDV) FROM=21.1u TO=22.1u
let ev = -qv*vd*1e12
let lt = lsbt2*1e9
echo "lsb_t_ns = $&lt"
echo "done_ns = $&done"
echo "e_conv_pj = $&ev"
let vh = vd/2
set vhs = "$&vh"
linearize th1 th2 th3 th4 th5 th6 th7
let thr = vector(7)
let lastz = vector(7) - 1
let bub = 0
let prevc = 0
let c = 0
while c lt 41
  let ip = (1+c)*1000 + 490
  let b1 = v(th1)[ip] gt $vhs
  let b2 = v(th2)[ip] gt $vhs
  let b3 = v(th3)[ip] gt $vhs
  let b4 = v(th4)[ip] gt $vhs
  let b5 = v(th5)[ip] gt $vhs
  let b6 = v(th6)[ip] gt $vhs
  let b7 = v(th7)[ip] gt $vhs
  let cnt = b1+b2+b3+b4+b5+b6+b7
  echo "cycle $&c code $&b7 $&b6 $&b5 $&b4 $&b3 $&b2 $&b1"
  let inv = (b2 gt b1) + (b3 gt b2) + (b4 gt b3) + (b5 gt b4) + (b6 gt b5) + (b7 gt b6)
  if inv gt 0
    let bub = bub + 1
  end
  if cnt lt prevc
    let bub = bub + 1
  end
  let prevc = cnt
  if b1 lt 1
    let lastz[0] = c
  end
  if b2 lt 1
    let lastz[1] = c
  end
  if b3 lt 1
    let lastz[2] = c
  end
  if b4 lt 1
    let lastz[3] = c
  end
  if b5 lt 1
    let lastz[4] = c
  end
  if b6 lt 1
    let lastz[5] = c
  end
  if b7 lt 1
    let lastz[6] = c
  end
  let c = c + 1
end
let j = 0
while j lt 7
  if lastz[j] gt 39
    echo "a THERM bit never switched"
    quit 1
  end
  let thr[j] = 0.2*(lastz[j] + 0.5)
  let j = j + 1
end
let t1 = thr[0]
let t2 = thr[1]
let t3 = thr[2]
let t4 = thr[3]
let t5 = thr[4]
let t6 = thr[5]
let t7 = thr[6]
echo "therm1_lsb = $&t1"
echo "therm2_lsb = $&t2"
echo "therm3_lsb = $&t3"
echo "therm4_lsb = $&t4"
echo "therm5_lsb = $&t5"
echo "therm6_lsb = $&t6"
echo "therm7_lsb = $&t7"
echo "therm_bubbles = $&bub"
.endc
.end
