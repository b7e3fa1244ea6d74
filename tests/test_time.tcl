#!/usr/bin/env tclsh
# The time of `make test` as a figure for the spec's target (make_test.*):
# measured only when the run started from a clean build (no build/cells)
# on 2 cores (nproc, which honours taskset); otherwise noted, not measured.
#   tclsh tests/test_time.tcl START_EPOCH_S CLEAN(0|1) NPROC OUT
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root us spec.tcl]
lassign $argv start clean ncpu out
set min [expr {([clock seconds] - $start) / 60.0}]
set src "make test, [format %.1f $min] min on $ncpu cores"
if {$clean && $ncpu == 2} {
    us::spec::figures $out [list make_test.minutes_2core [format %.1f $min]] "($src from a clean build)"
} else {
    set why [expr {$clean ? "" : " from a build not clean"}]
    us::spec::figures $out [list make_test.minutes_2core -] "(not measured: $src$why; the figure is a clean build on 2 cores, taskset -c 0,1)"
}
