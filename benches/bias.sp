* atilev_bias: the lines and a charging-source copy (3 PU + 3 PUC) against its drain voltage
* Prints the copy's current at 0.3 V and at VREF (1.1 V), its drain's compliance, and the unit's VSD.
VDD vdd 0 {vdd}
* IS: 1 uA with 50 MOhm of source resistance
IIS vdd is 1u
RIS vdd is 50meg
VEN en 0 {vdd}
X1 vdd 0 is en nb nc pb pc atilev_bias
* a charging-source copy, as in the core: 3 units, 3 cascodes, drain at VX
XS1 s1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XS2 s1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XS3 s1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=13 ad=1.508 as=1.508 pd=10.98 ps=10.98
XC1 x pc s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XC2 x pc s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
XC3 x pc s1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.5 ad=1.508 as=1.508 pd=10.98 ps=10.98
VX x 0 0.3
* an NMOS unit copy
XN1 n1 nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 y nc n1 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VY y 0 0.9
.control
set num_threads=1
dc VX 0 1.7 0.005
let ix = i(VX)
meas dc ia FIND ix AT=0.3
meas dc ib FIND ix AT=1.1
let rel = ix/ia
meas dc vcomp WHEN rel=0.99 CROSS=LAST
let vsd = v(vdd)-v(s1)
meas dc vsdu FIND vsd AT=1.1
let iy = -i(VY)
meas dc inn FIND iy AT=0
let i03 = ia*1e6
let i11 = ib*1e6
let inu = inn*1e6
echo "bias_ia = $&i03"
echo "bias_ib = $&i11"
echo "bias_compliance_v = $&vcomp"
echo "bias_vsd_unit_v = $&vsdu"
echo "bias_i_nunit_ua = $&inu"
op
echo "bias_nb_v = $&v(nb)"
echo "bias_nc_v = $&v(nc)"
echo "bias_pb_v = $&v(pb)"
echo "bias_pc_v = $&v(pc)"
.endc
.end
