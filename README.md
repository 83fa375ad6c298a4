# Vilqar

Vilqar is analog IP, an active-quench, active-reset (AQAR) front end for one SPAD pixel of a
direct time-of-flight imager. It is built in IHP SG13G2 with sg13_lv MOS, kit resistors and MIM
capacitors, and works from 1.08 to 1.32 V (1.2 V typical) and -20 to 85 C, with an n-well bias
rail VB of at most 1.5 V. A detection inverter with a low switching point catches the avalanche
early and turns on a quench PMOS that lifts the anode with charge from the supply, so the
junction carries far less charge than under passive quench. The inverter is a wide NMOS sized by
gm/ID against a long, narrow PMOS whose own n-well a 3-bit rhigh string trims above VDD. A
current-starved monostable sets the hold-off and the reset from one control pin. The detector,
its bias string and the quench and reset devices (vq_core) are drawn, checked and simulated
extracted inside the whole pixel. A logic block, vq_ctrl, holds the trim code and mode bits and
counts dout's pulses, and a Verilog-A model fitted per corner carries the long count-rate
records.

The datasheet is doc/datasheet.md.

## 1 Block diagram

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

![vq_core layout, 24.9 x 30.0 um](doc/img/vq_core_layout.png)

The drawn core measures 24.9 x 30.0 um (`make layout-png`, from layout/vq_core.py).

## 2 Results

The table gives every row of the specification with its typical and worst figure. The sources
are the **extracted core** (vq_core drawn and extracted with C only, simulated inside the pixel
whose other blocks are schematic), **extracted** (the trim search's replica, vq_core alone), the
**model** (model/vq_pixel.va, fitted per corner by the model bench), and the logic's **RTL**
(Icarus) and **routed** block (OpenROAD). The same table is in the datasheet, section 6. Both
are written by doc/results.py from one CI run.

<!-- results: begin -->
<!-- results: end -->

The threshold at codes 0 and 7 follows, from the same run. The trim moves it by only 1.8 to
6.8 mV against 180 mV over the corners, and every threshold row is met without it (datasheet,
section 6).

<!-- threshold: begin -->
<!-- threshold: end -->

CI_SUMMARY

## 3 Commands

Two commands do all set-up on a fresh machine of this kind and run the main job and the tests.

    make pixel    # the whole pixel at the typical corner, through the func pattern
    make test     # pytest, then signoff run on both configurations (what .ci/run calls)

The machine must have ngspice 45, Magic, Netgen, KLayout with its Python ($PYTHON_EXE), Icarus
13 at /usr/local/bin, OpenVAF, OpenROAD with ORFS in $FLOW_HOME, Yosys, the IHP SG13G2 kit under
$PDK_ROOT and `signoff`. Python packages go into build/venv and gdstk for the layout into
build/pylayout. The other targets are listed below.

| target                      | does                                                                |
|-----------------------------|---------------------------------------------------------------------|
| `make layout`               | draws build/gds/vq_core.gds (layout/vq_core.py)                      |
| `make layout-png`           | the layout picture doc/img/vq_core_layout.png                       |
| `make tables`               | the gm/ID, delay and detection tables in design/tables/             |
| `make stimuli`              | the committed Poisson photon stimuli in tests/cases/stimuli/        |
| `make cosim`                | vq_ctrl compiled by Icarus for d_cosim in func and stream           |
| `make ctrl-tb`, `ctrl-flow` | vq_ctrl's bench and its ORFS flow, into build/                      |
| `make plots`, `vdd-curve`   | the datasheet's figures from the aqar bench and the tables          |
| `make model-curve`, `dead-vctl`, `model-plots` | the long sweeps outside CI (doc/model.md)        |
| `make crossings`            | the crossings outside CI (doc/crossings.md)                         |
| `make unit`, `make signoff` | the two halves of `make test`                                       |

While designing, one bench runs at one corner with `signoff sim signoff/vilqar.toml BENCH
--corner tt --samples 0` (`--schematic` puts the core's schematic in place of its extraction).

## 4 Sign-off

The project needs the `signoff` tool, which is installed on this kind of machine (`signoff
help`). It judges every row of the locked limits over the five corners and mismatch, and the
drawn core's DRC, LVS and extraction. The project writes no runner, parser or judge of its own
for what it checks. signoff/vilqar.toml (kind models) holds the whole pixel with vq_core
extracted, and signoff/vilqar_core.toml (kind analog) holds vq_core alone with the row
core_threshold. Only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending with its figure and reason, and the list
prints in every CI run.

The planted faults are patches applied to a copy, each opening with the words that it is a
deliberate test bug.

| patch                                  | slip                                            | caught by       |
|----------------------------------------|-------------------------------------------------|-----------------|
| tests/faults/buf_armed_pulldown.patch  | vq_buf's armed pull-down at a tenth of its width | anode_rise      |
| tests/faults/mono_holdoff_cap.patch    | vq_mono's hold-off capacitor at twice its size (the model's fitted hold-off moves with it) | dead_time_min |
| tests/faults/ctrl_q0_negedge.patch     | vq_ctrl's first stage on the wrong edge of the gated dout | ctrl_bench |
| tests/faults/core_nw_tie_via.patch     | MP1's well tie without its via                  | LVS (vilqar_core) |

## 5 Repository

The folders hold the following.

| folder          | contents                                                                 |
|-----------------|--------------------------------------------------------------------------|
| ip/             | one block a file, hand-written SPICE subcircuits                          |
| benches/        | plain ngspice decks; lib/ shared frames and command files; post/ the stream's post script; ctrl/ and cosim/ vq_ctrl's Icarus bench and its d_cosim wrapper |
| rtl/            | vq_ctrl (SystemVerilog)                                                  |
| flow/           | vq_ctrl's ORFS configuration, SDC and flow script                        |
| design/         | the gm/ID, delay and detection table generators and their tables; the crossing and sweep configurations |
| layout/         | the core's gdstk script and its picture generator                        |
| model/          | the Verilog-A model, its command bench and the Poisson photon generator  |
| meas/           | measurement code, tested in tests/                                       |
| doc/            | the datasheet, the review table, the design failures, the attempt records and the plot and table generators |
| signoff/        | the configurations, the locked limits' copies and the pending list       |
| tests/          | pytest tests; cases/ the inputs written here (the stimuli among them); faults/ the planted faults |

The review table is doc/design_review.rst and the design failures are in doc/failures.md. Every
test input was written here, so tests/fixtures/ (for files taken from elsewhere) does not exist.
