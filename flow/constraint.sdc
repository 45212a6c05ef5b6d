source /opt/signoff/sdc.tcl

# clocks
create_clock -name fout -period 6.667 [get_ports fout]
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# The Gray count and en reach clk through two flip-flops per bit, so no path
# between the domains is timed.
set_clock_groups -name ring_system -asynchronous -group fout -group clk

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# buf_2 drive with 0.1 ns input slew, 10 fF load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
    -input_transition_rise 0.1 -input_transition_fall 0.1 [all_inputs]
set_load 0.01 [all_outputs]

# port budgets
set outside [at_mean_arrival clk]

# en comes from a system register on clk, and the logic outside takes a fifth of the period
set_input_delay {*}$outside -max 200 [get_ports en]
set_input_delay {*}$outside -min 0 [get_ports en]

# chop_en is a strap that never changes while the counter runs. It is given en's budget
# anyway, so that no input is left untimed.
set_input_delay {*}$outside -max 200 [get_ports chop_en]
set_input_delay {*}$outside -min 0 [get_ports chop_en]

# rst_n is released by the system on clk, so recovery and removal are timed at
# the clk registers. The ring registers see the release only while fout is
# stopped, and the clock groups leave their checks out.
set_input_delay {*}$outside -max 200 [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]

# code and valid go to system registers on clk and chop to the macro's chopper, each with a
# fifth of the period outside
set_output_delay {*}$outside -max 200 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
