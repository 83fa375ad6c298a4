# Vilqar datasheet

Active-quench, active-reset front end for one SPAD pixel, with its configuration register and
photon counter. IHP SG13G2, sg13_lv MOS, VDD 1.2 V.

Every figure below names its source: **model** (model/vq_pixel.va, fitted per corner),
**schematic**, **extracted** (vq_core drawn and extracted, C only), or the logic's **RTL**
(Icarus) and **routed** block (OpenROAD); and the run that made it.

## 1 Description

Vilqar senses a SPAD's avalanche on its anode with a detection inverter whose switching point
is well under VDD/2: a wide NMOS (MN1, 16/0.4 um, sized by gm/ID) against a long, narrow PMOS
(MP1, 0.15/2 um) in an n-well of its own, which a 3-bit rhigh string biases above VDD. The
inverter's output qg turns on the quench PMOS within about 0.2 ns of the avalanche's onset, so
the anode rises with charge from the supply and the junction carries well under the charge of
a passive quench. A current-starved monostable holds the pixel quenched for a hold-off set by
one control pin, vctl, then drives the anode back to ground (active reset) and re-arms. dout
carries one pulse per counted avalanche. The logic block vq_ctrl holds the trim code and the
mode bits in a serial register and counts dout's pulses in a 12-bit saturating counter.

Features:
- detection threshold <= 300 mV over process, 1.08 to 1.32 V and -20 to 85 C, after a global
  3-bit trim (pins t2 t1 t0);
- avalanche charge 0.46 to 0.70 of passive quench on the same SPAD;
- dead time from under 4 ns (vctl = VDD) to over 56 ns (vctl = 0 V) at every corner;
- supply current 6.9 uA at 10 Mcps (typical corner), bias rail included;
- passive-quench mode for comparison on the same pixel;
- drawn core (vq_core) 24.9 x 30.0 um.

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
  vilqar_pixel = vq_core + vq_pq + vq_buf + vq_mono + vq_gates
  dout, sclk, sdi, sload, rst_n ---> vq_ctrl (rtl/vq_ctrl.sv) ---> t2..t0, aq_en, ar_en,
                                     pq_en, count[11:0], sdo
```

## 3 Pins

The analog pixel `vilqar_pixel` (ip/vilqar_pixel.sp) has these pins.

| pin | type | function |
|---|---|---|
| anode | analog | SPAD anode; the cathode is at Vbd + VDD |
| dout | digital out | one pulse per counted avalanche |
| vctl | analog in | dead time: 0 V longest, VDD shortest; drives gates only |
| vpq | analog in | passive-quench resistor's gate (PQ mode) |
| t0, t1, t2 | digital in | n-well trim code k = 4 t2 + 2 t1 + t0: nw = VDD + k/9 (VB - VDD) |
| aq_en, ar_en, pq_en | digital in | modes (section 5) |
| vdd, vss | supply | 1.08 to 1.32 V |
| vb | supply | n-well bias rail, VDD to 1.5 V |

The logic block `vq_ctrl` (rtl/vq_ctrl.sv; doc/vq_ctrl.md) has these pins.

| pin | dir | function |
|---|---|---|
| rst_n | in | asynchronous reset, active low |
| sclk, sdi, sload | in | serial clock, data (MSB first), load |
| dout | in | the pixel's dout; its rising edges are counted |
| sdo | out | serial data out (read-back of the word in force) |
| t[2:0], aq_en, ar_en, pq_en | out | to the pixel's pins |
| count[11:0] | out | photon count, valid while frozen (cnt_en = 0) |

## 4 Operating conditions and power sequence

The pixel is specified over the following conditions.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| VB | VDD | 1.5 | 1.5 | V |
| temperature | -20 | 27 | 85 | C |
| vctl | 0 | | VDD | V |
| SPAD cathode ramp | | | 0.1 | V/us |
| dout load | | 20 | | fF |

Power sequence (R9): VB >= VDD at all times, so VB comes up first and goes down last; the SPAD
cathode comes up last and goes down first, at 0.1 V/us at most (its displacement current must
stay within what the keeper holds). Through that sequence the largest gate-to-well voltage of
any device is 1.48 V (limit 1.5 V; startup bench, code 7, extracted core, section 7). A pixel
held from power-up (ar_en = 0) may come up quenched and counts nothing until ar_en is set once.

## 5 Modes

The mode pins select one of three modes.

| mode | aq_en | ar_en | pq_en | behaviour |
|---|---|---|---|---|
| AQ+AR | 1 | 1 | 0 | active quench, hold-off, active reset; the reset state of vq_ctrl |
| held | 1 | 0 | 0 | quenched after the next detection until ar_en returns; then one reset runs |
| PQ | 0 | 0 | 1 | passive quench through MN4 (gate vpq) for comparison; vpq sets >= 100 kOhm |

vq_ctrl's configuration word, shifted in MSB first and loaded by an sclk rise with sload = 1:

| bit | 7 | 6 | 5 | 4 | 3 | 2..0 |
|---|---|---|---|---|---|---|
| name | cnt_clr | cnt_en | pq_en | ar_en | aq_en | t[2:0] |
| reset | 0 | 0 | 0 | 1 | 1 | 000 |

A frame: write cnt_en = 1; write cnt_en = 0 (freeze); read count; write cnt_clr = 1 (clear).
The count is read only while frozen (R5). The counter's first stage is a toggle flop and the
only flop on the gated dout (C1), so a freeze that lands on a dout edge costs at most one count.
dout as a clock (R10): shortest interval 2.28 ns, high 1.67 ns, low 0.62 ns at ff_hot
(func and dead benches, extracted core); vq_ctrl is timed at a 2.0 ns period.

## 6 Dead time and count rate

The dead time is the least delay, from a first photon's avalanche onset, at which a second
photon gives its own dout pulse (benches/lib/deadtime.cmd, bisected to 10 ps). A photon that
comes during the reset is held by the SPAD and counted once the first pulse ends, so dout's
shortest interval is longer than the dead time. The counted rate follows the non-paralysable
rule m = n / (1 + n tau).

Dead time against vctl at the five corners (extracted core, schematic blocks; design/dead_vctl.sp,
`make dead-vctl`, run 2026-12-23; doc/model.md), in ns:

| vctl (V) | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 0 | 99.31 | 178.42 | 56.69 | 75.05 | 126.11 |
| 0.4 | 96.64 | 178.28 | 36.09 | 74.92 | 86.05 |
| 0.5 | 65.32 | 174.92 | 12.90 | 72.28 | 25.74 |
| 0.6 | 18.33 | 87.86 | 6.23 | 37.04 | 10.87 |
| 0.7 | 8.158 | 21.86 | 3.842 | 11.81 | 6.207 |
| 0.85 | 4.001 | 7.373 | 2.425 | 4.548 | 3.761 |
| VDD | 2.1355 | 3.8128 | 1.4304 | 1.7421 | 2.6921 |

The ff_hot points from 0.6 V up come from a rerun outside signoff (the sweep's run stopped on
'timestep too small' at 0.6 V; doc/model.md). Most of the range lies between 0.5 and 0.85 V;
vctl drives gates only.

The behavioural model (model/vq_pixel.va, OpenVAF) takes its parameters at each corner from the
transistor pixel: detection delay, hold-off at seven vctl points, reset width, the reset's
anode fall, dout's fall and the delay of a photon held in the reset. Its dead time is not a
parameter; the model bench (model/run_model.py) bisects it on the model by the same definition
and compares it with the pixel's. Model against transistors at vctl = VDD, and the model's count
error against m = n / (1 + n tau) with its own tau, worst over 1, 3, 10, 30 and 100 Mcps (20,000
fixed-seed Poisson photons each), from the bench's runs of 2026-12-23 (doc/model.md; the CI run's
figures are in section 7):

| corner | pixel tau (ns) | model tau (ns) | dead time error | count error (worst rate) |
|---|---|---|---|---|
| tt | 2.1355 | 2.1436 | 0.38 % | 0.36 % (100 Mcps) |
| ss_cold | 3.8128 | 3.8506 | 0.99 % | 1.20 % (100 Mcps) |
| ff_hot | 1.4304 | 1.4311 | 0.05 % | 0.19 % (30 Mcps) |
| sf_cold | 1.7421 | 1.7502 | 0.46 % | 0.18 % (100 Mcps) |
| fs_hot | 2.6921 | 2.7002 | 0.30 % | 0.57 % (100 Mcps) |

At the longest dead time (vctl = 0 V, tt) the model's tau is 99.28 ns and its count error at
most 0.62 % up to 100 Mcps (model, `make model-curve`). On the transistors, 520 photons at
100 Mcps counted 424 against the rule's 427 (0.70 %, stream bench at tt, extracted core), and
vq_ctrl's count equalled dout's 424 rising edges.

## 7 Electrical characteristics

The table lists every row of the specification with its limit, the typical-corner figure, the
worst figure over the corners (tt; ss_cold 1.08 V -20 C; ff_hot 1.32 V 85 C; sf_cold 1.32 V
-20 C; fs_hot 1.08 V 85 C; VB 1.5 V) and the corner where it occurs, its source and status.

<!-- results: begin -->
Generated by doc/results.py from .ci/run on a clean clone of commit d910715 (2026-12-23, empty HOME, CI=true, 8 cores): exit 0, SIGNOFF OPEN (vilqar, 21 of 22 rows met) and SIGNOFF PASS (vilqar_core), 32.5 minutes. Worst: the highest figure against
an upper limit, the lowest against a lower one, over the corners that the row names.

| row | limit | tt | worst (corner) | source | status |
|---|---|---|---|---|---|
| detection_delay | <= 200 ps | 189.1 ps | 238.7 ps (ss_cold) | extracted core, schematic blocks | open (signoff/pending) |
| anode_rise | <= 500 ps | 351 ps | 446 ps (ss_cold) | extracted core, schematic blocks | met |
| gate_to_well | <= 1.5 V | 1.446 V | 1.497 V (sf_cold) | extracted core, schematic blocks | met |
| gate_to_well_sequencing | <= 1.5 V | 1.437 V | 1.477 V (ff_hot) | extracted core, schematic blocks | met |
| charge_ratio | <= 0.75 | 0.5742 | 0.6992 (ss_cold) | extracted core, schematic blocks | met |
| charge_ratio_stretch | <= 0.6 (stretch) | 0.5742 | 0.6992 (ss_cold) | extracted core, schematic blocks | missed (stretch, gates nothing) |
| threshold | <= 300 mV | 200.2 mV | 279.4 mV (sf_cold) | extracted | met |
| threshold_sigma_code0 | <= 12 mV | 1.584 mV | 1.584 mV (tt, sigma of 30 samples) | extracted | met |
| threshold_sigma_code7 | <= 12 mV | 1.568 mV | 1.568 mV (tt, sigma of 30 samples) | extracted | met |
| idle_output | <= 100 mV | 0.725 mV | 46.14 mV (ff_hot) | extracted core, schematic blocks | met |
| dead_time_min | <= 5 ns | 2.135 ns | 3.813 ns (ss_cold) | extracted core, schematic blocks | met |
| dead_time_max | >= 40 ns | 99.31 ns | 56.67 ns (ff_hot) | extracted core, schematic blocks | met |
| count_rate | <= 3 % | 0.3603 % | 1.202 % (ss_cold) | model (fitted per corner to the pixel, extracted core) | met |
| model_dead_time | <= 10 % | 0.3779 % | 0.9904 % (ss_cold) | model (fitted per corner to the pixel, extracted core) | met |
| supply_current | <= 20 uA | 6.85 uA | 6.85 uA (tt) | extracted core, schematic blocks | met |
| function | <= 0 | 0 | 0 (every corner) | extracted core, schematic blocks | met |
| function_stream | <= 3 % | 0.7026 % | 0.7026 % (tt) | extracted core, schematic blocks | met |
| startup | <= 1000 ns | 3.16 ns | 20.27 ns (ff_hot) | extracted core, schematic blocks | met |
| ctrl_bench | <= 0 | 0 | 0 (tt) | RTL (Icarus) | met |
| ctrl_reset | <= 0 | 0 | 0 (tt) | RTL (Icarus) | met |
| ctrl_setup | >= 0 ns | 0.3442 ns | 0.3442 ns (tt) | routed (OpenROAD) | met |
| ctrl_hold | >= 0 ns | 0.1229 ns | 0.1229 ns (tt) | routed (OpenROAD) | met |
| ctrl_route | <= 0 | 0 | 0 (tt) | routed (OpenROAD) | met |
| core_threshold | <= 300 mV | 200.2 mV | 279.4 mV (sf_cold) | extracted (vq_core alone) | met |
<!-- results: end -->

Definitions: detection_delay, avalanche onset (bench SPAD latch state at 0.5) to qg at VDD/2;
anode_rise, onset to the anode at 90% of VDD; charge_ratio, junction charge with active quench
over passive quench on the same bench SPAD (100 fF, Vbd 10 V, 2 kOhm, 50 uA latch); threshold,
the anode voltage at which qg crosses VDD/2 at the trimmed code; idle_output, VDD minus qg
with 1 nA of junction leakage; supply_current, mean I(VDD) plus mean I(VB) at 10 Mcps;
function, dout pulses against the rule over a fixed pattern through every mode; startup, from
the supplies at 90% to armed.

## 8 Typical curves

Each figure names its source and run.

![one avalanche at tt](img/quench.png)

Figure 1. One avalanche at tt, active against passive quench on the same bench SPAD: anode, qg
and junction charge (extracted core, schematic blocks; aqar bench at tt, `make plots`).

![threshold over corners and codes](img/threshold.png)

Figure 2. Detection threshold VM at the eight trim codes over the five corners (schematic,
design/gmid.py, design/tables/vm_codes.txt). The trim moves VM by 2 to 6 mV from code 0 to 7;
the corners move it by 180 mV.

![dead time against vctl](img/dead_vctl.png)

Figure 3. Dead time against vctl at the five corners (extracted core, schematic blocks;
`make dead-vctl`, the table of section 6).

![count rate](img/count_rate.png)

Figure 4. The model's counted rate against the non-paralysable curve with its own dead time,
at both ends of vctl (model at tt, `make model-curve`).

![hold-off against vctl](img/holdoff.png)

Figure 5. The monostable's hold-off against vctl (schematic, design/delay.py; tt, ff_hot,
fs_hot, ss_cold, sf_cold tables).

## 9 Layout

![vq_core layout](img/vq_core_layout.png)

vq_core (24.9 x 30.0 um, 51 devices): the rhigh string with the nw MIM over it at the left,
the switch tree and shifters above it, MN1, MP1, MN2, the keeper and the quench block at the
right, a substrate ring round it all. Drawn by layout/vq_core.py from the kit's PCells; DRC 0
errors and LVS match in signoff/vilqar_core.toml (`make layout-png` draws the picture).
vq_ctrl: 121 cells, 2400 um^2 of cells, routed in a 75 x 75 um core with 0 violations (routed,
`ctrl_flow`). vq_pq, vq_buf, vq_mono and vq_gates are not drawn.

## 10 Sign-off

`make test` (what .ci/run calls) runs pytest and `signoff run` on signoff/vilqar.toml and
signoff/vilqar_core.toml. Only a last line of SIGNOFF PASS is signed off; open items are in
signoff/pending, each with its figure and reason.
