# vq_ctrl: configuration register and photon counter (not built yet)

The logic block `rtl/vq_ctrl.sv` is planned but not built; its keys stand in signoff/pending
(`vq_ctrl`, `ctrl_*` rows, the logic fault). What it must be, from the plan and its reviews:

- Serial configuration register (sclk, sdi, sdo, sload, rst_n) for t[2:0], aq_en, ar_en,
  pq_en and cnt_en. Reset state: code 0, AQ+AR on, PQ off, counting off.
- A 12-bit saturating counter of dout pulses, read only when frozen (cnt_en = 0) (R5).
- **Freeze rule (second review, case C1).** cnt_en comes from the serial register and has no
  timing relation to dout, so the clock gate's latch can close on a changing enable and pass a
  runt clock. If that runt reached all twelve flops, some would take the step (for example
  0x7FF to 0x800) and others not, and the frozen count could be wrong by thousands. Rule: the
  counter's first stage is a toggle flop, and it is the only flop that sees the gated dout;
  the remaining bits are clocked from the first stage's output. A marginal gate edge can then
  cost at most one count. The toggle first stage is mandatory, not "if the ff_hot dout
  interval needs it".
- dout's contract as a clock (R10): minimum interval = the dead time, high >= 1 ns,
  low >= 0.3 ns; the SDC period comes from the shortest ff_hot interval that func measures.
- Bench: self-checking, around a behavioural pixel with Poisson photons, including a freeze
  with photons arriving around it (R5, C1); the frozen count must be within one of the pulses
  delivered before the freeze.
