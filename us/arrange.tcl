# Arrangements of cells for sign-off: rows of abutting instances, every
# second row mirrored about its shared rail as in a placed block.

namespace eval us {}

# us::arrange top rows -- rows is a list of rows, each a list of cell names
# whose .mag files Magic can find (addpath).  Row 0 sits at y=0, row k at
# k*row_h, odd rows flipped (MX) so that they share rails with their
# neighbours.  A name written <cell>/F is also mirrored left to right (MY),
# as the placer may put it.  Returns the width of the widest row in microns.
proc us::arrange {top rows} {
    if {[lsearch [cellname list allcells] $top] >= 0} { cellname delete $top }
    load $top -silent
    box values 0 0 0 0
    grid_init
    set h [T row_h]
    set y 0.0; set k 0; set wmax 0.0
    foreach row $rows {
        set x 0.0
        foreach c $row {
            set flip [string match */F $c]
            set c [string map {/F {}} $c]
            box position [iu $x]i [iu $y]i
            getcell $c
            if {$k % 2} { upsidedown }
            if {$flip} { sideways }
            set bb [cellwidth $c]
            set x [expr {$x + $bb}]
        }
        set wmax [expr {max($wmax, $x)}]
        set y [expr {$y + $h}]; incr k
    }
    select clear
    return $wmax
}

# Width of a cell from its FIXED_BBOX (the prBoundary), in microns.
proc us::cellwidth {c} {
    set bb [cellname property $c FIXED_BBOX]
    if {$bb eq ""} { error "us: cell $c has no FIXED_BBOX" }
    grid_init
    return [expr {double([lindex $bb 2] - [lindex $bb 0]) / $us::per_um}]
}

# A row of cells with a tap cell at each end and between cells wherever the
# run since the last tap would pass the template's tap pitch (LU.2/LU.3:
# every diffusion within 15 um of a tap).
proc us::tapped_row {tap cells} {
    set row [list $tap]; set run 0.0
    # tap_pitch is tap to tap: the cells between two taps fill the rest
    set gap [expr {[T tap_pitch] - [cellwidth $tap]}]
    foreach c $cells {
        set w [cellwidth [string map {/F {}} $c]]
        if {$w > $gap + 1e-6} { error "us: cell $c ([format %.2f $w] um) is wider than the gap between taps ([format %.2f $gap] um)" }
        if {$run + $w > $gap + 1e-6} { lappend row $tap; set run 0.0 }
        lappend row $c; set run [expr {$run + $w}]
    }
    lappend row $tap
    return $row
}
