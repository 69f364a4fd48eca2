* atilev_phase: non-overlap gaps, CHG's fall after CLK fall, energy a cycle, and the ENS-low state
* CLK and ENS come through 1 kOhm with 1 ns edges; each output line carries ~60 fF, the first
* estimate of its switch and driver gates in the core (Atilev architecture, section 3).
* Cycle 2 (CLK rise 1.1 us, fall 1.6 us) is measured; ENS falls at 2.7 us (CLK low), so cycle 4
* (CLK high 3.1..3.6 us) must leave PH_S = PH_R = CHGB = 1 and PH_SB = CHG = 0.
* Gaps are taken at the pins at VDD/2, pessimistically: t_no_rise from the later of PH_S fall,
* PH_SB rise and PH_R fall to the earlier of CHG rise and CHGB fall; t_no_fall likewise.
* Prints t_no_rise_ns, t_no_fall_ns (targets 2..5), chg_fall_after_clk_ns (>= 5; the earlier of
* CHG fall and CHGB rise after CLK fall at the cell's pin), phase_energy_pj (VDD energy over one
* clock, loads included) and ens_low_ok (1 when the ENS-low state holds within 10% of the rails).
VDD vdd 0 {vdd}
VCLK clks 0 PULSE(0 {vdd} 100n 1n 1n 499n 1u)
RCLK clks clk 1k
VENS enss 0 PWL(0 {vdd} 2.7u {vdd} 2.701u 0)
RENS enss ens 1k
X1 vdd 0 clk ens ph_s ph_sb ph_r chg chgb atilev_phase
* loads: switch gates and bottom-plate drivers in the core, first estimate
CL1 ph_s 0 60f
CL2 ph_sb 0 60f
CL3 ph_r 0 60f
CL4 chg 0 60f
CL5 chgb 0 60f
.control
set num_threads=1
save clk ph_s ph_sb ph_r chg chgb i(VDD)
tran 50p 3.7u 0 0.2n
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
.endc
.end
