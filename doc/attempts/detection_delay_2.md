# Detection delay, attempt 2: keeper and bulk quench width moved off qg

## 1 Design

The keeper MNK and the bulk of the quench width moved to `armed`, the output of vq_buf's second
stage, so that qg carries only MN1, MP1, MPU, a light MP2 and vq_buf's first gate. MN1 became
12/0.5 um (ng 4) and MP1 0.15/2 um. MP2 on qg was 4.5 um (ng 3) and MP4 on armed 9 um (ng 6),
both in series with MP3 (30 um). vq_buf's first stage was 0.3/0.6 um and its armed pull-down
2 um.

## 2 Figures

The table gives the detection delay at every corner, with the anode rise and the charge ratio of
the same runs. The source is the schematic, with every block schematic and estimated wire loads.
The run was `signoff sim signoff/vilqar.toml aqar --corner tt,ss_cold,ff_hot,sf_cold,fs_hot
--samples 0` on commit bc97986.

| corner  | detection delay (ps) | anode rise (ps) | charge ratio |
|---------|----------------------|-----------------|--------------|
| tt      | 197.4                | 396.3           | 0.538        |
| ss_cold | 243.3                | 480.0           | 0.637        |
| ff_hot  | 162.9                | 320.4           | 0.446        |
| sf_cold | 194.6                | 352.0           | 0.505        |
| fs_hot  | 197.9                | 450.5           | 0.573        |

The limit of 200 ps was met at tt, ff_hot, sf_cold and fs_hot, by 2 to 5 ps at three of them,
and missed at ss_cold. The charge ratios of this commit are low, because its passive-quench
reference still took charge into MP2 and MP4 (fixed later, doc/failures.md).

## 3 Analysis

The analysis comes from `python3 design/detect.py --aqar` on aqar runs of the same commit,
which gave the same delays, and the tables design/tables/detect_*.txt (doc/failures.md). Cp
is the junction's charge up to qg's crossing over the anode voltage there, less the 100 fF
junction. The ramp is the bench SPAD's own time to reach that voltage with that Cp.

| corner  | anode at qg's crossing (V) | Cp (fF) | ramp (ps) | delay (ps) |
|---------|----------------------------|---------|-----------|------------|
| tt      | 0.537                      | 61      | 192       | 197.4      |
| ss_cold | 0.569                      | 56      | 235       | 243.3      |
| ff_hot  | 0.511                      | 62      | 160       | 162.9      |
| sf_cold | 0.589                      | 59      | 189       | 194.6      |
| fs_hot  | 0.479                      | 64      | 193       | 197.9      |

All but 3 to 9 ps of the delay is the anode's own ramp. Once MN1 carries 100 to 200 uA, qg swings
in a few picoseconds. The delay is therefore set by the anode voltage at which MN1 carries that
current and by the anode's capacitance, of which MN1's gate is a large part (27 fF at 0.35 V and
46 fF at 0.5 V at ss_cold). The next attempt sizes MN1 for the most current per fF of its own
gate and drain.
