# Rewrite a cell's Verilog model with a specify block whose delays are the
# ones measured at tt on its extracted netlist (tests/sim.tcl's result line).
# Usage: tclsh specify.tcl CELLDIR NAME FUNCTION SIM_TT_RESULT
set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval us { variable dir [file join $::root us] }
foreach f {template cells views} { source [file join $us::dir $f.tcl] }
us::template hs333
# Flip-flops: tclsh specify.tcl --ff CELLDIR NAME FUNCTION TT_TBL -- the
# clock-to-Q at the characterization's cin point (us::charcfg) and the
# setup and hold of the middle of the constraint grid, the larger of the
# two data edges.
if {[lindex $argv 0] eq "--ff"} {
    source [file join $us::dir char.tcl]
    lassign [lrange $argv 1 end] dir name fn tbl
    set T [us::ch::read_tbl $tbl]
    lassign [us::ch::cfg cin_point] i j
    set m [expr {[llength [dict get $T cons_index]] / 2}]
    foreach k {cell_rise cell_fall} { set v($k) [lindex [dict get $T $k] $i $j] }
    foreach k {setup hold} {
        set v($k) [expr {max([lindex [dict get $T ${k}_rise] $m $m], [lindex [dict get $T ${k}_fall] $m $m])}]
    }
    set clk [dict get $T clock]; set d [dict get $T data]
    dict for {q -} [dict get $T outputs] {}
    cd $dir
    us::write_verilog $name $fn [list \
        [list [format "(posedge %s => (%s +: %s)) = (%.3f, %.3f);" $clk $q $d $v(cell_rise) $v(cell_fall)]] \
        [list [format "\$setup(%s, posedge %s, %.3f);" $d $clk $v(setup)]] \
        [list [format "\$hold(posedge %s, %s, %.3f);" $clk $d $v(hold)]]]
    exit 0
}
lassign $argv dir name fn res
set h [open $res]; set l [gets $h]; close $h
if {![regexp {^PASS} $l] || ![regexp {tplh=([0-9.]+)ps} $l -> r] || ![regexp {tphl=([0-9.]+)ps} $l -> f]} {
    puts stderr "ERROR: no tt delays in $res: $l"; exit 1
}
# the one arc input -> output: output rise is tplh, output fall is tphl (ns)
lassign [dict get $us::vmodel $fn ports] - in - out
cd $dir
us::write_verilog $name $fn [list [list $in $out [expr {$r / 1000.0}] [expr {$f / 1000.0}]]]
