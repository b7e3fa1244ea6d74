#!/usr/bin/env tclsh
# Print figures of the template and the flip-flop router for the tests:
#   tclsh scripts/figure.tcl side_bands   -> "<met2 band> <met3 band>" (um)
# (how far every cell keeps met2/met3 from its left and right edges, so the
# PDN's via stacks on the tap columns keep met2.2/met3.2; us/flop.tcl).
# tests/lefcheck.py fails when a band here is narrower than the spec's
# limits lef side_band, so the painter and the spec cannot drift apart.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root us template.tcl]
source [file join $root us flop.tcl]
us::template hs333
switch [lindex $argv 0] {
    side_bands { puts [format "%.3f %.3f" [us::fl::side_band metal2] [us::fl::side_band metal3]] }
    default { puts stderr "usage: tclsh scripts/figure.tcl side_bands"; exit 1 }
}
