*------------------------------------------------------------------------------
* ctrl.sp              vq_ctrl on dout through d_cosim (Icarus)
*------------------------------------------------------------------------------
* Icarus's d_cosim survives one analysis per ngspice process (a second op or tran, or a
* reset, hangs it), so the instance exists only in the deck's last run: alterparam cosim = 1
* and reset before it.
* Writes: at ctrl_tw the word 0x58 (cnt_en = 1, AQ+AR, code 0), loaded at ctrl_tw + 8.5 ns;
* at ctrl_tf the word 0x18 (frozen), loaded at ctrl_tf + 8.5 ns. The configuration outputs are
* read back, not wired: the deck drives the mode and trim pins.

*---- stimulus: reset, two serial writes --------------------------------------
.param cosim=0 ctrl_tw=3n ctrl_tf=1u
* one 8-bit write from t0: 1 ns a bit, sclk 0.5 ns into each bit, then one load edge
.subckt ctrl_word sclk sdi sload lc ld ll t0=0 w=0
.param b7={floor(w/128) - 2*floor(w/256)} b6={floor(w/64) - 2*floor(w/128)}
.param b5={floor(w/32) - 2*floor(w/64)} b4={floor(w/16) - 2*floor(w/32)}
.param b3={floor(w/8) - 2*floor(w/16)} b2={floor(w/4) - 2*floor(w/8)}
.param b1={floor(w/2) - 2*floor(w/4)} b0={w - 2*floor(w/2)}
Vc sclk lc PWL(0 0 {t0+0.5n} 0 {t0+0.52n} {vdd} {t0+0.75n} {vdd} {t0+0.77n} 0
+ {t0+1.5n} 0 {t0+1.52n} {vdd} {t0+1.75n} {vdd} {t0+1.77n} 0
+ {t0+2.5n} 0 {t0+2.52n} {vdd} {t0+2.75n} {vdd} {t0+2.77n} 0
+ {t0+3.5n} 0 {t0+3.52n} {vdd} {t0+3.75n} {vdd} {t0+3.77n} 0
+ {t0+4.5n} 0 {t0+4.52n} {vdd} {t0+4.75n} {vdd} {t0+4.77n} 0
+ {t0+5.5n} 0 {t0+5.52n} {vdd} {t0+5.75n} {vdd} {t0+5.77n} 0
+ {t0+6.5n} 0 {t0+6.52n} {vdd} {t0+6.75n} {vdd} {t0+6.77n} 0
+ {t0+7.5n} 0 {t0+7.52n} {vdd} {t0+7.75n} {vdd} {t0+7.77n} 0
+ {t0+8.5n} 0 {t0+8.52n} {vdd} {t0+8.75n} {vdd} {t0+8.77n} 0)
Vd sdi ld PWL(0 0 {t0} 0 {t0+20p} {b7*vdd} {t0+1n} {b7*vdd} {t0+1n+20p} {b6*vdd}
+ {t0+2n} {b6*vdd} {t0+2n+20p} {b5*vdd} {t0+3n} {b5*vdd} {t0+3n+20p} {b4*vdd}
+ {t0+4n} {b4*vdd} {t0+4n+20p} {b3*vdd} {t0+5n} {b3*vdd} {t0+5n+20p} {b2*vdd}
+ {t0+6n} {b2*vdd} {t0+6n+20p} {b1*vdd} {t0+7n} {b1*vdd} {t0+7n+20p} {b0*vdd}
+ {t0+8n} {b0*vdd} {t0+8n+20p} 0)
Vl sload ll PWL(0 0 {t0+8n} 0 {t0+8n+20p} {vdd} {t0+9n} {vdd} {t0+9n+20p} 0)
.ends ctrl_word
* the two writes, sources in series; rst_n low from 1 to 2 ns
Xwon sclk_a sdi_a sload_a wc wd wl ctrl_word t0={ctrl_tw} w=88
Xwoff wc wd wl 0 0 0 ctrl_word t0={ctrl_tf} w=24
Vrstn rstn_a 0 PWL(0 {vdd} 1n {vdd} 1.02n 0 2n 0 2.02n {vdd})
.csparam ctrl_ton={ctrl_tw + 8.5n}
.csparam ctrl_toff={ctrl_tf + 8.5n}

*---- vq_ctrl, last run only --------------------------------------------------
.if (cosim == 1)
* Keep trtol at 7, as in the runs without the instance: with any XSPICE 'A' device ngspice
* lowers it to 1 for every device, and the transistors then take half again as many steps.
.option xtrtol=7
* threshold VDD/2, no gap (a gap passes X, and 0 -> X -> 1 counts twice)
Abr [rstn_a sclk_a sdi_a sload_a dout] [c_rstn c_sclk c_sdi c_sload c_dout] ctrl_adc
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Actrl [c_rstn c_sclk c_sdi c_sload c_dout] [c_sdo c_t2 c_t1 c_t0 c_aq c_ar c_pq c_n11 c_n10
+ c_n9 c_n8 c_n7 c_n6 c_n5 c_n4 c_n3 c_n2 c_n1 c_n0] ctrl_vlog
* Delay longer than the run's largest step (100 ps), so that an output goes out at once: a
* shorter one truncates the step and re-times dout's edge behind Icarus ("time reversal").
.model ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/vq_ctrl.vvp"] delay=500p
.endif
