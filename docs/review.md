# Review table

The faults found in the plan's reviews (R1 to R10; R11 to R15 on the first cut) and in a review
by reading (C1), the bench or case that covers each, and its status. Status words: **runs** (the case runs in CI
through `signoff run`; its rows are met or listed in signoff/pending with their figures),
**planned** (its part is not built yet; listed in signoff/pending under a key with no colon).

| id | fault | covered by | status |
|---|---|---|---|
| R1 | nothing held the anode between events: leakage fires the pixel | keeper MNK in ip/vq_reset.sp; benches/idle.sp: 25 us armed with 1 nA junction leakage, prints droop_mv, anode_mv and dout_edges (must be 0), every corner | runs |
| R2 | a photon during reset, or power-up with the anode high, locks the pixel up | MN2 sized for <= 0.3 kOhm at fs_hot (ip/vq_reset.sp); level-triggered, set-dominant ip/vq_mono.sp; benches/func.sp places photons across the reset ramp and around rst fall; benches/startup.sp powers up with the anode held high (t_arm_high_ns), every corner | runs |
| R3 | dead time measured at the wrong instant; reset a blind window | one definition in benches/lib/deadtime.cmd (bisected to <= 10 ps), used by dead, func and stream; reset ends once qg is restored, with a vctl-starved timeout (ip/vq_mono.sp); func places photons 50 ps either side of the boundary | runs |
| R4 | held mode neither quiet nor leavable | ip/vq_gates.sp as the sole driver of aqb, rsn, rstb with break-before-make; benches/func.sp: held segment, ar_en re-enable, PQ <-> AQ+AR | runs (func: held, re-enable and mode changes, 0 errors at every corner; supply prints a held segment from power-up: 0.55 uA, the string alone, and no count, since a pixel held from power-up powers up quenched) |
| R5 | the counter read raced dout | vq_ctrl (docs/vq_ctrl.md): clock gate on cnt_en, read only when frozen; its bench | planned |
| R6 | threshold window against the trim's authority | design/tables/vm_corners.txt (design/gmid.py: VM at codes 0 and 7 over the five corners); benches/thresh.sp prints VM at codes 0 and 7 and trimmed, every corner, 30 mismatch samples | runs |
| R7 | delay, rise and charge budgets add up together | benches/aqar.sp prints det_delay_ps, t_quench_ps, t_anode90_ps and charge_ratio at every corner; MP3 wider than MP2 + MP4 (ip/vq_quench.sp) | runs (charge_ratio and anode_rise met at every corner; detection_delay misses at ss_cold: signoff/pending, R11) |
| R8 | the supply figure credited the bias string's return | benches/supply.sp: idd = mean I(VDD) + 2 x mean I(VB), both rails printed | runs |
| R9 | supply sequencing unguarded | datasheet rule (VB >= VDD always; the cathode up last and down first at <= 0.1 V/us, so that its displacement current stays within what the keeper holds); tap-switch and shifter wells on the top selectable tap n7 of a string with a guard unit; benches/startup.sp: power-up and power-down in that order at code 7, prints vgw_max_v (row gate_to_well_sequencing); benches/aqar.sp prints vgw at code 7 too | runs (gate_to_well_sequencing and gate_to_well met at every corner; the qg overshoot, 1.517 V at sf_cold in the first cut, is 1.497 V there now: R11) |
| R10 | dout is a faster clock than the logic was timed for | benches/func.sp prints dout_min_interval_ns and benches/lib/deadtime.cmd dout's high and low widths; the SDC of vq_ctrl and ctrl_flow | runs for the measurement; the logic part is planned |
| R11 | the static threshold is not where the quench gate moves: qg loaded and kicked through the keeper and the quench gate | qg carries MN1, MP1, MPU, a light MP2 (3 um) and vq_buf's first gate; MP4 (10.5 um) on `armed` and the keeper on `keep`, both one or two stages after qg (ip/vq_quench.sp, ip/vq_reset.sp, ip/vq_buf.sp); sizes from design/detect.py's tables; attempts 1 to 3 with the per-corner analysis in docs/failures.md; benches/aqar.sp at every corner | runs: detection_delay met at tt, ff_hot, sf_cold and fs_hot, missed at ss_cold (238.7 ps extracted; the anode's own ramp sets it: signoff/pending); the qg kick at sf_cold 1.497 V (gate_to_well met) |
| R12 | the dead-time control spread 1000x over corners and overran CI | floor timer in ip/vq_mono.sp (vctl's low end 0 V); benches/dead.sp at every corner; design/delay.py's tables at all five corners | runs: longest dead time 56.7 (ff_hot) to 178.5 ns (ss_cold); each dead run under 3 minutes |
| R13 | the reset could time out into a re-latch | reset path = rst up to armed up; timeout >= 1.5x that path at vctl = VDD (ip/vq_mono.sp); design/delay.py prints path, timeout and ratio per corner; benches/dead.sp echoes both (the timeout from a run with the anode held high); func's photons at reset end, every corner | runs: timeout / path 1.68 at tt (dead), 1.66 to 1.80 over the corners (design/delay.py); func 0 errors at every corner |
| R14 | the passive-quench reference was inflated by charge into the quench path | armed = !(det & aq_en) keeps MP4 off in PQ mode; the keeper on keep = !det; MPX holds x at VDD and aqar's PQ photon comes once x is there (benches/aqar.sp); checked against scratch copies with MP2's and MP4's gates at VDD (docs/failures.md, Quench and charge) | runs: the PQ reference is within +0.2% (tt) and -0.3% (ss_cold) of the copy's; charge_ratio met at every corner (0.699 at ss_cold, extracted) |
| R15 | `armed` undershoots at reset start, and nothing measured it | vq_buf's armed pull-down 4 um (>= 2 um); benches/lib/vgw.cmd adds |VDD - armed|, |armed|, |VDD - keep| and |keep|; aqar's and startup's gate_to_well at every corner | runs (gate_to_well and gate_to_well_sequencing met at every corner) |
| C1 | freezing the counter while photons arrive can corrupt the whole count: cnt_en has no timing relation to dout, the clock gate can pass a runt clock, and 12 flops taking the step 0x7FF -> 0x800 unequally leave an error of thousands | rule in docs/vq_ctrl.md: the toggle first stage is mandatory and the only flop on the gated dout, the other bits clocked from it, so a marginal edge costs at most one count; the logic bench freezes with photons arriving | planned (signoff/pending: vq_ctrl_freeze) |
