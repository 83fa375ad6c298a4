# Vilqar

Vilqar is analog IP: an active-quench, active-reset (AQAR) front end for one SPAD pixel of a
direct time-of-flight imager, in IHP SG13G2 (sg13_lv MOS, kit resistors and MIM), VDD 1.2 V
(1.08 to 1.32 V), -20 to 85 C, with an n-well bias rail VB of at most 1.5 V. A detection
inverter with a low switching point (a wide NMOS sized by gm/ID against a long, narrow PMOS
whose own n-well is trimmed above VDD by a 3-bit rhigh string) catches the avalanche early and
turns on a quench PMOS that lifts the anode with charge from the supply, so the junction
carries less charge than under passive quench. A current-starved monostable sets the hold-off
(the dead time, 5 to 40 ns and beyond, from one control pin) and the reset.

The requirement is the specification's (its limits are locked in
`signoff/vilqar.limits.toml`); the blocks, ports and node names are in `docs/ports.md`, the
review table in `docs/review.md`, the design failures in `docs/failures.md`.

## Block diagram

```
  cathode = Vbd + VDD --[ SPAD ]-- anode (pin)
  anode --+-- vq_det    MN1 wide / MP1 long in its own n-well nw; MPU restores qg (rstb low)
          +-- vq_quench MP2 (gate qg) in series with MP3 (gate aqb), to VDD
          +-- vq_reset  MN2 (gate rsn) to VSS; keeper MNK (gate qg) while armed
          +-- vq_pq     MN4, gate = vpq through a transmission gate when pq_en
  qg ---> vq_buf   ---> det (to vq_mono), dout (pin, 20 fF)
  det, ar_en, vctl ---> vq_mono  hold-off, then reset until qg is restored ---> rst
  rst, aq_en, ar_en --> vq_gates sole driver of aqb, rsn, rstb, break-before-make
  vb, t0..t2 ---------> vq_nwbias 9 rhigh units VB..VDD, PMOS tap tree, level shifters ---> nw
  vq_core = vq_det + vq_nwbias + vq_quench + vq_reset (the part to be drawn)
  vilqar_pixel = vq_core + vq_pq + vq_buf + vq_mono + vq_gates
```

Pins of `vilqar_pixel`: anode dout vctl vpq t0 t1 t2 aq_en ar_en pq_en vdd vb vss. Modes:
AQ+AR (aq_en = ar_en = 1, pq_en = 0); PQ comparison (aq_en = ar_en = 0, pq_en = 1, vpq set
for >= 100 kOhm); held (ar_en = 0: the pixel stays quenched after one more detection; setting
ar_en again runs one reset). vctl: 0.38 V (longest dead time) to VDD (shortest). Trim code
k = t2 t1 t0 sets nw = VDD + k/9 (VB - VDD); the code nearest a 200 mV threshold is chosen.

Datasheet rules: VB >= VDD at all times (VB up first, down last); the SPAD cathode up last
and down first, at <= 0.1 V/us.

## Results

RESULTS_TABLE

## Commands

Two commands do all set-up on a fresh machine of this kind (ngspice 45, the IHP SG13G2 kit
under $PDK_ROOT and `signoff` installed; Python packages go into build/venv):

    make pixel    # main job: the whole pixel at the typical corner, through the func pattern
    make test     # the tests: pytest on the measurement code, then signoff run (what .ci/run calls)

Others: `make tables` (design/gmid.py, design/delay.py: gm/ID, VM over corners, starved
delays, into design/tables/), `make stimuli` (model/photons.py: the committed Poisson photon
stimuli in benches/stim/), `make unit`, `make signoff`. One bench at one corner while
designing: `signoff sim signoff/vilqar.toml BENCH --corner tt --samples 0`.

## Sign-off

The project needs the `signoff` tool (installed on this machine kind; `signoff help`). It
judges every row of the locked limits over the five corners and mismatch; the project writes
no runner, parser or judge of its own for what it checks. Only a last line of
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, each with its figure and reason; the list prints in every CI run.

## Layout of the repository

- `ip/`: one block a file, hand-written SPICE subcircuits, each size with its reason.
- `benches/`: plain ngspice decks (aqar, thresh, idle, dead, func, stream, supply, startup);
  `benches/lib/`: the bench SPAD, the bench frame, and the shared command files (trim search,
  dead-time bisection, gate-to-well, armed check); `benches/stim/`: generated photon stimuli;
  `benches/post/`: the stream's post script.
- `design/`: the gm/ID and delay table generators and their tables.
- `model/photons.py`: fixed-seed Poisson photon streams. `meas/`: measurement code (edges,
  pulses, the non-paralysable rule, charge, wrdata reading), tested in `tests/`.
- `signoff/`: the configuration, the locked limits' copy, the pending list.
