=============
Design review
=============

The table holds every fault that the reviews of the plan and of the built pixel found (R1 to
R27), with the faults that the project found in its own work (C1, R16, R17). Each entry gives the
failing case, its severity, the fix or the reason for none, and the test or run that covers it.
A serious fault breaks a limit of the specification or the sign-off; a minor one costs margin,
time or clarity. Benches run in CI through ``signoff run signoff/vilqar.toml`` at every corner
unless the entry names fewer; the figures are those of the results table in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Nothing holds the anode between events. A net leakage of about 1 nA lifts it through VM
       in about 20 us at fs_hot, and the pixel fires with no photon.
     - serious
     - Keeper MNK from the anode to VSS, on while armed, sized for at least 10 times the worst
       leakage and at most 5 uA (ip/vq_reset.sp).
     - idle: 25 us armed with 1 nA of junction leakage, droop and anode level printed, no dout
       edge allowed.
   * - R2
     - A photon during reset, or power-up with the anode high, leaves the anode above VM with
       the monostable waiting for an edge. The pixel stays quenched until power is cycled.
     - serious
     - MN2 holds the anode below the lowest VM against a full avalanche (at most 0.3 kOhm at
       fs_hot). vq_mono is level-triggered and set-dominant.
     - func: photons across the reset ramp and at the fall of rst. startup: power-up from the
       anode-high state.
   * - R3
     - The dead time ended at the wrong instant and the reset was a blind window. A long reset
       pushed several pC through MN2.
     - serious
     - Reset ends once qg is restored, after a minimum width, with a vctl-starved timeout. One
       definition of dead time (benches/lib/deadtime.cmd) serves dead, func, stream and the
       model.
     - dead by bisection to 10 ps. func: photons 50 ps either side of the boundary.
   * - R4
     - Held mode turned MPU on against MN1 at each reset (about 0.1 mA), and nothing discharged
       the anode when ar_en was set again.
     - serious
     - vq_gates is the sole driver of aqb, rsn and rstb, gated by ar_en, break-before-make.
       vq_mono idles while ar_en is low, and ar_en rising runs one reset.
     - func: held, re-enable and PQ to AQ+AR segments, 0 errors. supply: a held segment.
   * - R5
     - The counter is clocked by dout and read on sclk, and ar_en low does not stop the next
       dout edge, so a read races the count.
     - serious
     - dout passes the kit's clock gate sg13g2_lgcp_1 on cnt_en, and the count is read only
       while frozen (rtl/vq_ctrl.sv).
     - ctrl_tb: freezes with photons arriving, 0 failures. func (every corner) and stream (tt):
       vq_ctrl's frozen count equals dout's rising edges (16 and 424 at tt).
   * - R6
     - The threshold window did not fit the trim's authority. The trim moves VM by 2 to 7 mV
       against a corner spread of about 200 mV, and only downwards.
     - serious
     - Sizing holds the window (VM at most 285 mV at sf_cold, code 7); the trim is a fine
       step.
     - design/tables/vm_corners.txt and vm_codes.txt (design/gmid.py). thresh: VM at codes 0
       and 7 and trimmed, 30 mismatch samples at tt.
   * - R7
     - The delay, rise and charge budgets each held alone but not together. At ss_cold the
       ratio came out near 0.78.
     - serious
     - One joint quench-chain budget at ss_cold. MP3 two to three times wider than MP2.
     - aqar: det_delay_ps, t_quench_ps, t_anode90_ps and charge_ratio.
   * - R8
     - The supply figure took credit for the bias string's return into VDD.
     - serious
     - idd = mean I(VDD) + 2 x mean I(VB), both rails printed.
     - supply (tt).
   * - R9
     - VDD before VB forward-biases the switch and MP1 wells. A falling cathode pushes the
       anode negative, about 1.9 V gate to well.
     - serious
     - Datasheet rule: VB at or above VDD always; the cathode up last, down first, at most
       0.1 V/us. Switch and shifter wells on the top selectable tap n7.
     - startup: power-up and power-down in that order at code 7 (gate_to_well_sequencing).
       aqar: gate-to-well at code 7.
   * - R10
     - dout is a faster clock than the logic was timed for. Dead times of 2 to 3 ns at ff_hot
       give short low phases near re-arm.
     - serious
     - dout's contract (shortest interval, high at least 1 ns, low at least 0.3 ns). The SDC
       period comes from func's shortest ff_hot interval; the first counter stage toggles.
     - func prints dout_min_interval_ns (2.28 ns at ff_hot). ctrl_flow at a 2.0 ns period,
       slow and fast corners, 5% derate.
   * - R11
     - The static threshold is not where qg moves. The keeper and the full quench width on qg
       loaded it and coupled the anode into it: 257 ps at tt, 301 ps at ss_cold.
     - serious
     - qg carries MN1, MP1, MPU, a light MP2 and vq_buf's first gate. MP4 and the keeper hang
       on later stages (armed, keep).
     - aqar at every corner. detection_delay is met at four corners and stays out of reach at
       ss_cold after three recorded attempts (doc/attempts/).
   * - R12
     - The dead-time control spread 1000 times over the corners (57 ns to 67 us at the low end)
       and its search took most of CI.
     - serious
     - A floor timer bounds the hold-off; vctl's low end is 0 V.
     - dead: longest dead time 56.7 ns (ff_hot) to 178.4 ns (ss_cold). design/delay.py at all
       five corners.
   * - R13
     - A timeout shorter than the reset path (rst up to armed up) ends a reset with MP3 and MP4
       on together, and the pixel re-latches for ever.
     - serious
     - Timeout at least 1.5 times the reset path at every corner, with no 1 ns cap.
     - dead echoes path, timeout and ratio (1.68 at tt). design/delay.py: 1.66 to 1.80 over
       the corners. func: photons at reset end.
   * - R14
     - The passive-quench reference was inflated by charge into the quench path (MP2, MP4 and
       the node x), so the ratio read low.
     - serious
     - armed = !(det & aq_en) keeps MP4 off in PQ mode; the keeper on keep = !det; MPX holds x
       at VDD and the PQ photon comes once x is there.
     - aqar at every corner. Scratch copies with the quench gates at VDD agree within +0.2%
       (tt) and -0.3% (ss_cold) (doc/failures.md).
   * - R15
     - armed undershoots when rsn pulls the anode down, so MP4 sees about 1.52 V gate to well,
       and no check looked at armed.
     - serious
     - vq_buf's armed pull-down at 4 um; vgw.cmd reads armed and keep.
     - aqar and startup: gate_to_well and gate_to_well_sequencing.
   * - R16
     - vq_ctrl's saturation path (the 11 upper bits into q0's toggle) took 1.95 ns at the slow
       corner against the 2.0 ns dout period.
     - serious
     - A registered flag ``full`` beside the upper bits feeds q0.
     - ctrl_flow: 0.53 ns of setup slack on that path (slow). ctrl_tb: saturation at 4095.
   * - R17
     - The logic ran beside the transistors only in a bench of its own. Icarus under d_cosim
       serves one analysis per ngspice process, and func and stream run searches first.
     - serious
     - The d_cosim instance sits in an ``.if (cosim == 1)`` block built by the last run only,
       its output delay longer than any step (benches/lib/ctrl.sp).
     - func (every corner) and stream (tt) fail on a count that differs from dout's edges.
       tests/test_ctrl_read.py.
   * - C1
     - Freezing the counter while photons arrive can pass a runt clock, and twelve flops that
       take 0x7FF to 0x800 unequally leave an error of thousands.
     - serious
     - The toggle stage q0 is the only flop on the gated dout, and the upper 11 bits count q0's
       falls, so a marginal edge costs at most one count.
     - ctrl_tb: 16 freezes with photons arriving and one in held mode. Planted fault
       tests/faults/ctrl_q0_negedge.patch, caught by ctrl_bench.
   * - R18
     - The well trim has almost no authority. VM moves by 1.8 to 6.8 mV from code 0 to 7
       against 180 mV over the corners, and the code that the rule picks at tt is code 0.
     - minor
     - None within the specification. VB at most 1.5 V leaves 0.18 to 0.42 V of reverse well
       bias, and MP1, its gate on the anode, is in strong inversion at VM. Every threshold row
       is met without the trim; the datasheet states the trim's authority per corner.
     - thresh: vth_code0_mv and vth_code7_mv at every corner. design/tables/vm_codes.txt.
   * - R19
     - gate_to_well holds by 3 mV (1.4973 V at sf_cold). Any coupling onto qg that the drawn
       pixel adds, or a mismatch draw, takes it over.
     - serious
     - A margin of at least 15 mV at every corner as a design target, by less coupling into qg
       or a clamp on qg that costs no detection delay.
     - aqar's gate_to_well at every corner (extracted core). The margin on the drawn pixel is
       planned with the drawn pixel.
   * - R20
     - CI depends on the machine (32.5 minutes on one, 49.6 on another, same commit), since the
       longest benches started late.
     - serious
     - The locked limits name the longest benches' rows first (supply, stream, the model), and
       signoff starts the benches in that order.
     - .ci/run on a clean clone, its wall time printed last (21.7 minutes on commit a923d53).
   * - R21
     - Both circuit faults stop working once their blocks are drawn. The patches touch the
       schematics only, and the extraction keeps the unpatched devices.
     - serious
     - A fault in a drawn block is one patch of its layout script and its schematic, with
       ``build = "make layout"``.
     - Planned with the drawn pixel.
   * - R22
     - Benches reach nets that the flat pixel does not have (``.ic v(xpix.xmono.q)``), and the
       model bench rebuilds the pixel from its schematic text.
     - serious
     - vq_mono's latch is a port (``latch``), labelled in the top cell with aqb, rsn, rstb, qg,
       det, rst, armed, keep and nw; every ``.ic`` names ``xpix.latch``. The model bench still
       rebuilds the pixel from its schematic (not mended yet).
     - ``signoff run signoff/vilqar_pixel.toml``: func on the drawn and extracted pixel at every
       corner, 0 count errors, with ``.ic v(xpix.latch)=0`` set on the extraction's labelled
       net. The model on the drawn pixel is not run yet.
   * - R23
     - The coupling budgets use up the gate-to-well margin. rsn and aqb at 0.5 fF each onto
       the anode add about 8.8 mV of undershoot, and 0.13 fF from the anode onto qg takes the
       3 mV left.
     - serious
     - rsn and aqb at most 0.1 fF each onto the anode, the anode at most 0.05 fF onto qg,
       vq_buf's first stage at the core's qg side. VSS shields along qg cost 1.9 fF of qg
       and were left out; qg keeps 3 um from every anode wire instead.
     - The drawn pixel's extraction (doc/failures.md, note 7.13): rsn 0.055 fF, aqb 0.067 fF
       onto the anode, the anode 0.032 fF onto qg. aqar's gate_to_well on the drawn pixel is
       not run yet.
   * - R24
     - The pixel's own configuration after the other two overruns CI.
     - serious
     - The three configurations run at once (``make test`` runs
       ``make -j4 --output-sync=target unit signoff``: pytest and the three ``signoff run``, each
       in build/signoff/NAME, the cores shared out with ``signoff run -j``); the pixel's layout
       fault is aimed at LVS.
     - .ci/run on a clean clone of 44b4e58, its wall time printed last: 23.8 minutes, all three
       configurations in it (32.6 minutes before the cores were shared out again,
       doc/failures.md, note 6.5).
   * - R25
     - Wire loads on the bench side cannot be switched, since signoff hands a deck no
       schematic flag.
     - minor
     - The estimates sit in benches/lib/frame.sp behind a parameter that only a hand run sets
       (``--at wires=1``); the pixel's schematic carries none.
     - ``signoff sim signoff/vilqar.toml func --corner tt --schematic --at wires=1``: the
       dead time tau reads 2.143 ns, against 2.113 ns without the loads.
   * - R26
     - The plan's totals were stale. The drawn core already puts 60 to 68 fF on the anode and
       17 to 19 fF on qg.
     - minor
     - The v4 budgets are stated on top of the extracted core, static loads included.
     - The drawn pixel's extraction against the core's own (doc/failures.md, note 7.13): 2.95 fF
       of added anode wiring and 1.61 fF of added qg wiring, both over their budgets.
   * - R27
     - Four statements claimed too much: the delay's misses off the corners, PQ counting at
       100 kOhm, an avalanche's charge during the reset, the dead time at ss_cold.
     - minor
     - Each statement narrowed where it stands.
     - None; documents only.
