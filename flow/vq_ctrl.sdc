# ------------------------------------------------------------------------------
# vq_ctrl.sdc         vq_ctrl constraints (ns, pF)
# ------------------------------------------------------------------------------
current_design vq_ctrl

# ---- clocks ------------------------------------------------------------------
# dout, the pixel's output, clocks the counter. Its shortest interval between rises, from func
# at ff_hot, is 2.28 ns (dead time 1.43 ns; high 1.68 ns, low 0.62 ns from dead). The 2.0 ns
# period leaves 12% for mismatch and supply noise, which that nominal run doesn't sample.
# The low phase sits at the contract's 0.3 ns minimum for the pulse-width checks (the high
# phase, >= 1 ns, is over four times any cell's minimum); the counter uses rising edges only.
create_clock -name dout -period 2.0 -waveform {0 1.7} [get_ports dout]

# upper 11 bits on q0's falls, clocked by the explicit inverter u_div
# Trap: a generated clock on the divider's own output (q0) crashes the tree builder.
create_generated_clock -name dout_div2 -source [get_ports dout] -divide_by 2 [get_pins u_div/Y]

# serial clock: 50 MHz, a common serial-port rate
create_clock -name sclk -period 20.0 [get_ports sclk]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- ports -------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the host changes sdi and sload after sclk falls, and samples sdo at sclk's rise
set serial_in [get_ports {sdi sload}]
set_input_delay  -clock sclk -clock_fall -max 2.0 $serial_in
set_input_delay  -clock sclk -clock_fall -min 0.0 $serial_in
set cfg_out [get_ports {sdo t[*] aq_en ar_en pq_en}]
set_output_delay -clock sclk -max 4.0 $cfg_out
set_output_delay -clock sclk -min 0.0 $cfg_out

# count is read while frozen: settled within one dout interval of the last rise
set count_out [get_ports {count[*]}]
set_output_delay -clock dout -max 0.0 $count_out
set_output_delay -clock dout -min 0.0 $count_out

# ---- exceptions --------------------------------------------------------------
# Asynchronous by design: cnt_en into the clock gate and cnt_clr into the counter's clears
# have no timing relation to dout. Bounded to one dout period, no hold check.
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks sclk] -to [get_clocks {dout dout_div2}]
set_false_path -hold -from [get_clocks sclk] -to [get_clocks {dout dout_div2}]

# rst_n: asynchronous reset, released with sclk and dout idle; reaches every clear within
# one dout period, no removal check
set_max_delay 2.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
