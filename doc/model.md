# Vilqar model

The Verilog-A model of the pixel (`model/vq_pixel.va`, OpenVAF), the command bench `model` that
takes its parameters from the transistors and judges it (rows count_rate and model_dead_time),
and the long sweeps outside CI. Every figure names its source: **transistors** (the whole pixel
with the extracted core, the other blocks schematic, bench SPAD; the netlist signoff hands the
bench) or **model**.

## The model

Ports trig (the bench SPAD's photon trigger, 0/1 V), dout, vctl, vdd, vss. Continuous time only:
state nodes with ddt and smooth switches, no cross, timer, transition, idtmod or absdelay.

- Latches (0 idle, 1 set), each `tau dx/dt = set (1 - x) - reset x` with a weak keeper:
  `aval` (avalanche; onset at 0.5), `quench` (anode at VDD: no photon can latch), `det` (dout),
  `rst` (reset).
- Timers (linear ramps, fire at 1, cubic thresholds 4 ps wide with no tail): `tdet` (onset to dout
  rise), `hold` (dout rise to rst rise), `trst` (the reset cycle: anode low at t_arm, dout fall at
  t_dfall, rst fall at t_rst).
- A photon latches `aval` while `quench` is low. A photon that comes in the reset after the anode
  is low is held (the pixel's MN2 holds the anode) and its dout rises t_det_rst after rst falls.
- `$bound_step` lands each running timer a band short of its next threshold and crosses it in
  band-wide steps. The model's decks run backward Euler (`.option method=gear maxord=1`).

Parameters, each measured per corner on the transistors by `model/run_model.py` (one photon at
20 ns, vctl = VDD unless noted; edges at VDD/2, onset at the bench SPAD's latch state 0.5):

| parameter | definition |
|---|---|
| t_det | avalanche onset to dout rise |
| ht1..ht7 at hv1..hv7 | hold-off, dout rise to rst rise, at vctl = 0, 0.4, 0.5, 0.6, 0.7, 0.85 V and VDD; log-linear between the points, smooth knees |
| t_arm | rst rise to the anode below VDD - 0.1 V (the bench SPAD can latch again) |
| t_dfall | rst rise to dout fall |
| t_rst | rst width |
| t_det_rst | rst fall to the dout rise of a second photon held in the reset (sent three quarters into it) |

The dead time is none of these: it comes out of t_det + t_hold + t_arm and the trigger's width,
and the bench compares the model's dead time with the pixel's, each bisected by the one
definition (the least delay from a first photon's avalanche onset at which a second photon gives
its own dout pulse, to <= 10 ps; the pixel's through benches/lib/deadtime.cmd).

## The bench `model` (CI)

`python3 model/run_model.py`, entered in signoff/vilqar.toml with the five leaf cells; at each
corner it compiles the model with openvaf into its run folder, runs the pixel once (trim search,
the parameter runs, the pixel's dead time at vctl = VDD), then the model: its own cycle (for the
record), its dead time, and the count test at vctl = VDD: 1, 3, 10, 30 and 100 Mcps, forty
fixed-seed Poisson streams of 500 photons each (model/photons.py; stream k of rate i has seed
3000 + 100 i + k), 20,000 photons a rate, dout rises against n / (1 + n tau) with n the streams'
photons over their windows and tau the model's own dead time.

Run: `signoff sim signoff/vilqar.toml model --corner C --samples 0` on this branch (the model as
committed), 2026-12-23, two or three runs at once on the shared 8-core machine. All ten rows met.

| corner | pixel dead time (transistors) | model dead time | dead_err_pct (limit 10) | count_err_pct (limit 3), at | run time |
|---|---|---|---|---|---|
| tt | 2.1355 ns | 2.1436 ns | 0.38 | 0.36, 100 Mcps | 433 s (7 min 15 s wall) |
| ss_cold | 3.8128 ns | 3.8506 ns | 0.99 | 1.20, 100 Mcps | 518 s (8 min 40 s) |
| ff_hot | 1.4304 ns | 1.4311 ns | 0.05 | 0.19, 30 Mcps | 550 s (9 min 11 s) |
| sf_cold | 1.7421 ns | 1.7502 ns | 0.46 | 0.18, 100 Mcps | 537 s (8 min 59 s) |
| fs_hot | 2.6921 ns | 2.7002 ns | 0.30 | 0.57, 100 Mcps | 470 s (7 min 51 s) |

Count error a rate (model, %), and the model's count against the rule applied to the same
arrivals with the same tau at 100 Mcps (printed as rule_err_pct; not judged):

| corner | 1 Mcps | 3 | 10 | 30 | 100 | rule, 100 Mcps |
|---|---|---|---|---|---|---|
| tt | 0.005 | 0.073 | 0.058 | 0.049 | 0.360 | 0.52 |
| ss_cold | 0.041 | 0.020 | 0.027 | 0.219 | 1.202 | |
| ff_hot | 0.004 | 0.013 | 0.126 | 0.191 | 0.056 | |
| sf_cold | 0.004 | 0.039 | 0.110 | 0.075 | 0.178 | |
| fs_hot | 0.009 | 0.053 | 0.099 | 0.085 | 0.575 | |

At 100 Mcps the model counts slightly fewer photons than the rule, as the pixel does: a photon
held in a reset starts its own dead time only when its dout rises, after the reset.

Parameters (transistors) and the model's own cycle measured the same way (model), ps:

| corner | t_det | t_hold (VDD) | t_arm | t_dfall | t_rst | t_det_rst | model t_det / t_hold / t_dfall / t_rst |
|---|---|---|---|---|---|---|---|
| tt | 385.1 | 1386.5 | 381.6 | 1078.1 | 1301.2 | 638.8 | 382.1 / 1396.6 / 1076.1 / 1300.2 |
| ss_cold | 533.8 | 2684.1 | 614.2 | 1702.9 | 2093.5 | 942.4 | 530.8 / 2716.8 / 1700.9 / 2093.0 |
| ff_hot | 291.4 | 885.2 | 273.1 | 784.5 | 934.9 | 471.1 | 288.1 / 887.9 / 781.6 / 933.5 |
| sf_cold | 344.4 | 1107.4 | 307.6 | 870.1 | 1040.4 | 539.7 | 342.0 / 1116.2 / 867.1 / 1038.3 |
| fs_hot | 438.4 | 1781.1 | 486.3 | 1378.0 | 1674.1 | 770.4 | 435.4 / 1792.1 / 1376.0 / 1673.1 |

dout between two counted pulses at the dead-time bound, high / low (ns): tt pixel 2.472 / 0.865,
model 2.472 / 0.862; ss_cold 4.399 / 1.337 against 4.418 / 1.334; ff_hot 1.681 / 0.623 against
1.668 / 0.623; sf_cold 1.982 / 0.712 against 1.983 / 0.710; fs_hot 3.181 / 1.070 against 3.168 /
1.067.

**Time.** The target was about 6 minutes a corner on one core; the runs took 433 to 550 s (each
run on one core; the wall times above include the machine's other load). The pixel's part takes
100 to 140 s (the trim search ~18 s, the dead-time bisection ~50 s), the model's count test the
rest: ~160 solves a photon, most of them the model's step bounds at its five thresholds a cycle
(doc/failures.md, Model). Not met: the bench is 1.2 to 1.5x over its time target. Since the
pixel's one-photon hold-off runs step at most 100 ps (as deadtime.cmd, after a 'timestep too
small' at sf_cold in dead), the CI run of d910715 took 513 to 657 s a corner.

## Long sweeps (outside CI)

`design/sweeps.toml` includes the pixel's configuration and adds two benches that no row judges.

### Count rate at both dead-time ends (model) — `make model-curve`

`python3 model/run_model.py --curve` at tt (the bench above, then the model's dead time and the
count test again at vctl = 0 V), run 2026-12-23 into build/sweeps/model_curve (688 s). Model dead
time 2.1436 ns at VDD and 99.276 ns at 0 V (the pixel's: 2.1355 and 99.31 ns, transistors).

| incident (Mcps) | counted, VDD | n/(1+n tau), VDD | error % | counted, 0 V | n/(1+n tau), 0 V | error % |
|---|---|---|---|---|---|---|
| 1.005 | 1.0025 | 1.0025 | 0.005 | 0.9128 | 0.9136 | 0.083 |
| 2.994 | 2.9729 | 2.9751 | 0.073 | 2.3148 | 2.3081 | 0.291 |
| 9.990 | 9.7864 | 9.7808 | 0.058 | 4.9936 | 5.0157 | 0.440 |
| 30.21 | 28.383 | 28.369 | 0.049 | 7.5846 | 7.5539 | 0.407 |
| 100.5 | 82.362 | 82.660 | 0.360 | 9.2122 | 9.1549 | 0.625 |

![model count rate at tt](img/count_rate.png)

`doc/img/count_rate.png` (model; the run above; `make model-plots`).

### Dead time against vctl (transistors) — `make dead-vctl`

`design/dead_vctl.sp` (benches/dead.sp's set-up; deadtime.cmd at each point), the five corners one
at a time, run 2026-12-23 into build/sweeps/dead_vctl.CORNER, 6 to 8 minutes a corner. Dead
time in ns:

| vctl (V) | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 0 | 99.31 | 178.42 | 56.69 | 75.05 | 126.11 |
| 0.4 | 96.64 | 178.28 | 36.09 | 74.92 | 86.05 |
| 0.5 | 65.32 | 174.92 | 12.90 | 72.28 | 25.74 |
| 0.6 | 18.33 | 87.86 | 6.23 * | 37.04 | 10.87 |
| 0.7 | 8.158 | 21.86 | 3.842 * | 11.81 | 6.207 |
| 0.85 | 4.001 | 7.373 | 2.425 * | 4.548 | 3.761 |
| VDD | 2.1355 | 3.8128 | 1.4304 * | 1.7421 | 2.6921 |

\* ff_hot's run stopped in its 0.6 V bisection ('timestep too small' at 34.5 ns in one of its
transistor runs, node anode; the sweep's make target reported `ff_hot exit 1`). The rest was run
again outside signoff, from that run's own deck and netlist with the first photon at 25 ns in
place of 20 ns (build/sweeps/dead_vctl.ff_hot_retry, ngspice with signoff's init file of that
run); its VDD point equals the CI figure (1.4304 ns).

Dead time falls monotonically with vctl at every corner, from 56.7 to 178.4 ns at 0 V to 1.43 to
3.81 ns at VDD. At the measured points the model's hold-off table reproduces these by
construction (its dead time is t_det + hold-off + t_arm less ~20 ps); between the points it
interpolates the hold-off log-linearly, which was not compared with the transistors.

![dead time against vctl](img/dead_vctl.png)

`doc/img/dead_vctl.png` (transistors, extracted core; the runs above; `make model-plots`).

## Not done

- The bench's time per corner is over its ~6-minute target (above).
- The model takes t_det, t_arm, t_dfall, t_rst and t_det_rst at vctl = VDD only and uses them at
  every vctl; the pixel's rst width at 0 V is 1.3117 ns against 1.3100 ns at VDD (tt, dead_vctl
  run), dout low 0.866 against 0.865 ns.
- The model's count rate at vctl = 0 V was run at tt only.
