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
- Read only when frozen (R5): count is stable once the gate is closed and the last q0 fall has
  rippled into the upper bits (one dout interval at most).

## Timing (dout as a clock, R10)

dout's contract: shortest interval between rising edges = the dead time's pulse pair, high
>= 1 ns, low >= 0.3 ns. The SDC period comes from the shortest ff_hot interval that func
measures (dout_min_interval_ns).
