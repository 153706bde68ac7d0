# Calibration logic at 32.768 kHz
source /opt/signoff/sdc.tcl

set clk_period 30517.578
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# asynchronous inputs
# The comparator and the reset change at any time and each enters a
# two-stage synchroniser. They keep a bound of 5 ns to the first stage and no
# hold or removal check.
set_input_delay 0 -clock clk [get_ports {cmp rst_n}]
set_max_delay 5 -ignore_clock_latency -from [get_ports {cmp rst_n}]
set_false_path -hold -from [get_ports {cmp rst_n}]

# The class-AB request changes at any time and reaches ab_en through a single
# gate behind done, so it has no clock relation to time.
set_false_path -from [get_ports ab]

# outputs to the DAC and the replica
# Their budgets count from the registers' mean clock arrival, so the flow
# reads this file again once the tree is built.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
