#!/usr/bin/env tclsh
# The regbank macros beside the kit: size, area and area per bit beside
# sky130_fd_sc_hs__dfxtp_1 (SIZE from the kit's LEF) and beside DFFRAM's
# 32x32 register file on sky130_fd_sc_hd (the spec's regbank_area target);
# clock buffers, levels and the tree's largest branch mismatch (the tree
# check's result); build time (us::macro) and sign-off time (DRC, LVS).
# The product's area per bit is the spec's figure regbank.area_per_bit.
#   tclsh tests/macro_report.tcl BUILD REPORT FIGURES PRODUCT NAME...
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root us spec.tcl]
lassign $argv build report figs product
set names [lrange $argv 4 end]

proc readkv {f} {
    set d {}
    set h [open $f]
    foreach ln [split [read $h] \n] { if {[llength $ln] >= 2} { dict set d [lindex $ln 0] [lrange $ln 1 end] } }
    close $h
    return $d
}
proc first {f} { set h [open $f]; gets $h ln; close $h; return $ln }
# the kit's flip-flop: its SIZE in the kit's LEF
set kit [us::spec kit cells]__dfxtp_1
set h [open [file join $::env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs_merged.lef]]
set lef [read $h]; close $h
# (a whole match: Tcl takes the first quantifier's greed for all of it)
if {![regexp "MACRO $kit\\s.*?SIZE\\s+(\[0-9.\]+)\\s+BY\\s+(\[0-9.\]+)\\s*;" $lef -> kw kh]} { error "no $kit in the kit's LEF" }
set kita [expr {$kw * $kh}]
set dffram [us::spec targets regbank_area value]

set out {}
lappend out "Regbank macros (us::macro regbank, tests/macro.mk), template hs333"
lappend out ""
lappend out [format "%-26s %5s %5s %18s %10s %8s %8s %8s" macro bits cols "size (um)" "area um2" "um2/bit" "/$kit" "/DFFRAM"]
foreach n $names {
    set f [readkv [file join $build macros $n $n.figures]]
    set bits [dict get $f bits]
    set apb [expr {[dict get $f area_um2] / $bits}]
    lappend out [format "%-26s %5d %5d %8.2f x %7.2f %10.1f %8.2f %8.2f %8.2f" $n $bits [dict get $f cols] \
        [dict get $f width_um] [dict get $f height_um] [dict get $f area_um2] $apb [expr {$apb / $kita}] [expr {$apb / $dffram}]]
    dict set F $n $f
}
lappend out ""
lappend out [format "Beside: $kit %.2f um2 a bit (its cell alone: no taps, no clock tree, no routing); DFFRAM 32x32 on sky130_fd_sc_hd %.1f um2 a bit (unhardened)." $kita $dffram]
lappend out ""
lappend out [format "%-26s %-44s %s" macro "clock tree" "branches (um): root / column, largest mismatch"]
foreach n $names {
    set f [dict get $F $n]
    set tree [first [file join $build test $n tree.txt]]
    regexp {levels (\S+) for all (\d+) flip-flops, (\d+) clock buffers} $tree -> lev nff nbuf
    lappend out [format "%-26s %-44s %s / %s, %s" $n \
        "$nbuf x [string map {us_hs333__ {}} [lindex [dict get $f column_buffer] 0]] in $lev levels, met3+met2 / met4" \
        [lindex [dict get $f root_branch_um] 0] [lindex [dict get $f column_branch_um] 0] \
        [expr {[regexp {mismatch (\S+ um)} $tree -> mm] ? $mm : "?"}]]
}
lappend out ""
lappend out [format "%-26s %10s %s" macro "build s" "sign-off (Magic DRC + extraction + LVS)"]
foreach n $names {
    set lvs [first [file join $build test $n lvs.txt]]
    lappend out [format "%-26s %10s %s" $n [dict get [dict get $F $n] build_s] [expr {[regexp {\((\d+ s) with DRC\)} $lvs -> t] ? $t : "?"}]]
}
set h [open $report.tmp w]; puts $h [join $out \n]; close $h
file rename -force $report.tmp $report
set f [dict get $F $product]
us::spec::figures $figs [list regbank.area_per_bit [format %.2f [expr {[dict get $f area_um2] / [dict get $f bits]}]]] reports/regbank.txt
