# OpenSTA on a routed block with the flow's parasitics and the propagated
# clock tree: prints REGS, WS_SETUP, WS_HOLD, SKEW_SETUP, SKEW_HOLD lines
# (ns) and the worst paths.  Used for our block (tests/block_sta.sh) and
# the kit's (tests/block_compare.sh).
#   sta -no_init -exit block_timing.tcl   (env: LIBS, NETLIST, TOP, SDC, SPEF)
foreach l $::env(LIBS) { read_liberty $l }
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
puts "REGS [llength [all_registers -edge_triggered]]"
puts "WS_SETUP [format %.4f [sta::worst_slack -max]]"
puts "WS_HOLD [format %.4f [sta::worst_slack -min]]"
puts "SKEW_SETUP [format %.4f [sta::worst_clock_skew -setup]]"
puts "SKEW_HOLD [format %.4f [sta::worst_clock_skew -hold]]"
report_clock_skew -setup -digits 4
report_clock_skew -hold -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
