* atilev_phase bench: non-overlap gaps, CHG's fall after CLK fall, energy and the ENS-low state
* CLK and ENS through 1 kOhm with 1 ns edges; cycle 2 (CLK 1.1..1.6 us) is measured; ENS falls at
* 2.7 us, so cycle 4 must hold PH_S = PH_R = CHGB = 1 and PH_SB = CHG = 0.
* Gaps at the pins at VDD/2, from the later line of one side to the earlier of the other.
VDD vdd 0 {vdd}
VCLK clks 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u)
RCLK clks clk 1k
VENS enss 0 PWL(0 {vdd} 2.7u {vdd} 2.701u 0)
RENS enss ens 1k
X1 vdd 0 clk ens ph_s ph_sb ph_r chg chgb atilev_phase
VREF vref 0 1.1
* ---- CORE LOADS ----
* switch and driver gates of both converters on each line
CL1 ph_s 0 2f
CL2 ph_sb 0 6f
CL3 ph_r 0 2f
CL4 chg 0 27f
* cascode-gate switches on CHGB
CL5 chgb 0 13f
* C_o's 33 bottom-plate inverters on CHGB, into C_o
XLN bpo chgb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=33
XLP bpo chgb vref vref sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=33
CLO bpo 0 305f
.control
set num_threads=1
save clk ph_s ph_sb ph_r chg chgb i(VDD)
tran 0.2n 3.7u
let vh = 0.5*vecmax(v(clk))
* sentinels: a measure that finds nothing keeps the value it had, so start each at -1
let ts1 = -1
let ts2 = -1
let ts3 = -1
let tc1 = -1
let tc2 = -1
let tk = -1
let tc3 = -1
let tc4 = -1
let ts4 = -1
let ts5 = -1
let ts6 = -1
let qcyc = 1
let s_min = -1
let r_min = -1
let sb_max = -1
let c_max = -1
let cb_min = -1
* cycle 2 events
meas tran ts1 WHEN v(ph_s)=$&vh FALL=1 TD=1.05u
meas tran ts2 WHEN v(ph_sb)=$&vh RISE=1 TD=1.05u
meas tran ts3 WHEN v(ph_r)=$&vh FALL=1 TD=1.05u
meas tran tc1 WHEN v(chg)=$&vh RISE=1 TD=1.05u
meas tran tc2 WHEN v(chgb)=$&vh FALL=1 TD=1.05u
meas tran tk WHEN v(clk)=$&vh FALL=1 TD=1.5u
meas tran tc3 WHEN v(chg)=$&vh FALL=1 TD=1.5u
meas tran tc4 WHEN v(chgb)=$&vh RISE=1 TD=1.5u
meas tran ts4 WHEN v(ph_s)=$&vh RISE=1 TD=1.5u
meas tran ts5 WHEN v(ph_sb)=$&vh FALL=1 TD=1.5u
meas tran ts6 WHEN v(ph_r)=$&vh RISE=1 TD=1.5u
* VDD energy over one clock, cycle 2 (1.05..2.05 us)
meas tran qcyc INTEG i(VDD) FROM=1.05u TO=2.05u
* ENS low: over cycle 4 the sample lines stay high and the charge line low
meas tran s_min MIN v(ph_s) FROM=3.0u TO=3.7u
meas tran r_min MIN v(ph_r) FROM=3.0u TO=3.7u
meas tran sb_max MAX v(ph_sb) FROM=3.0u TO=3.7u
meas tran c_max MAX v(chg) FROM=3.0u TO=3.7u
meas tran cb_min MIN v(chgb) FROM=3.0u TO=3.7u
let open_last = max(max(ts1, ts2), ts3)
let close_first = min(tc1, tc2)
let t_no_rise = (close_first - open_last)*1e9
let chg_off = max(tc3, tc4)
let chg_off_first = min(tc3, tc4)
let s_on_first = min(min(ts4, ts5), ts6)
let t_no_fall = (s_on_first - chg_off)*1e9
let chg_fall_after_clk = (chg_off_first - tk)*1e9
let e_pj = -qcyc*2*vh*1e12
let vdd_now = 2*vh
let ens_ok = (s_min gt 0.9*vdd_now) & (r_min gt 0.9*vdd_now) & (cb_min gt 0.9*vdd_now) & (sb_max lt 0.1*vdd_now) & (c_max lt 0.1*vdd_now)
let bad = (ts1 lt 0) | (ts2 lt 0) | (ts3 lt 0) | (tc1 lt 0) | (tc2 lt 0) | (tk lt 0) | (tc3 lt 0) | (tc4 lt 0) | (ts4 lt 0) | (ts5 lt 0) | (ts6 lt 0) | (s_min lt 0) | (r_min lt 0) | (cb_min lt 0) | (qcyc gt 0)
if bad
  echo "error: a measure of the phase deck found no event"
else
echo "t_no_rise_ns = $&t_no_rise"
echo "t_no_fall_ns = $&t_no_fall"
echo "chg_fall_after_clk_ns = $&chg_fall_after_clk"
echo "phase_energy_pj = $&e_pj"
echo "ens_low_ok = $&ens_ok"
end
* analysis time, for the run-time table
rusage time
.endc
.end
