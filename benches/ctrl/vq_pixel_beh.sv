// vq_pixel_beh: behavioural Vilqar pixel for the vq_ctrl bench (bench equipment, not IP).
//
// One rising edge of `photon` is one avalanche onset. AQ+AR (ar_en = 1): a photon on an armed
// pixel raises dout after T_DET; dout stays high T_HIGH, then low T_LOW, then the pixel re-arms.
// Non-paralysable: a photon within T_DEAD of the last counted one is lost; one later, before
// re-arm, latches the SPAD and raises dout at re-arm. The shortest interval between dout rises
// is therefore T_HIGH + T_LOW. Held (ar_en = 0, not passive): dout stays high after a photon
// until ar_en returns, then one reset of T_HIGH runs. Passive (pq_en = 1, aq_en = ar_en = 0):
// the same cycle with the PQ_* times. The mode pins come from vq_ctrl.

`timescale 1ns / 1ps

module vq_pixel_beh #(
    // the transistor pixel at ff_hot, vctl = VDD (doc/vq_ctrl.md, Bench)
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
  logic pending = 1'b0;  // SPAD latched after the dead time, fires at re-arm
  real  t_acc   = -1.0e9;  // last counted photon's onset
  real  t_pend  = 0.0;     // the pending photon's onset
  event fire;

  wire passive = pq_en & ~aq_en & ~ar_en;
  wire held    = ~ar_en & ~passive;

  initial dout = 1'b0;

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

  // one pulse a loop; a pending photon raises dout again at re-arm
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
