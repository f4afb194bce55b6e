# March C- controller beside the Butwing macro, 100 MHz
source /opt/signoff/sdc.tcl

create_clock -name clk -period 10.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# 5% derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set outside [at_mean_arrival clk]

# Q from the macro: a bound above its worst CLK-to-Q over the five corners (1.872 ns at ss, -40 C). The
# table gives no earliest change, so the hold check takes Q as changing right at the macro's clock edge.
set_input_delay {*}$outside -max 2.8 [get_ports {Q[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {Q[*]}]

# into the macro: its setup and hold rows, 0.5 ns and 0.1 ns, which bound the worst over the five corners
# (0.487 ns setup at ss and 0.083 ns hold at sf)
set macro_inputs [get_ports {A[*] D[*] WE RE}]
set_output_delay {*}$outside -max 0.5 $macro_inputs
set_output_delay {*}$outside -min -0.1 $macro_inputs

# start, reset and the results: registers of the processor on the same clock
set_input_delay {*}$outside -max 2.0 [get_ports {start reset_n}]
set_input_delay {*}$outside -min 0.2 [get_ports {start reset_n}]
set_output_delay {*}$outside -max 2.0 [get_ports {done pass fail_addr[*] fail_bit[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {done pass fail_addr[*] fail_bit[*]}]
