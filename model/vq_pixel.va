// -----------------------------------------------------------------------------
// vq_pixel.va          Behavioural pixel model with the bench SPAD
// -----------------------------------------------------------------------------

`include "disciplines.vams"

module vq_pixel(trig, dout, vctl, vdd, vss);

  // ---- ports ---------------------------------------------------------------
  inout trig, dout, vctl, vdd, vss;
  electrical trig, dout, vctl, vdd, vss;

  // ---- state nodes ---------------------------------------------------------
  // OpenVAF is continuous time only: cross, timer and transition compile but give wrong
  // results. Each state is therefore an internal node with ddt, and each switch a tanh or
  // cubic step. Run it with backward Euler (.option method=gear maxord=1), so that a latch's set
  // and reset stay within 0..1 at any step; the trapezoidal rule overshoots.
  // latches, 0 (idle) to 1: aval (avalanche, onset at 0.5), quench (anode held at VDD),
  // det (dout high above 0.5), rst (reset)
  // timers, linear ramps that fire at 1: tdet (onset to dout rise), hold (hold-off),
  // trst (reset cycle from rst rise)
  electrical aval, quench, det, rst, tdet, hold, trst;

  // ---- parameters ----------------------------------------------------------
  // Each time is measured per corner on the transistors (model/run_model.py). The dead time
  // is not a parameter: it comes out as t_det + t_hold + t_arm, give or take the trigger's width.
  parameter real t_det     = 0.4e-9 from (0:inf);   // onset to dout rise
  parameter real t_det_rst = 0.6e-9 from (0:inf);   // rst fall to dout rise, photon held
  parameter real t_arm     = 0.4e-9 from (0:inf);   // rst rise to anode below VDD - 0.1 V
  parameter real t_dfall   = 1.1e-9 from (0:inf);   // rst rise to dout fall
  parameter real t_rst     = 1.3e-9 from (0:inf);   // rst width
  // hold-off (dout rise to rst rise, s) at seven vctl points (V, rising)
  parameter real hv1 = 0.0;
  parameter real hv2 = 0.4;
  parameter real hv3 = 0.5;
  parameter real hv4 = 0.6;
  parameter real hv5 = 0.7;
  parameter real hv6 = 0.85;
  parameter real hv7 = 1.2;
  parameter real ht1 = 100e-9 from (0:inf);
  parameter real ht2 = 95e-9  from (0:inf);
  parameter real ht3 = 65e-9  from (0:inf);
  parameter real ht4 = 18e-9  from (0:inf);
  parameter real ht5 = 7.5e-9 from (0:inf);
  parameter real ht6 = 3.5e-9 from (0:inf);
  parameter real ht7 = 1.5e-9 from (0:inf);
  // model constants
  parameter real vtrig    = 0.5;                     // trigger threshold, V
  parameter real tau_av   = 2e-12 from (0:inf);      // avalanche latch, as the bench SPAD's
  parameter real tau_l    = 2e-12 from (0:inf);      // logic latches
  parameter real tau_c    = 10e-12 from (0:inf);     // timer clear
  parameter real tau_k    = 100e-12 from (0:inf);    // latch keeper (weak: holds the rails)
  parameter real tw       = 4e-12 from (0:inf);      // timer threshold band in time
  parameter real step_min = 2e-12 from (0:inf);      // least step bound near a threshold
  parameter real wv       = 5e-3 from (0:inf);       // knee width of the hold-off curve, V

  // ---- variables -----------------------------------------------------------
  real cn, wl, wf, wd, wh, wr;
  real s_trig, s_q, q_full, av_on, det_on, det_empty, rst_on, rst_full, rst_empty, cyc;
  real fire_d, fire_h, fire_r, arm, dfall;
  real p_det, lnth, t_hold;
  real run_d, pre_d, clr_d, run_h, clr_h, run_r, clr_r;
  real step, next, k_av, k_q, k_det, k_rst, set_av, res_av;

  // ---- functions -----------------------------------------------------------
  // smooth step: 0 below x = 0, 1 above
  analog function real sw;
    input x, w;
    real x, w;
    sw = 0.5 * (1 + tanh(x / w));
  endfunction

  // threshold with no tail: 0 below x = -w/2, 1 above w/2, a cubic between
  analog function real rise01;
    input x, w;
    real x, w, u;
    begin
      u = x / w + 0.5;
      if (u <= 0)
        rise01 = 0;
      else if (u >= 1)
        rise01 = 1;
      else
        rise01 = u * u * (3 - 2 * u);
    end
  endfunction

  // smooth or of two levels
  analog function real either;
    input a, b;
    real a, b;
    either = a + b - a * b;
  endfunction

  // least of the thresholds k1, k2, k3 above x (1e3 if none)
  analog function real next_k;
    input x, k1, k2, k3;
    real x, k1, k2, k3;
    begin
      next_k = 1e3;
      if (k1 > x) next_k = min(next_k, k1);
      if (k2 > x) next_k = min(next_k, k2);
      if (k3 > x) next_k = min(next_k, k3);
    end
  endfunction

  // step bound `left` (s) short of a threshold band: one band short, then a band a step
  analog function real reach;
    input left, band, least;
    real left, band, least;
    if (left > 2 * band)
      reach = left - band;
    else
      reach = max(least, band);
  endfunction

  // smooth ramp: 0 below u = 0, u above (exact beyond 40 widths)
  analog function real ramp;
    input u, w;
    real u, w;
    if (u > 40 * w)
      ramp = u;
    else if (u < -40 * w)
      ramp = 0;
    else if (u > 0)
      ramp = u + w * ln(1 + exp(-u / w));
    else
      ramp = w * ln(1 + exp(u / w));
  endfunction

  // smooth clamp of u to 0 .. span
  analog function real seg;
    input u, span, w;
    real u, span, w;
    seg = ramp(u, w) - ramp(u - span, w);
  endfunction

  // ---- equations -----------------------------------------------------------
  analog begin
    // Keep cn at 1e-18 so that each state's charge lies far below chgtol and the step bounds,
    // not truncation error, set the steps. A state's current is cn x (rate of its swing).
    cn = 1e-18;
    wl = 0.05;      // logic threshold width
    wf = 0.01;      // full and empty threshold width
    // timer bands tw wide in time, with no tail, so that no latch moves before its timer is there
    wd = tw / t_det;
    wr = tw / t_rst;

    // levels
    // A latch's state is read at 0.5. Withdraw what set it only once it is full (0.95) and
    // what reset it once it is empty (0.05), or it hangs half-way at its threshold.
    s_trig = sw(V(trig, vss) - vtrig, wl);
    s_q = sw(V(quench) - 0.5, wl);
    q_full = sw(V(quench) - 0.95, wf);
    av_on = sw(V(aval) - 0.5, wl);
    det_on = sw(V(det) - 0.5, wl);
    det_empty = sw(0.05 - V(det), wf);
    rst_on = sw(V(rst) - 0.5, wl);
    rst_full = sw(V(rst) - 0.95, wf);
    rst_empty = sw(0.05 - V(rst), wf);
    cyc = sw(V(trst) - 0.05, wr);                    // a reset cycle is running

    // latch keepers, fifty times slower than set and reset, so that no single step flips them
    k_av = tau_av / tau_k * (V(aval) - sw(V(aval) - 0.5, 0.1));
    k_q = tau_l / tau_k * (V(quench) - sw(V(quench) - 0.5, 0.1));
    k_det = tau_l / tau_k * (V(det) - sw(V(det) - 0.5, 0.1));
    k_rst = tau_l / tau_k * (V(rst) - sw(V(rst) - 0.5, 0.1));

    // timer thresholds
    fire_d = rise01(V(tdet) - 1, wd);                   // detection
    fire_r = rise01(V(trst) - 1, wr);                   // end of reset
    arm = rise01(V(trst) - t_arm / t_rst, wr);          // anode below VDD - 0.1 V
    dfall = rise01(V(trst) - t_dfall / t_rst, wr);      // dout falls

    // hold-off: log-linear in vctl between the points, smooth knees, flat outside
    lnth = ln(ht1)
      + (ln(ht2) - ln(ht1)) / (hv2 - hv1) * seg(V(vctl, vss) - hv1, hv2 - hv1, wv)
      + (ln(ht3) - ln(ht2)) / (hv3 - hv2) * seg(V(vctl, vss) - hv2, hv3 - hv2, wv)
      + (ln(ht4) - ln(ht3)) / (hv4 - hv3) * seg(V(vctl, vss) - hv3, hv4 - hv3, wv)
      + (ln(ht5) - ln(ht4)) / (hv5 - hv4) * seg(V(vctl, vss) - hv4, hv5 - hv4, wv)
      + (ln(ht6) - ln(ht5)) / (hv6 - hv5) * seg(V(vctl, vss) - hv5, hv6 - hv5, wv)
      + (ln(ht7) - ln(ht6)) / (hv7 - hv6) * seg(V(vctl, vss) - hv6, hv7 - hv6, wv);
    t_hold = exp(lnth);
    wh = tw / t_hold;
    fire_h = rise01(V(hold) - 1, wh);                   // end of hold-off

    // avalanche: set by a photon while the anode is low, reset by the quench
    set_av = s_trig * (1 - s_q);
    res_av = q_full;
    I(aval) <+ cn * (tau_av * ddt(V(aval)) - set_av * (1 - V(aval)) + res_av * V(aval) + k_av);

    // detection timer
    // An avalanche held in the reset (MN2 holds the anode low) presets it, so that dout rises
    // t_det_rst after rst falls.
    p_det = 1 - t_det_rst / t_det;
    run_d = av_on * (1 - rst_on) * sw(2 - V(tdet), wd);
    pre_d = av_on * rst_full;
    clr_d = 1 - av_on;
    I(tdet) <+ cn * (ddt(V(tdet)) - run_d / t_det
                     + (pre_d * (V(tdet) - p_det) + clr_d * V(tdet)) / tau_c);

    // dout and quench: set by detection, reset by the reset cycle
    I(det) <+ cn * (tau_l * ddt(V(det)) - fire_d * (1 - V(det)) + dfall * V(det) + k_det);
    I(quench) <+ cn * (tau_l * ddt(V(quench)) - fire_d * (1 - V(quench)) + arm * V(quench) + k_q);

    // hold-off timer: while dout is high, outside a reset cycle
    run_h = det_on * (1 - rst_full) * (1 - cyc) * sw(2 - V(hold), wh);
    clr_h = either(1 - det_on, rst_full);
    I(hold) <+ cn * (ddt(V(hold)) - run_h / t_hold + clr_h * V(hold) / tau_c);

    // reset: set by the hold-off, reset by the reset cycle
    I(rst) <+ cn * (tau_l * ddt(V(rst)) - fire_h * (1 - V(rst)) + fire_r * V(rst) + k_rst);

    // reset cycle timer
    // It runs on past its middle while dout is still high, and clears once both are low.
    run_r = either(rst_on, det_on * sw(V(trst) - 0.5, wl)) * sw(2 - V(trst), wr);
    clr_r = rst_empty * det_empty;
    I(trst) <+ cn * (ddt(V(trst)) - run_r / t_rst + clr_r * V(trst) / tau_c);

    // output
    V(dout, vss) <+ V(vdd, vss) * sw(V(det) - 0.5, 0.1);

    // step bounds
    // A linear timer ramp hides its threshold from the step control, so each running timer
    // lands a band short of its next threshold and then crosses it in steps of a band (at
    // least step_min).
    step = 1;
    if (run_d > 0.01 && V(tdet) < 1)
      step = min(step, reach((1 - V(tdet)) * t_det, tw, step_min));
    if (run_h > 0.01 && V(hold) < 1)
      step = min(step, reach((1 - V(hold)) * t_hold, tw, step_min));
    if (run_r > 0.01) begin
      next = next_k(V(trst), t_arm / t_rst, t_dfall / t_rst, 1);
      if (next < 1e3)
        step = min(step, reach((next - V(trst)) * t_rst, tw, step_min));
    end
    $bound_step(step);
  end
endmodule
