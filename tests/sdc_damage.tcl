#!/usr/bin/env tclsh
# Damaged copies for tests/sdc_check.tcl (each must make it fail):
#   period IN.sdc OUT.sdc       the clock period plus the spec's block_sdc step
#   derate IN.sdc OUT.sdc       the first late derate plus the step
#   rc LOGDIR OUTDIR CORNER RC  the STA logs with CORNER's SPEF swapped for
#                               the one of RC (which the spec must not pair
#                               with CORNER, or it would be no damage)
# Exits 1 if the copy would not differ from the original.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root us spec.tcl]
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $t; close $h }
# add the step to the first number after OPT on the first line matching LINE
proc bump {txt line opt} {
    set step [us::spec block_sdc step]
    set lines [split $txt \n]
    set i [lsearch -regexp $lines $line]
    if {$i < 0} { error "no line matching '$line'" }
    set l [lindex $lines $i]
    if {![regexp -indices -- "$opt\\s+(\[-+0-9.eE\]+)" $l -> at]} { error "no value after $opt in: $l" }
    set v [string range $l {*}$at]
    set n [format %.6g [expr {$v + $step}]]
    return [join [lreplace $lines $i $i [string replace $l {*}$at $n]] \n]
}
set argv [lassign $argv kind]
switch -- $kind {
    period {
        lassign $argv in out
        set t [slurp $in]
        set d [bump $t {^\s*create_clock\s} -period]
    }
    derate {
        lassign $argv in out
        set t [slurp $in]
        # the value is the last word before any object: late derate lines
        set d [bump $t {^\s*set_timing_derate\s.*-late\s} {-late(?:\s+-\S+)*}]
    }
    rc {
        lassign $argv in out corner rc
        if {[us::spec::corner $corner] ne "" && [dict get [us::spec::corner $corner] rc] eq $rc} {
            error "the spec pairs $corner with $rc: no damage"
        }
        foreach f [glob -directory $in sta_*.log] { spit [file join $out [file tail $f]] [slurp $f] }
        set f [file join $out sta_$corner.log]
        set t [slurp $f]
        if {![regexp -line {^READ_SPEF (.*)$} $t -> spef]} { error "no READ_SPEF in $f" }
        set new [regsub {_[^_/]+\.spef$} $spef _$rc.spef]
        if {![file exists $new]} { error "no SPEF of rc $rc: $new" }
        set d [string map [list "READ_SPEF $spef" "READ_SPEF $new"] $t]
        set in $f; set out $f
    }
    default { puts stderr "usage: tclsh sdc_damage.tcl period|derate IN OUT | rc LOGDIR OUTDIR CORNER RC"; exit 2 }
}
if {$d eq $t} { puts stderr "sdc_damage: $kind: the copy equals the original"; exit 1 }
spit $out $d
