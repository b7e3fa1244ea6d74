# Magic full DRC of one cell in its two sign-off arrangements:
#   taps:  tap | cell | tap
#   array: two rows of tap | cell | cell | tap, the second mirrored
# Env: US_CELLS (one or more cell names; several give a mixed row),
#      US_NAME (arrangement base name), US_OUT (build folder), US_RES (result file).
# Writes <US_RES> ("PASS|FAIL taps=N array=M ...") and the arrangements' GDS
# next to it for the KLayout deck.  FAIL when an arrangement has more errors
# than the spec allows (limits drc magic_max).
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root us]
package require us
source [file join $root us spec.tcl]
us::template hs333
set out [file normalize $env(US_OUT)]
set res [file normalize $env(US_RES)]
set dir [file dirname $res]
file mkdir $dir
# the limit; a spec error is a FAIL that names it
if {[catch {
    set max [us::spec limits drc magic_max]
    if {![string is integer -strict $max] || $max < 0} { error "limits drc magic_max '$max' is not a count" }
} err]} {
    set f [open $res w]; puts $f "FAIL spec: $err"; close $f
    quit -noprompt
}
set cells $env(US_CELLS)
set tap [us::fullname tap 1]
foreach c [concat $tap $cells] { addpath [file join $out cells $c] }
# Damage mode (tests only): US_DAMAGE=li_spacing widens a piece of the
# first cell's output li1 towards its VPWR source strip, 0.02 um closer than
# li.3 allows.  The cell is changed in memory, never saved.
if {[info exists env(US_DAMAGE)] && $env(US_DAMAGE) eq "li_spacing"} {
    set c [lindex $cells 0]
    # from a private copy: Magic locks a .mag another process has open, and
    # a locked cell is read-only (the damage would silently not be painted)
    file copy -force [file join $out cells $c $c.mag] $dir
    load [file join $dir $c]
    us::grid_init
    set x [expr {[us::T diff_edge] + [us::T diff_enc] + [us::T cont] + [us::T li_sp] - 0.02}]
    us::p locali $x 1.9 [expr {$x + 0.2}] 2.2
}
drc style drc(full)
drc euclidean on
set name $env(US_NAME)
foreach c [concat $tap $cells] { load $c }   ;# widths are read from the cells
set arr(taps)  [list [us::tapped_row $tap $cells]]
# second row: every cell also mirrored left to right next to an unmirrored
# copy, so both edges of a cell meet themselves (as a placer may abut them)
set flipped [lmap c $cells {string cat $c /F}]
set arr(array) [list [us::tapped_row $tap [concat $cells $cells]] \
                     [us::tapped_row $tap [concat $flipped $cells $flipped]]]
set line {}; set fail 0
foreach a {taps array} {
    us::arrange ${name}_$a $arr($a)
    select top cell
    drc check; drc catchup
    # error tiles of this arrangement with its subcells in context ("drc list
    # count total" would add every cell in memory, lone cells included)
    set n 0
    foreach {why boxes} [drc listall why] { incr n [llength $boxes] }
    if {$n > $max} { set fail 1 }
    append line " $a=$n"
    foreach {why boxes} [drc listall why] { append line " \[$why: [llength $boxes]\]" }
    gds write [file join $dir ${name}_$a.gds]
}
# Tie check netlist: the array arrangement flattened and extracted, so LVS
# sees the cell's bodies reach VPWR/VGND only through the tap cells.
load ${name}_array
flatten ${name}_array_flat
load ${name}_array_flat
box values 0 0 0 0
# top-level supply ports on the shared rails, so the two netlists meet by name
foreach {net y idx} [list VGND 0 1 VPWR [us::T row_h] 2] {
    box values [us::iu 0.1]i [us::iu $y]i [us::iu 0.1]i [us::iu $y]i
    label $net c metal1
    port make $idx
}
select top cell
set here [pwd]; cd $dir
extract path .
extract no all
extract all
ext2spice lvs
ext2spice -o ${name}_array_flat.spice
cd $here
set f [open $res w]
puts $f "[expr {$fail ? {FAIL} : {PASS}}]$line"
close $f
quit -noprompt
