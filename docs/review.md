# Review table

The faults found in the plan's review (R1 to R10) and in a second review by reading (C1), the
bench or case that covers each, and its status. Status words: **runs** (the case runs in CI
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
| R7 | delay, rise and charge budgets add up together | benches/aqar.sp prints det_delay_ps, t_quench_ps, t_anode90_ps and charge_ratio at every corner; MP3 wider than MP2 (ip/vq_quench.sp) | runs (charge_ratio and anode_rise met at every corner; detection_delay misses at every corner: signoff/pending) |
| R8 | the supply figure credited the bias string's return | benches/supply.sp: idd = mean I(VDD) + 2 x mean I(VB), both rails printed | runs |
| R9 | supply sequencing unguarded | datasheet rule (VB >= VDD always; the cathode up last and down first at <= 0.1 V/us, so that its displacement current stays within what the keeper holds); tap-switch and shifter wells on the top selectable tap n7 of a string with a guard unit; benches/startup.sp: power-up and power-down in that order at code 7, prints vgw_max_v (row gate_to_well_sequencing); benches/aqar.sp prints vgw at code 7 too | runs (gate_to_well_sequencing met at every corner; aqar's gate_to_well misses at sf_cold through the quench gate's overshoot: signoff/pending) |
| R10 | dout is a faster clock than the logic was timed for | benches/func.sp prints dout_min_interval_ns and benches/lib/deadtime.cmd dout's high and low widths; the SDC of vq_ctrl and ctrl_flow | runs for the measurement; the logic part is planned |
| C1 | freezing the counter while photons arrive can corrupt the whole count: cnt_en has no timing relation to dout, the clock gate can pass a runt clock, and 12 flops taking the step 0x7FF -> 0x800 unequally leave an error of thousands | rule in docs/vq_ctrl.md: the toggle first stage is mandatory and the only flop on the gated dout, the other bits clocked from it, so a marginal edge costs at most one count; the logic bench freezes with photons arriving | planned (signoff/pending: vq_ctrl_freeze) |
