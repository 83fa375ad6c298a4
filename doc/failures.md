# Vilqar design failures

The notes below keep the failures met while the pixel, its layout, its logic and its model were
designed. Each note names the failure in its title and gives the cause and the fix. Figures are
from schematic runs (`signoff sim signoff/vilqar.toml BENCH --corner C --samples 0`) unless a
note says otherwise.

## 1 Detector and threshold

### 1.1 MN1 at L = 0.13 um gives VM of about 405 mV at sf_cold

The kit's halo implant raises the threshold of the short-channel NMOS. At VGS = 0.3 V a device
at L = 0.13 um carries about 75 times less current per square than one at L = 0.5 um.

MN1 was moved to L = 0.5 um, which gives VM of 284 mV at sf_cold (code 7) and also W*L = 3 um^2
for matching.

### 1.2 MP1 with its gate on VSS gives VM of about 480 mV at sf_cold

With its gate on VSS, MP1 is a plain load.

The gate of MP1 was moved to the anode, which makes a true ratioed inverter. The longer MN1 of
note 1.1 is used with it.

### 1.3 Detection delay over 200 ps at every corner (attempt 1)

In the first attempt at the detection_delay row, with the single-stage detector, the delay from
onset to qg at VDD/2 was 249 ps at tt and 292 ps at ss_cold. At VM, MN1 carries only the current
of MP1, about 1 uA. Discharging the quench gate of about 30 fF needs about 200 uA, which MN1
reaches only with the anode near 0.4 to 0.5 V, 110 to 160 ps after onset on the ramp of this
SPAD. The gate-drain overlap of MN1 also couples the rise of the anode into qg.

Four variants were tried in scratch benches, with the results in the table.

| variant                                               | result                                                                                             |
|-------------------------------------------------------|----------------------------------------------------------------------------------------------------|
| two-stage detector (light inner node, skewed buffers) | 258 ps tt, 326 ps ss_cold, worse at the slow corners because the first buffer trips late at 1.08 V |
| cascode on MN1                                        | 293 ps tt                                                                                          |
| gate of MP1 through 50 to 100 kOhm                    | 10 to 15 ps better at tt, none at ss_cold                                                          |
| wider MN1 with a stronger MP1                         | no change (the coupling current scales with width too)                                             |

The row stays open in signoff/pending with its figures. A different detection principle is
needed. A rerun of the first cut's commit 26acf9e gave 256.7 ps at tt and 300.8 ps at ss_cold
(the 249 and 292 ps above come from an earlier state of the first cut). The record of the
attempt, with its figures at every corner, is doc/attempts/detection_delay_1.md.

### 1.4 A positive-feedback NMOS stronger than MPU locked the detector up

In a scratch two-stage variant, the detector started in the fired state and could not be reset.

The rule kept for later variants is that any feedback device on the detector node is weaker than
MPU.

### 1.5 Detection delay 243 ps at ss_cold, 197 to 198 ps at tt and fs_hot (attempt 2)

For the second attempt at the row (R11) the keeper MNK and the bulk of the quench width (MP4,
9 um) were moved to `armed`, the output of the second stage of vq_buf. A light MP2 (4.5 um)
stays on qg. MN1 is 12/0.5 um and MP1 0.15/2 um.

The table gives the delay from onset to qg at VDD/2 (aqar, schematic, commit bc97986) and its
analysis by `python3 design/detect.py --aqar` on those runs. Cp is the charge of the junction up
to the crossing over the anode voltage, less the 100 fF junction. The ramp is the bench SPAD's
own ramp to that voltage at that Cp, from design/tables/detect_*.txt.

| corner  | delay (ps) | anode at the crossing of qg (V) | Cp (fF) | ramp (ps) |
|---------|------------|---------------------------------|---------|-----------|
| tt      | 197.4      | 0.537                           | 61      | 192       |
| ss_cold | 243.3      | 0.569                           | 56      | 235       |
| ff_hot  | 162.9      | 0.511                           | 62      | 160       |
| sf_cold | 194.6      | 0.589                           | 59      | 189       |
| fs_hot  | 197.9      | 0.479                           | 64      | 193       |

All but 3 to 9 ps of the delay is the anode's own ramp. Once MN1 carries 100 to 200 uA, qg
swings in a few ps. The delay is set by the anode voltage at which MN1 carries that current and
by the capacitance of the anode. The gate of MN1 is a large part of that capacitance (27 fF at
0.35 V and 46 fF at 0.5 V, design/tables/detect_ss_cold.txt).

The record of the attempt, with its figures at every corner, is doc/attempts/detection_delay_2.md.

### 1.6 Detection delay 233 ps at ss_cold, met at the other four corners (attempt 3)

For the third attempt at the row the sizes were changed from design/tables/detect_*.txt. MN1 is
at L 0.4 um, W 16 um, ng 4, which gives 2.83 uA per fF of gate at ss_cold and 0.5 V against 2.30
at L 0.5 um. VM is 279 mV at sf_cold (code 7), with MP1 unchanged. MP2 is 3 um and MP4 10.5 um.
The first stage of vq_buf is 0.3/2 um and its second-stage NMOS 4 um (note 2.3).

The table gives the delay from onset to qg at VDD/2 (aqar, schematic, commit 66793a2), analysed
as in attempt 2.

| corner  | delay (ps) | anode at the crossing of qg (V) | Cp (fF) | ramp (ps) |
|---------|------------|---------------------------------|---------|-----------|
| tt      | 185.1      | 0.503                           | 65      | 180       |
| ss_cold | 233.3      | 0.544                           | 60      | 225       |
| ff_hot  | 147.2      | 0.462                           | 67      | 144       |
| sf_cold | 185.0      | 0.557                           | 63      | 180       |
| fs_hot  | 181.2      | 0.441                           | 68      | 177       |

The swing of qg itself takes 3 to 8 ps. At ss_cold, 200 ps needs the crossing at or below 0.50 V
with this Cp, or Cp at or below 43 fF at 0.544 V. The gate of MN1 alone is 28 to 50 fF between
0.35 and 0.5 V (same table), and more current in MN1 costs about as much ramp as it saves.

Scratch variants near these sizes were run with the AQ+AR event of aqar alone at ss_cold
(schematic). Their results are given in the table.

| variant                      | delay at ss_cold | cost                                         |
|------------------------------|------------------|----------------------------------------------|
| MN1 20/0.3 um, MP1 L 2.35 um | 233.2 ps         | idle droop 71.5 mV at ff_hot                 |
| MN1 20/0.4 um, MP1 L 1.35 um | 232.6 ps         | anode rise +14 ps, 5 fC more junction charge |
| MP2 2 um, MP4 12 um          | 230.8 ps         | anode rise +5 ps                             |
| second-stage NMOS 6 um       | no gain          |                                              |

The row is out of reach at ss_cold with this detection principle on this SPAD. Its best figure
there is 233.3 ps, and it is met at tt, ff_hot, sf_cold and fs_hot.

With the later vq_buf, in which armed is gated by aq_en and the keeper and dout are on keep so
that armed carries MP4 alone, the same sizes give 223.3 ps at ss_cold on the schematic and
238.7 ps with vq_core extracted (aqar, commit a3bd223). The drawn core adds about 15 ps there
through its wiring, which puts 7.5 fF on the anode and 3.0 fF on qg (from the extracted
netlist). The record of the attempt, with the final design's figures at every corner on the
schematic and extracted, is doc/attempts/detection_delay_3.md.

## 2 Quench and charge

### 2.1 Charge ratio 0.783 at ss_cold with MP2 at 6 um and MP3 at 15 um

The quench edge (qg at VDD/2 to the anode at VDD - 0.1 V) took 158 ps at ss_cold.

MP2 was widened to 9 um (ng 6) and MP3 to 30 um (ng 12). The quench edge is then 126 ps at
ss_cold and 114 ps at tt.

### 2.2 The passive-quench reference was taken from an unsettled pixel

In PQ mode the detector recovers after power-up through MP1 alone (about 1 uA). At the photon
(20 ns) qg was still at 0.92 V and the anode at 26 mV (tt). Q_PQ therefore came out low and the
ratio high (0.753 at ss_cold).

The PQ photon of aqar was moved to 60 ns, and the bench checks that the pixel is armed before it
(qg above 0.9 VDD, anode below 10 mV). The ratio is then 0.721 at ss_cold and 0.648 at tt.

### 2.3 MP4 joined the quench only after the anode was at 90% (ss_cold, attempt-2 sizes)

MP4 carries two thirds of the quench width. armed crossed VDD/2 246 ps after qg, and the anode
reached 90% at 480 ps on MP2 alone, 20 ps inside the limit. The first stage of vq_buf
(0.3/0.6 um) lifted det only once qg was below about 0.2 V (its PMOS threshold at 1.08 V and
-20 C), and slowly. The 2 um second-stage NMOS then pulled armed down against the gate of MP4,
the keeper and the rise of the anode coupled through MP4.

The first stage was changed to 0.3/2 um and the second-stage NMOS to 4 um. armed then crosses
122 ps after qg, and the anode reaches 90% at 441 ps (ss_cold, aqar, schematic, commit 66793a2,
with the timing of armed from a scratch deck of the aqar event). The added load of about 2 fF on
qg cost about 3 ps of detection there.

### 2.4 The PQ reference took about 20 fC into MP2 and MP4 (R14)

In PQ mode MP3 is off, but qg and armed fell when the detector fired. MP2 and MP4 then turned
on, and the junction also charged x, their channels and their overlaps. Q_PQ (aqar, schematic,
commit 66793a2) was 237.9 fC at tt and 199.5 fC at ss_cold, against 214.0 and 181.4 fC in a
scratch copy with the gates of MP2 and MP4 held at VDD. The real reference was therefore 11% and
10% larger.

Three changes were made:
- armed = !(det & aq_en), so that MP4 stays off in PQ mode;
- the keeper on a net of its own, keep = !det, because armed held high would have kept it on
  through the PQ event;
- MPX holds x at VDD, and the PQ photon of aqar comes at 500 ns, once x is there (at 60 ns x was
  at about 0.25 V, which still gave +5.9% at tt).

A scratch copy with the gates of MP2 and MP4 at VDD (keeper as drawn) now agrees with the real
reference. Q_PQ is 208.41 against 208.04 fC at tt (+0.2%) and 175.90 against 176.48 fC at
ss_cold (-0.3%) (aqar, schematic, commit with the keep net).

### 2.5 A clean copy with the keeper also off read 201.7 fC at tt

The keeper, linear while armed, adds its gate-channel charge (about 7 fC) to the anode in both
modes until keep falls.

The keeper is part of the load of the anode in the AQ event too, so the reference keeps it.

## 3 Monostable and gates

### 3.1 A Schmitt trigger on a slow timer node tripped at 0.06 to 0.3 V

Its feedback PMOS was too strong, and the ramp went into its slow tail.

Each timer node is now read by a current-starved threshold stage (a PMOS against a weak fixed
NMOS), followed by a Schmitt trigger.

### 3.2 A threshold stage pulled down by a vctl-gated NMOS tripped early at the low end

The early trip shortened the longest hold-off.

The stage has a fixed weak pull-down instead (0.15/10 um, gate on VDD).

### 3.3 The range was short at ff_hot (11 to 29 ns at vctl 0.22 to 0.30 V)

Fixed logic delay dominated at vctl = VDD, and a starved NMOS at L >= 1 um gives a current ratio
of only about 20.

A stack of two 0.3/0.13 um starved NMOS (halo threshold and stack effect, a ratio of about 70)
and a larger timing capacitor were used, so that the ramp dominates.

### 3.4 A diode-stacked booster leg did nothing at ss_cold

Two thresholds are about 1 V at a supply of 1.08 V.

The leg was removed.

### 3.5 Shortest dead time 5.8 ns at ss_cold (limit 5 ns)

The monostable had a single starved leg and 150 fF.

The stack of note 3.3, 58 fF and faster enable and aqb drivers give 3.92 ns (scratch run,
vctl = VDD).

### 3.6 The second hold-off came out shorter than the first

The timing capacitor was not recharged within a short reset.

A 2 um precharge PMOS was added.

### 3.7 The reset timeout ended a reset at about the moment det fell (R13)

The timeout (1.18 ns at ss_cold, 1.02 ns at fs_hot) ended a reset before `armed` rose. The reset
path, from rst up to armed up, took 1.37 ns at ss_cold and 0.88 ns at tt, and MP3 could reopen
with MP4 still on. A Cr of 24 fF alone gave only 1.75 ns, because about 0.6 ns of the timeout is
fixed logic.

MNRC was changed to 0.15/1 um (from 0.3/1) and Cr to 4.4 x 4.4 um (29 fF, from 10 fF), with no
1 ns cap. With the final vq_buf the timeout is 1.64 ns at tt and 2.65 ns at ss_cold, 1.66 times
(ff_hot) to 1.80 times the path (design/delay.py). The dead bench gives 1.68 times at tt. At
vctl = 0 V the timeout is 3 to 7 ns, 4 to 6 % of the hold-off.

### 3.8 The longest dead time spread from 57 ns to about 67 us over the corners (R12)

At vctl = 0.38 V the longest dead time ran from 57 ns at ff_hot to about 67 us at ss_cold
(design/delay.py points). The spread comes from gate-voltage starving near threshold. The
bisection of the dead bench at ss_cold took 30 of the 31.6 minutes of CI.

A floor timer now bounds the hold-off, and the low end of vctl is 0 V, where the floor timer
alone sets it. The longest dead time is then 56.7 ns (ff_hot) to 178.6 ns (ss_cold), and the
dead bench takes under 3 minutes at every corner.

### 3.9 A long floor NMOS beside the starved stack shortened the longest hold-off

The floor NMOS (0.15 um wide, gate on VDD) was meant to bound the hold-off. At vctl = 0 V the
hold-off was 34 ns (L = 40 um) and 10 ns (L = 80 um) at tt, and 8.9 and 1.3 ns at ff_hot. Its
channel (up to about 100 fF of gate) sits at VSS between events and drew charge from Ch when the
switch closed. h fell by 0.55 V at once (L = 80 um, ff_hot). A channel that long also takes
about 100 ns to carry its current.

A separate floor timer replaced it. A 0.15/5 um PMOS (transit about 4 ns) charges a 276 fF MIM,
and an NMOS with its gate on that node joins the discharge of h once the node passes its
threshold.

### 3.10 A pixel held from power-up counts nothing

In the held segment of supply no dout pulse came in 3 us of 10 Mcps (tt). With ar_en low the
monostable is idle. Its power-up reset then does not run, and the quench loop may come up
latched.

The fix is a datasheet rule, which requires ar_en to be set once after power-up. The reset state
of the configuration register has it set. The held segment of func covers a pixel that is armed
first and then held.

## 4 Gate to well

### 4.1 Every VB-well PMOS in vq_nwbias sat at exactly 1.5 V gate to well

An undershoot of 60 uV crossed the limit (aqar, 1.50006 V). The tap switches and level shifters
had their wells and supply on VB, and a gate pulled to VSS then sees the whole 1.5 V.

The wells and the shifter supply were moved to the top tap of the string,
n7 = VDD + 7/8 (VB - VDD) (1.45 to 1.48 V). n7 is at or above every selectable tap, and at or
above VDD whenever VB >= VDD (R9 holds). aqar then gives 1.47 V at tt.

### 4.2 Power-down at 10 V/us pushed the anode to -115 mV

MP1 saw 1.578 V gate to well (startup, tt, code 7). The falling cathode drives
100 fF x 10 V/us = 1 uA out of the anode. The keeper MNK, held to <= 5 uA saturated (R1), is
only about 100 kOhm near 0 V.

The first fix was a datasheet rule for the cathode ramp of <= 1 V/us, which gives 1.474 V at tt.

### 4.3 At 1 V/us the pixel fired by itself every ~2 us during the cathode's ramp up at ff_hot

In startup the pixel was armed only 10.1 us after VDD (limit 1 us). A displacement current of
0.1 uA flowed into the anode against the keeper at 85 C. The anode crept from 37 to 55 mV, qg
drooped, the keeper (gate qg) weakened with it, and the loop ran away through VM (about 120 mV).

The datasheet rule for the cathode ramp is now <= 0.1 V/us. This keeps the displacement current
at 10 nA, within what the keeper is sized to hold (>= 10 x 1 nA, R1).

### 4.4 MP1's gate to well reached 1.522 V at sf_cold (aqar, code 7)

Three effects added up. Code 7 sat at VDD + 7/8 (VB - VDD) = 1.4775 V at VDD = 1.32 V, nw bumped
by about 25 mV during an event, and the anode went about 27 mV below ground when a reset ended
(the channel and overlap charge of MN2 as rsn falls).

A ninth, guard unit was added to the bias string, which puts code 7 at
VDD + 7/9 (VB - VDD) = 1.46 V at 1.32 V.

Two other mends were tried and are not in this cut. A half-size dummy on the anode driven by
rstb took the undershoot from -27 to -16 mV in one run, and a 7 x 7 um decoupling MIM on nw
(from 5 x 5 um) cut the bump. The guard unit leaves the margin. With the larger MIM the well and
the top tap were still about 50 mV short of their levels 30 ns after power-up. The aqar event
then ran at a well bias that the trim search had not chosen, and its gate-to-well figure read
low.

### 4.5 The aqar photon at 20 ns came before the bias string had settled after power-up

The top tap was about 6 mV short at 35 ns (tt).

The AQ+AR photon was moved to 40 ns.

### 4.6 The quench gate qg overshot VDD when the avalanche started (1.517 V at sf_cold)

In the first cut the overshoot was seen by the NMOS gates on qg against the substrate. The rise
of the anode coupled into qg through the gate-drain charge of MN1 and MP2 and through the
channel of the keeper, before MN1 conducted.

The keeper and the bulk of the quench width were moved off qg, and MP2 was set to 3 um (R11).
The overshoot is then 1.497 V at sf_cold on the extracted core (aqar) and 1.4835 V on the
schematic.

## 5 Benches and tools

### 5.1 The DC point of the quench loop came out half-way

With every rail up at t = 0, the operating point of the bistable quench loop came out half-way
(anode 0.28 V, qg 0.62 V). A transient with long steps stayed there (idle, a "droop" of 579 mV
and no reset).

Every bench now powers up (VB from 0 to 2 ns, VDD from 2 to 4 ns, benches/lib/rails.sp), so that
the pixel's own power-up reset defines the state. The dead-time benches also give .ic on the
anode and on the latch of the monostable.

### 5.2 tran with a 1 ps print step took hours

The maximum step of ngspice defaults to the print step when that is the smaller. startup (4 us)
ran for 20 minutes without finishing.

The startup bench steps at most 1 ns and the stream at most 50 ps (100 ps since the CI-time fix
of note 6.2), given as the fourth argument of tran.

### 5.3 The latch state of the bench SPAD decayed to denormal values (~1e-310)

Over microseconds of idle the state decayed, and ngspice stopped with 'timestep too small'.

A floor of 1e-12 was put on the latch target in benches/lib/spad.sp.

### 5.4 Recounting at the dead-time bound flipped with the step size

The result flipped with the step size (about 20 ps), and an aborted run was once taken as a
photon not counted.

The whole bisection now uses one step limit, the widths are taken 20 ps past the bound, and the
last time point of every run is checked.

### 5.5 A command file run with `source` replaced the circuit

The shared command files (trim.cmd, deadtime.cmd, vgw.cmd, armed.cmd) now start with
`*ng_script`.

### 5.6 Measured vectors were lost across analyses

The times of aqar after the PQ run, and a `from=` time in a later plot, were lost.

Results are now carried in shell variables (`set`) or in the const plot, and times are
recomputed in each plot.

### 5.7 `$&` hands a vector to a command with 6 significant digits

Stop times and delays are rounded to whole ns (plus whole ps) before they are passed.

### 5.8 A failed `meas` keeps its old value

Every measure is preset to a sentinel and checked.

### 5.9 A float edge count of 1.9999 was compared with 2

This happened in the first bisection of stream. Counts are now rounded before they are compared.

### 5.10 wrdata's default of 6 digits repeated time values at us scale

The fix is `set numdgt=12`.

### 5.11 An aborted transient still printed figures

The figures came from a truncated window. The last time point of each run is now checked against
its stop time.

### 5.12 A test input meant to be cut mid-line ended with a line end

The reader accepted it. The case file now has no final line end, and the reader rejects a last
line without one.

### 5.13 vq_ctrl through d_cosim hung the second run of func

Icarus under d_cosim serves one analysis per ngspice process. A second op or tran, or a reset,
prints "mismatched XSPICE/co-simulator input counts: 5/0" and hangs (seen in a four-line trial
deck). func and stream run a trim search and a dead-time bisection before their main run.

The instance sits in an `.if (cosim == 1)` block (benches/lib/ctrl.sp). alterparam cosim = 1 and
a reset before the last run build it there alone.

### 5.14 The gate-to-well check reads no |V(rstb)|, t1 or t2

benches/lib/vgw.cmd lists 21 gate-to-well terms. Its header once named |V(rstb)| and the pins t1
and t2 as covered, but the code never read them, so the gate of XMNF in vq_gates (on rstb,
against the substrate) and the t1 and t2 gates in vq_nwbias are not checked. Each of these nets
is driven by a gate or a pin source between the rails, so the figure is not expected to move,
but that was not measured. The loop that now replaces the repeated blocks keeps exactly the old 21 terms and its
comments claim no more. Not mended yet: adding the terms needs aqar and startup at every corner.

## 6 CI time

### 6.1 CI took 35.8 minutes with the core extracted, over its 30-minute aim

The two 20 us transients of the supply bench at steps of <= 100 ps ran for about 30 minutes
beside the other runs, because the extracted core and its replica make each step dearer. The
planted faults run after every row.

The step limit of supply was set to 150 ps. idd_ua is then 6.8504 against 6.8501 uA at tt, and
the bench takes 20.5 against about 30 minutes. A limit of 250 ps stopped with 'timestep too
small' at 4.6 us.

### 6.2 CI took 36.5 minutes, over its 30-minute aim

The run was made on a clean clone of d08c5c2 (exit 0). A figure of 47.6 minutes was first
written here, which was a wrong reading. The clone was made at 11:48:44 and the run ended at
12:25:13, and the CI service counted 2182 s.

The times of the run folders show the causes. signoff starts the benches in the order of the
specification's rows, and supply (17 minutes) and stream (18 minutes) therefore started 6 and
10 minutes in. The rows of the specification took 28.7 minutes and the faults 7.2 minutes (two
workers a fault, three rounds of five corners). Three costs were found in stream, run as one
bench at tt:
- ngspice lowers trtol from 7 to 1 for every device once any XSPICE 'A' device is in the circuit
  ("Reducing trtol to 1 for xspice 'A' devices" in the log). With the d_cosim instance of
  vq_ctrl the stream took 247,670 points against 166,884 without it. A short run with a lone
  analog 'gain' code model and no events took the same 50 % more points, which shows that the
  cost comes from the rule and not from the events. `.option xtrtol=7` with the instance
  (benches/lib/ctrl.sp) gives 166,882 points and the same count of 424.
- The replica core of the trim search (the extracted vq_core, 76 devices and 393 capacitors) was
  solved in every transient after the search. It is now built only for the DC sweeps of the
  search (`.if (replica == 1)`, benches/lib/replica.sp). aqar, dead, func and startup then ran in
  98, 110, 90 and 80 s against 128, 150, 119 and 112 s, with the figures unchanged (threshold
  sigma 1.584 and 1.568 mV over the same 30 samples).
- The stream had a step limit of 50 ps. A limit of 100 ps gave the same counts in 547 against
  619 s. Supply at 200 and 250 ps saved nothing and 14 %, and 250 ps had stopped once before, so
  supply stays at 150 ps.

The model bench (7 to 9 minutes a corner) was left as it is, because it ends before stream and
supply.

### 6.3 dead stopped with 'timestep too small' at sf_cold

This happened in the first CI run after the fixes of note 6.2 (clean clone of 7c9f1d0, exit 2,
25.3 minutes). A trial of the longest dead time (vctl = 0, second photon 77.8 ns after the
first) at its step limit of 160.5 ps stopped at 94.4 ns, just before the monostable ended the
74 ns hold-off ("trouble with node anode"). The same trial passed with the replica core still in
the circuit, at 50 ps, and with any of three small changes to the bench SPAD. The failure hangs
on the step sequence and not on one device.

The longest step of deadtime.cmd is now at most 100 ps (it was 1 ns, and hold-offs are now below
about 180 ns), and the one-photon hold-off runs of the model bench use the same limit. The dead
runs at all five corners (135 to 170 s, eight runs at once, t_max 99.31 ns at tt against 99.32)
and the runs of the hold-off fault at ss_cold, sf_cold and fs_hot (5.65 ns at ss_cold, caught)
then completed. To pay for it, the held segment of supply (printed, not judged) now spans 1 us
instead of 3 us.

### 6.4 CI still took 32.5 minutes after the fixes, over its 30-minute aim

The run was made on a clean clone of d910715 (exit 0). Every row but detection_delay was met,
and all four faults were caught. The rows of the specification took 23.4 minutes and the faults
8.4 minutes.

Every run was slower than in the run before. Supply took 974 against 803 s, stream 692 against
519 s, and the model bench 513 to 657 against 443 to 553 s, because of the 100 ps limit on its
one-photon hold-off runs and because more runs ran at once. The 100 ps limit of the dead bench
made it 166 to 209 s, which the hold-off fault repeats in three rounds of two workers.

A list-scheduling replay of the run's own times (eight workers, benches in row order) shows what
bounds the time. stream cannot start before the five runs of func have had a worker, about
11 minutes in, because the five model runs and supply hold six workers by then. Its own 9 to
12 minutes then end the rows of the specification.

This was not mended. The candidates, each of which needs its own check, are the following:
- fewer steps a photon in the model, for a shorter model bench that moves stream about 2 minutes
  earlier (each photon costs about 145 points, most of them regrowing the step after the four
  breakpoints of its trigger and after each threshold);
- the long trials of the dead bench bracketed more tightly from the measured reset path, so that
  the rounds of the hold-off fault shorten;
- the step failure at sf_cold understood rather than stepped round.

The locked limits now name the longest benches' rows first (supply, stream, the model), and
signoff starts the benches in that order. With that order and no circuit change, a clean-clone
.ci/run of a923d53 took 21.7 minutes (rows 14.3 minutes, faults 6.7 minutes), every figure as
before.

### 6.5 CI took 32.6 minutes with the three configurations at once

The first clean-clone .ci/run with the drawn pixel (commit 49d7a1c) gave vilqar 5 cores, the
core 1 and the pixel 2. The core's run took about 1.5 minutes and the pixel's about 6, so three
cores sat idle for the rest of vilqar's run: its rows took 21.0 minutes (860 s with 8 cores
before) and its faults 11.4 minutes (402 s), 32.6 minutes in all.

vilqar now takes 7 cores, the core and the pixel 1 each; the two short runs overlap vilqar's
start only. The clean-clone run of 44b4e58 took 23.8 minutes (vilqar's rows 15.8, its faults
7.7 minutes).

## 7 Layout

The drawn core (layout/vq_core.py, `make layout`) is checked with
`signoff run signoff/vilqar_core.toml --only drc,lvs`, which runs the kit's KLayout DRC and the
Magic and netgen LVS, and the drawn pixel the same way with signoff/vilqar_pixel.toml. Notes 7.1
to 7.9 are the core's, 7.10 to 7.14 the other blocks' and the pixel's.

### 7.1 pSD.b between the switch row and the rhigh string (0.235 um)

The pSD and EXTBlock of the string end at its heads, and the pSD of each 0.3 um PMOS reaches
0.30 um past its activ.

The rows sit 0.31 um above the pSD of the string, and pSD is drawn across each row so that the
pSD of neighbouring devices merges.

### 7.2 M1.d on the via pads of 0.3 um fingers

The kit's Metal1 strip plus a 0.29 um pad is under 0.09 um^2.

Via landing pads on Metal1 are 0.32 x 0.30 um.

### 7.3 M1.b between a via pad on a gate bar and the S/D strips (0.165 um)

Vias land on gate and bus bars without a pad of their own, since the 0.26 um bar encloses them.

### 7.4 Gate contacts on 0.15 um devices 0.16 um from their Metal1

The kit's Metal1 on such a device ends 0.02 um inside its activ.

The contact height is taken from the higher of the two.

### 7.5 nBuLay rules (NBL.c, NBL.d, NBL.e)

The kit's ntap1 draws nBuLay 0.24 um round its activ, and the deck derives nBuLay inside any
n-well wider than about 3 um. The tie of nw sat 0.93 um from the activ of MN1 and 2.13 um from
the vdd well.

The tie of nw is now 1.25 um above MN1 and the vdd well 2.25 um above that tie. The vdd tie sits
inside the nBuLay of the vdd well itself, and the n7 well is kept narrower than 3 um.

### 7.6 MP1's gate contact on MN1's anode bar

The contact gave Cnt.b errors and poly slivers (Gat.a).

The contact of MP1 is 0.48 um above the bar, with the poly apart and the pads joined on Metal1.

### 7.7 LVS found x shorted to vdd

The Metal3 of the x line ran over the via stack of the tie of MPX.

The x line comes down past the end of MPX and reaches its drain on Metal2.

### 7.8 Other sizes broke the layout

A sweep of the W and ng of MN1, the L of MP1, and the W and ng of MP2, MP3 and MP4, each 0.5 to
2 times, gave 25 cases. The failures were the following:
- the vss bus of MN2 on the anode bar of MN1;
- the gate pad of MNK over a long MN1;
- the last drain of MN1 open at an odd ng;
- the x bus of MP2 off that of MP4 when their fingers differ;
- the vdd trunk across the anode of MN2.

MNK now sits under MP4 with its gate poly joined to the gate bar of MP4, and MN2 is placed clear
of the bar. MP4 and MP2 are aligned at their tops, vdd comes down through the source of MP1, and
positions are taken from the devices' own shapes. All 25 cases pass DRC and LVS.

### 7.9 A probe of the drawn core's inner nets voided every aqar and startup run

Once the core was extracted, the probe `v(xpix.xcore.xnw.n7)` gave "RHS invalid". The extracted
core is flat (`xnw_n7`), and signoff renames no probe inside the hierarchy of the pixel or in a
sourced command file.

benches/lib/vgw.cmd reads pixel-level nets only. |V(nw)| stands in for the switch and shifter
gates of the bias block (0 or n7 against wells on n7), since nw is n7 at code 7.

### 7.10 The other blocks' own rules (vq_pq, vq_buf, vq_gates)

Each block is checked alone (`signoff run` with `--only drc,lvs` on a configuration of that cell)
before the pixel places it. The failures were the following:
- NBL.a in vq_pq: an ntap1 with l = 0.5 um gives an nBuLay 0.98 um tall. The vdd tie is 0.52 um.
- Gat.a in vq_pq: a gate contact moved off the centre of its gate left a 0.06 um inside corner.
  The gate line runs down to the contact pad.
- M1.a in vq_pq: the pqb link between two drains 0.03 um apart in x left a narrow step. One strip
  covers both drains.
- pSD.j in vq_buf (six errors): the pSD of the substrate tie under a 0.5 um rail sat 0.22 um from
  the NMOS gates. The tie's activ is 0.42 um tall under the 0.5 um rail, which keeps the NMOS
  0.3 um from its pSD; vq_gates was drawn that way from the start.

### 7.11 Two cuts of vq_mono could not be wired

Both cuts packed the 70 devices into NMOS and PMOS bands first, 16 um wide, and then assigned
channel tracks. Wherever pins of two nets from the lower and the upper band faced each other
within 0.39 um in x, each one's track had to lie at least two tracks beyond the other's, and in
every channel some pairs blocked each other both ways (sb and latch at MNL and MPL; det, enb and
en at the trigger; hs and sb at the Schmitt trigger; to and tob at the timeout's Schmitt
trigger). The MIMs also need more than the plan's 16 x 18 um: the kit's cmim draws Metal5 0.6 um
past the MIM (Cf is 14.7 um square), and TopMetal1 width and spacing of 1.64 um (TM1.a, TM1.b)
keep the plates of Cf and Ch apart.

vq_mono is now drawn in three rows as vq_gates is, each logic gate a small group whose output its
neighbour takes on Metal1, with a strip for the 10 um NMOS and the three MIMs over the rows
(17.94 x 22.14 um). It passed DRC and LVS alone after the following:
- M1.a: a drain strip between a 0.15 um NMOS and a 0.3 um PMOS drawn at the NMOS's width left a
  sliver; the strip spans both regions.
- M2.b: Metal2 tracks 0.455 um apart left 0.16 um beside a stack's 0.4 um pad; the pitch is 0.51.
- LVS, vdd open: the three vdd rails sit in separate wells; a Metal2 strip joins them along the
  left edge.
- LVS, n1 split: the NAND4's middle PMOS drains were never strapped to n1; a via on MPM2's n1
  region.
- M3.b and V2.b: a's and qb's Metal3 0.2 um apart on one track; the NAND4 and the output
  inverters moved right and qb took a fourth track.
- TM1.b: the kit's TopMetal1 plate sits 0.45, 0.05 or 0.31 um inside a 13.5, 6.2 or 4.4 um MIM,
  not a fixed inset; the script reads the inset from each PCell.
- M5.b: the bottom plates of Cf and of Ch and Cr were 0.04 um apart; they merge on vss.
- M5.e: Ch's and Cr's bottom plates were 0.23 um apart over 5 um, a notch of the one vss plate
  against the 0.24 um that M5.e asks beside a wide line. The kit's KLayout deck compares the plate
  with its own wide part and does not report a notch, so `signoff run` passed it. The gap is filled.
- Other rules met on the way: M2.d on lone Via2 pads (drawn 0.29 x 0.50 um), V2.c1 at a wire's
  end (pads on both metals), M1.b beside gate contact pads and Schmitt straps, TM1.a on f's strip
  below Cf's plate.

### 7.12 The pixel's own wiring (layout/vilqar_pixel.py)

- NBL.b (nBuLay space of the same net, 1.5 um): vq_pq's and vq_buf's vdd wells sat 1 um apart.
  vq_pq sits 1.6 um from vq_buf.
- M2.d, M3.d and M4.d on the middle pads of via stacks into the core, where the core's own metal
  leaves no room for 0.4 um pads: those pads are 0.29 um wide and 0.5 um long.
- LVS, vdd split: the vdd label sat past the top of the Metal4 spine. It is on the spine.
- VSS shields 0.6 um either side of qg's Metal2 added about 1.9 fF to qg (3.47 against 1.62 fF
  of added wiring, extracted). The shields were removed: the nearest anode wire runs 3 um from
  qg, and the extracted anode-to-qg coupling that the wiring adds is 0.03 fF.
- qg on Metal4 in place of Metal2 saved 0.09 fF but raised the anode-to-qg coupling to 0.07 fF;
  it stays on Metal2.
- armed's channel track next to the anode's coupled 0.74 fF onto the anode. With the tracks
  1.2 um apart it is 0.55 fF, and keep, now beside the core's x line, carries 7.2 fF of wiring.

### 7.13 The drawn pixel misses four of its own budgets

The extraction of the drawn pixel (C only, `signoff extract signoff/vilqar_pixel.toml
vilqar_pixel`, against the core's own) gives the following against the plan's budgets:

| item | budget | drawn pixel |
|---|---|---|
| area | <= 1600 um^2 (aim 1200) | 1758.6 um^2 (45.78 x 38.41 um) |
| added anode wiring | <= 2 fF | 2.95 fF |
| added qg wiring | <= 1 fF | 1.61 fF (0.54 of it inside vq_buf) |
| armed onto the anode | <= 0.5 fF | 0.55 fF |
| rsn, aqb onto the anode | <= 0.1 fF each | 0.055, 0.067 fF |
| det, rst, keep onto the anode | <= 0.5 fF each | 0.055, 0.003, 0.24 fF |
| anode onto qg | <= 0.05 fF | 0.032 fF |

The causes: qg leaves the core 10 um inside its right edge, so vq_buf's first stage can sit no
nearer than 12 um of Metal2; vq_pq sits beside vq_buf, so the anode runs about 30 um from the
quench drains down the channel and between vq_buf and vq_gates; vq_mono's MIMs set its height,
and the blocks stand in one column right of the core. These stay as they are in this layout. The
rows that they move (detection_delay, anode_rise, gate_to_well) are still judged on the drawn
core with schematic blocks, until signoff/vilqar.toml takes the drawn pixel in place of the
schematic one.

### 7.14 The schematic blocks lost their estimated wire loads

ip/vilqar_pixel.sp is the drawn pixel's LVS reference, so its estimated wire loads (1 to 2 fF on
det, rst, aqb, rsn, rstb, armed and keep) left it. They sit in benches/lib/frame.sp behind the
parameter wires, which only a hand run sets (`--at wires=1`), since signoff hands a deck no
schematic flag and the loads would double the extracted pixel's own wiring. A configuration's
spice.include cannot set it either: signoff places the include above the deck, whose default then
wins.

The rows of signoff/vilqar.toml, where the four other blocks are still schematic, therefore run
without those loads, against the specification's rule that schematics carry estimated wire
loads. At tt the functional pattern's dead time reads 2.113 ns without them and 2.143 ns with
them (`signoff sim signoff/vilqar.toml func --corner tt --schematic`, with and without
`--at wires=1`); on the extracted pixel it reads 2.469 ns. This stays open until
signoff/vilqar.toml takes the drawn pixel.

## 8 Logic (vq_ctrl)

### 8.1 The saturation path missed the dout period

The 11-input AND of the upper bits fed the enable of q0. That path starts at the clock of q0
itself (through q0, u_div and the tree of the divided clock) and took 1.95 ns at the slow corner
against the 2.0 ns dout period, a setup slack of -0.21 ns (ORFS, first run).

A flag `full` is now registered beside the upper bits, and q0 takes ~q0 | full. The path has
0.53 ns of slack, with the same count and saturation in ctrl_tb.

### 8.2 The tree builder stopped on signal 11

The stop came in clock_tree_synthesis, in the CTS step of the flow. repair_clock_inverters in
the flow replaces u_div, the inverter that carries the generated clock dout_div2.

flow/pre_cts.tcl sets u_div dont_touch (PRE_CTS_TCL).

### 8.3 PDN-0185 with a 50 um core

The TopMetal1 straps of the stock grid (offset 13.6 um, pitch 75.6 um) need more width.

The core is 75 um (die 110 um).

### 8.4 rst_n fell into the bound of the sclk crossing

Timed from the sclk fall, the 2 ns input delay of rst_n used the whole 2 ns bound (slack
-0.74 ns into the clears of the counter).

rst_n is now an asynchronous reset, bounded from its port (2 ns, no removal check). The bound
from sclk keeps cnt_en and cnt_clr.

### 8.5 The stock flow raced under make test's -j4

With `make test` running pytest and the three configurations at once (`make -j4`), the flow
script's `make -C $FLOW_HOME` inherited MAKEFLAGS, and the stock flow's steps ran in parallel:
'No rule to make target ... 2_1_floorplan.sdc', and ctrl_setup, ctrl_hold and ctrl_route gave
no value (CI of commit 49d7a1c).

flow/run.py hands the flow an environment without MAKEFLAGS, MFLAGS and MAKELEVEL, and a test
checks that.

## 9 Model

These notes concern the Verilog-A model (model/vq_pixel.va) and its bench (model/run_model.py).
Figures are from model runs with the parameters taken at tt unless a note says otherwise.

### 9.1 Self-holding latches (x = either(set, x > 0.5)) failed under large steps

A latch whose hold is its own steep threshold has two solutions in one implicit step. At a step
of about 4 ps Newton took the wrong one (an avalanche dropped half-way as its quench rose), and
with gear 27 of 1,660 counts remained in a 2,000-photon stream.

The latches are now set/reset latches, tau dx/dt = set (1 - x) - reset x, with a keeper fifty
times slower than the set that no single step can flip.

### 9.2 The trapezoidal rule overshot on the set/reset latches

Steps longer than the latch time overshot (quench at 2.0, rst at -0.28) and rang. Second-order
gear still overshot (1.24).

The model decks run backward Euler (`.option method=gear maxord=1`), which keeps each latch
within 0 to 1.

### 9.3 A reset-cycle timer ran on its own level

trst ran while dout was high and trst > 0.05, to carry a dout fall after the fall of rst. The
tanh tail of trst at 0 fed itself, and the timer crept up through the hold-off (counts 57 of
1,660 with a wider threshold).

The carry-on now starts past trst = 0.5, far from the tail.

### 9.4 Latches moved on the tails of their thresholds

With tanh thresholds 0.5% of the timer wide (7 ps on the hold-off), a 2 ps latch half-switched
before its timer got there. The cycle of the model came out 25 to 30 ps short of its parameters
(t_arm 352 against 382 ps).

The thresholds are now cubic with no tail, 4 ps wide in time. The cycle reproduces its
parameters within 3 ps (the hold-off within 11 ps).

### 9.5 Latches were not full before their set was withdrawn

The latch of dout stopped at about 0.87. The hold-off, started by dout > 0.9, then ran at half
speed until the keeper finished (+59 ps).

A set is now withdrawn once its latch is full (> 0.95) and a reset once it is empty (< 0.05),
and the hold-off starts at dout > 0.5.

### 9.6 The step bounds of the model cost about 150 solves a photon

`$bound_step` makes ngspice reject a step whenever the bound shrinks by more than 10% (the bound
is checked after the step), and ngspice restarts from the small bound. Each threshold costs
about 25 solves, about 150 a photon. A 20 fF load on dout cost another 30 or so steps a photon
at each ideal dout edge. Chunks of 500 photons step about 15% faster than 2,000, because a
longer PWL source costs more a step.

The load on dout was removed, and the dout of the model is a source. The bench still takes 433
to 550 s a corner against a target of about 6 minutes, and this remains open (Vilqar model,
section 3.2).

### 9.7 The pixel's hold-off run at sf_cold, vctl = 0.85 V, stopped

The run stopped with 'timestep too small' at 23.9 ns (node anode) with a step limit of 1 ns, and
every doubled run stopped at the same point.

The long runs of the model bench take the limit of deadtime.cmd (50 ps + stop / 2000, at most
1 ns at that time, at most 100 ps since note 6.3), and a run that stops early is an error, not a
longer run.

### 9.8 make dead-vctl stopped at ff_hot, vctl = 0.6 V (transistors)

One bisection run stopped with 'timestep too small' at 34.5 ns (node anode).

As a workaround the remaining points were run again from the deck of that run with the first
photon at 25 ns (Vilqar model, section 4.2). The benches were not mended.
