# Vilqar

Vilqar is analog IP: an active-quench, active-reset (AQAR) front end for one SPAD pixel of a
direct time-of-flight imager, in IHP SG13G2 (sg13_lv MOS, kit resistors and MIM), VDD 1.2 V
(1.08 to 1.32 V), -20 to 85 C, with an n-well bias rail VB of at most 1.5 V. A detection
inverter with a low switching point (a wide NMOS sized by gm/ID against a long, narrow PMOS
whose own n-well is trimmed above VDD by a 3-bit rhigh string) catches the avalanche early and
turns on a quench PMOS that lifts the anode with charge from the supply, so the junction
carries less charge than under passive quench. A current-starved monostable sets the hold-off
(the dead time, from under 4 ns to 57 ns and more, from one control pin) and the reset. The
detector, its bias string and the quench and reset devices (vq_core) are drawn, checked (DRC,
LVS) and simulated extracted inside the whole pixel.

The requirement is the specification's (its limits are locked in
`signoff/vilqar.limits.toml`); the blocks, ports and node names are in `docs/ports.md`, the
review table in `docs/review.md`, the design failures in `docs/failures.md`.

## Block diagram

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
```

![vq_core layout, 24.9 x 30.0 um](docs/img/vq_core_layout.png)

The drawn core (`make layout-png`, from build/gds/vq_core.gds): the rhigh string with the nw
MIM over it at the left, the switch tree and shifters above it, MN1, MP1, MN2, the keeper and
the quench block at the right, a substrate ring round it all.

Pins of `vilqar_pixel`: anode dout vctl vpq t0 t1 t2 aq_en ar_en pq_en vdd vb vss. Modes:
AQ+AR (aq_en = ar_en = 1, pq_en = 0); PQ comparison (aq_en = ar_en = 0, pq_en = 1, vpq set
for >= 100 kOhm); held (ar_en = 0: the pixel stays quenched after one more detection; setting
ar_en again runs one reset). vctl: 0 V (longest dead time, set by the monostable's floor
timer alone) to VDD (shortest). Trim code k = t2 t1 t0 sets nw = VDD + k/9 (VB - VDD); the code
nearest a 200 mV threshold is chosen.

Datasheet rules: VB >= VDD at all times (VB up first, down last); the SPAD cathode up last
and down first, at <= 0.1 V/us. A pixel held from power-up (ar_en = 0) may come up quenched and
counts nothing until ar_en is set once (its power-up reset runs only with ar_en high).

## Results

Source of every figure below: **extracted core** — vq_core drawn (layout/vq_core.py), extracted
by signoff (Magic, C only) and simulated inside the whole pixel, whose other blocks (vq_pq,
vq_buf, vq_mono, vq_gates) are schematics with estimated wire loads; nothing here is from the
model (not built yet). Run: `.ci/run` (`make test`: pytest, then `signoff run` on both
configurations) on a clean clone of commit 0c85c15, 2026-12-23, empty HOME, 8 cores, 26.9
minutes, exit 0 (an earlier run on 172d147, before supply's step limit went from 100 to 150 ps,
gave the same figures, supply 6.8501 uA, in 35.8 minutes). "worst" is the worst of the five
corners (tt, ss_cold, ff_hot, sf_cold, fs_hot) or the only corner that the row names. Rows
marked open are in signoff/pending.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| detection_delay (onset to qg at VDD/2) | <= 200 ps | 189.1 ps | 238.7 ps (ss_cold) | open: missed at ss_cold only, after three recorded attempts |
| anode_rise (onset to anode at 90% VDD) | <= 500 ps | 351.0 ps | 446.0 ps (ss_cold) | met |
| charge_ratio (AQ / PQ junction charge) | <= 0.75 | 0.574 | 0.699 (ss_cold) | met |
| charge_ratio_stretch | <= 0.60 (stretch) | 0.574 | 0.699 (ss_cold) | missed at ss_cold and fs_hot (stretch, gates nothing) |
| gate_to_well (event, trimmed code and code 7) | <= 1.5 V | 1.446 V | 1.497 V (sf_cold) | met |
| gate_to_well_sequencing (power-up and -down, code 7) | <= 1.5 V | 1.437 V | 1.477 V (ff_hot) | met |
| threshold (after trim) | <= 300 mV | 200.2 mV | 279.4 mV (sf_cold) | met |
| threshold_sigma_code0 / code7 (30 samples) | <= 12 mV | 1.58 / 1.57 mV | (tt only) | met |
| idle_output (droop, 1 nA leakage, 25 us) | <= 100 mV | 0.73 mV | 46.1 mV (ff_hot) | met |
| dead_time_min (vctl = VDD) | <= 5 ns | 2.14 ns | 3.81 ns (ss_cold) | met |
| dead_time_max (vctl = 0 V) | >= 40 ns | 99.3 ns | 56.7 ns (ff_hot; 178.5 ns at ss_cold) | met |
| function (fixed pattern, every mode) | 0 errors | 0 | 0 (every corner) | met |
| function_stream (520 photons, 100 Mcps) | <= 3 % | 0.70 % | (tt only) | met |
| supply_current (10 Mcps, worst of both dead times) | <= 20 uA | 6.85 uA (4.05 uA at vctl = 0 V) | (tt only) | met |
| startup (from supplies at 90% to armed) | <= 1000 ns | 3.2 ns | 20.3 ns (ff_hot) | met |
| core_threshold (vq_core alone, extracted; vilqar_core.toml) | <= 300 mV | 200.2 mV | 279.4 mV (sf_cold) | met; DRC 0 errors, LVS match (SIGNOFF PASS) |
| count_rate, model_dead_time (model) | <= 3 %, <= 10 % | | | open: the model is not built |
| ctrl_bench, ctrl_reset, ctrl_setup, ctrl_hold, ctrl_route (logic) | | | | open: vq_ctrl is not built |

Both planted faults were caught in that run (anode_rise by the vq_buf slip; LVS by the core's
missing via). Crossings outside CI (six more corners, docs/crossings.md): every figure met but
detection_delay at ss/1.08 V/-20 C with fast passives (238.7 ps) and sf/1.08 V/-20 C (226.8 ps).

Figures in docs/img: `quench.png`, one avalanche at tt, active against passive quench (extracted
core; the aqar bench's run at tt, by `make plots`); `threshold.png`, VM at trim codes 0 and 7
over the corners (schematic, design/gmid.py); `holdoff.png`, the monostable's hold-off and
reset against vctl at the five corners (schematic, design/delay.py); `vq_core_layout.png`, the
drawn core (`make layout-png`).

![one avalanche at tt](docs/img/quench.png)

## Commands

Two commands do all set-up on a fresh machine of this kind (ngspice 45, OpenVAF, Magic, Netgen,
KLayout with its Python ($PYTHON_EXE), the IHP SG13G2 kit under $PDK_ROOT and `signoff`
installed; Python packages go into build/venv, gdstk for the layout into build/pylayout):

    make pixel    # main job: the whole pixel at the typical corner, through the func pattern
    make test     # the tests: pytest, then signoff run on both configurations (what .ci/run calls)

Others: `make layout` (layout/vq_core.py into build/gds/vq_core.gds), `make layout-png`,
`make tables` (design/gmid.py, design/delay.py, design/detect.py into design/tables/),
`make stimuli` (model/photons.py: the committed Poisson photon stimuli in benches/stim/),
`make plots`, `make unit`, `make signoff`, `make crossings` (outside CI: docs/crossings.md).
One bench at one corner while designing: `signoff sim signoff/vilqar.toml BENCH --corner tt
--samples 0` (`--schematic` for the core's schematic in place of its extraction).

## Sign-off

The project needs the `signoff` tool (installed on this machine kind; `signoff help`). It
judges every row of the locked limits over the five corners and mismatch, and the drawn core's
DRC, LVS and extraction; the project writes no runner, parser or judge of its own for what it
checks. Two configurations: `signoff/vilqar.toml` (kind models: the whole pixel, vq_core
extracted) and `signoff/vilqar_core.toml` (kind analog: vq_core alone, row core_threshold).
Only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, each with its figure and reason; the list prints in every
CI run. Planted faults (each a patch applied to a copy, whose first lines say it is a deliberate
test bug): `tests/faults/buf_armed_pulldown.patch` (vq_buf's armed pull-down at a tenth of its
width; caught by anode_rise) and `tests/faults/core_nw_tie_via.patch` (MP1's well tie without
its via; caught by LVS).

## Layout of the repository

- `ip/`: one block a file, hand-written SPICE subcircuits, each size with its reason.
- `benches/`: plain ngspice decks (aqar, thresh, idle, dead, func, stream, supply, startup);
  `benches/lib/`: the bench SPAD, the bench frame, and the shared command files (trim search,
  dead-time bisection, gate-to-well, armed check); `benches/stim/`: generated photon stimuli;
  `benches/post/`: the stream's post script.
- `design/`: the gm/ID, delay and detection table generators and their tables;
  `design/crossings.toml`: the crossing corners (outside CI).
- `layout/`: the core's gdstk script and its picture generator.
- `model/photons.py`: fixed-seed Poisson photon streams. `meas/`: measurement code (edges,
  pulses, the non-paralysable rule, charge, wrdata reading), tested in `tests/`.
- `signoff/`: the two configurations, the locked limits' copies, the pending list.
- `tests/faults/`: the planted faults (patches).
