# One real clock on the port clk: the three flip-flop shift registers.
# CTS builds its tree from our clkbuf cells; the combinational chains are
# timed port to port against the same clock.  Every value is the spec's
# block_sdc (spec/us_hs333.tcl), compared exactly by tests/sdc_check.tcl.
create_clock -name clk -period 5.0 [get_ports clk]
set_input_delay  1.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 1.0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
# on-chip variation: early paths 5 % faster, late paths 5 % slower
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# design rules the flow repairs to and OpenSTA counts violations of
set_max_transition 1.5 [current_design]
set_max_capacitance 0.2 [current_design]
set_max_fanout 16 [current_design]
