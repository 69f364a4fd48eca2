# atilev_phase: kit cells wired with the output second

**Seen.** The first phase bench run (tt_1v80_27C) started from an operating point with the
delay-chain nodes at ~0.34 V, PH_S at 1.12 V and 337 mA drawn from VDD; no edge was found.

**Cause.** The single-input kit cells were instantiated as `A X VGND VNB VPB VPWR`, but their port
order is `A VGND VNB VPB VPWR X` (sky130_fd_sc_hd__buf_2, inv_*, dlygate*, clkdlybuf*): each
cell's output was tied to VGND and its ground to the next net.

**Fix.** Every single-input cell now lists `A VSS VSS VDD VDD OUT`; the two-input cells
(and2, nor2) were already `A B VGND VNB VPB VPWR X`. A wrong order shows at once as a supply
current in the mA range in the bench's first operating point.
