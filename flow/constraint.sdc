# ----------------------------------------------------------------
# constraint.sdc    column_ctrl clock and port constraints
# ----------------------------------------------------------------

current_design column_ctrl

# Times in ns and loads in pF, as in the kit's Liberty
set period     1000.0
set input_pct  0.2
set output_pct 0.2
set load_pf    0.02

# ---------------------------------------------------------------- clock
create_clock -name clk -period $period [get_ports clk]

# ---------------------------------------------------------------- ports
# Ports are taken by pattern, so ports added later are constrained too.
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

# rst_n reaches only the clear pins of the reset synchroniser, and start,
# req_row and req_col each enter a two-stage synchroniser. For these the
# input delay just bounds the wire to the first stage, and its recovery,
# removal and hold checks are kept so that the wire stays short. fuse_code
# and the trim target are held steady while the controller samples them,
# so their delay is a plain budget. The -min of zero lets an input move
# right at the clock pin, and the flow adds hold buffers to cover the
# clock tree's latency.
set_input_delay -max [expr {$period * $input_pct}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs

# Inputs are driven by kit logic outside the macro.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# Outputs drive the column's level shifters and buffers, which act on
# levels and not on a clock edge. The output delay keeps every output
# settled within the first 80% of the cycle, and the load stands for a
# kit buffer's input and its wire.
set_output_delay -max [expr {$period * $output_pct}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
set_load $load_pf $outputs
