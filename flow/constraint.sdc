# ----------------------------------------------------------------
# constraint.sdc    column_ctrl clock and port constraints
# ----------------------------------------------------------------

current_design column_ctrl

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

# rst_n clears the reset synchroniser, and start, req_row and req_col each
# enter a two-stage synchroniser, so their input delay only bounds the wire
# to the first stage. fuse_code and the trim target are held steady while
# the controller samples them, and their delay is a plain budget. The -min
# of zero lets an input change right at the clock pin, so the flow adds hold
# buffers rather than rely on clock latency.
set_input_delay -max [expr {$period * $input_pct}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# Outputs drive the column's level shifters and buffers, which act on
# levels and not on a clock edge. The output delay keeps every output
# settled within the first 80% of the cycle.
set_output_delay -max [expr {$period * $output_pct}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
set_load $load_pf $outputs
