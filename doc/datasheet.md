# Vilqar datasheet

Active-quench, active-reset front end for one SPAD pixel, with its configuration register and
photon counter. IHP SG13G2, sg13_lv MOS, VDD 1.2 V.

Every figure names its source and the run that made it. The sources are the **model**
(model/vq_pixel.va, fitted per corner), the **schematic**, the **extracted core** (vq_core drawn
and extracted with C only, inside the pixel whose other blocks are schematic), the **extracted
pixel** (every block and the wiring between them drawn and extracted with C only), the logic's
**RTL** (Icarus) and the **routed** logic block (OpenROAD).

## 1 Description

Vilqar senses a SPAD's avalanche on its anode with a detection inverter whose switching point
is well under VDD/2. A wide NMOS (MN1, 16/0.4 um, sized by gm/ID) works against a long, narrow
PMOS (MP1, 0.15/2 um) in an n-well of its own, which a 3-bit rhigh string biases above VDD. The
inverter's output qg turns on the quench PMOS within about 0.2 ns of the avalanche's onset, so
the anode rises with charge from the supply and the junction carries well under the charge of a
passive quench. A current-starved monostable holds the pixel quenched for a hold-off set by one
control pin, vctl, then drives the anode back to ground (active reset) and re-arms. dout carries
one pulse per counted avalanche. The logic block vq_ctrl holds the trim code and the mode bits
in a serial register and counts dout's pulses in a 12-bit saturating counter.

The main features are listed below.

- Detection threshold at most 300 mV over process, 1.08 to 1.32 V and -20 to 85 C.
- Avalanche charge 0.46 to 0.70 of a passive quench on the same SPAD, for an avalanche on the
  armed pixel.
- Dead time from 1.6 to 4.4 ns (vctl = VDD, drawn pixel) to over 56 ns (vctl = 0 V) at every
  corner.
- Supply current 6.9 uA at 10 Mcps (typical corner), bias rail included.
- Passive-quench mode on the same pixel, for comparison.
- Drawn pixel of 45.8 x 38.4 um (1758.6 um^2), every block drawn; its core 24.9 x 30.0 um.

## 2 Block diagram

```
  cathode = Vbd + VDD --[ SPAD ]-- anode (pin)
  anode --+-- vq_det    MN1 wide / MP1 long in its own n-well nw; MPU restores qg (rstb low)
          +-- vq_quench MP2 (gate qg) and MP4 (gate armed) from x; MP3 (gate aqb) x to VDD
          +-- vq_reset  MN2 (gate rsn) to VSS; keeper MNK (gate keep) while armed
          +-- vq_pq     MN4, gate = vpq through a transmission gate when pq_en
  qg ---> vq_buf   ---> det (vq_mono); armed = !(det & aq_en) (MP4); keep = !det (MNK); dout
  det, ar_en, vctl ---> vq_mono  hold-off (floor timer at vctl = 0), reset until armed ---> rst
  rst, aq_en, ar_en --> vq_gates sole driver of aqb, rsn, rstb, break-before-make
  vb, t0..t2 ---------> vq_nwbias 9 rhigh units VDD..VB, PMOS tap tree, level shifters ---> nw
  vq_core = vq_det + vq_nwbias + vq_quench + vq_reset: drawn (layout/vq_core.py), extracted
  vilqar_pixel = vq_core + vq_pq + vq_buf + vq_mono + vq_gates: drawn (layout/vilqar_pixel.py),
                 extracted
  dout, sclk, sdi, sload, rst_n ---> vq_ctrl (rtl/vq_ctrl.sv) ---> t2..t0, aq_en, ar_en,
                                     pq_en, count[11:0], sdo
```

## 3 Pins

The analog pixel `vilqar_pixel` (ip/vilqar_pixel.sp) has the following pins.

| pin                 | direction  | domain  | min | max | unit | function                                        |
|---------------------|------------|---------|-----|-----|------|-------------------------------------------------|
| anode               | inout      | analog  | 0   | VDD | V    | SPAD anode (the cathode is at Vbd + VDD)        |
| dout                | out        | digital | 0   | VDD | V    | one pulse per counted avalanche                 |
| vctl                | in         | analog  | 0   | VDD | V    | dead time, 0 V longest, VDD shortest; gates only |
| vpq                 | in         | analog  | 0   | VDD | V    | gate of the passive-quench NMOS in PQ mode      |
| t0, t1, t2          | in         | digital | 0   | VDD | V    | n-well trim code k = 4 t2 + 2 t1 + t0           |
| aq_en, ar_en, pq_en | in         | digital | 0   | VDD | V    | mode (section 5)                                |
| vdd                 | supply     | power   | 1.08 | 1.32 | V   | core supply                                     |
| vss                 | supply     | power   | 0   | 0   | V    | ground and substrate                            |
| vb                  | supply     | power   | VDD | 1.5 | V    | n-well bias rail                                |

The drawn pixel (section 9) has its pins at the following places, in um from its lower left
corner (layout/vilqar_pixel.py; the label's point on the metal named).

| pin   | metal  | edge   | x     | y     | pin   | metal  | edge   | x     | y     |
|-------|--------|--------|-------|-------|-------|--------|--------|-------|-------|
| anode | Metal5 | inside (1 x 1 um pad over the quench drains) | 15.61 | 13.50 | aq_en | Metal4 | bottom | 5.73 | 0.40 |
| t0    | Metal5 | top    | 12.91 | 38.01 | dout  | Metal3 | bottom | 36.05 | 0.40 |
| t1    | Metal5 | top    | 15.61 | 38.01 | vpq   | Metal3 | bottom | 40.93 | 0.40 |
| t2    | Metal5 | top    | 18.30 | 38.01 | pq_en | Metal3 | bottom | 41.88 | 0.40 |
| vb    | Metal3 | top    | 10.50 | 38.01 | vctl  | Metal3 | right  | 44.98 | 19.44 |
| vdd   | Metal4 | right (a spine from y 2.9 to 36.5) | 45.54 | 36.34 | ar_en | Metal3 | right  | 45.59 | 16.77 |
| vss   | Metal1 | the core's substrate ring | 24.55 | 15.04 | | | | | |

Trim code k sets the well to nw = VDD + k/9 (VB - VDD).

The logic block `vq_ctrl` (rtl/vq_ctrl.sv, doc/vq_ctrl.md) has the following pins.

| pin                          | direction | function                                         |
|------------------------------|-----------|--------------------------------------------------|
| rst_n                        | in        | asynchronous reset, active low                   |
| sclk, sdi, sload             | in        | serial clock, data (most significant bit first), load |
| dout                         | in        | the pixel's dout, counted on its rising edges    |
| sdo                          | out       | serial data out (read-back of the word in force) |
| t[2:0], aq_en, ar_en, pq_en  | out       | to the pixel's pins                              |
| count[11:0]                  | out       | photon count, valid while frozen (cnt_en = 0)    |

## 4 Operating conditions and power sequence

The pixel is specified over the following conditions.

| parameter         | min  | typ | max  | unit |
|-------------------|------|-----|------|------|
| VDD               | 1.08 | 1.2 | 1.32 | V    |
| VB                | VDD  | 1.5 | 1.5  | V    |
| temperature       | -20  | 27  | 85   | C    |
| vctl              | 0    |     | VDD  | V    |
| SPAD cathode ramp |      |     | 0.1  | V/us |
| dout load         |      | 20  |      | fF   |

VB must stay at or above VDD at all times, so VB comes up first and goes down last. The SPAD
cathode comes up last and goes down first, at no more than 0.1 V/us, because its displacement
current must stay within what the keeper holds. Through that sequence no device sees more than
1.48 V from gate to well (startup bench, code 7, extracted core, section 6).

## 5 Modes

The mode pins select one of three modes.

| mode  | aq_en | ar_en | pq_en | behaviour                                                              |
|-------|-------|-------|-------|------------------------------------------------------------------------|
| AQ+AR | 1     | 1     | 0     | active quench, hold-off, active reset; vq_ctrl's reset state           |
| held  | 1     | 0     | 0     | quenched after the next detection until ar_en returns, then one reset  |
| PQ    | 0     | 0     | 1     | passive quench through MN4, gate vpq (0.6 V for the charge reference)  |

In PQ mode dout gives one pulse per avalanche with vpq at VDD. With MN4 at about 100 kOhm or
more the anode recovers slowly through the threshold, and dout can give a second pulse for one
avalanche, as it does at ff_hot.

A pixel held from power-up (ar_en = 0) may come up quenched. It counts nothing until ar_en has
been set once, since its power-up reset runs only with ar_en high.

vq_ctrl's configuration word is shifted in most significant bit first and loaded by an sclk rise
with sload = 1. Its bits are as follows.

| bit   | 7       | 6      | 5     | 4     | 3     | 2..0   |
|-------|---------|--------|-------|-------|-------|--------|
| name  | cnt_clr | cnt_en | pq_en | ar_en | aq_en | t[2:0] |
| reset | 0       | 0      | 0     | 1     | 1     | 000    |

A frame writes cnt_en = 1 to count, writes cnt_en = 0 to freeze, reads the count and writes
cnt_clr = 1 to clear it. The count must be read only while frozen. The counter's first stage is
a toggle flop and the only flop on the gated dout, so a freeze that lands on a dout edge costs at
most one count. As a clock, dout has a shortest interval of 2.28 ns, a high time of 1.67 ns and
a low time of 0.62 ns at ff_hot (func and dead benches, extracted core), and vq_ctrl is timed at
a 2.0 ns period.

## 6 Electrical characteristics

The table lists every row of the specification with its limit, the typical-corner figure, the
worst figure over the corners and the corner where it occurs, its source and its status. The
corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ff_hot (1.32 V, 85 C), sf_cold (1.32 V,
-20 C) and fs_hot (1.08 V, 85 C), all with VB at 1.5 V.

<!-- results: begin -->
Generated by doc/results.py from .ci/run on a clean clone of commit 44b4e58 (2026-12-24, empty HOME, CI=true, 8 cores): exit 0, SIGNOFF OPEN (vilqar, 21 of 22 rows met, detection_delay recorded as out of reach), SIGNOFF PASS (vilqar_core) and SIGNOFF PASS (vilqar_pixel), 23.8 minutes. Worst: the highest figure against
an upper limit, the lowest against a lower one, over the corners that the row names.

| row | limit | tt | worst (corner) | source | status |
|---|---|---|---|---|---|
| supply_current | <= 20 uA | 6.688 uA | 6.688 uA (tt) | extracted core, schematic blocks | met |
| function_stream | <= 3 % | 0.7026 % | 0.7026 % (tt) | extracted core, schematic blocks | met |
| count_rate | <= 3 % | 0.3132 % | 1.139 % (ss_cold) | model (fitted per corner to the pixel, extracted core) | met |
| model_dead_time | <= 10 % | 0.3821 % | 0.8051 % (ss_cold) | model (fitted per corner to the pixel, extracted core) | met |
| detection_delay | <= 200 ps | 189.1 ps | 238.7 ps (ss_cold) | extracted core, schematic blocks | unmet, out of reach after three recorded attempts (signoff/pending) |
| anode_rise | <= 500 ps | 348.2 ps | 441.5 ps (ss_cold) | extracted core, schematic blocks | met |
| gate_to_well | <= 1.5 V | 1.446 V | 1.497 V (sf_cold) | extracted core, schematic blocks | met |
| gate_to_well_sequencing | <= 1.5 V | 1.437 V | 1.478 V (ff_hot) | extracted core, schematic blocks | met |
| charge_ratio | <= 0.75 | 0.5719 | 0.6964 (ss_cold) | extracted core, schematic blocks | met |
| charge_ratio_stretch | <= 0.6 (stretch) | 0.5719 | 0.6964 (ss_cold) | extracted core, schematic blocks | missed (stretch, gates nothing) |
| threshold | <= 300 mV | 200.2 mV | 279.4 mV (sf_cold) | extracted | met |
| threshold_sigma_code0 | <= 12 mV | 1.584 mV | 1.584 mV (tt, sigma of 30 samples) | extracted | met |
| threshold_sigma_code7 | <= 12 mV | 1.568 mV | 1.568 mV (tt, sigma of 30 samples) | extracted | met |
| idle_output | <= 100 mV | 0.725 mV | 46.14 mV (ff_hot) | extracted core, schematic blocks | met |
| dead_time_min | <= 5 ns | 2.113 ns | 3.768 ns (ss_cold) | extracted core, schematic blocks | met |
| dead_time_max | >= 40 ns | 99.28 ns | 56.65 ns (ff_hot) | extracted core, schematic blocks | met |
| function | <= 0 | 0 | 0 (every corner) | extracted core, schematic blocks | met |
| startup | <= 1000 ns | 3.162 ns | 21.77 ns (ff_hot) | extracted core, schematic blocks | met |
| ctrl_bench | <= 0 | 0 | 0 (tt) | RTL (Icarus) | met |
| ctrl_reset | <= 0 | 0 | 0 (tt) | RTL (Icarus) | met |
| ctrl_setup | >= 0 ns | 0.3442 ns | 0.3442 ns (tt) | routed (OpenROAD) | met |
| ctrl_hold | >= 0 ns | 0.1229 ns | 0.1229 ns (tt) | routed (OpenROAD) | met |
| ctrl_route | <= 0 | 0 | 0 (tt) | routed (OpenROAD) | met |
| core_threshold | <= 300 mV | 200.2 mV | 279.4 mV (sf_cold) | extracted (vq_core alone) | met |
| pixel_function | <= 0 | 0 | 0 (every corner) | extracted pixel | met |
<!-- results: end -->

The detection delay is met at four corners and misses at ss_cold, where three recorded attempts
(doc/attempts/) show it out of reach with this detection principle on the bench SPAD. Off the
corners the drawn pixel also misses 200 ps at 1.08 V with ss, tt or sf at -20 and 85 C, with fs
at -20 C, and at ss, 1.32 V, -20 C. Nearly all of the delay is the anode's own RC ramp to the
voltage at which MN1 pulls qg down.

The threshold row is met without the trim at every corner. The trim moves the threshold by only
1.8 to 6.8 mV from code 0 to code 7, against 180 mV over the corners. VB of at most 1.5 V leaves
0.18 to 0.42 V of reverse well bias, and MP1, whose gate is on the anode, is in strong inversion
at the threshold, so the bias moves its current by about a tenth and the threshold, set by MN1 in
weak inversion, by a few millivolts. The table gives the threshold at codes 0 and 7 at every
corner, with the code that the trim rule picks (the one nearest 200 mV).

<!-- threshold: begin -->
Generated by doc/results.py from .ci/run on a clean clone of commit 44b4e58 (2026-12-24, empty HOME, CI=true, 8 cores): exit 0, SIGNOFF OPEN (vilqar, 21 of 22 rows met, detection_delay recorded as out of reach), SIGNOFF PASS (vilqar_core) and SIGNOFF PASS (vilqar_pixel), 23.8 minutes (thresh bench, extracted replica
core, nominal run of each corner). The span is code 0 less code 7.

| corner | code 0 (mV) | code 7 (mV) | span (mV) | trimmed code | trimmed (mV) |
|---|---|---|---|---|---|
| tt | 200.2 | 196.6 | 3.7 | 0 | 200.2 |
| ss_cold | 274.9 | 268.1 | 6.8 | 7 | 268.1 |
| ff_hot | 108.5 | 106.6 | 1.9 | 0 | 108.5 |
| sf_cold | 281.2 | 279.4 | 1.9 | 7 | 279.4 |
| fs_hot | 104.2 | 98.2 | 6.1 | 0 | 104.2 |
<!-- threshold: end -->

The rows are defined as follows.

| row                     | definition                                                                          |
|-------------------------|-------------------------------------------------------------------------------------|
| detection_delay         | avalanche onset (bench SPAD latch state at 0.5) to qg falling through VDD/2         |
| anode_rise              | avalanche onset to the anode rising through 0.9 VDD                                 |
| charge_ratio            | junction charge with active quench over that of a passive quench on the same SPAD   |
| gate_to_well            | largest gate-to-well voltage of any device over one AQ+AR cycle, trimmed and code 7 |
| gate_to_well_sequencing | the same over power-up and power-down in the datasheet's order, code 7              |
| threshold               | anode voltage at which qg crosses VDD/2, at the trimmed code                        |
| idle_output             | VDD minus qg over the last 1 us of 25 us armed, with 1 nA of junction leakage       |
| dead_time_min, _max     | dead time (section 7) at vctl = VDD and at vctl = 0 V                               |
| count_rate              | model's counted rate against n / (1 + n tau), its own tau, 1 to 100 Mcps            |
| model_dead_time         | model's dead time against the pixel's at the same corner                            |
| supply_current          | mean I(VDD) plus twice mean I(VB) at 10 Mcps, the worse of both vctl ends           |
| function                | dout pulses against the rule over a fixed pattern through every mode                |
| function_stream         | dout count over a 100 Mcps Poisson stream against the rule on the same arrivals     |
| startup                 | supplies at 90% to the pixel armed, from both anode states                          |

The supply figure takes twice the mean VB current because the bias string returns its current
from VB into VDD. VDD's own draw is the measured mean plus that return, so the figure is
conservative by VB's leakage to ground.

The bench SPAD (bench equipment, not IP) has a 100 fF junction, a 10 V breakdown, a 2 kOhm
avalanche resistance and a 50 uA latching current. Its cathode sits at breakdown plus VDD.

## 7 Dead time and count rate

The dead time is the least delay, from a first photon's avalanche onset, at which a second
photon gives its own dout pulse, bisected to 10 ps (benches/lib/deadtime.cmd). A photon that
comes during the reset is held by the SPAD and counted once the first pulse ends, so dout's
shortest interval is longer than the dead time. Such a photon's avalanche runs until the reset
ends, so it can carry several times the charge of a passive quench. The counted rate follows the
non-paralysable rule m = n / (1 + n tau).

The table gives the dead time against vctl at the five corners, in ns (extracted core, schematic
blocks; design/dead_vctl.sp by `make dead-vctl`, run on 2026-12-23, doc/model.md). Most of the
range lies between 0.5 and 0.85 V.

| vctl (V) | tt     | ss_cold | ff_hot | sf_cold | fs_hot |
|----------|--------|---------|--------|---------|--------|
| 0        | 99.31  | 178.42  | 56.69  | 75.05   | 126.11 |
| 0.4      | 96.64  | 178.28  | 36.09  | 74.92   | 86.05  |
| 0.5      | 65.32  | 174.92  | 12.90  | 72.28   | 25.74  |
| 0.6      | 18.33  | 87.86   | 6.23   | 37.04   | 10.87  |
| 0.7      | 8.158  | 21.86   | 3.842  | 11.81   | 6.207  |
| 0.85     | 4.001  | 7.373   | 2.425  | 4.548   | 3.761  |
| VDD      | 2.1355 | 3.8128  | 1.4304 | 1.7421  | 2.6921 |

The ff_hot points from 0.6 V up come from a rerun outside signoff, because the sweep's run
stopped on 'timestep too small' at 0.6 V (doc/model.md).

The behavioural model (model/vq_pixel.va, OpenVAF) takes its parameters at each corner from the
transistor pixel. They are the detection delay, the hold-off at seven vctl points, the reset
width, the reset's anode fall, dout's fall and the delay of a photon held in the reset. Its dead
time is not a parameter. The model bench (model/run_model.py) bisects it on the model by the same
definition and compares it with the pixel's. The table compares model and transistors at
vctl = VDD, with the model's worst count error against m = n / (1 + n tau) over 1, 3, 10, 30 and
100 Mcps (20,000 fixed-seed Poisson photons each), from the bench's runs of 2026-12-23
(doc/model.md). The CI run's figures are in section 6. The runs of 2026-12-23 in this section
still had the estimated wire loads between the schematic blocks, which have since left the
pixel's schematic (doc/failures.md, note 7.14); those of section 6 have none.

| corner  | pixel tau (ns) | model tau (ns) | dead time error | count error (worst rate) |
|---------|----------------|----------------|-----------------|--------------------------|
| tt      | 2.1355         | 2.1436         | 0.38 %          | 0.36 % (100 Mcps)        |
| ss_cold | 3.8128         | 3.8506         | 0.99 %          | 1.20 % (100 Mcps)        |
| ff_hot  | 1.4304         | 1.4311         | 0.05 %          | 0.19 % (30 Mcps)         |
| sf_cold | 1.7421         | 1.7502         | 0.46 %          | 0.18 % (100 Mcps)        |
| fs_hot  | 2.6921         | 2.7002         | 0.30 %          | 0.57 % (100 Mcps)        |

At the longest dead time (vctl = 0 V, tt) the model's tau is 99.28 ns and its count error is at
most 0.62 % up to 100 Mcps (model, `make model-curve`). On the transistors, 520 photons at
100 Mcps counted 424 against the rule's 427 (0.70 %, stream bench at tt, extracted core), and
vq_ctrl's count equalled dout's 424 rising edges.

## 8 Typical curves

Each figure names its source and run.

![one avalanche at tt](img/quench.png)

Figure 1. One avalanche at tt, active against passive quench on the same bench SPAD, showing the
anode, qg and the junction charge (extracted core, schematic blocks; aqar bench at tt,
`make plots` on commit 44b4e58).

![threshold over corners and codes](img/threshold.png)

Figure 2. Detection threshold at the eight trim codes over the five corners (schematic,
design/gmid.py, design/tables/vm_codes.txt). The trim moves it by 2 to 7 mV, the corners by
180 mV.

![dead time against vctl](img/dead_vctl.png)

Figure 3. Dead time against vctl at the five corners (extracted core, schematic blocks;
`make dead-vctl`, the table of section 7).

![count rate](img/count_rate.png)

Figure 4. The model's counted rate against the non-paralysable curve with its own dead time, at
both ends of vctl (model at tt, `make model-curve`).

![hold-off against vctl](img/holdoff.png)

Figure 5. The monostable's hold-off against vctl (schematic, design/delay.py, all five corners).

The excess bias follows the supply, since the cathode sits at breakdown plus VDD. The table gives
the detection delay, the anode rise and the charge ratio against VDD at the typical process and
27 C (extracted core, schematic blocks; aqar bench, `make vdd-curve`).

<!-- vdd: begin -->
Generated by doc/vdd_curve.py from make vdd-curve (signoff sim signoff/vilqar.toml aqar --corner tt --samples 0 --at vdd=1.08,1.2,1.32) on commit 44b4e58.

| VDD (V) | detection delay (ps) | anode rise (ps) | charge ratio |
|---|---|---|---|
| 1.08 | 206.6 | 389.2 | 0.6253 |
| 1.2 | 189.1 | 348.2 | 0.5719 |
| 1.32 | 174.8 | 316.7 | 0.5277 |
<!-- vdd: end -->

![quench against VDD](img/vdd.png)

Figure 6. Detection delay, anode rise and charge ratio against VDD (typical process, 27 C; the
run of the table above).

At the typical process the detection delay passes 200 ps below about 1.13 V (206.6 ps at
1.08 V), which no sign-off corner covers. Like the miss at ss_cold, it is the anode's slower
ramp at a lower excess bias.

## 9 Layout

![vilqar_pixel layout](img/vilqar_pixel_layout.png)

The drawn pixel measures 45.78 x 38.41 um (1758.6 um^2) and holds 147 MOS, 9 rhigh units (and
two dummy units) and four MIMs. layout/vilqar_pixel.py places five cells, each drawn by a script
of its own from the kit's PCells, and draws the wiring between them and the pins on Metal2 to
Metal5.

| cell     | size (um)     | devices | place in the pixel | script |
|----------|---------------|---------|--------------------|--------|
| vq_core  | 24.88 x 30.02 | 41 MOS, 9 rhigh (2 dummies), 1 MIM | left, on the substrate ring | layout/vq_core.py |
| vq_buf   | 10.00 x 5.77  | 10 MOS | right of the core, its qg pad level with the core's qg bar | layout/vq_buf.py |
| vq_pq    | 4.44 x 3.83   | 6 MOS | right of vq_buf | layout/vq_pq.py |
| vq_gates | 13.57 x 6.47  | 20 MOS | above vq_buf, its rsn, rstb and aqb pads facing the core | layout/vq_gates.py |
| vq_mono  | 17.94 x 22.14 | 70 MOS, 3 MIMs over its three rows | on top | layout/vq_mono.py |

qg runs 12 um on Metal2 from the core's MN1 drains to vq_buf's first stage, at least 3 um from
every anode wire. The anode reaches vq_pq down a channel between the core and the blocks, and
the SPAD lands on the Metal5 pad. vdd runs on a Metal4 spine at the right edge, joined to every
block's rails, and vss is the core's substrate ring with each block's rails tied to it on
Metal1. The nets that benches reach (qg, det, rst, armed, keep, aqb, rsn, rstb, nw and vq_mono's
latch) are labelled in the top cell.

Each cell passes the kit's DRC and matches in LVS alone; the pixel has 0 DRC errors and matches
in LVS in signoff/vilqar_pixel.toml, and vq_core alone in signoff/vilqar_core.toml. The
extraction of the pixel against the core's own (C only) gives the wiring that the pixel adds:

| net or pair | added (extracted pixel) | budget |
|---|---|---|
| anode | 2.95 fF | <= 2 fF |
| qg | 1.61 fF (0.54 of it inside vq_buf) | <= 1 fF |
| armed onto the anode | 0.55 fF | <= 0.5 fF |
| keep, det, rst onto the anode | 0.24, 0.055, 0.003 fF | <= 0.5 fF each |
| rsn, aqb onto the anode | 0.055, 0.067 fF | <= 0.1 fF each |
| the anode onto qg | 0.032 fF | <= 0.05 fF |

The area, the anode's and qg's wiring and armed's coupling miss the plan's budgets
(doc/failures.md, note 7.13); the rows of signoff/vilqar.toml still run on the drawn core with
schematic blocks. `make layout-png` draws the pictures, of the pixel above and of the core below.

![vq_core layout](img/vq_core_layout.png)

vq_core measures 24.9 x 30.0 um and holds 51 devices. The rhigh string with the nw MIM over it
sits at the left, the switch tree and shifters above it, and MN1, MP1, MN2, the keeper and the
quench block at the right, with a substrate ring round it all. vq_ctrl is 121 cells (2400 um^2
of cells), routed in a 75 x 75 um core with 0 violations (routed, `ctrl_flow`).

## 10 Verification

`make test`, which .ci/run calls, runs pytest and `signoff run` on signoff/vilqar.toml,
signoff/vilqar_core.toml and signoff/vilqar_pixel.toml at once. Only a last line of SIGNOFF
PASS is signed off. Open items are in signoff/pending, each with its figure and reason.

Each bench prints the figures below. Rows of the specification judge the ones named in the last
column; the others are echoed for the record and judged by no row.

| bench   | figure                                   | unit | definition                                                                  | row                     |
|---------|------------------------------------------|------|-----------------------------------------------------------------------------|-------------------------|
| aqar    | det_delay_ps                             | ps   | avalanche onset to qg falling through VDD/2                                 | detection_delay         |
| aqar    | t_anode90_ps                             | ps   | avalanche onset to the anode at 0.9 VDD                                     | anode_rise              |
| aqar    | t_quench_ps                              | ps   | qg at VDD/2 to the anode at VDD - 0.1 V                                     | none                    |
| aqar    | charge_active_fc, charge_passive_fc      | fC   | junction charge from onset - 50 ps to onset + 3 ns, AQ+AR and PQ (vpq 0.6 V) | none                    |
| aqar    | charge_ratio                             |      | charge_active_fc / charge_passive_fc                                        | charge_ratio (and stretch) |
| aqar    | vgw_trim_v, vgw_code7_v                  | V    | largest gate-to-well voltage over the AQ+AR cycle, trimmed and code 7        | none                    |
| aqar    | vgw_max_v                                | V    | larger of the two                                                           | gate_to_well            |
| aqar    | onset, qg_fall, anode_rise, quench_end   | s    | event times (onset, qg at VDD/2, anode at 0.9 VDD and at VDD - 0.1 V)        | none                    |
| aqar    | charge_before, charge_after              | fC   | charge counter at onset - 50 ps and onset + 3 ns                            | none                    |
| aqar    | passive_qg, passive_anode                | V    | qg and anode 100 ps before the PQ photon (armed check)                      | none                    |
| thresh  | vth_mv                                   | mV   | VM at the trimmed code                                                      | threshold               |
| thresh  | vth_code0_mv, vth_code7_mv               | mV   | VM at codes 0 and 7                                                         | threshold_sigma_code0, _code7 |
| thresh  | trim_code                                |      | code whose VM is nearest 200 mV (the lower on a tie)                        | none                    |
| idle    | droop_mv                                 | mV   | VDD minus the lowest qg from 24 to 25 us                                    | idle_output             |
| idle    | anode_mv, qg_min, anode_max, dout_max    | mV, V | anode in mV, lowest qg, highest anode and highest dout                      | none                    |
| idle    | dout_edges, dout_rise                    | 1, s | dout rising edges after 1 us and their times (a false count unless 0)        | none                    |
| dead    | t_min_ns, t_max_ns                       | ns   | dead time at vctl = VDD and at vctl = 0 V                                   | dead_time_min, _max     |
| dead    | rst_rise, rst_fall, det_level            | s, V | reset timeout run with the anode held at VDD                                | none                    |
| func    | count_errors                             | 1    | photons whose dout count differs from the rule                              | function                |
| func    | photons, dout_edges, ctrl_count          | 1    | photons in the pattern, dout rising edges and vq_ctrl's frozen count         | none                    |
| func    | tau_ns, dout_min_interval_ns             | ns   | the pattern's dead time and the shortest dout interval                      | none                    |
| func    | arrival, dout_rise                       | s    | each photon's arrival and each dout rise                                    | none                    |
| startup | t_arm_ns                                 | ns   | larger of t_arm_low_ns and t_arm_high_ns                                    | startup                 |
| startup | t_arm_low_ns, t_arm_high_ns              | ns   | VDD at 90% to armed for good, anode low or held high at power-up            | none                    |
| startup | vgw_max_v                                | V    | largest gate-to-well voltage over power-up and power-down, code 7           | gate_to_well_sequencing |
| startup | qg_end, rst_end, qg_rise, rst_fall       | V, s | levels at 115 us and the last qg rise and rst fall before it                | none                    |
| stream  | count_err_pct                            | %    | dout count against the rule count on the same arrivals                      | function_stream         |
| stream  | photons, counted_dout, counted_rule      | 1    | arrivals, dout rising edges and rule count in the window                    | none                    |
| stream  | tau_ns, ctrl_count                       | ns, 1 | the run's dead time and vq_ctrl's frozen count                             | none                    |
| stream  | dout_high_min_ns, dout_low_min_ns        | ns   | shortest dout high and low phases in the window                             | none                    |
| supply  | idd_ua                                   | uA   | larger of idd_ua_shortest and idd_ua_longest                                | supply_current          |
| supply  | idd_ua_shortest, idd_ua_longest          | uA   | mean I(VDD) + 2 x mean I(VB) at vctl = VDD and at 0 V                       | none                    |
| supply  | idd_vdd_ua_*, ivb_ua_*, pulses_*         | uA, 1 | each rail's mean current and the dout pulses, both settings                | none                    |
| supply  | idd_ua_held, pulses_held                 | uA, 1 | held mode from power-up, the stream's first 1 us                            | none                    |
| supply  | qg_start, ivdd_mean, ivb_mean            | V, A | armed check and the raw means                                               | none                    |
| model   | count_err_pct                            | %    | worst count error against n / (1 + n tau), 1 to 100 Mcps                    | count_rate              |
| model   | dead_err_pct                             | %    | model's dead time against the pixel's                                       | model_dead_time         |
| every   | trim_crossing                            | V    | replica anode voltage at which qg falls through VDD/2, codes 0 to 7          | none                    |
| aqar    | armed_qg, armed_rst, armed_anode         | V    | qg, rst and anode 100 ps before the first photon (armed check)              | none                    |
| dead, func, stream | dt_onset, dt_first_rise, dt_second_rise, dt_first_fall, dt_second_fall, dt_rst_rise, dt_rst_fall, dt_armed_rise | s | event times of the dead-time search's runs | none |
| dead, func, stream | dt_dout_level, dt_anode_level        | V    | dout and anode at the first photon (armed check)                            | none                    |

The model bench also prints its fitted parameters and the pixel's figures that it takes them
from (doc/model.md). ctrl_tb prints failures and reset_unknowns (rows ctrl_bench and ctrl_reset),
and ctrl_flow prints setup_slack_ns, hold_slack_ns and route_violations (rows ctrl_setup,
ctrl_hold and ctrl_route; doc/vq_ctrl.md). A measure that finds no event prints "none". The
dead-time searches expect it in the runs where the second photon is not counted.
