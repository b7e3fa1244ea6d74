#!/usr/bin/env tclsh
# The regbank's clock tree, as built: (1) the wires from each buffer (and
# from CLK's root buffer) to its loads, walked along the drawn segments of
# the plan us::macro painted (us::mc::tree_lengths), differ by at most
# limits macro tree_mismatch_max; (2) every flip-flop is the same number of
# clock buffers from CLK, counted in the netlist LVS proved equal to the
# layout.  Damaged copies must fail each: one branch one grid step (5 nm)
# longer, and one flip-flop clocked a level early.
#   tclsh tests/macro_tree.tcl BUILD NAME RESULT -- <us::macro args>
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root us]
package require us
source [file join $root us spec.tcl]
lassign $argv build name res
set margs [lrange $argv [expr {[lsearch $argv --] + 1}] end]
file mkdir [file dirname $res]
proc verdict {ok line} {
    global res
    set f [open $res w]; puts $f "[expr {$ok ? {PASS} : {FAIL}}] $line"; close $f
    exit [expr {!$ok}]
}
if {[catch {us::spec limits macro tree_mismatch_max} max] || ![string is double -strict $max]} {
    verdict 0 "spec: limits macro tree_mismatch_max: $max"
}
us::template hs333
set us::outdir $build
set kind [lindex $margs 0]
set p [us::${kind}_defaults]
foreach {k v} [lrange $margs 1 end] { dict set p [string range $k 1 end] $v }
set p [us::${kind}_check $p]
set plan [us::mc::plan $p]

# largest difference between the branches of one tree, over all trees
proc mismatch {plan} {
    set worst 0.0
    set trees [dict values [dict get $plan ctree]]
    lappend trees [dict get $plan rtree]
    foreach t $trees {
        set ls [dict values [us::mc::tree_lengths [dict get $t segs] [dict get $t root] [dict get $t leaves]]]
        set worst [expr {max($worst, [tcl::mathfunc::max {*}$ls] - [tcl::mathfunc::min {*}$ls])}]
    }
    return $worst
}
# buffer levels from CLK to each flip-flop's CLK pin, from a netlist:
# {ff levels ...}; a clock net no buffer drives and that is not CLK is -1
proc levels {netlist} {
    set drv {}; set ffclk {}
    set f [open $netlist]
    foreach ln [split [read $f] \n] {
        if {![regexp {^X(\S+) (.*) (\S+)$} $ln -> inst nets cell]} continue
        # each cell's pins in its own order (its extracted .subckt line)
        set pins [us::mc::subckt_ports $cell]
        set at [dict create]
        foreach pn $pins nn $nets { dict set at $pn $nn }
        if {[string match *clkbuf* $cell]} { dict set drv [dict get $at X] [dict get $at A] }
        if {[string match ff_* $inst]} { dict set ffclk $inst [dict get $at CLK] }
    }
    close $f
    set out {}
    dict for {ff n} $ffclk {
        set k 0
        while {$n ne "CLK" && [dict exists $drv $n] && $k < 100} { set n [dict get $drv $n]; incr k }
        lappend out $ff [expr {$n eq "CLK" ? $k : -1}]
    }
    return $out
}

set mm [mismatch $plan]
set lv [levels [file join $build macros $name $name.spice]]
set lset [lsort -unique [dict values $lv]]
set nbuf 0
foreach i [dict get $plan insts] { if {[string match *clkbuf* [lindex $i 1]]} { incr nbuf } }
# damaged: the first leaf of column 0's tree and its branch 5 nm further
set t [dict get $plan ctree 0]
set lf [lindex [dict get $t leaves] 0]
set moved [list [lindex $lf 0] [us::g [expr {[lindex $lf 1] - 0.005}]]]
set segs [lmap s [dict get $t segs] {
    lassign $s lev x1 y1 x2 y2
    if {"$x1 $y1" eq $lf} { set y1 [lindex $moved 1] }
    if {"$x2 $y2" eq $lf} { set y2 [lindex $moved 1] }
    list $lev $x1 $y1 $x2 $y2
}]
dict set t segs $segs
dict set t leaves [lreplace [dict get $t leaves] 0 0 $moved]
set dplan $plan
dict set dplan ctree 0 $t
set dmm [mismatch $dplan]
# damaged netlist: ff_0 clocked from the root tree, one buffer early
set dnet [file join [file dirname $res] damaged_levels.spice]
set f [open [file join $build macros $name $name.spice]]; set txt [read $f]; close $f
regsub -line {^(Xff_0 )\S+} $txt {\1clk_root} txt
set f [open $dnet w]; puts -nonewline $f $txt; close $f
set dls [lsort -unique [dict values [levels $dnet]]]

set line [format "mismatch %.3f um (max %.3f); levels %s for all %d flip-flops, %d clock buffers" $mm $max [join $lset /] [dict size $lv] $nbuf]
set ok [expr {$mm <= $max + 1e-9 && [llength $lset] == 1 && $lset > 0 && [dict size $lv] == [dict get $p bits]}]
set caught1 [expr {$dmm > $max + 1e-9}]
set caught2 [expr {[llength $dls] > 1}]
append line [format "; damaged: a branch +0.005 um %s (mismatch %.3f), ff_0 a level early %s (levels %s)" \
    [expr {$caught1 ? "caught" : "NOT caught"}] $dmm [expr {$caught2 ? "caught" : "NOT caught"}] [join $dls /]]
verdict [expr {$ok && $caught1 && $caught2}] $line
