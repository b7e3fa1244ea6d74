#!/usr/bin/env tclsh
# The product's clock skew at every corner of the spec, ngspice beside
# OpenSTA, against the spec's limit:
#  - ngspice: the characterization's tree bench (us/char_macro.tcl) on the
#    extracted macro: the arrival of CLK (50 % to 50 %, rising) at every
#    flip-flop's CLK pin at the characterization's reference CLK transition;
#    skew = largest minus smallest arrival, insertion delay = the arrivals.
#  - OpenSTA (tests/macro_sta.sh): the same macro's structural netlist, our
#    cells' Liberty of that corner, the SPEF of its wiring from the same
#    extraction, at the same CLK transition: the latency at each CLK pin.
# Each skew must be at most limits macro skew_max; the two tools' insertion
# delays are reported with their difference, and a difference of the
# skews or the insertion delays above limits macro sta_diff_note (a
# fraction) is flagged in the report with the reason the report gives.
# The gate proves it can fail: the same judgement on the limit itself
# passes and on the limit plus limits macro step fails.
#   tclsh tests/macro_skew.tcl BUILD MACRO RESULT FIGURES
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root us spec.tcl]
lassign $argv build name result figs

proc readtbl {f} {
    set h [open $f]; set txt {}
    foreach l [split [read $h] \n] { if {![string match #* $l]} { append txt $l \n } }
    close $h
    return [dict create {*}$txt]
}
proc first {f} { set h [open $f]; gets $h l; close $h; return $l }
# the gate: a skew (ns) passes when it is at most the limit
proc skew_ok {v} { expr {$v <= [us::spec limits macro skew_max] + 1e-12} }

set lim [us::spec limits macro skew_max]
set step [us::spec limits macro step]
set note [us::spec limits macro sta_diff_note]
set bad {}; set rows {}; set F {}; set flagged 0
foreach c [dict keys [us::spec corners]] {
    set T [readtbl [file join $build char $c $name.tbl]]
    set tr [dict get $T tree]
    set ng [dict get $tr skew_r]
    set nmin [dict get $tr ins_r_min]; set nmax [dict get $tr ins_r_max]
    set l [first [file join $build test $name sta_skew_$c.txt]]
    if {![regexp {^PASS} $l] || ![regexp {latency min (\S+) max (\S+) ns, skew (\S+) ns} $l -> smin smax ss]} {
        lappend bad "$c: no OpenSTA figure ($l)"
        continue
    }
    foreach {who v} [list ngspice $ng OpenSTA $ss] {
        if {![skew_ok $v]} { lappend bad [format "%s %s skew %.5f ns > %.5f" $c $who $v $lim] }
    }
    set dlat [expr {(($smin + $smax) - ($nmin + $nmax)) / ($nmin + $nmax)}]
    set dsk [expr {$ng > 0 ? ($ss - $ng) / $ng : 0}]
    set flag [expr {abs($dlat) > $note || abs($dsk) > $note ? " *" : ""}]
    if {$flag ne ""} { set flagged 1 }
    lappend rows [format "%-3s ngspice arrival %.4f-%.4f ns skew %.4f | OpenSTA latency %.4f-%.4f ns skew %.4f | OpenSTA-ngspice: insertion %+.1f %%, skew %+.1f %%%s" \
        $c $nmin $nmax $ng $smin $smax $ss [expr {100 * $dlat}] [expr {100 * $dsk}] $flag]
    lappend F regbank.$c.skew $ng regbank.$c.insertion [format %.4f $nmax] regbank.$c.sta_skew $ss
}
# the gate one step past its limit: the limit passes, limit + step fails
if {![skew_ok $lim] || [skew_ok [expr {$lim + $step}]]} {
    lappend bad "the skew gate does not fail one step ($step ns) past its limit $lim"
}
set h [open $result.tmp w]
if {[llength $bad]} {
    puts $h "FAIL clock skew: [join $bad {; }]"
} else {
    puts $h [format "PASS clock skew <= %.4f ns at every corner, ngspice and OpenSTA (%.4f passes, %.4f fails)" $lim $lim [expr {$lim + $step}]]
}
foreach r $rows { puts $h $r }
if {$flagged} {
    puts $h "* differ by more than [expr {100 * $note}] %: see the datasheet's skew note"
}
close $h
file rename -force $result.tmp $result
set fl {}
foreach {k v} $F { lappend fl $k $v }
us::spec::figures $figs $fl "(tests/macro_skew.tcl: skew ngspice, sta_skew OpenSTA, at the reference CLK transition)"
exit [expr {[llength $bad] > 0}]
