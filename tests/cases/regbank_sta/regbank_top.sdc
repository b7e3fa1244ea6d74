# The regbank case's constraints (tests/regbank_sta.sh): the spec's
# block_sdc, as the routed block's (tests/cases/block/block.sdc), compared
# value by value with the spec by tests/sdc_check.tcl before OpenSTA runs.
# The clock port clk drives the macro's CLK; every din bit reaches the
# macro's D through a buffer, every Q bit reaches dout through one.
create_clock -name clk -period 5.0 [get_ports clk]
set_input_delay  1.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 1.0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
# on-chip variation: early paths 5 % faster, late paths 5 % slower
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# design rules
set_max_transition 1.5 [current_design]
set_max_capacitance 0.2 [current_design]
set_max_fanout 16 [current_design]
