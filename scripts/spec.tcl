#!/usr/bin/env tclsh
# The spec from the shell and make (us/spec.tcl reads it):
#   tclsh scripts/spec.tcl get KEY ?KEY ...?      one value (a missing key: exit 1)
#   tclsh scripts/spec.tcl section PATH OUT       write the value at PATH (dotted,
#       e.g. limits.sim) to OUT only if it changed: make's dependency on one
#       part of the spec, so that editing a limit re-runs only its checks
#   tclsh scripts/spec.tcl corners                the corner names
#   tclsh scripts/spec.tcl modellib | rcrules RC  paths under PDK_ROOT
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root us spec.tcl]
proc usage {} {
    puts stderr "usage: tclsh scripts/spec.tcl get KEY ?KEY ...? | section PATH OUT | corners | modellib | rcrules RC"
    exit 2
}
set rc [catch {
    switch -- [lindex $argv 0] {
        get {
            if {[llength $argv] < 2} usage
            puts [us::spec {*}[lrange $argv 1 end]]
        }
        section {
            if {[llength $argv] != 3} usage
            lassign $argv - p out
            set v [us::spec {*}[split $p .]]
            set old ""
            if {[file exists $out]} { set h [open $out]; set old [read $h]; close $h }
            if {$old ne "$v\n"} {
                file mkdir [file dirname $out]
                set h [open $out.tmp w]; puts $h $v; close $h
                file rename -force $out.tmp $out
            }
        }
        corners  { puts [dict keys [us::spec corners]] }
        modellib { puts [us::spec::modellib] }
        rcrules  { if {[llength $argv] != 2} usage; puts [us::spec::rcrules [lindex $argv 1]] }
        default usage
    }
} msg]
if {$rc} { puts stderr "spec.tcl: error: $msg"; exit 1 }
