# tsense_ctrl constraints
source /opt/signoff/sdc.tcl

# 5 MHz is a 200 ns cycle, and 5.2% rms white period jitter takes 10.4 ns
# per sigma off one cycle, so a 100 ns period covers a short cycle beyond
# 9 sigma.
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5% on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SoC drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# SoC registers on clk at both ends, 30% of the cycle each way. rst_n
# asserts at any time but is released by the SoC's reset synchroniser on clk,
# so its release is timed as recovery and removal at every register.
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max [expr {0.3 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The comparators fire at any time, and each feeds the first stage of a
# two-flop synchroniser, so only that stage is released from timing. Any other
# path from them stays timed against the input delays above.
set first_stage [get_cells {pt_sync[0]* ct_sync[0]*}]
if {[llength $first_stage] != 2} {
  error "expected the two first synchroniser stages, found [llength $first_stage]"
}
set_false_path -from [get_ports {cmp_pt cmp_ct}] -to $first_stage
