# Sign-off report: one row per cell with its area and the verdict of every
# check, then the figures behind them.   Usage: tclsh report.tcl BUILD OUT NAMES...
lassign $argv b out
set names [lrange $argv 2 end]
set t [file join $b test]
proc first {f} {
    if {![file exists $f]} { return "-" }
    set h [open $f]; set l [gets $h]; close $h
    return $l
}
proc verdict {f} { return [lindex [split [first $f] " "] 0] }
source [file join [file dirname [file dirname [file normalize [info script]]]] us spec.tcl]
# an extracted simulation per corner of the spec
set sims [lmap c [dict keys [us::spec corners]] {string cat sim_ $c}]
set checks [list drc_magic drc_klayout lvs tie {*}$sims xor lef views]
set hdr [list cell sites area_um2 DRC_magic DRC_klayout LVS tie {*}$sims XOR LEF views]
set rows [list $hdr]
set detail {}
set bad 0
foreach n $names {
    set lef [file join $b cells $n $n.lef]
    set h [open $lef]; set txt [read $h]; close $h
    regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $txt -> w hgt
    set row [list [string map {us_hs333__ {}} $n] [expr {round($w / 0.48)}] [format %.3f [expr {$w * $hgt}]]]
    foreach c $checks {
        set v [verdict [file join $t $n $c.txt]]
        if {$v eq "FAIL"} { set bad 1 }
        lappend row $v
    }
    lappend rows $row
    foreach c [list {*}$sims xor] {
        set l [first [file join $t $n $c.txt]]
        if {$l ne "-"} { lappend detail [format "  %-10s %-7s %s" [string map {us_hs333__ {}} $n] $c [string range $l 5 end]] }
    }
}
# column widths
set wd {}
foreach r $rows { set i 0; foreach v $r { dict incr wd $i 0; if {[string length $v] > [dict get $wd $i]} { dict set wd $i [string length $v] }; incr i } }
set o [open $out.tmp w]
puts $o "Uskein us_hs333 sign-off (make test).  '-' = not applicable (tie LVS only for cells with devices, and tap)."
puts $o "Checks: Magic drc(full) and the kit's KLayout deck on tap|cell|tap and a 2-row mirrored array; netgen LVS vs xschem;"
puts $o "tie = LVS of the flattened array with bodies tied only by taps; sim = ngspice on the extraction with C, vs Verilog;"
puts $o "XOR vs every same-width sky130_fd_sc_hs cell; LEF pins on their shapes; views = committed .mag/.lef/.v regenerate equal."
puts $o ""
foreach r $rows {
    set i 0; set line ""
    foreach v $r { append line [format "%-*s  " [dict get $wd $i] $v]; incr i }
    puts $o [string trimright $line]
}
puts $o ""
puts $o "Figures:"
foreach l $detail { puts $o $l }
# hardened cells: nearest drains of the storage-node pairs that hold the
# same value (from the painter's drains.txt)
set pairs {dice_tspc_1 {X0 X2 X1 X3} cpser_1 {Y0 Y2 Y1 Y3}}
foreach n $names {
    set c [string map {us_hs333__ {}} $n]
    set f [file join $b cells $n drains.txt]
    if {![dict exists $pairs $c] || ![file exists $f]} continue
    set h [open $f]; set dr {}
    foreach l [split [string trim [read $h]] \n] { dict set dr [lindex $l 0] [lrange $l 1 end] }
    close $h
    set txt {}
    foreach {a z} [dict get $pairs $c] {
        set best 1e9
        foreach da [dict get $dr $a] {
            foreach dz [dict get $dr $z] {
                set best [expr {min($best, abs([lindex [split $da :] 0] - [lindex [split $dz :] 0]))}]
            }
        }
        lappend txt [format "%s/%s %.2f um" $a $z $best]
    }
    puts $o [format "  %-10s %-7s nearest drains of same-value node pairs (x): %s" $c pairs [join $txt {, }]]
}
puts $o ""
puts $o "Mixed array of all cells: magic [first $t/mix/drc_magic.txt] | klayout [first $t/mix/drc_klayout.txt]"
puts $o "Damaged copies:"
foreach d {drc lvs lef band sim xor bridge} {
    set l [first $t/damage/$d.txt]
    if {![string match "PASS*" $l]} { set bad 1 }
    puts $o [format "  %-6s %s" $d $l]
}
puts $o "Bad input: [first $t/badinput.txt]"
puts $o "Model sections: [first $t/models.txt]"
puts $o "Rule times: [first $t/rule_times.txt]"
if {![string match "PASS*" [first $t/rule_times.txt]]} { set bad 1 }
if {![string match "PASS*" [first $t/models.txt]]} { set bad 1 }
puts $o "Liberty: [first $t/lib_equal.txt]"
if {![string match "PASS*" [first $t/lib_equal.txt]]} { set bad 1 }
puts $o "Storage cells (tests/ff_hard.sh):"
if {[file exists $t/ff_hard.txt]} {
    set h [open $t/ff_hard.txt]
    foreach l [lrange [split [string trim [read $h]] \n] 1 end] {
        if {![string match "PASS*" $l]} { set bad 1 }
        puts $o "  [string range $l 0 160]"
    }
    close $h
} else { set bad 1; puts $o "  - (not run)" }
puts $o "Storage-cell benches (tests/benches/ff_bench.py, tests/ff_report.py; tables in build/reports/ff_bench.txt):"
if {[file exists $t/ff_bench.txt]} {
    set h [open $t/ff_bench.txt]
    set ls [split [string trim [read $h]] \n]
    close $h
    if {![string match "PASS*" [lindex $ls 0]]} { set bad 1 }
    foreach l $ls { puts $o "  [string range $l 0 200]" }
} else { set bad 1; puts $o "  - (not run)" }
puts $o "Liberty checks (tests/libcheck.tcl):"
if {[file exists $t/libcheck.txt]} {
    set h [open $t/libcheck.txt]
    foreach l [split [string trim [read $h]] \n] {
        if {![string match "PASS*" $l]} { set bad 1 }
        puts $o "  [string range $l 0 220]"
    }
    close $h
} else { set bad 1; puts $o "  - (not run)" }
puts $o "Routed block (tests/cases/block, OpenROAD-flow-scripts with flow/platform/us_hs333):"
foreach {k d} {block/route "detailed route" block/drc_magic "Magic drc(full)" block/drc_klayout "KLayout deck"
               block/lvs "netgen LVS" block/sta "OpenSTA" block/sdc "SDC vs spec" block/damage/sdc "damaged SDC"
               block/damage/limits "missing limit" block/damage/edges "limit edges"} {
    set l [first $t/$k.txt]
    if {![string match "PASS*" $l]} { set bad 1 }
    puts $o [format "  %-16s %s" $d $l]
}
puts $o "Regbank macros (tests/macro.mk; figures in reports/regbank.txt):"
foreach d [lsort [glob -nocomplain -type d [file join $b macros *]]] {
    set m [file tail $d]
    foreach {k what} {drc_magic "Magic drc(full)" drc_klayout "KLayout deck" lvs "netgen LVS" tree "clock tree"
                      sim_tt "sim tt" sim_ss "sim ss" pins "pins" lef "LEF abstract" pin_damage "damaged pins/LEF" views "views"
                      spef "SPEF" sta_skew_tt "OpenSTA tree tt" sta_skew_ss "OpenSTA tree ss" skew "clock skew"
                      lib_equal "Liberty" regbank_sta_tt "OpenSTA path tt" regbank_sta_ss "OpenSTA path ss"
                      macro_timing_tt "re-sim tt" macro_timing_ss "re-sim ss" macro_timing_judge "re-sim judged"
                      macro_timing_damage "damaged Liberty" macro_power_tt "power tt" lib_power "Liberty power"} {
        set l [first $t/$m/$k.txt]
        if {$l eq "-"} continue
        if {![string match "PASS*" $l]} { set bad 1 }
        puts $o [format "  %-22s %-15s %s" [string map {us_hs333__ {}} $m] $what [string range $l 0 160]]
    }
}
foreach k {macro_badinput macro_damage/drc macro_damage/lvs macro_damage/sim console} {
    set l [first $t/$k.txt]
    if {$l eq "-"} continue
    if {![string match "PASS*" $l]} { set bad 1 }
    puts $o [format "  %-22s %s" $k [string range $l 0 180]]
}
close $o
file rename -force $out.tmp $out
exit $bad
