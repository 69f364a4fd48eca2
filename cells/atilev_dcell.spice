* atilev_dcell: one delay stage of the time subtractor and the Vernier converter (Atilev architecture,
* sections 4 and 5; design review DR-2). A current-starved inverter with a MIM load, 5 FETs.
*
* Ports: VDD VSS IN OUT NB, parameter lc (MIM length, um; width 2 um)
*   IN   rising = the timed event; all inputs are low during the reset phase (CHG low).
*   OUT  rises one stage delay after IN rises; falls soon after IN falls (PA recharges X).
*   NB   bias line (atilev_bias): every stage takes its own current from it, so no stage waits on
*        another and there is no hand-over logic.
* While IN is low, PA holds X at VDD and SW is off (NU holds S at 0 V). IN rises: PA turns off, SW
* joins X to S, and X falls at I(NU) / C_X until the output inverter trips (~0.85 V at tt); X then
* goes on to 0 V and NU stops (no static current in either state).
* Delay ~ (C_X (VDD - V_trip) - Q_S) / I(NU) + t_inv, with C_X = MIM + ~2.5 fF of gates and junctions.
* Q_S is the charge S takes from X when SW closes (S from 0 V to ~1.2 V, NU from triode to
* saturation): the same in every stage, so it is part of the stage delay. In the tt chain run it and
* the output inverter's delay nearly cancel: delay ~ 0.46 LSB_t per um of lc, + ~0.03 LSB_t.
* lc = 1.90 (~0.95 Cu): tau_f = 1 LSB_t at tt (set in the vernier bench; thresholds 0.9..6.9 at tt).
*
* Why NU is W=1.5 L=2 and not NU units at L=8 (scratch chain runs, 8 stages, tt/ss/ff):
* - idle, NU sits in triode with its whole channel formed; the charge it gives up or takes when S
*   steps scales as W*L per stage, i.e. as L^2 at a given current. With L=8 (W=2) X fell to ~0.3 V
*   at once and stage delays wandered 0.05..0.5 LSB_t; L=4 and L=3 still dropped X to 0.9 / 1.2 V.
* - at L=2 (W=1.5) the drop is 1.8 -> 1.28 V and NB moves by a few mV during a run (stage delays
*   0.91..0.97 LSB_t along a chain of 8 at tt; the slow part is NB's settling after the kicks).
* - the shorter L mirrors NB's L=8 reference less well across corners: per um of W, the L=2
*   current against the charging current I_chg is 0.50 (tt), 0.45 (ss), 0.60 (ff); with the
*   (VDD - V_trip) term this left the stage delay at +10% (ss) and -3% (ff) of LSB_t (W=1.2, lc=2).
*   L=1 gave +14% / -11%. (L=8 tracks I_chg within -6.5% / +2%, but fails on the charge above.)
* SW is below X and above NU (not below NU): with SW at VSS, S floats up to ~0.3 V when idle and
* its fall at each start kicked NB down by ~3 mV a stage, 24 mV over a chain of 8 (delays +13%).

.subckt atilev_dcell VDD VSS IN OUT NB lc=1.90
* reset: X to VDD while IN is low (minimum size: the reset phase lasts hundreds of ns)
XPA X IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* switch: joins X to the starved source while IN is high (minimum size: small junction on S)
XSW X IN S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* starved source on NB: ~2.3 uA at tt (W=1.5 L=2; see the header for the choice of L)
XNU S NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
* load: MIM, top plate on X; its C follows the converters' C_T across the cap corner
XC1 X VSS sky130_fd_pr__cap_mim_m3_1 w=2 l={lc}
* output inverter (trip a little below VDD/2: PMOS 0.84/0.15 against NMOS 0.42/0.15)
XPO OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNO OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends atilev_dcell
