# Vilqar corner crossings

## 1 Crossings and benches

Each block's shortest bench was run once outside CI, at six crossings of the specification's
ranges (`make crossings`, run with `CROSS_JOBS=4`). The corners are defined in
`design/crossings.toml`, which is the pixel's configuration with six more corners. VB is 1.5 V
in each. The crossings are the following.

| crossing           | process | VDD    | temperature | passives    |
|--------------------|---------|--------|-------------|-------------|
| x_ss_cold_fastpass | ss      | 1.08 V | -20 C       | res/cap bcs |
| x_ff_hot_lowvdd    | ff      | 1.08 V | 85 C        |             |
| x_sf_cold_lowvdd   | sf      | 1.08 V | -20 C       |             |
| x_fs_hot_highvdd   | fs      | 1.32 V | 85 C        |             |
| x_tt_slowpass      | tt      | 1.2 V  | 27 C        | res/cap wcs |
| x_tt_fastpass      | tt      | 1.2 V  | 27 C        | res/cap bcs |

The benches and the blocks that each one covers are the following.

| bench  | blocks                     |
|--------|----------------------------|
| thresh | vq_det, vq_nwbias          |
| aqar   | vq_quench, vq_pq, the core |
| idle   | vq_reset                   |
| dead   | vq_mono                    |
| func   | vq_buf, vq_gates           |

In these runs vq_core is extracted (C only) and the other blocks are schematic. The design is
that of commit a3bd223. The runs were made on 2026-12-23 from commit 52edb57, whose circuits and
benches are the same.

## 2 Results

The first table gives the figures of thresh and aqar at every crossing, with the specification's
limits in the first row. The figures that miss their limit are in bold.

| crossing           | vth_mv | det_delay_ps | t_anode90_ps | charge_ratio | vgw_max_v |
|--------------------|--------|--------------|--------------|--------------|-----------|
| limit              | <= 300 | <= 200       | <= 500       | <= 0.75      | <= 1.5    |
| x_ss_cold_fastpass | 268.1  | **238.7**    | 446.1        | 0.700        | 1.421     |
| x_ff_hot_lowvdd    | 93.5   | 172.2        | 335.0        | 0.545        | 1.419     |
| x_sf_cold_lowvdd   | 258.4  | **226.8**    | 393.8        | 0.641        | 1.415     |
| x_fs_hot_highvdd   | 123.0  | 160.2        | 321.8        | 0.522        | 1.476     |
| x_tt_slowpass      | 200.2  | 189.1        | 351.0        | 0.574        | 1.434     |
| x_tt_fastpass      | 200.2  | 189.1        | 351.0        | 0.574        | 1.450     |

The second table gives the figures of idle, dead and func in the same way. The anode level that
idle prints beside its droop is given in parentheses.

| crossing           | droop_mv (anode_mv) | t_min_ns | t_max_ns | count_errors |
|--------------------|---------------------|----------|----------|--------------|
| limit              | <= 100              | <= 5     | >= 40    | 0            |
| x_ss_cold_fastpass | 0.006 (0.12)        | 3.47     | 147.7    | 0            |
| x_ff_hot_lowvdd    | 49.5 (9.6)          | 2.16     | 87.4     | 0            |
| x_sf_cold_lowvdd   | 0.017 (0.14)        | 2.91     | 116.0    | 0            |
| x_fs_hot_highvdd   | 20.6 (0.86)         | 1.79     | 83.1     | 0            |
| x_tt_slowpass      | 0.73 (0.24)         | 2.22     | 108.5    | 0            |
| x_tt_fastpass      | 0.73 (0.24)         | 2.05     | 90.1     | 0            |

## 3 Misses and margins

The row detection_delay is missed at two crossings. At x_ss_cold_fastpass it is 238.7 ps, the
same as at ss_cold, because the passives do not affect it. At x_sf_cold_lowvdd it is 226.8 ps.
This crossing is cold and at 1.08 V, which gives the slow anode ramp of ss_cold with a fast
PMOS. Both misses belong to the row that three recorded attempts left out of reach at ss_cold
(Vilqar design failures, section 1). They stand in signoff/pending under detection_delay with
these figures. The drawn pixel also misses the row at 1.08 V with ss, tt or sf at -20 and 85 C,
with fs at -20 C, and at ss, 1.32 V, -20 C.

All other figures are met at all six crossings, and no block stopped working. The figures
nearest to their limits are the idle droop of 49.5 mV at ff, 1.08 V, 85 C (limit 100 mV) and the
charge ratio of 0.700 at x_ss_cold_fastpass (limit 0.75).
