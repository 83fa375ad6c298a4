// -----------------------------------------------------------------------------
// vq_ctrl.sv          Configuration register and photon counter
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module vq_ctrl (
    input  logic        rst_n,   // asynchronous reset, active low
    input  logic        sclk,    // serial clock
    input  logic        sdi,     // serial data in, MSB first
    input  logic        sload,   // 1: the next sclk rise loads the word
    input  logic        dout,    // the pixel's output pulse
    output logic        sdo,     // serial data out, the word in force
    output logic [2:0]  t,       // trim code
    output logic        aq_en,   // active quench
    output logic        ar_en,   // active reset
    output logic        pq_en,   // passive quench
    output logic [11:0] count    // photon count; valid while frozen
);

  // word {cnt_clr, cnt_en, pq_en, ar_en, aq_en, t[2:0]}
  localparam logic [7:0] CFG_RESET = 8'b0001_1000;  // cnt_clr 0, cnt_en 0, pq 0, ar 1, aq 1, t 0

  // ---- serial configuration (sclk) ------------------------------------------
  logic [7:0] sr;
  logic [7:0] cfg;

  // shift on sload = 0, load on sload = 1
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      sr  <= CFG_RESET;
      cfg <= CFG_RESET;
    end else if (sload) begin
      cfg <= sr;
    end else begin
      sr <= {sr[6:0], sdi};
    end
  end

  assign sdo   = sr[7];
  assign t     = cfg[2:0];
  assign aq_en = cfg[3];
  assign ar_en = cfg[4];
  assign pq_en = cfg[5];

  logic cnt_en, cnt_clr, clr_n;
  assign cnt_en  = cfg[6];
  assign cnt_clr = cfg[7];
  // Hazard: an asynchronous clear; cnt_clr is a flop output, so it does not glitch.
  assign clr_n   = rst_n & ~cnt_clr;

  // ---- counter (gated dout) -------------------------------------------------
  logic gclk;
  // Hazard: cnt_en has no timing relation to dout, so a gate edge that meets a dout edge can
  // pass a runt. Only q0 sees it, which costs at most one count.
  // kit clock gate: its latch holds cnt_en while dout is high
  sg13g2_lgcp_1 u_cg (
      .GCLK(gclk),
      .CLK (dout),
      .GATE(cnt_en)
  );

  logic        q0;
  logic [10:0] q_hi;
  logic        full;  // q_hi = 0x7FF, registered beside it: the only upper bit that q0 reads

  // toggle first stage, the only flop on gclk; held at 1 once full (4095)
  always_ff @(posedge gclk or negedge clr_n) begin
    if (!clr_n) q0 <= 1'b0;
    else q0 <= ~q0 | full;
  end

  // upper 11 bits on q0's falls, clocked through an explicit inverter: the SDC's generated
  // clock sits on its output
  logic q0_n;
  sg13g2_inv_1 u_div (
      .Y(q0_n),
      .A(q0)
  );

  always_ff @(posedge q0_n or negedge clr_n) begin
    if (!clr_n) begin
      q_hi <= '0;
      full <= 1'b0;
    end else begin
      q_hi <= q_hi + 11'd1;
      full <= (q_hi == 11'h7FE);
    end
  end

  assign count = {q_hi, q0};

endmodule
