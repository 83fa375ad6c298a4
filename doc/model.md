# Vilqar model

The pixel is modelled in Verilog-A for OpenVAF (`model/vq_pixel.va`). The command bench `model`
takes the parameters of the model from the transistors and judges the model against the rows
count_rate and model_dead_time. Two long sweeps are run outside CI.

Every figure names its source. **Transistors** stands for the whole pixel with the extracted
core, the other blocks schematic and the bench SPAD, which is the netlist that signoff hands the
bench. **Model** stands for the Verilog-A model.

## 1 The model

The model has the following ports.

| port     | function                                |
|----------|-----------------------------------------|
| trig     | photon trigger of the bench SPAD, 0/1 V |
| dout     | pixel output                            |
| vctl     | dead-time control                       |
| vdd, vss | supply                                  |

The model is written in continuous time only. It uses state nodes with ddt and smooth switches,
and no cross, timer, transition, idtmod or absdelay. Its state is held in four latches and three
timers, listed in the table.

| state  | kind  | function                                                                                     |
|--------|-------|----------------------------------------------------------------------------------------------|
| aval   | latch | avalanche, onset at 0.5                                                                      |
| quench | latch | anode at VDD, where no photon can latch                                                      |
| det    | latch | dout                                                                                         |
| rst    | latch | reset                                                                                        |
| tdet   | timer | avalanche onset to dout rise                                                                 |
| hold   | timer | dout rise to rst rise                                                                        |
| trst   | timer | reset cycle, with the anode low at t_arm, the dout fall at t_dfall and the rst fall at t_rst |

Each latch is 0 when idle and 1 when set, and follows `tau dx/dt = set (1 - x) - reset x` with a
weak keeper. Each timer is a linear ramp that fires at 1, with cubic thresholds 4 ps wide and no
tail.

A photon latches aval while quench is low. A photon that comes in the reset after the anode is
low is held, as the pixel's MN2 holds the anode, and its dout rises t_det_rst after rst falls.

`$bound_step` lands each running timer a band short of its next threshold, and the timer then
crosses it in band-wide steps. The decks of the model run backward Euler
(`.option method=gear maxord=1`).

## 2 Parameters

Each parameter is measured per corner on the transistors by `model/run_model.py`, with one
photon at 20 ns and vctl = VDD unless noted. Edges are taken at VDD/2, and the onset at the
bench SPAD's latch state of 0.5. The parameters are defined in the table.

| parameter            | definition                                                                                   |
|----------------------|----------------------------------------------------------------------------------------------|
| t_det                | avalanche onset to dout rise                                                                 |
| ht1..ht7 at hv1..hv7 | hold-off, dout rise to rst rise, at vctl = 0, 0.4, 0.5, 0.6, 0.7, 0.85 V and VDD             |
| t_arm                | rst rise to the anode below VDD - 0.1 V (the bench SPAD can latch again)                     |
| t_dfall              | rst rise to dout fall                                                                        |
| t_rst                | rst width                                                                                    |
| t_det_rst            | rst fall to the dout rise of a second photon held in the reset (sent three quarters into it) |

The hold-off is log-linear between the points, with smooth knees. The dead time is not a
parameter. It comes out of t_det + t_hold + t_arm and the width of the trigger. The bench
compares the dead time of the model with that of the pixel, and both are bisected by one
definition. The dead time is the least delay from a first photon's avalanche onset at which a
second photon gives a dout pulse of its own, found to within 10 ps. The pixel's dead time is
bisected through `benches/lib/deadtime.cmd`.

## 3 The bench model (CI)

The bench runs `python3 model/run_model.py` and is entered in signoff/vilqar.toml with the five
leaf cells. At each corner it compiles the model with openvaf into its run folder and runs the
pixel once (the trim search, the parameter runs and the pixel's dead time at vctl = VDD). It
then runs the model for its own cycle (for the record), its dead time and the count test at
vctl = VDD.

The count test applies 1, 3, 10, 30 and 100 Mcps, each as forty fixed-seed Poisson streams of
500 photons (`model/photons.py`), which gives 20,000 photons a rate. Stream k of rate i has seed
3000 + 100 i + k. The dout rises are compared with n / (1 + n tau), where n is the streams'
photons over their windows and tau is the dead time that the model itself measures.

### 3.1 Results

The bench was run as `signoff sim signoff/vilqar.toml model --corner C --samples 0` on this
branch (the model as committed) on 2026-12-23, with two or three runs at once on the shared
8-core machine. All ten rows were met. The table gives the dead times, the two judged errors and
the run time at each corner.

| corner  | pixel dead time (transistors) | model dead time (model) | dead_err_pct (limit 10) | count_err_pct (limit 3) | at       | run time | wall time  |
|---------|-------------------------------|-------------------------|-------------------------|-------------------------|----------|----------|------------|
| tt      | 2.1355 ns                     | 2.1436 ns               | 0.38                    | 0.36                    | 100 Mcps | 433 s    | 7 min 15 s |
| ss_cold | 3.8128 ns                     | 3.8506 ns               | 0.99                    | 1.20                    | 100 Mcps | 518 s    | 8 min 40 s |
| ff_hot  | 1.4304 ns                     | 1.4311 ns               | 0.05                    | 0.19                    | 30 Mcps  | 550 s    | 9 min 11 s |
| sf_cold | 1.7421 ns                     | 1.7502 ns               | 0.46                    | 0.18                    | 100 Mcps | 537 s    | 8 min 59 s |
| fs_hot  | 2.6921 ns                     | 2.7002 ns               | 0.30                    | 0.57                    | 100 Mcps | 470 s    | 7 min 51 s |

The count error at each rate is given in the next table (model, %). The last column compares the
model's count at 100 Mcps with the rule applied to the same arrivals with the same tau. It is
printed as rule_err_pct and is not judged.

| corner  | 1 Mcps | 3 Mcps | 10 Mcps | 30 Mcps | 100 Mcps | rule, 100 Mcps |
|---------|--------|--------|---------|---------|----------|----------------|
| tt      | 0.005  | 0.073  | 0.058   | 0.049   | 0.360    | 0.52           |
| ss_cold | 0.041  | 0.020  | 0.027   | 0.219   | 1.202    |                |
| ff_hot  | 0.004  | 0.013  | 0.126   | 0.191   | 0.056    |                |
| sf_cold | 0.004  | 0.039  | 0.110   | 0.075   | 0.178    |                |
| fs_hot  | 0.009  | 0.053  | 0.099   | 0.085   | 0.575    |                |

At 100 Mcps the model counts slightly fewer photons than the rule, as the pixel does. A photon
held in a reset starts its own dead time only when its dout rises, after the reset.

The parameters measured on the transistors are given in the next table, in ps.

| corner  | t_det | t_hold (VDD) | t_arm | t_dfall | t_rst  | t_det_rst |
|---------|-------|--------------|-------|---------|--------|-----------|
| tt      | 385.1 | 1386.5       | 381.6 | 1078.1  | 1301.2 | 638.8     |
| ss_cold | 533.8 | 2684.1       | 614.2 | 1702.9  | 2093.5 | 942.4     |
| ff_hot  | 291.4 | 885.2        | 273.1 | 784.5   | 934.9  | 471.1     |
| sf_cold | 344.4 | 1107.4       | 307.6 | 870.1   | 1040.4 | 539.7     |
| fs_hot  | 438.4 | 1781.1       | 486.3 | 1378.0  | 1674.1 | 770.4     |

The cycle of the model, measured the same way, is given in the next table (model, ps).

| corner  | t_det | t_hold (VDD) | t_dfall | t_rst  |
|---------|-------|--------------|---------|--------|
| tt      | 382.1 | 1396.6       | 1076.1  | 1300.2 |
| ss_cold | 530.8 | 2716.8       | 1700.9  | 2093.0 |
| ff_hot  | 288.1 | 887.9        | 781.6   | 933.5  |
| sf_cold | 342.0 | 1116.2       | 867.1   | 1038.3 |
| fs_hot  | 435.4 | 1792.1       | 1376.0  | 1673.1 |

The table below gives the high and low times of dout between two counted pulses at the dead-time
bound, for the pixel (transistors) and the model, in ns.

| corner  | pixel high | pixel low | model high | model low |
|---------|------------|-----------|------------|-----------|
| tt      | 2.472      | 0.865     | 2.472      | 0.862     |
| ss_cold | 4.399      | 1.337     | 4.418      | 1.334     |
| ff_hot  | 1.681      | 0.623     | 1.668      | 0.623     |
| sf_cold | 1.982      | 0.712     | 1.983      | 0.710     |
| fs_hot  | 3.181      | 1.070     | 3.168      | 1.067     |

### 3.2 Run time

The target was about 6 minutes a corner on one core. The runs took 433 to 550 s, each on one
core, and the wall times above include the other load of the machine. The pixel runs take 100 to
140 s (about 18 s for the trim search and about 50 s for the dead-time bisection), and the count
test of the model takes the rest. The count test needs about 160 solves a photon, most of them
caused by the model's step bounds at its five thresholds a cycle (Vilqar design failures,
section 9). The target is not met, and the bench is 1.2 to 1.5 times over it.

The one-photon hold-off runs of the pixel step at most 100 ps, as deadtime.cmd has done since a
'timestep too small' at sf_cold in dead. With that limit, the CI run of d910715 took 513 to
657 s a corner.

## 4 Long sweeps (outside CI)

`design/sweeps.toml` includes the pixel's configuration and adds two benches that no row judges.

### 4.1 Count rate at both dead-time ends (model)

`make model-curve` runs `python3 model/run_model.py --curve` at tt. This is the bench above,
followed by the model's dead time and the count test again at vctl = 0 V. It was run on
2026-12-23 into build/sweeps/model_curve and took 688 s. The dead time of the model is 2.1436 ns
at VDD and 99.276 ns at 0 V, against 2.1355 and 99.31 ns for the pixel (transistors). The table
gives the counted rate against the non-paralysable rule at both ends (model).

| incident (Mcps) | counted, VDD | n/(1+n tau), VDD | error % | counted, 0 V | n/(1+n tau), 0 V | error % |
|-----------------|--------------|------------------|---------|--------------|------------------|---------|
| 1.005           | 1.0025       | 1.0025           | 0.005   | 0.9128       | 0.9136           | 0.083   |
| 2.994           | 2.9729       | 2.9751           | 0.073   | 2.3148       | 2.3081           | 0.291   |
| 9.990           | 9.7864       | 9.7808           | 0.058   | 4.9936       | 5.0157           | 0.440   |
| 30.21           | 28.383       | 28.369           | 0.049   | 7.5846       | 7.5539           | 0.407   |
| 100.5           | 82.362       | 82.660           | 0.360   | 9.2122       | 9.1549           | 0.625   |

![model count rate at tt](img/count_rate.png)

Figure 1. Count rate at tt against the non-paralysable curve at both dead-time ends
(`doc/img/count_rate.png`, model, from the run above, plotted by `make model-plots`).

### 4.2 Dead time against vctl (transistors)

`make dead-vctl` runs `design/dead_vctl.sp`, which has the set-up of benches/dead.sp and runs
deadtime.cmd at each point, at the five corners one at a time. It was run on 2026-12-23 into
build/sweeps/dead_vctl.CORNER and took 6 to 8 minutes a corner. The table gives the dead time in
ns.

| vctl (V) | tt     | ss_cold | ff_hot   | sf_cold | fs_hot |
|----------|--------|---------|----------|---------|--------|
| 0        | 99.31  | 178.42  | 56.69    | 75.05   | 126.11 |
| 0.4      | 96.64  | 178.28  | 36.09    | 74.92   | 86.05  |
| 0.5      | 65.32  | 174.92  | 12.90    | 72.28   | 25.74  |
| 0.6      | 18.33  | 87.86   | 6.23 *   | 37.04   | 10.87  |
| 0.7      | 8.158  | 21.86   | 3.842 *  | 11.81   | 6.207  |
| 0.85     | 4.001  | 7.373   | 2.425 *  | 4.548   | 3.761  |
| VDD      | 2.1355 | 3.8128  | 1.4304 * | 1.7421  | 2.6921 |

\* The ff_hot run stopped in its 0.6 V bisection, with 'timestep too small' at 34.5 ns in one of
its transistor runs (node anode), and the make target of the sweep reported `ff_hot exit 1`. The
marked points were run again outside signoff, from that run's own deck and netlist with the
first photon at 25 ns in place of 20 ns (build/sweeps/dead_vctl.ff_hot_retry, ngspice with the
signoff init file of that run). The VDD point of this rerun equals the CI figure (1.4304 ns).

The dead time falls monotonically with vctl at every corner, from 56.7 to 178.4 ns at 0 V to
1.43 to 3.81 ns at VDD. At the measured points the hold-off table of the model reproduces these
figures by construction, since the model's dead time is t_det + hold-off + t_arm less about
20 ps. Between the points the model interpolates the hold-off log-linearly, and this
interpolation was not compared with the transistors.

![dead time against vctl](img/dead_vctl.png)

Figure 2. Dead time against vctl at the five corners (`doc/img/dead_vctl.png`, transistors with
the extracted core, from the runs above, plotted by `make model-plots`).

## 5 Not done

The following items were not done or not met:
- The time of the bench per corner is over its target of about 6 minutes (section 3.2).
- The model takes t_det, t_arm, t_dfall, t_rst and t_det_rst at vctl = VDD only and uses them at
  every vctl. In the dead_vctl run at tt the rst width of the pixel is 1.3117 ns at 0 V against
  1.3100 ns at VDD, and its dout low time 0.866 ns against 0.865 ns.
- The count rate of the model at vctl = 0 V was run at tt only.
