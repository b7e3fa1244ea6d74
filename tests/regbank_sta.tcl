# OpenSTA on the regbank case (tests/cases/regbank_sta): our cells' Liberty
# and the macro's own Liberty of one corner, the top netlist, its SDC.
# Prints what it read (READ_*), check_setup's findings (unclocked,
# unconstrained endpoints, loops...: each a Warning line), REGS (registers:
# the macro must be one), then one line per bit of the macro:
#   IN_D <bit> <setup slack> <hold slack> <startpoint>
#   Q_OUT <bit> <setup slack> <hold slack> <startpoint>
# (in -> buffer -> macro D[bit], checked against CLK by the macro's setup and
# hold; macro CLK -> Q[bit] -> buffer -> out, against the output delay), or
# UNCONSTRAINED <path> <max|min> when OpenSTA finds no constrained path of
# that kind, and the worst path of each kind.
#   sta -no_init -exit regbank_sta.tcl
#   (env: LIBS NETLIST TOP SDC INST WIDTH CLKNAME)
foreach v {LIBS NETLIST TOP SDC INST WIDTH CLKNAME} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { puts "ERROR: no $v"; exit 1 }
}
foreach l $::env(LIBS) { puts "READ_LIBERTY [file tail $l]"; read_liberty $l }
puts "READ_VERILOG [file tail $::env(NETLIST)]"
read_verilog $::env(NETLIST)
link_design $::env(TOP)
puts "READ_SDC [file tail $::env(SDC)]"
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
check_setup -verbose
set u $::env(INST)
set regs [lmap c [all_registers -edge_triggered -cells] { get_full_name $c }]
puts "REGS [llength $regs] $regs"
set clk $::env(CLKNAME)
# the one path end of a kind, or "": its slack must be finite and both its
# start and its end clocked by the clock
proc one {kind args} {
    set pe [find_timing_paths {*}$args -path_delay $kind]
    if {[llength $pe] != 1} { return "" }
    set p [lindex $pe 0]
    set s [get_property $p slack]
    if {![string is double -strict $s] || abs($s) > 1e6} { return "" }
    foreach k {startpoint_clock endpoint_clock} {
        set c [get_property $p $k]
        if {$c eq "" || [get_name $c] ne $::clk} { return "" }
    }
    return [list $s [get_full_name [get_property $p startpoint]]]
}
set worst {}
for {set b 0} {$b < $::env(WIDTH)} {incr b} {
    set d [get_pins "$u/D\[$b\]"]; set q [get_pins "$u/Q\[$b\]"]
    foreach {key args} [list IN_D [list -to $d] Q_OUT [list -through $q -to [all_outputs]]] {
        set r {}
        foreach kind {max min} {
            set x [one $kind {*}$args]
            if {$x eq ""} { puts "UNCONSTRAINED $key $b $kind"; set r {}; break }
            lappend r $x
        }
        if {$r eq ""} continue
        lassign $r mx mn
        puts [format "%s %d %.4f %.4f %s" $key $b [lindex $mx 0] [lindex $mn 0] [lindex $mx 1]]
    }
}
report_checks -to [get_pins "$u/D*"] -path_delay max -digits 4
report_checks -to [get_pins "$u/D*"] -path_delay min -digits 4
report_checks -through [get_pins "$u/Q*"] -to [all_outputs] -path_delay max -digits 4
report_checks -through [get_pins "$u/Q*"] -to [all_outputs] -path_delay min -digits 4
