#!/usr/bin/env tclsh
# Figures not yet met: every target of the spec (spec/us_hs333.tcl,
# `targets`) beside the figure measured for it (build/figures/*.txt, one
# "key value source" line each, written by the check or report that
# measures it).  A target whose figure is missing, or was not measured
# ("-"), is a row too.  Targets never fail the run; limits do, elsewhere.
#
#   tclsh tests/targets.tcl FIGDIR OUT            write the list, exit 0
#   tclsh tests/targets.tcl --release FIGDIR OUT  exit 1 while it has a row
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root us spec.tcl]

set release 0
if {[lindex $argv 0] eq "--release"} { set release 1; set argv [lrange $argv 1 end] }
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tests/targets.tcl ?--release? FIGDIR OUT"; exit 2
}
lassign $argv figdir out

# measured figures: key -> {value source}
set figs {}
foreach f [lsort [glob -nocomplain -directory $figdir *.txt]] {
    set h [open $f]
    foreach line [split [read $h] \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s+(\S+)\s*(.*)$} $line -> k v src]} { error "$f: not 'key value source': $line" }
        if {[dict exists $figs $k]} { error "figure $k written twice (second in $f)" }
        dict set figs $k [list $v $src]
    }
    close $h
}

proc fmtv {v unit} {
    if {![string is double -strict $v]} { return $v }
    # three decimals: a ratio of 1.004 must not read as 1
    set s [format [expr {abs($v) < 100 ? "%.3f" : "%.1f"}] $v]
    if {$unit ne ""} { append s " $unit" }
    return $s
}

set rows {}
set n 0
dict for {id t} [us::spec targets] {
    incr n
    foreach k {what figure cmp value} {
        if {![dict exists $t $k]} { error "target $id has no '$k' in [us::spec::path]" }
    }
    set unit [expr {[dict exists $t unit] ? [dict get $t unit] : ""}]
    set cmp [dict get $t cmp]
    set want [dict get $t value]
    if {$cmp ni {<= >=}} { error "target $id: cmp must be <= or >=, not '$cmp'" }
    set tgt "$cmp $want[expr {$unit ne "" ? " $unit" : ""}]"
    set fk [dict get $t figure]
    if {![dict exists $figs $fk]} {
        lappend rows [list $id [dict get $t what] $tgt "not measured" "(no report writes $fk)"]
        continue
    }
    lassign [dict get $figs $fk] v src
    if {![string is double -strict $v]} {
        lappend rows [list $id [dict get $t what] $tgt "not measured" $src]
        continue
    }
    set met [expr {$cmp eq "<=" ? $v <= $want : $v >= $want}]
    if {!$met} { lappend rows [list $id [dict get $t what] $tgt [fmtv $v $unit] $src] }
}

set o [open $out.tmp w]
# (the folder named relative to the repository: the report is committed)
set fd [file normalize $figdir]
if {[string first $root/ $fd] == 0} { set fd [string range $fd [string length $root/] end] }
puts $o "Figures not yet met ([llength $rows] of $n targets of spec/[file tail [us::spec::path]]; measured figures in $fd):"
if {[llength $rows]} {
    set hdr {target figure target measured report}
    set w {0 0 0 0}
    foreach r [concat [list $hdr] $rows] {
        for {set i 0} {$i < 4} {incr i} {
            lset w $i [expr {max([lindex $w $i], [string length [lindex $r $i]])}]
        }
    }
    foreach r [concat [list $hdr] $rows] {
        set line ""
        for {set i 0} {$i < 4} {incr i} { append line [format "%-*s  " [lindex $w $i] [lindex $r $i]] }
        puts $o "  $line[lindex $r 4]"
    }
} else {
    puts $o "  (none: every target is met)"
}
close $o
file rename -force $out.tmp $out
if {$release && [llength $rows]} { exit 1 }
exit 0
