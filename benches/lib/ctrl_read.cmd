*ng_script
*------------------------------------------------------------------------------
* ctrl_read.cmd        vq_ctrl's frozen count against dout's edges
*------------------------------------------------------------------------------
* Sourced after the last run (cosim = 1) with ctrl_ton, ctrl_toff and dt_vdd set; leaves
* ctrl_count and ctrl_edges in the current plot. An unknown bit, a wrong read-back or a
* count that differs from the edges quits the run.

*---- count bits, last values -------------------------------------------------
* each digital node has its own time scale; -1 where a bit is missing
let ctrl_v = vector(12) * 0 - 1
let ctrl_v[0] = c_n0[length(c_n0) - 1]
let ctrl_v[1] = c_n1[length(c_n1) - 1]
let ctrl_v[2] = c_n2[length(c_n2) - 1]
let ctrl_v[3] = c_n3[length(c_n3) - 1]
let ctrl_v[4] = c_n4[length(c_n4) - 1]
let ctrl_v[5] = c_n5[length(c_n5) - 1]
let ctrl_v[6] = c_n6[length(c_n6) - 1]
let ctrl_v[7] = c_n7[length(c_n7) - 1]
let ctrl_v[8] = c_n8[length(c_n8) - 1]
let ctrl_v[9] = c_n9[length(c_n9) - 1]
let ctrl_v[10] = c_n10[length(c_n10) - 1]
let ctrl_v[11] = c_n11[length(c_n11) - 1]
let ctrl_bad = mean((ctrl_v ne 0) * (ctrl_v ne 1)) * 12
let ctrl_count = floor(mean(ctrl_v * (2 ^ vector(12))) * 12 + 0.5)

*---- configuration read back: the frozen word 0x18 ---------------------------
let ctrl_rb = vector(6)
let ctrl_rb[0] = c_aq[length(c_aq) - 1]
let ctrl_rb[1] = c_ar[length(c_ar) - 1]
let ctrl_rb[2] = c_pq[length(c_pq) - 1]
let ctrl_rb[3] = c_t2[length(c_t2) - 1]
let ctrl_rb[4] = c_t1[length(c_t1) - 1]
let ctrl_rb[5] = c_t0[length(c_t0) - 1]

*---- dout rising edges, ctrl_ton to ctrl_toff --------------------------------
let ctrl_dv = v(dout)
let ctrl_np = length(ctrl_dv)
let ctrl_up = ctrl_dv gt (dt_vdd / 2)
let ctrl_tt = time[1,ctrl_np-1]
let ctrl_rs = (ctrl_up[1,ctrl_np-1] - ctrl_up[0,ctrl_np-2]) gt 0.5
let ctrl_edges = floor(mean(ctrl_rs * (ctrl_tt ge ctrl_ton) * (ctrl_tt lt ctrl_toff)) * (ctrl_np - 1) + 0.5)

*---- checks ------------------------------------------------------------------
if ctrl_bad > 0
  echo "Error: vq_ctrl: a count bit is unknown or missing after the freeze"
  quit 1
end
if ctrl_rb[0] <> 1 | ctrl_rb[1] <> 1 | ctrl_rb[2] <> 0 | ctrl_rb[3] <> 0 | ctrl_rb[4] <> 0 | ctrl_rb[5] <> 0
  echo "Error: vq_ctrl: the configuration read back is not the frozen word 0x18"
  quit 1
end
if ctrl_count <> ctrl_edges
  echo "Error: vq_ctrl counted $&ctrl_count, dout had $&ctrl_edges rising edges"
  quit 1
end
echo "vq_ctrl: $&ctrl_count counted, $&ctrl_edges dout rising edges"
