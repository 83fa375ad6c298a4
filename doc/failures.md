# Design failures

Each failure met while designing, with its cause and its fix. Figures are from schematic runs
(`signoff sim signoff/vilqar.toml BENCH --corner C --samples 0`) unless a line says otherwise.

## Detector and threshold

- **MN1 at L = 0.13 um: VM ~405 mV at sf_cold.** Cause: the kit's halo implant raises the
  short-channel NMOS threshold (at VGS = 0.3 V an L = 0.13 um device carries ~75x less current
  per square than one at L = 0.5 um). Fix: MN1 at L = 0.5 um (VM 284 mV at sf_cold code 7),
  which also gives W*L = 3 um^2 for matching.
- **MP1 with its gate on VSS (a plain load): VM ~480 mV at sf_cold.** Fix: MP1's gate on the
  anode (a true ratioed inverter), with the longer MN1.
- **Detection delay over 200 ps at every corner (attempt 1 of the detection_delay row).**
  Onset to qg at VDD/2: 249 ps tt, 292 ps ss_cold with the single-stage detector. Cause: at VM
  MN1 carries only MP1's ~1 uA; discharging the ~30 fF quench gate needs ~200 uA, which MN1
  reaches only with the anode near 0.4 to 0.5 V, 110 to 160 ps after onset on this SPAD's ramp;
  MN1's gate-drain overlap also couples the anode's rise into qg. Tried in scratch benches:
  a two-stage detector (light inner node, skewed buffers): 258 ps tt, 326 ps ss_cold, worse at
  the slow corners because the first buffer trips late at 1.08 V; a cascode on MN1: 293 ps tt;
  MP1's gate through 50 to 100 kOhm: 10 to 15 ps better at tt, none at ss_cold; a wider MN1
  with a stronger MP1: no change (the coupling current scales with width too). Open: the row
  stays in signoff/pending with its figures; a different detection principle is needed.
- **A positive-feedback NMOS stronger than MPU locked the detector up** (scratch, two-stage
  variant): it started in the fired state and could not be reset. Rule kept for later
  variants: any feedback device on the detector node is weaker than MPU.
- **Detection delay 243 ps at ss_cold, 197 to 198 ps at tt and fs_hot (attempt 2 of the
  detection_delay row).** Changed (R11): the keeper MNK and the bulk of the quench width (MP4,
  9 um) on `armed`, vq_buf's second stage; a light MP2 (4.5 um) on qg; MN1 12/0.5 um, MP1
  0.15/2 um. Onset to qg at VDD/2 (aqar, schematic, commit bc97986): tt 197.4, ss_cold 243.3,
  ff_hot 162.9, sf_cold 194.6, fs_hot 197.9 ps. Analysis (`python3 design/detect.py --aqar` on
  those runs; Cp = the junction's charge up to the crossing over the anode voltage, less the
  100 fF junction; ramp = the bench SPAD's own ramp to that voltage at that Cp, from
  design/tables/detect_*.txt), per corner in the order above: anode at qg's crossing 0.537,
  0.569, 0.511, 0.589, 0.479 V; Cp 61, 56, 62, 59, 64 fF; ramp 192, 235, 160, 189, 193 ps. All
  but 3 to 9 ps of the delay is the anode's own ramp: once MN1 carries 100 to 200 uA, qg swings
  in a few ps. The delay is set by the anode voltage at which MN1 carries that current and by
  the anode's capacitance, of which MN1's gate is a large part (27 fF at 0.35 V, 46 fF at
  0.5 V, design/tables/detect_ss_cold.txt).
- **Detection delay 233 ps at ss_cold (attempt 3 of the detection_delay row; met at the other
  four corners).** Changed, from design/tables/detect_*.txt: MN1 at L 0.4 um, 16 um, ng 4 (at
  ss_cold and 0.5 V, 2.83 uA per fF of gate against 2.30 at L 0.5 um; VM 279 mV at sf_cold,
  code 7, with MP1 unchanged); MP2 3 um, MP4 10.5 um; vq_buf's first stage 0.3/2 um and
  second-stage NMOS 4 um (Quench and charge, below). Onset to qg at VDD/2 (aqar, schematic,
  commit 66793a2): tt 185.1, ss_cold 233.3, ff_hot 147.2, sf_cold 185.0, fs_hot 181.2 ps.
  Analysis as in attempt 2: anode at qg's crossing 0.503, 0.544, 0.462, 0.557, 0.441 V; Cp 65,
  60, 67, 63, 68 fF; ramp 180, 225, 144, 180, 177 ps; qg's own swing 3 to 8 ps. At ss_cold,
  200 ps needs the crossing at <= 0.50 V with this Cp, or Cp <= 43 fF at 0.544 V, while MN1's
  gate alone is 28 to 50 fF between 0.35 and 0.5 V (same table): more MN1 current costs about
  as much ramp as it saves. Scratch variants (aqar's AQ+AR event alone at ss_cold, schematic,
  on sizes near these): MN1 20/0.3 um with MP1 L 2.35 um, 233.2 ps, but idle droop 71.5 mV at
  ff_hot; MN1 20/0.4 um with MP1 L 1.35 um, 232.6 ps, anode rise +14 ps and 5 fC more junction
  charge; MP2 2 um with MP4 12 um, 230.8 ps, anode rise +5 ps; a 6 um second-stage NMOS, no
  gain. Out of reach at
  ss_cold with this detection principle on this SPAD: best figure 233.3 ps there; met at tt,
  ff_hot, sf_cold and fs_hot. With the later vq_buf (armed gated by aq_en, the keeper and
  dout on keep, so armed carries MP4 alone) the same sizes give 223.3 ps at ss_cold on the
  schematic and 238.7 ps with vq_core extracted (aqar, commit a3bd223): the drawn core adds
  ~15 ps there (its wiring: 7.5 fF on the anode, 3.0 fF on qg, from the extracted netlist).

## Quench and charge

- **Charge ratio 0.783 at ss_cold with MP2 6 um / MP3 15 um.** Cause: the quench edge (qg at
  VDD/2 to the anode at VDD - 0.1 V) took 158 ps at ss_cold. Fix: MP2 9 um (ng 6) and MP3
  30 um (ng 12): quench edge 126 ps at ss_cold, 114 ps at tt.
- **The passive-quench reference was taken from an unsettled pixel.** In PQ mode the detector
  recovers after power-up through MP1 alone (~1 uA): at the photon (20 ns) qg was still at
  0.92 V and the anode at 26 mV (tt), so Q_PQ came out low and the ratio high (0.753 at
  ss_cold). Fix: aqar's PQ photon comes at 60 ns and the bench checks that the pixel is armed
  (qg above 0.9 VDD, anode below 10 mV) before it; ratio 0.721 at ss_cold, 0.648 at tt.
- **MP4, two thirds of the quench width, joined the quench only after the anode was at 90%
  (ss_cold, attempt-2 sizes).** armed crossed VDD/2 246 ps after qg and the anode reached 90%
  at 480 ps, 20 ps inside the limit, on MP2 alone. Cause: vq_buf's first stage (0.3/0.6 um)
  lifted det only once qg was below ~0.2 V (its PMOS threshold at 1.08 V, -20 C), and slowly;
  then the 2 um second-stage NMOS pulled armed down against MP4's gate, the keeper and the
  anode's rise coupled through MP4. Fix: first stage 0.3/2 um, second-stage NMOS 4 um: armed
  122 ps after qg, anode at 90% at 441 ps (ss_cold; aqar, schematic, commit 66793a2; the armed
  timing from a scratch deck of aqar's event); ~2 fF more on qg cost ~3 ps of detection there.
- **The PQ reference took ~20 fC into MP2 and MP4 (R14).** In PQ mode MP3 is off, but qg and
  armed fell when the detector fired, so MP2 and MP4 turned on and the junction charged x,
  their channels and overlaps. Q_PQ (aqar, schematic, commit 66793a2): 237.9 fC at tt, 199.5 fC
  at ss_cold; 214.0 and 181.4 fC in a scratch copy with MP2's and MP4's gates held at VDD (the
  real reference 11% and 10% larger). Fixes: armed = !(det & aq_en), so MP4 stays off in PQ
  mode; the keeper on a net of its own, keep = !det (armed held high would have kept it on
  through the PQ event); MPX holds x at VDD, and aqar's PQ photon comes at 500 ns, once x is
  there (at 60 ns x was at ~0.25 V: still +5.9% at tt). Against a scratch copy with MP2's and
  MP4's gates at VDD (keeper as drawn), Q_PQ 208.41 against 208.04 fC at tt (+0.2%) and 175.90
  against 176.48 fC at ss_cold (-0.3%) (aqar, schematic, commit with the keep net).
- **A clean copy with the keeper off too read 201.7 fC at tt**: the keeper, linear while armed,
  adds its gate-channel charge (~7 fC) to the anode in both modes until keep falls. It is part
  of the anode's load in the AQ event too, so the reference keeps it.

## Monostable and gates

- **A Schmitt trigger on a slow timer node tripped at 0.06 to 0.3 V.** Cause: its feedback
  PMOS was too strong, so the ramp went into its slow tail. Fix: each timer node is read by a
  current-starved threshold stage (a PMOS against a weak fixed NMOS), then a Schmitt trigger.
- **A threshold stage pulled down by a vctl-gated NMOS tripped early at the low end** and
  shortened the longest hold-off. Fix: a fixed weak pull-down (0.15/10 um, gate VDD).
- **Range short at ff_hot (11 to 29 ns at vctl 0.22 to 0.30 V).** Cause: fixed logic delay
  dominated at vctl = VDD, and a starved NMOS at L >= 1 um gives only ~20x of current ratio.
  Fix: a stack of two 0.3/0.13 um starved NMOS (halo threshold and stack effect, ~70x) and a
  larger timing capacitor, so that the ramp dominates.
- **A diode-stacked booster leg did nothing at ss_cold** (two thresholds are ~1 V at 1.08 V):
  removed.
- **Shortest dead time 5.8 ns at ss_cold** (limit 5) with a single starved leg and 150 fF.
  Fix: the stack, 58 fF, faster enable and aqb drivers: 3.92 ns (scratch run, vctl = VDD).
- **The second hold-off came out shorter than the first**: the timing capacitor was not
  recharged within a short reset. Fix: a 2 um precharge PMOS.
- **The reset timeout (1.18 ns at ss_cold, 1.02 ns at fs_hot) ended a reset at about the moment
  det fell**, before `armed` rose (the reset path, rst up to armed up: 1.37 ns at ss_cold, 0.88 ns
  at tt), so MP3 could reopen with MP4 still on (R13). A 24 fF Cr alone gave only 1.75 ns (about
  0.6 ns of the timeout is fixed logic). Fix: MNRC 0.15/1 um (from 0.3/1) and Cr 4.4 x 4.4 um
  (29 fF, from 10 fF), no 1 ns cap: timeout 1.64 ns at tt, 2.65 ns at ss_cold, 1.66x (ff_hot)
  to 1.80x the path with the final vq_buf (design/delay.py; the dead bench: 1.68x at tt); 3 to
  7 ns at vctl = 0 V, 4 to 6 % of the hold-off.
- **The longest dead time spread from 57 ns (ff_hot) to ~67 us (ss_cold) at vctl = 0.38 V**
  (design/delay.py points): gate-voltage starving near threshold; the dead bench's bisection
  at ss_cold took 30 of CI's 31.6 minutes (R12). Fix: a floor timer bounds the hold-off, and
  vctl's low end is 0 V, where the floor timer alone sets it: longest dead time 56.7 ns (ff_hot)
  to 178.6 ns (ss_cold); the dead bench takes under 3 minutes at every corner.
- **A long floor NMOS (0.15 um wide, gate VDD) beside the starved stack shortened the longest
  hold-off instead of bounding it**: at vctl = 0 V, 34 ns (L = 40 um) and 10 ns (L = 80 um) at
  tt, 8.9 and 1.3 ns at ff_hot. Cause: its channel (up to ~100 fF of gate) sits at VSS between
  events and drew charge from Ch when the switch closed (h fell 0.55 V at once, L = 80 um at
  ff_hot); a channel that long also takes ~100 ns to carry its current. Fix: a separate floor
  timer: a 0.15/5 um PMOS (transit ~4 ns) charges a 276 fF MIM, and an NMOS with its gate on
  that node joins h's discharge once it passes its threshold.

- **A pixel held from power-up counts nothing** (supply's held segment: no dout pulse in 3 us
  of 10 Mcps, tt). Cause: with ar_en low the monostable is idle, so its power-up reset never
  runs and the quench loop may come up latched. Fix: a datasheet rule (set ar_en once after
  power-up; the configuration register's reset state has it set); func's held segment covers
  a pixel that is armed first and then held.

## Gate to well

- **Every VB-well PMOS in vq_nwbias sat at exactly 1.5 V gate to well, and an undershoot of
  60 uV crossed the limit (aqar: 1.50006 V).** Cause: the tap switches and level shifters had
  their wells and supply on VB; a gate pulled to VSS then sees the whole 1.5 V. Fix: wells and
  shifter supply on the string's top tap n7 = VDD + 7/8 (VB - VDD) (1.45 to 1.48 V), which is
  at or above every selectable tap and at or above VDD whenever VB >= VDD (R9 holds). aqar
  then gives 1.47 V at tt.
- **Power-down at 10 V/us pushed the anode to -115 mV: 1.578 V gate to well on MP1 (startup,
  tt, code 7).** Cause: the falling cathode drives 100 fF x 10 V/us = 1 uA out of the anode, and
  the keeper MNK, held to <= 5 uA saturated (R1), is only ~100 kOhm near 0 V. First fix: the
  datasheet's cathode ramp at <= 1 V/us (1.474 V at tt).
- **At 1 V/us the pixel fired by itself every ~2 us during the cathode's ramp up at ff_hot**
  (startup: armed only 10.1 us after VDD, limit 1 us). Cause: 0.1 uA of displacement current
  into the anode against the keeper at 85 C: the anode crept from 37 to 55 mV, qg drooped, the
  keeper (gate qg) weakened with it, and the loop ran away through VM (~120 mV). Fix: the
  datasheet's cathode ramp at <= 0.1 V/us, which keeps the displacement current at 10 nA,
  within what the keeper is sized to hold (>= 10 x 1 nA, R1).
- **MP1's gate to well reached 1.522 V at sf_cold (aqar, code 7).** Causes: code 7 sat at
  VDD + 7/8 (VB - VDD) = 1.4775 V at VDD = 1.32 V, nw bumped ~25 mV during an event, and the
  anode went ~27 mV below ground when a reset ended (MN2's channel and overlap charge as rsn
  falls). Fix: a ninth, guard unit in the bias string (code 7 = VDD + 7/9 (VB - VDD) = 1.46 V at
  1.32 V). A half-size dummy on the anode driven by rstb took the undershoot from -27 to -16 mV
  in one run, and a 7 x 7 um decoupling MIM on nw (from 5 x 5 um) cut the bump; neither is in
  this cut: the guard unit leaves the margin, and with the larger MIM the well and the top tap
  were still ~50 mV short of their levels 30 ns after power-up, so aqar's event ran at a well
  bias that the trim search had not chosen and its gate-to-well figure read low.
- **aqar's photon at 20 ns came before the bias string had settled after power-up** (top tap
  ~6 mV short at 35 ns, tt). Fix: the AQ+AR photon at 40 ns.
- **The quench gate qg overshot VDD when the avalanche started: 1.517 V at sf_cold** (first
  cut), seen by the NMOS gates on qg against the substrate. Cause: the anode's rise coupled into
  qg through MN1's and MP2's gate-drain charge and the keeper's channel, before MN1 conducted.
  Fix (R11): the keeper and the bulk of the quench width off qg, MP2 3 um: 1.497 V at sf_cold
  on the extracted core (aqar), 1.4835 V on the schematic.

## Benches and tools

- **The quench loop's DC point.** With every rail up at t = 0, the operating point of the
  bistable quench loop came out half-way (anode 0.28 V, qg 0.62 V) and a transient with long
  steps stayed there (idle: 579 mV "droop", no reset). Fix: every bench powers up (VB 0-2 ns,
  VDD 2-4 ns, benches/lib/rails.sp), so that the pixel's own power-up reset defines the state;
  the dead-time benches also give .ic on the anode and the monostable's latch.
- **tran with a 1 ps print step took hours.** ngspice's maximum step defaults to the print
  step when it is the smaller; startup (4 us) ran 20 minutes without finishing. Fix: startup
  steps at most 1 ns; the stream steps at most 50 ps (100 ps since the CI-time fix below),
  given as tran's fourth argument.
- **The bench SPAD's latch state decayed to denormal values (~1e-310)** over microseconds of
  idle and ngspice stopped with 'timestep too small'. Fix: a 1e-12 floor on the latch target
  in benches/lib/spad.sp.
- **Recounting exactly at the dead-time bound flipped with the step size** (~20 ps), and an
  aborted run was once taken as a photon not counted. Fix: one step limit for the whole
  bisection, widths taken 20 ps past the bound, and every run's last time point checked.
- **A command file run with `source` replaced the circuit.** Fix: the shared command files
  (trim.cmd, deadtime.cmd, vgw.cmd, armed.cmd) start with `*ng_script`.
- **Measured vectors were lost across analyses** (aqar's times after the PQ run, a `from=`
  time in a later plot). Fix: results are carried in shell variables (`set`) or in the const
  plot, and times recomputed in each plot.
- **`$&` hands a vector to a command with 6 significant digits**: stop times and delays are
  rounded to whole ns (plus whole ps) before they are passed.
- **A failed `meas` keeps its old value**: every measure is preset to a sentinel and checked.
- **A float edge count of 1.9999 compared with 2** (stream's first bisection): counts are
  rounded before they are compared.
- **wrdata's default 6 digits repeated time values at us scale**: `set numdgt=12`.
- **An aborted transient still printed figures** over a truncated window: each run's last
  time point is checked against its stop time.
- **A test input meant to be cut mid-line ended with a line end** and the reader accepted it:
  the case file now has no final line end, and the reader rejects a last line without one.

- **CI took 35.8 minutes with the core extracted**, over its 30-minute aim: the supply bench's
  two 20 us transients at <= 100 ps steps ran ~30 minutes beside the other runs (the extracted
  core and its replica make each step dearer), and the planted faults run after every row.
  Fix: supply's step limit 150 ps (idd_ua 6.8504 against 6.8501 uA at tt, 20.5 against ~30
  minutes); 250 ps stopped with 'timestep too small' at 4.6 us.

- **vq_ctrl through d_cosim hung func's second run.** Icarus under d_cosim serves one
  analysis per ngspice process: a second op or tran, or a reset, prints "mismatched
  XSPICE/co-simulator input counts: 5/0" and hangs (seen in a four-line trial deck; func and
  stream run a trim search and a dead-time bisection before their main run). Fix: the
  instance sits in an `.if (cosim == 1)` block (benches/lib/ctrl.sp); alterparam cosim = 1 and
  reset before the last run build it there alone.

- **CI over its 30 minutes: 36.5 minutes** (clean clone of d08c5c2, exit 0; 47.6 minutes was
  written here first, a wrong reading: the clone was made at 11:48:44 and the run ended at
  12:25:13; the CI service counted 2182 s). Causes, from the run folders' times: signoff starts
  the benches in the order of the specification's rows, so supply (17 minutes) and stream (18)
  started 6 and 10 minutes in; the spec rows took 28.7 minutes and the faults 7.2 (two workers
  a fault, three rounds of five corners). Three costs were found in stream, one bench at tt:
  - ngspice lowers trtol from 7 to 1 for every device once any XSPICE 'A' device is in the
    circuit ("Reducing trtol to 1 for xspice 'A' devices" in the log): with vq_ctrl's d_cosim
    the stream took 247,670 points against 166,884 without it. A short run with a lone analog
    'gain' code model and no events took the same 50 % more points, so it is the rule, not the
    events. Fix: `.option xtrtol=7` with the instance (benches/lib/ctrl.sp): 166,882 points,
    count 424 as before.
  - the trim search's replica core (the extracted vq_core: 76 devices, 393 capacitors) was
    solved in every transient after the search. Fix: it is built only for the search's DC
    sweeps (`.if (replica == 1)`, benches/lib/replica.sp); aqar, dead, func and startup ran in
    98, 110, 90 and 80 s against 128, 150, 119 and 112 s, figures unchanged (threshold sigma
    1.584 and 1.568 mV over the same 30 samples).
  - the stream's 50 ps step limit: 100 ps gave the same counts in 547 against 619 s. Supply at
    200 and 250 ps saved nothing and 14 %, and 250 ps had stopped once before: it stays at 150 ps.
  The model bench (7 to 9 minutes a corner) was left as it is: it ends before stream and supply.
- **dead stopped with 'timestep too small' at sf_cold** in the first CI run after those fixes
  (clean clone of 7c9f1d0: exit 2, 25.3 minutes): a max-dead-time trial (vctl = 0, second
  photon 77.8 ns after the first) at its 160.5 ps step limit, at 94.4 ns, just before the
  monostable ended the 74 ns hold-off ("trouble with node anode"). The same trial passed with
  the replica core still in the circuit, at 50 ps, and with any of three small changes to the
  bench SPAD: the failure hangs on the step sequence, not on one device. Fix: deadtime.cmd's
  longest step at most 100 ps (was 1 ns; hold-offs are now below ~180 ns), and the model
  bench's one-photon hold-off runs with it. The dead runs at all five corners (135 to 170 s,
  eight runs at once; t_max 99.31 ns at tt against 99.32) and the hold-off fault's runs at
  ss_cold, sf_cold and fs_hot (5.65 ns at ss_cold: caught) then completed. Supply's held segment (printed,
  not judged) now spans 1 us, not 3, to pay for it.
- **CI still over 30 minutes after the fixes: 32.5 minutes** (clean clone of d910715, exit 0,
  every row but detection_delay met, all four faults caught). Spec rows 23.4 minutes, faults
  8.4. Every run was slower than in the run before (supply 974 against 803 s, stream 692 against
  519 s, the model bench 513 to 657 against 443 to 553 s: the 100 ps limit on its one-photon
  hold-off runs, and more runs at once), and the dead bench's 100 ps limit made it 166 to 209 s,
  which the hold-off fault repeats in three rounds of two workers. What bounds the time, from
  a list-scheduling replay of the run's own times (eight workers, benches in row order): stream
  cannot start before func's five runs have had a worker, ~11 minutes in, because the five
  model runs and supply hold six workers by then; its own 9 to 12 minutes then end the spec
  rows. Not mended; candidates, each needing its own check: fewer steps a photon in the model
  (each photon costs ~145 points, most of them regrowing the step after its trigger's four
  breakpoints and each threshold), a shorter model bench moving stream ~2 minutes earlier; the
  dead bench's long trials bracketed tighter from the measured reset path, so that the hold-off
  fault's rounds shorten; the step failure at sf_cold understood rather than stepped round.

## Layout

The drawn core (layout/vq_core.py, `make layout`), checked with `signoff run
signoff/vilqar_core.toml --only drc,lvs` (the kit's KLayout DRC, Magic and netgen LVS).

- **pSD.b between the switch row and the rhigh string** (0.235 um). Cause: the string's pSD
  and EXTBlock end at its heads, and each 0.3 um PMOS's pSD reaches 0.30 um past its activ.
  Fix: the rows sit 0.31 um above the string's pSD; pSD drawn across each row, so that
  neighbouring devices' pSD merge.
- **M1.d on via pads of 0.3 um fingers.** The kit's Metal1 strip plus a 0.29 um pad is under
  0.09 um^2. Fix: via landing pads on Metal1 are 0.32 x 0.30 um.
- **M1.b between a via pad on a gate bar and the S/D strips** (0.165 um). Fix: vias land on
  gate and bus bars without a pad of their own (the 0.26 um bar encloses them).
- **Gate contacts on 0.15 um devices 0.16 um from their Metal1.** The kit's Metal1 on such a
  device ends 0.02 um inside its activ. Fix: contact height from the higher of the two.
- **nBuLay rules (NBL.c, NBL.d, NBL.e).** The kit's ntap1 draws nBuLay 0.24 um round its activ,
  and the deck derives nBuLay inside any n-well wider than ~3 um. nw's tie sat 0.93 um from
  MN1's activ and 2.13 um from the vdd well. Fix: nw's tie 1.25 um above MN1, the vdd well
  2.25 um above nw's tie, the vdd tie inside the vdd well's own nBuLay, and the n7 well kept
  narrower than 3 um.
- **MP1's gate contact on MN1's anode bar**: Cnt.b and poly slivers (Gat.a). Fix: MP1's
  contact 0.48 um above the bar, poly apart, the pads joined on Metal1.
- **LVS: x shorted to vdd.** The x line's Metal3 ran over the via stack of MPX's tie. Fix: the
  x line comes down past MPX's end and reaches its drain on Metal2.
- **Other sizes broke the layout** (a sweep of MN1's W and ng, MP1's L, and MP2, MP3 and MP4's
  W and ng, each 0.5x to 2x, 25 cases): MN2's vss bus on MN1's anode bar, MNK's gate pad over a
  long MN1, MN1's last drain open at an odd ng, MP2's x bus off MP4's when their fingers differ,
  the vdd trunk across MN2's anode. Fix: MNK under MP4 with its gate poly joined to MP4's gate
  bar, MN2 placed clear of the bar, MP4 and MP2 aligned at their tops, vdd down through MP1's
  source, and positions taken from the devices' own shapes; all 25 cases pass DRC and LVS.
- **A probe of the drawn core's inner nets voided every aqar and startup run once the core was
  extracted** (`v(xpix.xcore.xnw.n7)`: "RHS invalid"). Cause: the extracted core is flat
  (`xnw_n7`), and signoff renames no probe inside the pixel's hierarchy or in a sourced command
  file. Fix: benches/lib/vgw.cmd reads pixel-level nets only; |V(nw)| stands in for the bias
  block's switch and shifter gates (0 or n7 against wells on n7; nw is n7 at code 7).

## Logic (vq_ctrl)

- **Saturation path over the period.** The 11-input AND of the upper bits fed q0's enable;
  that path starts at q0's own clock (through q0, u_div and the divided clock's tree) and took
  1.95 ns at the slow corner against the 2.0 ns dout period: setup slack -0.21 ns (ORFS, first
  run). Fix: a flag `full` registered beside the upper bits, q0 takes ~q0 | full; 0.53 ns of
  slack on that path, the same count and saturation in ctrl_tb.
- **The tree builder stopped on signal 11** (clock_tree_synthesis, in the flow's CTS step).
  Cause: the flow's repair_clock_inverters replaces u_div, the inverter that carries the
  generated clock dout_div2. Fix: flow/pre_cts.tcl sets u_div dont_touch (PRE_CTS_TCL).
- **PDN-0185 with a 50 um core.** The stock grid's TopMetal1 straps (offset 13.6 um, pitch
  75.6 um) need more width. Fix: a 75 um core (die 110 um).
- **rst_n in the sclk crossing's bound**: timed from the sclk fall, its 2 ns input delay used
  the whole 2 ns bound (slack -0.74 ns into the counter's clears). Fix: rst_n as an
  asynchronous reset, bounded from its port (2 ns, no removal check); the bound from sclk keeps
  cnt_en and cnt_clr.

## Model

The Verilog-A model (model/vq_pixel.va) and its bench (model/run_model.py); figures from model
runs with the parameters taken at tt unless a line says otherwise.

- **Self-holding latches (x = either(set, x > 0.5)) under large steps.** A latch whose hold is
  its own steep threshold has two solutions in one implicit step; at a step of ~4 ps Newton took
  the wrong one (an avalanche dropped half-way as its quench rose), and with gear 27 of 1,660
  counts remained in a 2,000-photon stream. Fix: set/reset latches, tau dx/dt = set (1 - x) -
  reset x, with a keeper fifty times slower than the set that no single step can flip.
- **Trapezoidal rule on the set/reset latches.** Steps longer than the latch time overshot
  (quench at 2.0, rst at -0.28) and rang. Second-order gear still overshot (1.24). Fix: the model
  decks run backward Euler (`.option method=gear maxord=1`), which keeps each latch within 0..1.
- **A reset-cycle timer that ran on its own level.** trst ran while dout was high and trst >
  0.05 (to carry a dout fall after rst's fall); trst's tanh tail at 0 fed itself and the timer
  crept up through the hold-off (counts 57 of 1,660 with a wider threshold). Fix: the carry-on
  starts past trst = 0.5, far from the tail.
- **Latches moving on their thresholds' tails.** With tanh thresholds 0.5% of the timer wide
  (7 ps on the hold-off), a 2 ps latch half-switched before its timer got there: the model's own
  cycle came out 25 to 30 ps short of its parameters (t_arm 352 against 382 ps). Fix: cubic
  thresholds with no tail, 4 ps wide in time; the cycle now reproduces its parameters within 3 ps
  (the hold-off within 11 ps).
- **Latches not full before their set was withdrawn.** dout's latch stopped at ~0.87 and the
  hold-off, started by dout > 0.9, then ran at half speed until the keeper finished (+59 ps).
  Fix: a set is withdrawn once its latch is full (> 0.95), a reset once it is empty (< 0.05), and
  the hold-off starts at dout > 0.5.
- **Cost.** $bound_step makes ngspice reject a step whenever the bound shrinks by more than 10%
  (the bound is checked after the step), and it restarts from the small bound: each threshold
  costs ~25 solves, ~150 a photon. Its 20 fF load on dout cost another ~30 steps a photon at each
  ideal dout edge (removed: the model's dout is a source). Chunks of 500 photons step ~15% faster
  than 2,000 (a longer PWL source costs more a step). The bench still takes 433 to 550 s a
  corner against a target of about 6 minutes (open; doc/model.md).
- **The pixel's hold-off run at sf_cold, vctl = 0.85 V, stopped** ('timestep too small' at
  23.9 ns, node anode) with a 1 ns step limit, and every doubled run stopped at the same point.
  Fix: the model bench's long runs take deadtime.cmd's limit (50 ps + stop / 2000, at most
  1 ns), and a run that stops early is an error, not a longer run.
- **make dead-vctl at ff_hot, vctl = 0.6 V** (transistors): one bisection run stopped with
  'timestep too small' at 34.5 ns (node anode). Workaround: the remaining points run again from
  that run's deck with the first photon at 25 ns (doc/model.md); not mended in the benches.
