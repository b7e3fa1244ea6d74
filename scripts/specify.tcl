# Rewrite a cell's Verilog model with a specify block from its tt
# characterization (us::ch::specify, us/liberty.tcl: the delay of its arc at
# the characterization's cin point; a flip-flop's clock-to-Q there, setup
# and hold).  us::cell and us::views write the same in Magic's console.
# Usage: tclsh specify.tcl CELLDIR TT_TBL
set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval us { variable dir [file join $::root us] }
foreach f {template cells views char} { source [file join $us::dir $f.tcl] }
us::template hs333
lassign $argv dir tbl
set T [us::ch::read_tbl $tbl]
cd $dir
us::write_verilog [dict get $T cell] [dict get $T function] [us::ch::specify $T]
