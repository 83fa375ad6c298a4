// -----------------------------------------------------------------------------
// ctrl_tb.sv          Self-checking vq_ctrl bench, behavioural pixel
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_tb;

  // ---- timing (ns) ----------------------------------------------------------
  localparam real T_SCLK   = 20.0;             // serial clock, as in the SDC
  localparam real T_HIGH   = 1.68;             // pixel timing, as in vq_pixel_beh
  localparam real T_LOW    = 0.60;
  localparam real T_DEAD   = 1.43;
  localparam real T_DET    = 0.19;
  localparam real T_MIN    = T_HIGH + T_LOW;   // shortest dout interval
  localparam real T_SETTLE = T_MIN;            // count settled one dout interval after a freeze

  // ---- word bits ------------------------------------------------------------
  localparam logic [7:0] CLR     = 8'h80;
  localparam logic [7:0] EN      = 8'h40;
  localparam logic [7:0] PQ      = 8'h20;
  localparam logic [7:0] AR      = 8'h10;
  localparam logic [7:0] AQ      = 8'h08;
  localparam logic [7:0] AQAR    = AR | AQ;
  localparam logic [7:0] W_RESET = 8'b0001_1000;

  // ---- device under test ----------------------------------------------------

  logic rst_n = 1'b1, sclk = 1'b0, sdi = 1'b0, sload = 1'b0, photon = 1'b0;
  wire dout, sdo, aq_en, ar_en, pq_en;
  wire [2:0] t;
  wire [11:0] count;

  vq_ctrl dut (
      .rst_n(rst_n),
      .sclk (sclk),
      .sdi  (sdi),
      .sload(sload),
      .dout (dout),
      .sdo  (sdo),
      .t    (t),
      .aq_en(aq_en),
      .ar_en(ar_en),
      .pq_en(pq_en),
      .count(count)
  );

  vq_pixel_beh #(
      .T_DET (T_DET),
      .T_DEAD(T_DEAD),
      .T_HIGH(T_HIGH),
      .T_LOW (T_LOW)
  ) pix (
      .photon(photon),
      .aq_en (aq_en),
      .ar_en (ar_en),
      .pq_en (pq_en),
      .dout  (dout)
  );

  // ---- checks ---------------------------------------------------------------
  integer failures       = 0;
  integer reset_unknowns = 0;
  integer checks         = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) $display("ok   %s: %s", name, detail);
    else begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // ---- reference count ------------------------------------------------------
  // dout rises while the bench's own copy of cnt_en is 1
  logic [7:0] cfg_model    = W_RESET;  // the word in force, as the bench wrote it
  integer     ref_count    = 0;
  real        t_last_rise  = -1.0e9;
  real        min_interval = 1.0e9;
  always @(posedge dout) begin
    if ($realtime - t_last_rise < min_interval) min_interval = $realtime - t_last_rise;
    t_last_rise = $realtime;
    if (cfg_model[6]) ref_count++;
  end

  function automatic integer sat(input integer n);
    return (n > 4095) ? 4095 : n;
  endfunction

  // last change of count, last load edge
  real t_change = 0.0;
  real t_load   = 0.0;
  always @(count) t_change = $realtime;

  // ---- fixed-seed photons ---------------------------------------------------
  logic [63:0] rng = 64'd20261223;
  function automatic real urand();  // in (0, 1]
    real r;
    rng = rng * 64'd6364136223846793005 + 64'd1442695040888963407;
    r = rng[63:11];
    return (r + 1.0) / 9007199254740992.0;
  endfunction

  task automatic one_photon();
    photon = 1'b1;
    #0.005 photon = 1'b0;
  endtask

  // n photons at a mean rate (Mcps), Poisson; at least 10 ps apart
  task automatic poisson(input real rate_mcps, input integer n);
    real dt;
    repeat (n) begin
      dt = -(1000.0 / rate_mcps) * $ln(urand());
      if (dt < 0.010) dt = 0.010;
      #(dt - 0.005);
      one_photon();
    end
  endtask

  // n photons at a fixed spacing
  task automatic train(input real gap_ns, input integer n);
    repeat (n) begin
      one_photon();
      #(gap_ns - 0.005);
    end
  endtask

  // ---- serial configuration -------------------------------------------------
  // eight shifts (sdi set after sclk falls, sdo sampled before each rise), then one load
  task automatic write_word(input logic [7:0] w, output logic [7:0] rb);
    for (int i = 7; i >= 0; i--) begin
      sdi   = w[i];
      sload = 1'b0;
      #(T_SCLK / 2);
      rb[i] = sdo;
      sclk  = 1'b1;
      #(T_SCLK / 2);
      sclk = 1'b0;
    end
    sload = 1'b1;
    #(T_SCLK / 2);
    sclk = 1'b1;
    cfg_model = w;
    t_load = $realtime;
    #(T_SCLK / 2);
    sclk  = 1'b0;
    sload = 1'b0;
    sdi   = 1'b0;
  endtask

  // write, read-back and output checks
  task automatic wr(input logic [7:0] w);
    logic [7:0] rb, prev;
    prev = cfg_model;
    write_word(w, rb);
    check("readback", rb === prev, $sformatf("sdo gave %08b, word in force %08b", rb, prev));
    check("outputs", {pq_en, ar_en, aq_en, t} === w[5:0], $sformatf(
          "pq ar aq t = %b %b %b %03b for word %08b", pq_en, ar_en, aq_en, t, w));
  endtask

  task automatic sample_unknowns(input string when);
    logic [18:0] o;
    integer n;
    o = {sdo, t, aq_en, ar_en, pq_en, count};
    n = 0;
    for (int i = 0; i < 19; i++) if (o[i] !== 1'b0 && o[i] !== 1'b1) n++;
    reset_unknowns += n;
    $display("unknowns %s: %0d of 19 output bits", when, n);
  endtask

  // frozen count, exact
  task automatic expect_exact(input string name);
    check(name, count === sat(ref_count), $sformatf(
          "count %0d, dout rises while enabled %0d", count, ref_count));
  endtask

  // clear the count and leave counting off in mode m
  task automatic clear(input logic [7:0] m);
    wr(m | CLR);
    check("clear", count === 12'd0, $sformatf("count %0d right after cnt_clr", count));
    wr(m);
    ref_count = 0;
  endtask

  // wait until the pixel is quiet: dout low for a settle time
  task automatic quiet(input real ns);
    #(ns);
    wait (dout === 1'b0);
    #(ns);
  endtask

  // one counted run
  task automatic run_rate(input string name, input logic [7:0] m, input real rate_mcps,
                          input integer n);
    clear(m);
    wr(m | EN);
    poisson(rate_mcps, n);
    quiet(100.0);
    wr(m);
    expect_exact($sformatf("%s_%0gMcps", name, rate_mcps));
    check("nonzero", ref_count > 0, $sformatf("%0d dout rises at %0g Mcps", ref_count, rate_mcps));
  endtask

  // freeze while photons arrive: count within one, no change once settled
  // train: period gap_ns, its 60th dout rise offset_ns before the freeze (negative: after)
  task automatic freeze_live(input string name, input bit poisson_photons, input real rate_mcps,
                             input real gap_ns, input real offset_ns);
    real t_frz;
    clear(AQAR);
    wr(AQAR | EN);
    fork
      if (poisson_photons) poisson(rate_mcps, 400);
      else begin
        #(400.0 + 8.5 * T_SCLK - offset_ns - T_DET - 59.0 * gap_ns);
        train(gap_ns, 150);
      end
      begin
        #(poisson_photons ? 200.0 * 1000.0 / rate_mcps : 400.0);
        wr(AQAR);
        t_frz = t_load;
      end
    join
    quiet(100.0);
    check(name, (count >= ref_count - 1) && (count <= ref_count + 1), $sformatf(
          "frozen count %0d, dout rises before the freeze %0d", count, ref_count));
    check({name, "_stays"}, t_change <= t_frz + T_SETTLE, $sformatf(
          "last change of count %0.3f ns after the freeze", t_change - t_frz));
    check("nonzero", ref_count > 0, $sformatf("%0d dout rises before the freeze", ref_count));
  endtask

  // ---- sequence -------------------------------------------------------------
  logic [7:0] w;
  integer sat_ref;
  real t_frz;

  initial begin
    // reset: high, low, high (an asynchronous reset low from time 0 gives no negedge)
    #5.0 rst_n = 1'b0;
    #15.0 sample_unknowns("rst_n low");
    #30.0 rst_n = 1'b1;
    #1.0 sample_unknowns("1 ns after release");
    #49.0 sample_unknowns("50 ns after release");
    check("reset_word", {sdo, pq_en, ar_en, aq_en, t} === 7'b0_011_000 && count === 0,
          $sformatf("sdo %b pq ar aq %b%b%b t %03b count %0d", sdo, pq_en, ar_en, aq_en, t,
                    count));
    // photons with counting off: the count stays at zero
    poisson(100.0, 50);
    quiet(20.0);
    sample_unknowns("after photons, counting off");
    check("off", count === 0 && ref_count == 0, $sformatf("count %0d with cnt_en = 0", count));
    #1000.0 sample_unknowns("1 us later");

    // configuration: 40 fixed-seed words with counting off, then every mode once
    repeat (40) begin
      w = $rtoi(urand() * 255.999) & 8'h3F;
      wr(w);
    end
    wr(AQAR | 8'h5);
    wr(PQ);

    // counting at several rates, AQ+AR
    run_rate("count", AQAR, 1.0, 300);
    run_rate("count", AQAR, 10.0, 1000);
    run_rate("count", AQAR, 100.0, 2000);
    run_rate("count", AQAR, 300.0, 2000);
    run_rate("count", AQAR, 1000.0, 3000);
    run_rate("count", AQAR, 10000.0, 3000);
    check("shortest_interval", min_interval < T_MIN + 0.002, $sformatf(
          "shortest dout interval %0.3f ns (pixel's %0.3f ns)", min_interval, T_MIN));
    // passive quench
    run_rate("count_pq", PQ, 10.0, 500);

    // bursts at the shortest interval: photons just past the dead time, or at the interval
    clear(AQAR);
    wr(AQAR | EN);
    train(T_DEAD + 0.001, 500);
    quiet(50.0);
    train(T_MIN, 500);
    quiet(50.0);
    wr(AQAR);
    expect_exact("count_burst");

    // saturation at 4095: about 4400 dout pulses at the shortest interval
    clear(AQAR);
    wr(AQAR | EN);
    train(T_DEAD + 0.001, 7000);
    quiet(50.0);
    wr(AQAR);
    sat_ref = ref_count;
    check("saturation", count === 12'd4095 && sat_ref > 4095, $sformatf(
          "count %0d after %0d dout rises", count, sat_ref));
    // more photons with counting on: still 4095
    wr(AQAR | EN);
    poisson(100.0, 200);
    quiet(50.0);
    wr(AQAR);
    check("saturation_holds", count === 12'd4095, $sformatf("count %0d", count));

    // cnt_clr: clears at once, holds zero while counting, then counting from zero
    wr(AQAR | CLR);
    check("cnt_clr", count === 12'd0, $sformatf("count %0d after cnt_clr from 4095", count));
    wr(AQAR | CLR | EN);
    poisson(100.0, 300);
    quiet(50.0);
    check("cnt_clr_holds", count === 12'd0, $sformatf("count %0d with cnt_clr = 1, cnt_en = 1",
                                                       count));
    wr(AQAR | EN);
    ref_count = 0;
    poisson(100.0, 300);
    quiet(50.0);
    wr(AQAR);
    expect_exact("count_after_clr");

    // freeze while photons arrive: Poisson, and fixed trains around a dout rise
    for (int k = 0; k < 8; k++) freeze_live($sformatf("freeze_poisson_%0d", k), 1, 300.0, 0, 0);
    freeze_live("freeze_1000ps_after_rise", 0, 0, 5.0, 1.0);  // dout high at the freeze
    freeze_live("freeze_100ps_after_rise", 0, 0, 5.0, 0.1);
    freeze_live("freeze_1ps_after_rise", 0, 0, 5.0, 0.001);
    freeze_live("freeze_at_rise", 0, 0, 5.0, 0.0);
    freeze_live("freeze_1ps_before_rise", 0, 0, 5.0, -0.001);
    freeze_live("freeze_100ps_before_rise", 0, 0, 5.0, -0.1);
    freeze_live("freeze_in_low", 0, 0, 5.0, 2.0);
    freeze_live("freeze_in_short_low", 0, 0, T_MIN, 1.9);  // 0.22 ns into the 0.60 ns gap

    // held mode (ar_en = 0): dout stays high after a photon; freeze while it is held
    clear(AQAR);
    wr(AQAR | EN);
    poisson(100.0, 200);
    quiet(50.0);
    wr(AQ | EN);  // held, counting
    poisson(100.0, 50);
    #200.0;
    check("held", dout === 1'b1 && (($realtime - t_last_rise) > 200.0), $sformatf(
          "dout %b, last rise %0.1f ns ago", dout, $realtime - t_last_rise));
    wr(AQ);  // freeze while dout is held high
    t_frz = t_load;
    expect_exact("freeze_held");
    fork
      wr(AQAR);  // ar_en returns, counting still off
      poisson(100.0, 300);
    join
    quiet(50.0);
    check("freeze_held_stays", t_change <= t_frz + T_SETTLE, $sformatf(
          "last change of count %0.3f ns after the freeze, count %0d", t_change - t_frz, count));
    expect_exact("freeze_held_after");

    // held, then freeze and re-arm in one write
    wr(AQAR | EN);
    wr(AQ | EN);
    poisson(100.0, 20);
    #100.0;
    check("held_2", dout === 1'b1, $sformatf("dout %b in held mode", dout));
    wr(AQAR);  // counting off and ar_en on at one load edge
    t_frz = t_load;
    poisson(100.0, 300);
    quiet(50.0);
    check("freeze_rearm_stays", t_change <= t_frz + T_SETTLE, $sformatf(
          "last change of count %0.3f ns after the freeze, count %0d", t_change - t_frz, count));
    expect_exact("freeze_rearm");

    // held while counting, then ar_en back with counting on: no count lost
    clear(AQAR);
    wr(AQAR | EN);
    wr(AQ | EN);
    poisson(100.0, 50);
    #100.0;
    wr(AQAR | EN);
    poisson(100.0, 300);
    quiet(50.0);
    wr(AQAR);
    expect_exact("count_held_rearm");

    // read-back of the last word
    wr(W_RESET);
    $display("ctrl_tb: %0d checks, shortest dout interval %0.3f ns, end at %0.1f us", checks,
             min_interval, $realtime / 1000.0);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  // ---- watchdog -------------------------------------------------------------
  // a hung bench prints no summary, which fails the run
  initial begin
    #50_000_000.0;
    $display("Error: ctrl_tb: not finished after 50 ms of simulated time");
    $finish;
  end

endmodule
