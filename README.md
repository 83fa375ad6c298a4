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
LVS) and simulated extracted inside the whole pixel. A logic block, vq_ctrl (SystemVerilog),
holds the trim code and mode bits in a serial register and counts dout's pulses in a 12-bit
saturating counter; it runs beside the transistors in the functional benches and through the
kit's stock OpenROAD flow. A Verilog-A model (OpenVAF), fitted per corner to the transistor
pixel, carries the long count-rate records.

The datasheet is `docs/datasheet.md`.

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
  dout, sclk, sdi, sload, rst_n ---> vq_ctrl (rtl/vq_ctrl.sv) ---> t2..t0, aq_en, ar_en,
                                     pq_en, count[11:0], sdo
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

Sources: **extracted core** — vq_core drawn (layout/vq_core.py), extracted by signoff (Magic,
C only) and simulated inside the whole pixel, whose other blocks (vq_pq, vq_buf, vq_mono,
vq_gates) are schematics with estimated wire loads; **extracted** — vq_core alone (threshold
rows: the trim search's replica core); **model** — model/vq_pixel.va, fitted per corner by the
model bench; **RTL** and **routed** — vq_ctrl in Icarus and through OpenROAD. The same table is
in the datasheet (docs/datasheet.md, section 7); both are written by docs/results.py.

<!-- results: begin -->
<!-- results: end -->

RUN_NOTE

Figures in docs/img: `quench.png`, one avalanche at tt, active against passive quench (extracted
core; the aqar bench's run at tt, by `make plots`); `threshold.png`, VM at the eight trim codes
over the corners (schematic, design/gmid.py); `holdoff.png`, the monostable's hold-off against
vctl at the five corners (schematic, design/delay.py); `count_rate.png`, the
model's count rate against the non-paralysable curve at both dead-time ends (model, tt,
`make model-curve`); `dead_vctl.png`, the dead time against vctl at the five corners
(extracted core, `make dead-vctl`; docs/model.md); `vq_core_layout.png`, the drawn
core (`make layout-png`).

![one avalanche at tt](docs/img/quench.png)

## Commands

Two commands do all set-up on a fresh machine of this kind (ngspice 45, Magic, Netgen, KLayout
with its Python ($PYTHON_EXE), Icarus 13 at /usr/local/bin, OpenVAF, OpenROAD with ORFS in
$FLOW_HOME, Yosys, the IHP SG13G2 kit under $PDK_ROOT and `signoff` installed; Python packages
go into build/venv, gdstk for the layout into build/pylayout):

    make pixel    # main job: the whole pixel at the typical corner, through the func pattern
    make test     # the tests: pytest, then signoff run on both configurations (what .ci/run calls)

Others: `make layout` (layout/vq_core.py into build/gds/vq_core.gds), `make layout-png`,
`make tables` (design/gmid.py, design/delay.py, design/detect.py into design/tables/),
`make stimuli` (model/photons.py: the committed Poisson photon stimuli in benches/stim/),
`make cosim` (vq_ctrl compiled by Icarus for d_cosim in func and stream), `make ctrl-tb`,
`make ctrl-flow` (vq_ctrl's bench and ORFS flow into build/), `make model-curve`,
`make dead-vctl`, `make model-plots` (long sweeps outside CI, docs/model.md),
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
width; caught by anode_rise), `tests/faults/mono_holdoff_cap.patch` (vq_mono's hold-off
capacitor at twice its size: the model's fitted hold-off and every dead time grow; caught by
dead_time_min), `tests/faults/ctrl_q0_negedge.patch` (vq_ctrl's first stage on the wrong edge
of the gated dout; caught by ctrl_bench) and `tests/faults/core_nw_tie_via.patch` (MP1's well
tie without its via; caught by LVS in vilqar_core.toml).

## Layout of the repository

- `ip/`: one block a file, hand-written SPICE subcircuits, each size with its reason.
- `benches/`: plain ngspice decks (aqar, thresh, idle, dead, func, stream, supply, startup);
  `benches/lib/`: the bench SPAD, the bench frame, vq_ctrl's d_cosim frame, and the shared
  command files (trim search, dead-time bisection, gate-to-well, armed check, counter read);
  `benches/stim/`: generated photon stimuli; `benches/post/`: the stream's post script;
  `benches/ctrl/`: vq_ctrl's self-checking Icarus bench and its behavioural pixel;
  `benches/cosim/`: vq_ctrl packed into one input and one output vector for d_cosim.
- `rtl/vq_ctrl.sv`: the configuration register and counter. `flow/`: its ORFS configuration,
  SDC and the flow script.
- `design/`: the gm/ID, delay and detection table generators and their tables;
  `design/crossings.toml`: the crossing corners (outside CI).
- `layout/`: the core's gdstk script and its picture generator.
- `model/`: the Verilog-A model, its command bench and fixed-seed Poisson photon streams.
  `meas/`: measurement code (edges, pulses, the non-paralysable rule, charge, wrdata
  reading), tested in `tests/`. `docs/`: the datasheet, the review table, the design failures,
  their plots (docs/plots.py) and the results table's generator (docs/results.py).
- `signoff/`: the two configurations, the locked limits' copies, the pending list.
- `tests/faults/`: the planted faults (patches).
