// vq_ctrl_cosim: vq_ctrl packed into one input and one output vector for ngspice's d_cosim.
// Bench equipment, not IP: d_cosim joins a module's ports in declaration order, one vector
// each way (signoff-notes: Verilator reorders ports).
//   i = {rst_n, sclk, sdi, sload, dout}
//   o = {sdo, t[2:0], aq_en, ar_en, pq_en, count[11:0]}

`timescale 1ns / 1ps

module vq_ctrl_cosim (
    input  logic [4:0]  i,
    output logic [18:0] o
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
