# Batch entry: build one macro.  Run by the Makefile as
#   US_MACRO="regbank -bits 64 -cols 8 -tree h -pins met2" US_OUT=build \
#     magic -dnull -noconsole -rcfile <sky130A.magicrc> scripts/macro.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root us]
if {[catch {
    package require us
    us::template [expr {[info exists env(US_TEMPLATE)] ? $env(US_TEMPLATE) : "hs333"}]
    set us::outdir [file normalize $env(US_OUT)]
    set t0 [::tcl::clock::milliseconds]
    set name [us::macro {*}$env(US_MACRO)]
    set f [open [file join $us::outdir macros $name $name.figures] a]
    puts $f "build_s [format %.1f [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]]"
    close $f
} err]} {
    puts stderr "ERROR: $err"
    if {[info exists env(US_DEBUG)]} { puts stderr $::errorInfo }
    exit 1
}
quit -noprompt
