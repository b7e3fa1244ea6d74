#!/usr/bin/env tclsh
# The characterization speed-up over CharLib (the slowest of the cells that
# make charlib ran both on) from its report, as a figure for the spec's
# targets.   tclsh tests/charlib/figures.tcl reports/charlib_vs_us.txt OUT
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root us spec.tcl]
lassign $argv rep out
set h [open $rep]; set txt [read $h]; close $h
set x {}
foreach line [split $txt \n] {
    # "inv_1  665.9  99  0.15  |  10.3  52  5.03  |  64.4x"
    if {[regexp {^(\S+)\s.*\|\s*([0-9.]+)x\s*$} $line -> cell s]} { lappend x $s }
}
if {![llength $x]} {
    us::spec::figures $out {charlib.speedup.min -} "(reports/charlib_vs_us.txt has no speed-up row: run make charlib)"
} else {
    us::spec::figures $out [list charlib.speedup.min [tcl::mathfunc::min {*}$x]] \
        "(reports/charlib_vs_us.txt, make charlib, [llength $x] cells)"
}
