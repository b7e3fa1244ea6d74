# OpenSTA on a routed block with its parasitics and the propagated clock
# tree: prints what it read (READ_LIBERTY, READ_SDC, READ_SPEF lines, which
# tests/sdc_check.tcl compares with the spec's corners), then REGS,
# WS_SETUP, WS_HOLD, SKEW_SETUP, SKEW_HOLD (ns), the counts of pins that
# violate max slew/capacitance/fanout (MAX_SLEW_VIOL, MAX_CAP_VIOL,
# MAX_FANOUT_VIOL) and the worst paths.  Used for our block
# (tests/block_sta.sh) and the kit's (tests/block_compare.sh).
#   sta -no_init -exit block_timing.tcl   (env: LIBS, NETLIST, TOP, SDC, SPEF;
#   TREE=1: the SDC's timing derates set to 1, for the clock tree's own skew)
# The tree's skew needs a run of its own: OpenSTA 3.1.0 keeps the skews it
# found first when the derates change, and has no reset_timing_derate.
foreach l $::env(LIBS) { puts "READ_LIBERTY [file normalize $l]"; read_liberty $l }
read_verilog $::env(NETLIST)
link_design $::env(TOP)
puts "READ_SDC [file normalize $::env(SDC)]"
read_sdc $::env(SDC)
if {[info exists ::env(TREE)] && $::env(TREE)} {
    set_timing_derate -early 1.0
    set_timing_derate -late 1.0
    puts "DERATE off"
}
puts "READ_SPEF [file normalize $::env(SPEF)]"
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
puts "REGS [llength [all_registers -edge_triggered]]"
puts "WS_SETUP [format %.4f [sta::worst_slack -max]]"
puts "WS_HOLD [format %.4f [sta::worst_slack -min]]"
puts "SKEW_SETUP [format %.4f [sta::worst_clock_skew -setup]]"
puts "SKEW_HOLD [format %.4f [sta::worst_clock_skew -hold]]"
# violators from the report (sta::max_fanout_violation_count crashes
# OpenSTA 3.1.0 when there is none); every violator is one "(VIOLATED)" row
foreach {key opt} {MAX_SLEW_VIOL -max_slew MAX_CAP_VIOL -max_capacitance MAX_FANOUT_VIOL -max_fanout} {
    sta::redirect_string_begin
    report_check_types $opt -violators
    set rep [sta::redirect_string_end]
    puts "$key [llength [regexp -all -inline -line {\(VIOLATED\)\s*$} $rep]]"
    if {[string trim $rep] ne ""} { puts $rep }
}
report_clock_skew -setup -digits 4
report_clock_skew -hold -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
