# OpenSTA on a regbank macro alone: its structural netlist and the SPEF of
# its wiring (tests/macro_spef.py), our cells' Liberty of one corner, a
# clock on CLK with the propagated tree.  Prints what it read (READ_*), then
# REGS (edge-triggered registers), CLKPINS (their clock pins), one
#   LAT <pin> <min rise latency> <max rise latency>
# line per register clock pin that the clock reaches (NOCLK <pin> for one it
# does not), and OpenSTA's own reports: report_clock_latency (its skew is
# max - min over the clock pins) and report_clock_skew (paths from register
# to register: the macro has none, D comes from and Q goes to its ports).
#   sta -no_init -exit macro_sta.tcl
#   (env: LIB NETLIST TOP SPEF CLKPORT CLKNAME PERIOD SLEW)
# OpenSTA 3.1.0 crashes when an arrival property is asked of a pin no clock
# or input reaches: a pin's clocks are checked first.
foreach v {LIB NETLIST TOP SPEF CLKPORT CLKNAME PERIOD SLEW} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { puts "ERROR: no $v"; exit 1 }
}
puts "READ_LIBERTY [file tail $::env(LIB)]"
read_liberty $::env(LIB)
puts "READ_VERILOG [file tail $::env(NETLIST)]"
read_verilog $::env(NETLIST)
link_design $::env(TOP)
puts "READ_SPEF [file tail $::env(SPEF)]"
read_spef $::env(SPEF)
create_clock -name $::env(CLKNAME) -period $::env(PERIOD) [get_ports $::env(CLKPORT)]
set_input_transition $::env(SLEW) [get_ports $::env(CLKPORT)]
set_propagated_clock [all_clocks]
puts "CLOCK $::env(CLKNAME) port $::env(CLKPORT) period $::env(PERIOD) input_transition $::env(SLEW)"
puts "REGS [llength [all_registers -edge_triggered -cells]]"
set pins [all_registers -edge_triggered -clock_pins]
puts "CLKPINS [llength $pins]"
foreach p $pins {
    set n [get_full_name $p]
    set cks {}
    foreach c [get_property $p clocks] { lappend cks [get_name $c] }
    if {$cks ne [list $::env(CLKNAME)] || ![get_property $p is_register_clock]} {
        puts "NOCLK $n"
        continue
    }
    puts [format "LAT %s %.5f %.5f" $n [get_property $p arrival_min_rise] [get_property $p arrival_max_rise]]
}
report_clock_latency -digits 5
report_clock_skew -setup -digits 5
report_clock_skew -hold -digits 5
report_net -digits 5 $::env(CLKPORT)
