# Crossings

Each block's shortest bench, run once outside CI (`make crossings`, `CROSS_JOBS=4`) at the six
crossings of the specification's ranges that the five sign-off corners leave out. The corners
are in `design/crossings.toml` (the pixel's configuration with six more corners; VB 1.5 V in
each). Source: vq_core extracted (C only), the other blocks schematic; design of commit
a3bd223 (run on 2026-12-23 from commit 52edb57, whose circuits and benches are the same).
Benches: thresh (vq_det, vq_nwbias), aqar (vq_quench, vq_pq, the core), idle (vq_reset), dead
(vq_mono), func (vq_buf, vq_gates).

| crossing | process, VDD, temp, passives | thresh vth_mv | aqar det_delay_ps / t_anode90_ps / charge_ratio / vgw_max_v | idle droop_mv (anode_mv) | dead t_min_ns / t_max_ns | func count_errors |
|---|---|---|---|---|---|---|
| x_ss_cold_fastpass | ss, 1.08 V, -20 C, res/cap bcs | 268.1 | **238.7** / 446.1 / 0.700 / 1.421 | 0.006 (0.12) | 3.47 / 147.7 | 0 |
| x_ff_hot_lowvdd | ff, 1.08 V, 85 C | 93.5 | 172.2 / 335.0 / 0.545 / 1.419 | 49.5 (9.6) | 2.16 / 87.4 | 0 |
| x_sf_cold_lowvdd | sf, 1.08 V, -20 C | 258.4 | **226.8** / 393.8 / 0.641 / 1.415 | 0.017 (0.14) | 2.91 / 116.0 | 0 |
| x_fs_hot_highvdd | fs, 1.32 V, 85 C | 123.0 | 160.2 / 321.8 / 0.522 / 1.476 | 20.6 (0.86) | 1.79 / 83.1 | 0 |
| x_tt_slowpass | tt, 1.2 V, 27 C, res/cap wcs | 200.2 | 189.1 / 351.0 / 0.574 / 1.434 | 0.73 (0.24) | 2.22 / 108.5 | 0 |
| x_tt_fastpass | tt, 1.2 V, 27 C, res/cap bcs | 200.2 | 189.1 / 351.0 / 0.574 / 1.450 | 0.73 (0.24) | 2.05 / 90.1 | 0 |

Limits: threshold <= 300 mV; detection <= 200 ps; anode rise <= 500 ps; charge ratio <= 0.75;
gate to well <= 1.5 V; idle droop <= 100 mV; dead time min <= 5 ns, max >= 40 ns; 0 errors.

Missed (bold): detection_delay at x_ss_cold_fastpass (238.7 ps, the same as ss_cold: the
passives do not touch it) and at x_sf_cold_lowvdd (226.8 ps: cold and 1.08 V, the slow anode
ramp of ss_cold with a fast PMOS). Both are the row that three recorded attempts left out of
reach at ss_cold (doc/failures.md, Detector); they stand in signoff/pending under
detection_delay with these figures. Every other figure is met at every crossing; no block
stopped working. Nearest to a limit: idle droop 49.5 mV at ff, 1.08 V, 85 C (limit 100 mV),
and charge ratio 0.700 at x_ss_cold_fastpass (limit 0.75).
