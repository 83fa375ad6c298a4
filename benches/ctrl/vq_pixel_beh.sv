// -----------------------------------------------------------------------------
// vq_pixel_beh.sv     Behavioural pixel for the vq_ctrl bench
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module vq_pixel_beh #(
    // transistor pixel at ff_hot, vctl = VDD
    parameter real T_DET     = 0.19,  // onset to dout rise; assumed, shifts every edge alike
    parameter real T_DEAD    = 1.43,  // dead time
    parameter real T_HIGH    = 1.68,  // dout high
    parameter real T_LOW     = 0.60,  // 20 ps under the measured gap: interval 2.28 ns, as func's
    // passive quench: assumed figures, not measured
    parameter real PQ_DEAD   = 20.0,
    parameter real PQ_HIGH   = 15.0,
    parameter real PQ_LOW    = 5.0
) (
    input  logic photon,
    input  logic aq_en,
    input  logic ar_en,
    input  logic pq_en,
    output logic dout
);

  logic armed   = 1'b1;
  logic pending = 1'b0;    // SPAD latched after the dead time, fires at re-arm
  real  t_acc   = -1.0e9;  // last counted photon's onset
  real  t_pend  = 0.0;     // the pending photon's onset
  event fire;

  // modes
  wire passive = pq_en & ~aq_en & ~ar_en;
  wire held    = ~ar_en & ~passive;

  initial dout = 1'b0;

  // photon: fires when armed; non-paralysable, one after the dead time waits for re-arm
  always @(posedge photon) begin
    if (armed) begin
      armed = 1'b0;
      t_acc = $realtime;
      ->fire;
    end else if (!pending && !held && ($realtime - t_acc) >= (passive ? PQ_DEAD : T_DEAD)) begin
      pending = 1'b1;
      t_pend  = $realtime;
    end
  end

  // one pulse a loop, high until ar_en returns when held; a pending photon fires at re-arm
  initial forever begin
    @(fire);
    #(T_DET);
    do begin
      dout = 1'b1;
      if (passive) #(PQ_HIGH);
      else #(T_HIGH);
      while (held) begin
        wait (!held);
        #(T_HIGH);
      end
      dout = 1'b0;
      if (passive) #(PQ_LOW);
      else #(T_LOW);
      if (pending) begin
        pending = 1'b0;
        t_acc   = t_pend;
      end else begin
        armed = 1'b1;
      end
    end while (!armed);
  end

endmodule
