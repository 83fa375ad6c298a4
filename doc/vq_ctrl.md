# vq_ctrl configuration register and photon counter

vq_ctrl holds the trim code and mode bits of the pixel in a serial configuration register, and
counts the rising edges of the pixel output dout in a 12-bit saturating counter. It is written
in synthesisable SystemVerilog (`rtl/vq_ctrl.sv`). The kit's clock gate `sg13g2_lgcp_1` and one
inverter `sg13g2_inv_1` are instantiated by name.

## 1 Pins

The block has the following pins.

| pin                 | direction | function                                                                     |
|---------------------|-----------|------------------------------------------------------------------------------|
| rst_n               | in        | asynchronous reset, active low (configuration to its reset word, count to 0) |
| sclk                | in        | serial clock, rising edge                                                    |
| sdi                 | in        | serial data, most significant bit first                                      |
| sload               | in        | at 1, the next sclk rise loads the shifted word into the configuration       |
| dout                | in        | the pixel output, whose rising edges are counted                             |
| sdo                 | out       | serial data out, the top bit of the shift register                           |
| t[2:0]              | out       | n-well trim code (pixel pins t2 t1 t0)                                       |
| aq_en, ar_en, pq_en | out       | mode pins of the pixel                                                       |
| count[11:0]         | out       | photon count, valid only while frozen (cnt_en = 0)                           |

## 2 Configuration register

The configuration word has 8 bits and is shifted in most significant bit first. Its bits and
their reset values are given in the table.

| bit  | name    | reset | function                                   |
|------|---------|-------|--------------------------------------------|
| 7    | cnt_clr | 0     | 1 holds the count at zero (asynchronously) |
| 6    | cnt_en  | 0     | 1 counts, 0 freezes the count              |
| 5    | pq_en   | 0     | mode pin                                   |
| 4    | ar_en   | 1     | mode pin                                   |
| 3    | aq_en   | 1     | mode pin                                   |
| 2..0 | t[2:0]  | 000   | n-well trim code                           |

In the reset state the trim code is 0, AQ+AR is on, PQ is off and counting is off. A write is
eight sclk rises with sload = 0 followed by one with sload = 1. The shift register keeps the
loaded word, so the eight bits shifted out on sdo during the next write are the configuration in
force (read-back). cnt_clr is a flop output and does not glitch.

A frame is run in the following steps:
1. write cnt_en = 1 (count);
2. write cnt_en = 0 (freeze);
3. read count;
4. write cnt_clr = 1 (clear);
5. write cnt_en = 1 again.

The clear bit is not in the plan's list of configuration bits. It was added because a frame's
count must be cleared without resetting the configuration.

## 3 Counter

The counter has 12 bits and saturates at 4095. It counts the rising edges of dout while
cnt_en = 1 (R5). dout passes the kit's clock gate `sg13g2_lgcp_1` with CLK = dout and
GATE = cnt_en.

cnt_en comes from the serial register and has no timing relation to dout. The clock gate's latch
can therefore close on a changing enable and pass a runt clock. If that runt reached all twelve
flops, some would take the step (for example 0x7FF to 0x800) and others would not, and the
frozen count could be wrong by thousands. For this reason the first stage q0 is a toggle flop
and is the only flop that sees the gated dout. The upper eleven bits count the falls of q0,
clocked through an explicit inverter with a generated clock at its output. A marginal gate edge
can then cost at most one count (design review entry C1).

For saturation a flag `full`, set with the upper bits at 0x7FF, is registered beside the upper
bits, and q0 takes ~q0 | full. From 4095 on, q0 stays at 1 and the upper bits stop. q0 reads no
other upper bit, because an 11-input AND there missed the 2.0 ns period at the slow corner
(section 6).

The count must be read only while frozen (R5). It is stable once the gate is closed and the last
fall of q0 has rippled into the upper bits, which takes one dout interval at most.

## 4 Timing of dout

dout is a clock of the block (R10), and its contract is the following:
- the shortest interval between rising edges is that of the dead time's pulse pair;
- dout is high for at least 1 ns;
- dout is low for at least 0.3 ns.

The SDC period comes from the shortest interval at ff_hot that func measures
(dout_min_interval_ns). That interval is 2.2814 ns (section 5), and the SDC takes 2.0 ns
(section 6).

## 5 Testbench (ctrl_tb)

The testbench `benches/ctrl/ctrl_tb.sv` is placed around vq_ctrl and
`benches/ctrl/vq_pixel_beh.sv`, a behavioural pixel that serves as bench equipment. The script
`benches/ctrl/run.sh` compiles both with the RTL and the kit's cell models (sg13g2_stdcell.v,
sg13g2_udp.v) by Icarus 13 at each run, and runs the bench in $SIGNOFF_DIR. It fails when the
compile or the run fails or when a summary line is missing. `make ctrl-tb` runs it into
build/ctrl_tb. The simulation is zero-delay, since neither the RTL nor the cells' models have
delays.

### 5.1 Behavioural pixel

The behavioural pixel draws fixed-seed Poisson photons (a 64-bit LCG, seed 20261223) or fixed
trains, and its mode pins come from the outputs of vq_ctrl. In AQ+AR mode a photon on an armed
pixel raises dout after 0.19 ns (assumed). dout is then high for 1.68 ns and low for 0.60 ns,
after which the pixel is re-armed. The dead time of 1.43 ns is non-paralysable and runs from the
last counted photon. A photon after the dead time but before re-arm raises dout at re-arm, so
the shortest interval between rises is 2.28 ns. In held mode (ar_en = 0) dout stays high after a
photon until ar_en returns, and one reset of 1.68 ns follows. In passive mode (pq_en = 1,
aq_en = ar_en = 0) dout is high for 15 ns and low for 5 ns, with a dead time of 20 ns (assumed,
not measured).

The AQ+AR times come from the transistor pixel at ff_hot and vctl = VDD, with vq_core extracted
and the other blocks schematic. The two runs that gave them were made on d1fcfc7.

| run                                                                | figures (transistors)                                      |
|--------------------------------------------------------------------|------------------------------------------------------------|
| `signoff sim signoff/vilqar.toml dead --corner ff_hot --samples 0` | dead time 1.4304 ns, dout high 1.681 ns, dout low 0.623 ns |
| `signoff sim signoff/vilqar.toml func --corner ff_hot --samples 0` | dout_min_interval_ns 2.2814                                |

The low time of the behavioural pixel is 0.60 ns, so that its shortest interval is that of func.

### 5.2 Checks

Each failed check adds 1 to `failures`. The reference count is the number of dout rises while a
copy of cnt_en kept by the bench is 1, and the copy is switched at the load edge. The checks are
the following:
- Each of the 164 writes (40 fixed-seed words, then every mode) is read back. The eight bits on
  sdo must equal the word in force before the write, and t, aq_en, ar_en and pq_en must equal
  the word written.
- After reset the word must be the reset word and the count 0. Photons with counting off must
  leave the count at 0.
- After a quiet freeze the count must equal the reference exactly. The stimuli are Poisson
  photons at 1, 10, 100, 300, 1000 and 10,000 Mcps (136 to 1750 counts), passive quench at
  10 Mcps, and bursts at the shortest interval (photons 1.431 ns apart and 2.28 ns apart). Each
  run must count more than 0.
- The shortest dout interval seen must be the model's 2.28 ns.
- For saturation, 4394 dout rises must give 4095, and more photons with counting on must leave
  4095.
- cnt_clr must take 4095 to 0 at once and hold the count at 0 while counting with cnt_clr = 1.
  Counting must start from 0 afterwards.
- The counter is frozen while photons arrive (C1), 8 times in Poisson streams at 300 Mcps. It is
  frozen 8 more times with the load edge 1 ns, 0.1 ns and 1 ps after a dout rise, at a rise,
  1 ps and 0.1 ns before one, in a 2 ns low, and 0.22 ns into the 0.60 ns low. The frozen count
  must be within one of the rises before the freeze, and the count must not change later than
  one dout interval (2.28 ns) after the freeze.
- In held mode dout is held high for over 200 ns after a photon. Frozen while held, the count
  must equal the reference. With ar_en back, counting off and photons arriving, the count must
  not change, nor when the freeze and the return of ar_en share one load edge. Held and
  re-armed while counting, the count must be exact.

`reset_unknowns` sums the X or Z bits of the 19 output bits (sdo, t, aq_en, ar_en, pq_en and
count) over five samples. rst_n is high at 0, low at 5 ns and high at 50 ns. The samples are
taken 15 ns into the reset, 1 ns and 50 ns after release, after 50 photons with counting off,
and 1 us later.

### 5.3 Results

The table gives the figures of the bench (model, that is the RTL with the behavioural pixel).
They come from `signoff sim signoff/vilqar.toml ctrl_tb --corner tt --samples 0` on f5d8f70,
which took 0.7 s.

| figure         | value    |
|----------------|----------|
| failures       | 0        |
| reset_unknowns | 0        |
| checks         | 434      |
| simulated time | 562.5 us |

The one freeze at a dout rise gave 60 against 59, which is within one.

The planted fault `tests/faults/ctrl_q0_negedge.patch` puts q0 on the falling edge of the gated
dout. It was applied to a copy of f5d8f70 and run the same way, and gave failures = 2. In
freeze_held the count was 174 against 175, and in freeze_held_stays the count changed 181.7 ns
after the freeze, when dout fell. Only the held mode shows the fault, because elsewhere a pulse
that is high at the freeze falls within the settle time.

## 6 Physical flow (ctrl_flow)

The script `flow/run.py` (`make ctrl-flow`, into build/ctrl_flow) runs
`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=<run>/orfs NUM_CORES=2` from the RTL
at each run. It then opens one openroad session a corner with 6_final.odb, 6_final.sdc and
6_final.spef, and reads `sta::worst_slack -max` and `-min`. The slow corner uses
sg13g2_stdcell_slow_1p08V_125C.lib and the fast corner sg13g2_stdcell_fast_1p32V_m40C.lib. The
script prints setup_slack_ns and hold_slack_ns (the worst of the two corners) and
route_violations (the final count in 5_2_route.json). It fails when a step fails or a figure
cannot be read. The SPEF is the flow's nominal extraction, unscaled, since
`signoff help closing` gives no capacitance scaling for this kit.

### 6.1 Flow configuration

`flow/config.mk` holds the following settings.

| setting                       | value                                      |
|-------------------------------|--------------------------------------------|
| CORNERS                       | slow fast                                  |
| HOLD_SLACK_MARGIN             | 0.05 ns                                    |
| die                           | 110 x 110 um                               |
| core                          | 75 x 75 um, inside the 17.5 um ring margin |
| PLACE_DENSITY                 | 0.6                                        |
| CTS_CLUSTER_SIZE              | 8 (the kit's fanout limit)                 |
| CTS_BUF_DISTANCE              | 100                                        |
| tracks                        | 0.48 x 0.42 um, Metal1 to Metal5           |
| global-route layer adjustment | 0.3                                        |
| fill                          | without decap cells                        |
| pre-CTS script                | `flow/pre_cts.tcl`                         |

A 50 um core left no room for the stock grid's TopMetal1 straps. `flow/pre_cts.tcl` keeps u_div
out of repair_clock_inverters, because that command replaces the inverter that carries the
generated clock, and the tree builder then stops on signal 11.

### 6.2 Constraints

`flow/vq_ctrl.sdc` holds the following constraints.

| clock or path               | constraint                                                  |
|-----------------------------|-------------------------------------------------------------|
| dout                        | period 2.0 ns, 1.7 ns high and 0.3 ns low                   |
| dout_div2                   | generated at u_div/Y, dout divided by 2                     |
| sclk                        | period 20 ns (50 MHz, a common serial-port rate)            |
| sdi, sload                  | input delay 0 to 2 ns from the sclk fall                    |
| sdo, t, aq_en, ar_en, pq_en | output delay 4 ns                                           |
| count                       | output delay 0 against dout                                 |
| uncertainty                 | 0.2 ns setup, 0.05 ns hold                                  |
| derate                      | 0.95 early, 1.05 late                                       |
| drivers, loads              | sg13g2_buf_4, 10 fF                                         |
| sclk to dout and dout_div2  | bounded to 2.0 ns with -ignore_clock_latency, no hold check |
| rst_n to every clear        | within 2.0 ns, no removal check                             |

The dout period is 12% under func's shortest interval of 2.28 ns at ff_hot, to cover mismatch
and supply noise that the nominal run does not sample. Its low phase is at the minimum of the
contract for the pulse-width checks, and the counter uses rising edges only. dout_div2 is
generated at u_div/Y because on q0's own output it would crash the tree builder. The host
changes sdi and sload after sclk falls and samples sdo at the rise, and the outputs t, aq_en,
ar_en and pq_en are timed like sdo. count has settled within one dout period of a rise.

The paths from sclk to dout and dout_div2 are asynchronous by design (C1). They carry cnt_en
into the clock gate and cnt_clr into the counter's clears. rst_n is an asynchronous reset.

### 6.3 Results

The figures come from `signoff sim signoff/vilqar.toml ctrl_flow --corner tt --samples 0` on
f5d8f70, which took 55 s on 2 cores. An earlier run of the same files took 44.7 s and gave the
same figures.

The table gives the slack at both corners, from the extracted layout of the routed block with
the flow's nominal RC.

| corner               | setup slack               | hold slack | worst setup path                 |
|----------------------|---------------------------|------------|----------------------------------|
| slow (1.08 V, 125 C) | 0.3442 ns (17% of 2.0 ns) | 0.3633 ns  | q_hi[0] to count[1] against dout |
| fast (1.32 V, -40 C) | 1.1889 ns                 | 0.1229 ns  |                                  |

The other figures of the same run are given in the next table.

| figure                                      | value                                                              |
|---------------------------------------------|--------------------------------------------------------------------|
| route violations                            | 0 (18, 5, 1, 0 over the router's iterations)                       |
| low phase at q0's clock pin (slow)          | 0.33 ns, 0.24 ns needed                                            |
| setup slack of the full flag into q0 (slow) | 0.53 ns                                                            |
| cells                                       | 121 (29 flops, the clock gate, 8 clock buffers, 29 repair buffers) |
| cell area                                   | 2400 um^2, 45% of the core                                         |

A check was run once outside the script, with the R and C of the SPEF scaled by 1.11 at slow and
0.89 at fast (the size of the RC corners that `signoff help timing` names). It gave a setup
slack of 0.3303 ns (slow) and a hold slack of 0.1224 ns (fast).
