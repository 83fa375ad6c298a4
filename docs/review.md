# Review table

The faults found in the plan's reviews (R1 to R10; R11 to R15 on the first cut; R16 and R17
with the logic) and in a review by reading (C1), the bench or case that covers each, and its
status. Status word: **runs** (the case runs in CI through `signoff run`; its rows are met or
listed in signoff/pending with their figures).

| id | fault | covered by | status |
|---|---|---|---|
| R1 | nothing held the anode between events: leakage fires the pixel | keeper MNK in ip/vq_reset.sp; benches/idle.sp: 25 us armed with 1 nA junction leakage, prints droop_mv, anode_mv and dout_edges (must be 0), every corner | runs |
| R2 | a photon during reset, or power-up with the anode high, locks the pixel up | MN2 sized for <= 0.3 kOhm at fs_hot (ip/vq_reset.sp); level-triggered, set-dominant ip/vq_mono.sp; benches/func.sp places photons across the reset ramp and around rst fall; benches/startup.sp powers up with the anode held high (t_arm_high_ns), every corner | runs |
| R3 | dead time measured at the wrong instant; reset a blind window | one definition in benches/lib/deadtime.cmd (bisected to <= 10 ps), used by dead, func and stream; reset ends once qg is restored, with a vctl-starved timeout (ip/vq_mono.sp); func places photons 50 ps either side of the boundary | runs |
| R4 | held mode neither quiet nor leavable | ip/vq_gates.sp as the sole driver of aqb, rsn, rstb with break-before-make; benches/func.sp: held segment, ar_en re-enable, PQ <-> AQ+AR | runs (func: held, re-enable and mode changes, 0 errors at every corner; supply prints a held segment from power-up: 0.55 uA, the string alone, and no count, since a pixel held from power-up powers up quenched) |
| R5 | the counter read raced dout | rtl/vq_ctrl.sv: dout through the kit's clock gate sg13g2_lgcp_1 on cnt_en, count read only while frozen (docs/vq_ctrl.md); benches/ctrl/ctrl_tb.sv checks the count against a reference after each freeze, and that a frozen count does not change; func and stream run vq_ctrl through d_cosim and compare its frozen count with dout's rising edges counted directly (benches/lib/ctrl_read.cmd) | runs: ctrl_bench 0 failures; func (every corner) and stream (tt): count equal to dout's edges (16 and 424 at tt) |
| R6 | threshold window against the trim's authority | design/tables/vm_corners.txt (design/gmid.py: VM at codes 0 and 7 over the five corners); benches/thresh.sp prints VM at codes 0 and 7 and trimmed, every corner, 30 mismatch samples | runs |
| R7 | delay, rise and charge budgets add up together | benches/aqar.sp prints det_delay_ps, t_quench_ps, t_anode90_ps and charge_ratio at every corner; MP3 wider than MP2 + MP4 (ip/vq_quench.sp) | runs (charge_ratio and anode_rise met at every corner; detection_delay misses at ss_cold: signoff/pending, R11) |
| R8 | the supply figure credited the bias string's return | benches/supply.sp: idd = mean I(VDD) + 2 x mean I(VB), both rails printed | runs |
| R9 | supply sequencing unguarded | datasheet rule (VB >= VDD always; the cathode up last and down first at <= 0.1 V/us, so that its displacement current stays within what the keeper holds); tap-switch and shifter wells on the top selectable tap n7 of a string with a guard unit; benches/startup.sp: power-up and power-down in that order at code 7, prints vgw_max_v (row gate_to_well_sequencing); benches/aqar.sp prints vgw at code 7 too | runs (gate_to_well_sequencing and gate_to_well met at every corner; the qg overshoot, 1.517 V at sf_cold in the first cut, is 1.497 V there now: R11) |
| R10 | dout is a faster clock than the logic was timed for | benches/func.sp prints dout_min_interval_ns and benches/lib/deadtime.cmd dout's high and low widths; flow/vq_ctrl.sdc takes dout at 2.0 ns (1.7 ns high, 0.3 ns low) against func's shortest ff_hot interval of 2.28 ns; ctrl_flow times the routed block at the kit's slow and fast corners with a 5% derate | runs: ctrl_setup 0.344 ns (17% of the period, slow), ctrl_hold 0.123 ns (fast), 0 route violations |
| R11 | the static threshold is not where the quench gate moves: qg loaded and kicked through the keeper and the quench gate | qg carries MN1, MP1, MPU, a light MP2 (3 um) and vq_buf's first gate; MP4 (10.5 um) on `armed` and the keeper on `keep`, both one or two stages after qg (ip/vq_quench.sp, ip/vq_reset.sp, ip/vq_buf.sp); sizes from design/detect.py's tables; attempts 1 to 3 with the per-corner analysis in docs/failures.md; benches/aqar.sp at every corner | runs: detection_delay met at tt, ff_hot, sf_cold and fs_hot, missed at ss_cold (238.7 ps extracted; the anode's own ramp sets it: signoff/pending); the qg kick at sf_cold 1.497 V (gate_to_well met) |
| R12 | the dead-time control spread 1000x over corners and overran CI | floor timer in ip/vq_mono.sp (vctl's low end 0 V); benches/dead.sp at every corner; design/delay.py's tables at all five corners | runs: longest dead time 56.7 (ff_hot) to 178.5 ns (ss_cold); each dead run under 3 minutes |
| R13 | the reset could time out into a re-latch | reset path = rst up to armed up; timeout >= 1.5x that path at vctl = VDD (ip/vq_mono.sp); design/delay.py prints path, timeout and ratio per corner; benches/dead.sp echoes both (the timeout from a run with the anode held high); func's photons at reset end, every corner | runs: timeout / path 1.68 at tt (dead), 1.66 to 1.80 over the corners (design/delay.py); func 0 errors at every corner |
| R14 | the passive-quench reference was inflated by charge into the quench path | armed = !(det & aq_en) keeps MP4 off in PQ mode; the keeper on keep = !det; MPX holds x at VDD and aqar's PQ photon comes once x is there (benches/aqar.sp); checked against scratch copies with MP2's and MP4's gates at VDD (docs/failures.md, Quench and charge) | runs: the PQ reference is within +0.2% (tt) and -0.3% (ss_cold) of the copy's; charge_ratio met at every corner (0.699 at ss_cold, extracted) |
| R15 | `armed` undershoots at reset start, and nothing measured it | vq_buf's armed pull-down 4 um (>= 2 um); benches/lib/vgw.cmd adds |VDD - armed|, |armed|, |VDD - keep| and |keep|; aqar's and startup's gate_to_well at every corner | runs (gate_to_well and gate_to_well_sequencing met at every corner) |
| R16 | vq_ctrl's saturation (all 11 upper bits ANDed into q0's toggle) missed setup at the slow corner: 1.95 ns of logic against dout's 2.0 ns period | a flop `full` (upper bits at 0x7FF), clocked with the upper bits, feeds q0 (rtl/vq_ctrl.sv); ctrl_flow times that path at slow and fast; ctrl_tb checks saturation at 4095 | runs: 0.53 ns of setup slack on that path (slow); saturation checked |
| R17 | the logic ran beside the transistors only in a bench of its own: Icarus under d_cosim serves one analysis per ngspice process, and func and stream run a trim search and a dead-time bisection first | the d_cosim instance in an `.if (cosim == 1)` block, built by the last run alone (benches/lib/ctrl.sp); its output delay longer than any step (no truncated step behind Icarus); benches/lib/ctrl_read.cmd fails the run on a count that differs from dout's edges; tests/test_ctrl_read.py (37 pulses read 37; 5000 saturate and fail; no counter fails) | runs: func at every corner, stream at tt |
| C1 | freezing the counter while photons arrive can corrupt the whole count: cnt_en has no timing relation to dout, the clock gate can pass a runt clock, and 12 flops taking the step 0x7FF -> 0x800 unequally leave an error of thousands | rtl/vq_ctrl.sv: the toggle first stage q0 is the only flop on the gated dout, the upper 11 bits count q0's falls through an explicit inverter, so a marginal edge costs at most one count; ctrl_tb freezes 16 times with photons arriving (8 with the load edge from 1 ns before to 1 ns after a dout rise) and in held mode: the frozen count within one of the rises before the freeze; planted fault tests/faults/ctrl_q0_negedge.patch (q0 on the wrong edge) is caught by ctrl_bench | runs: 0 failures; the fault gives 2 failures (held-mode freeze) |
