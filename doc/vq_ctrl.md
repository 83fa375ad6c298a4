# vq_ctrl: configuration register and photon counter

`rtl/vq_ctrl.sv` (synthesisable SystemVerilog; the kit's clock gate `sg13g2_lgcp_1` and one
inverter `sg13g2_inv_1` are instantiated by name).

## Pins

| pin | dir | function |
|---|---|---|
| rst_n | in | asynchronous reset, active low: configuration to its reset word, count to 0 |
| sclk | in | serial clock (rising edge) |
| sdi | in | serial data, most significant bit first |
| sload | in | 1: the next sclk rise loads the shifted word into the configuration |
| dout | in | the pixel's output; its rising edges are counted |
| sdo | out | serial data out: the shift register's top bit |
| t[2:0] | out | n-well trim code (pixel pins t2 t1 t0) |
| aq_en, ar_en, pq_en | out | mode pins of the pixel |
| count[11:0] | out | photon count, valid only while frozen (cnt_en = 0) |

## Configuration word (8 bits, shifted in most significant bit first)

| bit | 7 | 6 | 5 | 4 | 3 | 2..0 |
|---|---|---|---|---|---|---|
| name | cnt_clr | cnt_en | pq_en | ar_en | aq_en | t[2:0] |
| reset | 0 | 0 | 0 | 1 | 1 | 000 |

Reset state: code 0, AQ+AR on, PQ off, counting off. A write is eight sclk rises with
sload = 0 and one with sload = 1. The shift register keeps the loaded word, so the eight bits
shifted out on sdo during the next write are the configuration in force (read-back).
cnt_clr = 1 holds the count at zero (asynchronously); cnt_clr is a flop output and does not
glitch. A frame: write cnt_en = 1 (count), write cnt_en = 0 (freeze), read count, write
cnt_clr = 1 (clear), write cnt_en = 1 again. The clear bit is not in the plan's list: a frame's
count must be cleared without resetting the configuration.

## Counter

- 12 bits, saturating at 4095, counting dout's rising edges while cnt_en = 1 (R5).
- dout passes the kit's clock gate `sg13g2_lgcp_1` (CLK = dout, GATE = cnt_en).
- **Freeze rule (second review, case C1).** cnt_en comes from the serial register and has no
  timing relation to dout, so the clock gate's latch can close on a changing enable and pass a
  runt clock. If that runt reached all twelve flops, some would take the step (for example
  0x7FF to 0x800) and others not, and the frozen count could be wrong by thousands. Rule: the
  counter's first stage q0 is a toggle flop, and it is the only flop that sees the gated dout;
  the upper eleven bits count q0's falls, clocked through an explicit inverter (a generated
  clock at its output). A marginal gate edge can then cost at most one count.
- Saturation: a flag `full` (upper bits at 0x7FF) is registered beside the upper bits, and q0
  takes ~q0 | full, so q0 stays at 1 from 4095 on and the upper bits stop. q0 reads no other
  upper bit: an 11-input AND there missed the 2.0 ns period at the slow corner (Flow).
- Read only when frozen (R5): count is stable once the gate is closed and the last q0 fall has
  rippled into the upper bits (one dout interval at most).

## Timing (dout as a clock, R10)

dout's contract: shortest interval between rising edges = the dead time's pulse pair, high
>= 1 ns, low >= 0.3 ns. The SDC period comes from the shortest ff_hot interval that func
measures (dout_min_interval_ns): 2.2814 ns (below), so the SDC takes 2.0 ns (Flow).

## Bench (ctrl_tb)

`benches/ctrl/ctrl_tb.sv` around vq_ctrl and `benches/ctrl/vq_pixel_beh.sv`, a behavioural
pixel (bench equipment); `benches/ctrl/run.sh` compiles both with the RTL and the kit's cell
models (sg13g2_stdcell.v, sg13g2_udp.v) by Icarus 13 at each run, runs it in $SIGNOFF_DIR and
fails when the compile or the run fails or a summary line is missing. `make ctrl-tb` runs it
into build/ctrl_tb. Zero-delay simulation: the RTL and the cells' models have no delays.

**Pixel model.** Fixed-seed Poisson photons (a 64-bit LCG, seed 20261223) or fixed trains; a
photon on an armed pixel raises dout after 0.19 ns (assumed); dout high 1.68 ns, low 0.60 ns,
then re-armed; non-paralysable dead time 1.43 ns from the last counted photon; a photon after
the dead time but before re-arm raises dout at re-arm, so the shortest interval between rises
is 2.28 ns. Held (ar_en = 0): dout stays high after a photon until ar_en returns, then one
reset of 1.68 ns. Passive (pq_en = 1, aq_en = ar_en = 0): 15 ns high, 5 ns low, 20 ns dead time
(assumed, not measured). The mode pins come from vq_ctrl's outputs. Source of the AQ+AR times:
the transistor pixel at ff_hot, vctl = VDD, vq_core extracted and the other blocks schematic:
`signoff sim signoff/vilqar.toml dead --corner ff_hot --samples 0` (dead time 1.4304 ns; dout
high 1.681 ns, low 0.623 ns) and `... func --corner ff_hot --samples 0` (dout_min_interval_ns
2.2814), both on d1fcfc7; the model's gap is 0.60 ns so that its shortest interval is func's.

**Checks** (each failed one adds 1 to `failures`):
- every write (164): the eight bits on sdo equal the word in force before it, and t,
  aq_en, ar_en, pq_en equal the word written; 40 fixed-seed words, then every mode;
- the reset word and count 0 after reset; photons with counting off leave the count at 0;
- count against the reference (dout rises while the bench's copy of cnt_en is 1, the copy
  switched at the load edge), exactly, after a quiet freeze: Poisson at 1, 10, 100, 300, 1000
  and 10,000 Mcps (136 to 1750 counts), passive quench at 10 Mcps, bursts at the shortest
  interval (photons 1.431 ns apart and 2.28 ns apart), each run counting more than 0;
- the shortest dout interval seen is the model's 2.28 ns;
- saturation: 4394 dout rises give 4095, and more photons with counting on leave 4095;
- cnt_clr: 4095 to 0 at once; held at 0 while counting with cnt_clr = 1; counting from 0 after;
- freeze while photons arrive (C1): 8 freezes in Poisson streams at 300 Mcps and 8 with the
  load edge 1 ns, 0.1 ns and 1 ps after a dout rise, at a rise, 1 ps and 0.1 ns before one, in
  a 2 ns low and 0.22 ns into the 0.60 ns low: the frozen count within one of the rises before
  the freeze, and no change of count later than one dout interval (2.28 ns) after the freeze;
- held mode: dout held high for over 200 ns after a photon; frozen while held, the count equals
  the reference; ar_en back with counting off and photons arriving: no change; freeze and
  ar_en back at one load edge: no change; held and re-armed while counting: exact count.

`reset_unknowns`: rst_n high at 0, low at 5 ns, high at 50 ns; the X or Z bits of the 19
output bits (sdo, t, aq_en, ar_en, pq_en, count), summed over five samples: 15 ns into the
reset, 1 ns and 50 ns after release, after 50 photons with counting off, and 1 us later.

**Figures** (model: RTL with the behavioural pixel): failures = 0, reset_unknowns = 0, 434
checks, 562.5 us simulated; the one freeze at a dout rise gave 60 against 59 (within one).
Run: `signoff sim signoff/vilqar.toml ctrl_tb --corner tt --samples 0` on f5d8f70 (0.7 s).

**Planted fault** `tests/faults/ctrl_q0_negedge.patch` (q0 on the gated dout's falling edge),
applied to a copy of f5d8f70 and run the same way: failures = 2 (freeze_held: 174 against 175;
freeze_held_stays: the count changed 181.7 ns after the freeze, when dout fell). Only the held
mode shows it: elsewhere a pulse high at the freeze falls within the settle time.

## Flow (ctrl_flow)

`flow/run.py` (`make ctrl-flow` into build/ctrl_flow): `make -C $FLOW_HOME
DESIGN_CONFIG=flow/config.mk WORK_HOME=<run>/orfs NUM_CORES=2` from the RTL at each run, then
one openroad session a corner (slow: sg13g2_stdcell_slow_1p08V_125C.lib, fast:
sg13g2_stdcell_fast_1p32V_m40C.lib) with 6_final.odb, 6_final.sdc and 6_final.spef:
`sta::worst_slack -max` and `-min`. It prints setup_slack_ns and hold_slack_ns (worst of the
two corners) and route_violations (5_2_route.json's final count), and fails when a step fails
or a figure can't be read. The SPEF is the flow's nominal extraction, unscaled: `signoff help
closing` gives no capacitance scaling for this kit.

`flow/config.mk`: CORNERS = slow fast, HOLD_SLACK_MARGIN 0.05 ns, die 110 x 110 um, core
75 x 75 um inside the 17.5 um ring margin (a 50 um core left no room for the stock grid's
TopMetal1 straps), PLACE_DENSITY 0.6, CTS_CLUSTER_SIZE 8 (the kit's fanout limit),
CTS_BUF_DISTANCE 100, tracks at 0.48 x 0.42 um on Metal1 to Metal5, a global-route layer
adjustment of 0.3, fill without decap cells, and `flow/pre_cts.tcl`, which keeps u_div out of
repair_clock_inverters (that command replaces the inverter carrying the generated clock, and
the tree builder then stops on signal 11).

`flow/vq_ctrl.sdc`:
- dout: 2.0 ns, 1.7 ns high and 0.3 ns low: 12% under func's shortest interval of 2.28 ns at
  ff_hot, for mismatch and supply noise that the nominal run doesn't sample; the low phase at
  the contract's minimum, for the pulse-width checks (the counter uses rising edges only).
- dout_div2: generated at u_div/Y, divide by 2 from dout. On q0's own output it would crash
  the tree builder.
- sclk: 20 ns (50 MHz, a common serial-port rate). The host changes sdi and sload after sclk
  falls (input delay 0 to 2 ns from the fall) and samples sdo at the rise (output delay 4 ns);
  t, aq_en, ar_en, pq_en alike.
- count: output delay 0 against dout: settled within one dout period of a rise.
- Uncertainty 0.2 ns setup, 0.05 ns hold; derate 0.95 early, 1.05 late; drivers sg13g2_buf_4,
  loads 10 fF.
- Asynchronous by design (C1): every path from sclk to dout and dout_div2 (cnt_en into the clock
  gate, cnt_clr into the counter's clears) is bounded to 2.0 ns with -ignore_clock_latency and
  has no hold check; rst_n, an asynchronous reset, reaches every clear within 2.0 ns, with no
  removal check.

**Figures** (extracted layout of the routed block, the flow's nominal RC):

| corner | setup slack | hold slack | worst setup path |
|---|---|---|---|
| slow (1.08 V, 125 C) | 0.3442 ns (17% of 2.0 ns) | 0.3633 ns | q_hi[0] to count[1] against dout |
| fast (1.32 V, -40 C) | 1.1889 ns | 0.1229 ns | |

Route violations 0 (18, 5, 1, 0 over the router's iterations). q0's clock pin low phase
0.33 ns against 0.24 ns needed (slow). The full flag into q0: 0.53 ns of setup slack (slow).
121 cells, 2400 um^2 of cells (29 flops, the clock gate, 8 clock buffers, 29 repair buffers),
45% of the core. Run: `signoff sim signoff/vilqar.toml ctrl_flow --corner tt --samples 0` on
f5d8f70, 55 s on 2 cores (44.7 s in an earlier run of the same files), the same figures. A one-off check outside
the script, with the SPEF's R and C scaled by 1.11 at slow and 0.89 at fast (the size of the RC
corners that `signoff help timing` names): setup 0.3303 ns (slow), hold 0.1224 ns (fast).
