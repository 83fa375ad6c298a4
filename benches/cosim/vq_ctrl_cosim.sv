// -----------------------------------------------------------------------------
// vq_ctrl_cosim.sv    vq_ctrl as two vectors for d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim joins ports in declaration order: one vector each way keeps the bits in place
module vq_ctrl_cosim (
    input  logic [4:0]  i,   // rst_n sclk sdi sload dout
    output logic [18:0] o    // sdo t[2:0] aq_en ar_en pq_en count[11:0]
);
  vq_ctrl u_ctrl (
      .rst_n(i[4]),
      .sclk (i[3]),
      .sdi  (i[2]),
      .sload(i[1]),
      .dout (i[0]),
      .sdo  (o[18]),
      .t    (o[17:15]),
      .aq_en(o[14]),
      .ar_en(o[13]),
      .pq_en(o[12]),
      .count(o[11:0])
  );
endmodule
