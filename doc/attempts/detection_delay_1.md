# Detection delay, attempt 1: single-stage detector with the whole quench on qg

## 1 Design

The first cut drove every quench and keeper gate from the detector output qg. MN1 was
6/0.5 um (ng 2) and MP1 0.15/4 um in its own n-well. qg carried MPU, the quench PMOS MP2
(9 um, ng 6, in series with MP3 at 30 um), the keeper MNK (0.15/6 um, gate qg) and vq_buf's
first stage (0.3/0.6 um).

## 2 Figures

The table gives the detection delay, from avalanche onset to qg at VDD/2, at every corner. The
source is the schematic, with every block schematic and estimated wire loads. The run was
`signoff sim signoff/vilqar.toml aqar --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0` on
commit 26acf9e, the commit of the first cut's clean-clone CI run.

| corner  | detection delay (ps) | anode rise (ps) | charge ratio |
|---------|----------------------|-----------------|--------------|
| tt      | 256.7                | 362.7           | 0.619        |
| ss_cold | 300.8                | 423.0           | 0.716        |
| ff_hot  | 223.7                | 313.6           | 0.536        |
| sf_cold | 247.0                | 331.9           | 0.587        |
| fs_hot  | 266.7                | 399.5           | 0.656        |

The limit of 200 ps was missed at every corner.

## 3 Variants tried

Four variants were run in scratch benches on this cut. None reached 200 ps.

| variant                                             | result                          |
|-----------------------------------------------------|---------------------------------|
| two-stage detector, light inner node, skewed buffers | 258 ps at tt, 326 ps at ss_cold |
| cascode on MN1                                      | 293 ps at tt                    |
| MP1's gate through 50 to 100 kOhm                   | 10 to 15 ps better at tt, no gain at ss_cold |
| wider MN1 with a stronger MP1                       | no change                       |

## 4 Analysis

At VM, MN1 carries only MP1's current of about 1 uA. Pulling the loaded qg through VDD/2 takes
about 200 uA, which MN1 reaches only with the anode near 0.4 to 0.5 V, 110 to 160 ps after onset
on the bench SPAD's ramp. Meanwhile the anode's rise couples into qg through MN1's gate-drain
charge, MP2's overlap and the keeper's channel, and kicks qg up to 150 to 200 mV above VDD
before it falls. A wider MN1 adds coupling in proportion to its current, so it gains nothing.
The next attempt takes the keeper and the bulk of the quench width off qg.
