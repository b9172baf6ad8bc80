set ref_period 10.0

# 1.1 times the top band at ff (1533.8 MHz at 1.5 V) over N = 5, seen open loop in band search
set fb_period 2.96

create_clock -name ref -period $ref_period [get_ports ref_clock]
create_clock -name fb -period $fb_period [get_ports fb_clock]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [get_ports {reset_b bus_select bus_write bus_address[*] bus_write_data[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.03 [all_outputs]
set_input_delay -clock ref -max [expr {0.3 * $ref_period}] $inputs
set_input_delay -clock ref -min 0.0 $inputs
set_output_delay -clock ref -max [expr {0.3 * $ref_period}] [all_outputs]
set_output_delay -clock ref -min 0.0 [all_outputs]

# The count window and the reset reach the fb domain through the window's
# two-flop synchroniser and the fb counter's asynchronous clears. Each path is
# bounded by one fb period, so the synchroniser keeps most of a cycle to settle.
set_max_delay -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb] $fb_period
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]

# the reset's own input budget comes on top of its fb period
set_max_delay -ignore_clock_latency -from [get_ports reset_b] -to [get_clocks fb] \
    [expr {$fb_period + 0.3 * $ref_period}]

# The done flag enters the ref domain through a two-flop synchroniser, and the
# snapshot bus is taken into ref flops only after done has passed it, at least
# two ref cycles after the snapshot settled. Both are bounded by one fb period,
# which keeps the bus's skew far inside that margin.
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref] $fb_period
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]
