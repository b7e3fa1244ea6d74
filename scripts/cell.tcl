# Batch entry: build one cell or one macro, or write a built one's views.  Run by the Makefile as
#   US_CELL="inv 1" US_OUT=build magic -dnull -noconsole -rcfile <sky130A.magicrc> scripts/cell.tcl
#   US_MACRO="regbank -bits 64 -cols 8 -tree h -pins met2" US_OUT=build magic ... scripts/cell.tcl
#   US_VIEWS=us_hs333__regbank_64x8 US_OUT=build magic ... scripts/cell.tcl   (us::views)
# (US_DEBUG=1 prints the Tcl stack of an error)
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root us]
if {[catch {
    package require us
    us::template [expr {[info exists env(US_TEMPLATE)] ? $env(US_TEMPLATE) : "hs333"}]
    set us::outdir [file normalize $env(US_OUT)]
    # the build characterizes separately, in make jobs of their own
    set us::cell_liberty 0
    if {[info exists env(US_MACRO)]} { us::macro {*}$env(US_MACRO)
    } elseif {[info exists env(US_VIEWS)]} { us::views $env(US_VIEWS)
    } else { us::cell {*}$env(US_CELL) }
} err]} {
    puts stderr "ERROR: $err"
    if {[info exists env(US_DEBUG)]} { puts stderr $::errorInfo }
    exit 1
}
quit -noprompt
