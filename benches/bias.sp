* atilev_bias bench: mirrored currents, compliance, line levels and start-up after EN
VDD vdd 0 {vdd}

* ---- REFERENCE ----
* 1 uA with 50 MOhm of source resistance
IIS vdd is 1u
RIS vdd is 50meg
* EN: high for the sweeps, rises at 2 us in the transient
VEN ens 0 DC {vdd} PWL(0 0 2u 0 2.001u {vdd})
REN ens en 1k
X1 vdd 0 is en nb nbc nc pb pc ng atilev_bias

* ---- CHARGING SOURCES ----
* VTC's copy, measured: 3 PU + 3 PUC, drain at VX
XS1 s1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XS2 s1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XS3 s1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XC1 x pc s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XC2 x pc s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XC3 x pc s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
VX x 0 0.3
* DTC's copy: the rest of PB's load
XS4 s2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XS5 s2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XS6 s2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XC4 x2 pc s2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98 m=3
VX2 x2 0 0.3

* ---- NMOS UNITS ----
* one delay cell's unit on NB, measured, drain held at NB's own level (a probe, no load on NB)
XN1 y nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
EY ys 0 nb 0 1
VY y ys 0
* one gate stage's unit on NG, measured the same way
XN5 yg ng 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
EG ygs 0 ng 0 1
VYG yg ygs 0
* one unit and cascode on NBC, measured, drain at 0.9 V
XN3 n3 nbc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 yc nc n3 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VYC yc 0 0.9
* two comparators' tail and sink units and cascodes, off (as while CHG is low)
XLCU 0 nbc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
XLCC 0 nc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
* the delay cells' starved sources on NB (4 x 6 matched, 21 x 6 Vernier of w = 1.14), idle in triode
XLDC 0 nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24
XLDV 0 nb 0 0 sky130_fd_pr__nfet_01v8 w=1.14 l=0.2 ad=0.3306 as=0.3306 pd=2.86 ps=2.86 m=126
* the two gate stages' sources on NG, 22 units
XLGC 0 ng 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=22

.control
set num_threads=1
* ---- START-UP ----
save i(VX) i(VY) i(VYC) i(VYG)
tran 10n 22u 0 10n
let ipb = i(VX)
let inb = -i(VY)
let inbc = -i(VYC)
let ing = -i(VYG)
meas tran ipbf FIND ipb AT=22u
meas tran inbf FIND inb AT=22u
meas tran inbcf FIND inbc AT=22u
meas tran ingf FIND ing AT=22u
let epb = abs(ipb/ipbf - 1)
let enb = abs(inb/inbf - 1)
let enbc = abs(inbc/inbcf - 1)
let eng = abs(ing/ingf - 1)
let tpb = -1
let tnb = -1
let tnbc = -1
let tng = -1
meas tran tpb WHEN epb=0.01 CROSS=LAST
meas tran tnb WHEN enb=0.01 CROSS=LAST
meas tran tnbc WHEN enbc=0.01 CROSS=LAST
meas tran tng WHEN eng=0.01 CROSS=LAST
let spb = (tpb - 2u)*1e6
let snb = (tnb - 2u)*1e6
let snbc = (tnbc - 2u)*1e6
let sng = (tng - 2u)*1e6
let sall = max(max(spb, sng), max(snb, snbc))
if (tpb lt 0) | (tnb lt 0) | (tnbc lt 0) | (tng lt 0) | (ipbf lt 1e-6) | (inbf lt 0.3e-6) | (inbcf lt 0.3e-6) | (ingf lt 0.3e-6)
  echo "error: the bias deck's start-up found no settling"
else
  echo "bias_settle_pb_us = $&spb"
  echo "bias_settle_nb_us = $&snb"
  echo "bias_settle_nbc_us = $&snbc"
  echo "bias_settle_ng_us = $&sng"
  echo "bias_settle_us = $&sall"
end
* ---- SWEEP ----
save all
dc VX 0 1.7 0.005
let ix = i(VX)
meas dc ia FIND ix AT=0.3
meas dc ib FIND ix AT=1.1
let rel = ix/ia
let vcomp = -1
meas dc vcomp WHEN rel=0.99 CROSS=LAST
let vsd = v(vdd)-v(s1)
meas dc vsdu FIND vsd AT=1.1
let iy = -i(VY)
meas dc inn FIND iy AT=0
let i03 = ia*1e6
let i11 = ib*1e6
let inu = inn*1e6
let npr = inn/(ib/3)
if (vcomp lt 0) | (ia lt 1e-6)
  echo "error: the bias deck's sweep found no compliance"
else
  echo "bias_ia = $&i03"
  echo "bias_ib = $&i11"
  echo "bias_compliance_v = $&vcomp"
  echo "bias_vsd_unit_v = $&vsdu"
  echo "bias_i_nunit_ua = $&inu"
  echo "bias_np_ratio = $&npr"
end
op
echo "bias_nb_v = $&v(nb)"
echo "bias_nbc_v = $&v(nbc)"
echo "bias_ng_v = $&v(ng)"
echo "bias_nc_v = $&v(nc)"
echo "bias_pb_v = $&v(pb)"
echo "bias_pc_v = $&v(pc)"
* analysis time, for the run-time table
rusage time
.endc
.end
