# Stage search constraints

# Port budgets count from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl

# Bench clock, 32.768 kHz
create_clock -name clk -period 30517.578 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Switch enables settle within the cycle
set_output_delay 0 {*}[at_mean_arrival clk] -max [all_outputs]
set_output_delay 0 {*}[at_mean_arrival clk] -min [all_outputs]

# rail_good and por_n are asynchronous to clk. rail_good passes a two-flop synchroniser
# and por_n only clears the flops that synchronise its release, so each keeps a 5 ns
# bound to its first flops, far inside one clock, and no hold or removal check.
set asynchronous [get_ports {rail_good por_n}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay -ignore_clock_latency 5 -from $asynchronous
set_false_path -hold -from $asynchronous
