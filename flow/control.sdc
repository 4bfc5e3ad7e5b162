# Control logic at 5 MHz

create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.005 [all_outputs]

# Host inputs
set host_inputs [get_ports {dac_code* dac_sign dac_load test_mode}]
set_input_delay -clock clk -max 40 $host_inputs
set_input_delay -clock clk -min 2 $host_inputs

# The comparator decides on the falling edge of cmp_clk and holds COMP until the next one.
set_input_delay -clock clk -clock_fall -max 20 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports comp]

# RST_N is asynchronous and reaches only the two synchronizer flops, which resample its release.
set_false_path -from [get_ports rst_n]

# Outputs to the host and to the switch drivers
# cmp_clk is a gated copy of CLK for the comparator and is not timed as data.
set outputs [get_ports {sink_en* source_en* ref_sink ref_source count_ref* count_tot* negative valid overrange}]
set_output_delay -clock clk -max 40 $outputs
set_output_delay -clock clk -min 0 $outputs
