# Detection delay, attempt 3: MN1 sized for current per fF of its own load

## 1 Design

MN1 was resized from the tables design/tables/detect_*.txt, which give MN1's current per fF of
its gate and drain at anode voltages of 0.35 to 0.6 V, for L of 0.3, 0.4 and 0.5 um, at the
five corners. At ss_cold and 0.5 V, L 0.4 um gives 2.83 uA per fF against 2.30 at L 0.5 um, so
MN1 became 16/0.4 um (ng 4), with MP1 unchanged at 0.15/2 um (VM 279 mV at sf_cold, code 7).
MP2 on qg became 3 um and MP4 on armed 10.5 um. vq_buf's first stage became 0.3/2 um and its
armed pull-down 4 um, so that MP4 joins the quench earlier.

## 2 Figures

The table gives the detection delay at every corner in three runs of these sizes. The first is
the attempt itself on the schematic. The other two are the final design, whose vq_buf later
gates armed with aq_en and drives the keeper and dout from keep, so that armed carries MP4
alone. All three runs were `signoff sim signoff/vilqar.toml aqar --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0`, with `--schematic` for the second.

| corner  | schematic, commit 66793a2 (ps) | final, schematic, commit 8dd4e39 (ps) | final, extracted core, commit 8dd4e39 (ps) |
|---------|--------------------------------|---------------------------------------|--------------------------------------------|
| tt      | 185.1                          | 177.0                                 | 189.1                                      |
| ss_cold | 233.3                          | 223.3                                 | 238.7                                      |
| ff_hot  | 147.2                          | 140.6                                 | 149.2                                      |
| sf_cold | 185.0                          | 177.1                                 | 189.0                                      |
| fs_hot  | 181.2                          | 173.1                                 | 184.8                                      |

In the extracted runs vq_core is drawn and extracted with C only and the other blocks are
schematic. The drawn core adds about 15 ps at ss_cold through its wiring (7.5 fF on the anode
and 3.0 fF on qg, from the extracted netlist). The limit of 200 ps is met at tt, ff_hot,
sf_cold and fs_hot and missed at ss_cold, where the best figure is 223.3 ps on the schematic
and 238.7 ps extracted. The clean-clone CI run of d910715, whose circuits are those of 8dd4e39,
gave the same 238.7 ps at ss_cold.

## 3 Variants tried

Scratch variants of aqar's AQ+AR event at ss_cold, on the schematic with sizes near these, gave
no more than 2.5 ps and each cost another row's margin.

| variant                                 | detection delay at ss_cold | cost                                          |
|-----------------------------------------|----------------------------|-----------------------------------------------|
| MN1 20/0.3 um, MP1 L 2.35 um            | 233.2 ps                   | idle droop 71.5 mV at ff_hot                  |
| MN1 20/0.4 um, MP1 L 1.35 um            | 232.6 ps                   | anode rise +14 ps, 5 fC more junction charge  |
| MP2 2 um, MP4 12 um                     | 230.8 ps                   | anode rise +5 ps                              |
| second-stage NMOS 6 um                  | no gain                    |                                               |

## 4 Analysis

The analysis of attempt 2 applies (`python3 design/detect.py --aqar` on the runs of commit
66793a2, doc/failures.md).

| corner  | anode at qg's crossing (V) | Cp (fF) | ramp (ps) |
|---------|----------------------------|---------|-----------|
| tt      | 0.503                      | 65      | 180       |
| ss_cold | 0.544                      | 60      | 225       |
| ff_hot  | 0.462                      | 67      | 144       |
| sf_cold | 0.557                      | 63      | 180       |
| fs_hot  | 0.441                      | 68      | 177       |

qg's own swing takes 3 to 8 ps. At ss_cold, 200 ps needs qg's crossing with the anode at
0.50 V or less at this Cp, or Cp of 43 fF or less at 0.544 V. MN1's gate alone is 28 to 50 fF
between 0.35 and 0.5 V there, so more MN1 current costs about as much ramp as it saves. The bench
SPAD gives 1.08 V over 2 kOhm into about 160 fF at ss_cold, and the delay is that ramp. The row
is out of reach at ss_cold with this detection principle on this SPAD. Between the corners the
same ramp sets the delay: at the typical process and 27 C it is 206.6 ps at 1.08 V and 174.8 ps
at 1.32 V (extracted core; datasheet, section 8).
