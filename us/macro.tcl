# Macro generators.  As for cells (cells.tcl), each macro kind <kind> has
#   us::<kind>_defaults  -> dict of its parameters and their defaults
#   us::<kind>_check p   -> the parameters checked and completed, or an error
# and us::macro dispatches on them:
#   us::macro regbank -bits 64 -cols 8 -tree h -pins met2 ?-cell dice_tspc_1?
#
# The regbank: bits flip-flops in cols columns and bits/cols rows of the
# template (odd rows mirrored), a clock row on top, all on the site grid.
# Each column is [channel of fill | tap | flip-flop | tap]: the channel is the
# router's met2 way down to the pins, the taps carry the met4 supply straps
# (VPWR on the left tap, VGND on the right one, a met1-met4 stack on every
# rail, inside the tap as the flip-flops' side bands expect).
#
# The clock is structural, an H-tree of clkbuf cells, two buffer levels:
#   CLK (met2, top edge) -> root buffer -> one buffer per column -> flip-flops.
# Root to column buffers: a binary tree on met3 tracks of the clock row with
# met2 jogs at the branch points, each branch half of its parent's span.
# Column buffer to its flip-flops: a binary tree on met4 over the column,
# leaves on a met3 pad of each flip-flop's CLK (via3), pairs of rows joined
# at their shared rail, each level one tree_step to the right of the last.
# Every flip-flop is thus two buffers from CLK and every branch of a level
# has the length of its sibling; us::mc::tree_lengths measures them.
# D[i]/Q[i] (i = column * rows + row) are met2 pins on the template's met2
# tracks at the bottom edge; OpenROAD's detailed router joins them to the
# flip-flops on this fixed placement, with the tree and supplies as
# obstructions, one column routed and its wires moved onto every column
# (us::mc::route), and Magic reads its DEF back.

namespace eval us::mc {}

proc us::regbank_defaults {} {
    return {bits 64 cols 8 tree h pins met2 cell dice_tspc_1}
}

# Integer power of two?
proc us::mc::pow2 {n} { expr {$n >= 1 && ($n & ($n - 1)) == 0} }

# Check the parameters; return them completed with rows, the cell names and
# the macro's name.  Nothing is written before this has passed.
proc us::regbank_check {p} {
    variable functions
    variable vmodel
    T name
    dict with p {}
    foreach k {bits cols} {
        if {![string is integer -strict [dict get $p $k]] || [dict get $p $k] < 1} {
            error "us::macro regbank: -$k '[dict get $p $k]' is not a positive integer"
        }
    }
    if {$bits % $cols} { error "us::macro regbank: -bits $bits is not a multiple of -cols $cols" }
    set rows [expr {$bits / $cols}]
    if {![mc::pow2 $cols] || $cols < 2} {
        error "us::macro regbank: -cols $cols: an H-tree needs a power of two, at least 2"
    }
    if {![mc::pow2 $rows] || $rows < 2} {
        error "us::macro regbank: -bits $bits / -cols $cols = $rows rows: an H-tree needs a power of two, at least 2"
    }
    if {$tree ne "h"} { error "us::macro regbank: -tree '$tree': only h (a structural H-tree) is built" }
    if {![dict exists [T tracks] $pins]} {
        error "us::macro regbank: -pins '$pins': the template has no track grid for it (tracks: [join [dict keys [T tracks]] {, }])"
    }
    if {$pins ne "met2"} {
        error "us::macro regbank: -pins $pins: only met2 pins (on the bottom edge) are built"
    }
    if {![regexp {^(.+)_([0-9]+)$} $cell -> fn drive] || ![dict exists $functions $fn]} {
        error "us::macro regbank: -cell '$cell' is not a cell of the library"
    }
    if {$drive ni [dict keys [${fn}_defaults]]} {
        error "us::macro regbank: -cell '$cell': $fn has no drive '$drive'"
    }
    if {![dict exists $vmodel $fn] || [dict get $vmodel $fn ports] ne {input CLK input D output Q}} {
        error "us::macro regbank: -cell '$cell' is not a flip-flop (CLK D Q)"
    }
    set name "[T lib]__regbank_${bits}x${cols}"
    if {$cell ne [dict get [regbank_defaults] cell]} { append name _$fn }
    dict set p rows $rows
    dict set p name $name
    dict set p ff [fullname $fn $drive]
    return $p
}

# us::macro kind -opt value ... -- check, then build into outdir/macros/<name>
proc us::macro {kind args} {
    variable outdir
    if {[info commands ::us::${kind}_defaults] eq ""} {
        error "us::macro: unknown macro '$kind' (known: regbank)"
    }
    set p [${kind}_defaults]
    if {[llength $args] % 2} { error "us::macro $kind: options come in pairs (-name value)" }
    foreach {k v} $args {
        set o [string range $k 1 end]
        if {[string index $k 0] ne "-" || ![dict exists $p $o]} {
            error "us::macro $kind: unknown option '$k' (options: [join [lmap o [dict keys $p] {string cat - $o}] {, }])"
        }
        dict set p $o $v
    }
    set p [${kind}_check $p]
    _check_env
    mc::need_cells $p
    # (Magic's Tcl has no plain `clock`)
    set t0 [::tcl::clock::milliseconds]
    set name [${kind}_build $p]
    set f [open [file join $outdir macros $name $name.figures] a]
    puts $f "build_s [format %.1f [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]]"
    close $f
    return $name
}

# The cells a macro is made of must have been built (us::cell): their .mag,
# LEF and netlist are read.
proc us::mc::need_cells {p} {
    foreach c [cells $p] {
        set f [file join $::us::outdir cells $c $c.lef]
        if {![file exists $f]} {
            error "us::macro: cell $c is not built (no $f); build it first with us::cell"
        }
    }
}

proc us::mc::fig {key} { dict get [us::T macro] $key }

proc us::mc::cells {p} {
    set out [list [dict get $p ff] [us::fullname tap 1] \
                 [us::fullname clkbuf [fig root_drive]] [us::fullname clkbuf [fig col_drive]]]
    foreach d [dict keys [us::fill_defaults]] { lappend out [us::fullname fill $d] }
    foreach d [dict keys [us::decap_defaults]] { lappend out [us::fullname decap $d] }
    return [lsort -unique $out]
}

# ---------------------------------------------------------------- LEF facts
# SIZE and pin rectangles of a built cell, from its LEF:
#   {w W h H pins {PIN {layer {x1 y1 x2 y2} ...} ...}}
proc us::mc::lefinfo {c} {
    variable lefcache
    if {[info exists lefcache($c)]} { return $lefcache($c) }
    set f [open [file join $::us::outdir cells $c $c.lef]]; set txt [read $f]; close $f
    set pins {}; set pin ""; set layer ""
    foreach ln [split $txt \n] {
        if {[regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)} $ln -> w h]} continue
        if {[regexp {^  PIN (\S+)} $ln -> pin]} continue
        if {[regexp {^  END (\S+)} $ln -> e] && $e eq $pin} { set pin ""; continue }
        if {$pin eq ""} continue
        if {[regexp {LAYER (\S+) ;} $ln -> layer]} continue
        if {[regexp {^\s+RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $ln -> a b cc d]} {
            dict lappend pins $pin $layer [list $a $b $cc $d]
        }
    }
    set lefcache($c) [list w $w h $h pins $pins]
    return $lefcache($c)
}

proc us::mc::pinrects {c pin layer} {
    set out {}
    foreach {l r} [dict get [lefinfo $c] pins $pin] { if {$l eq $layer} { lappend out $r } }
    return $out
}

# met3 squares on a flip-flop's CLK where a via3 can land (the via2 pads on
# its met3 trunk): list of {xc yc}, in the cell's own coordinates.
proc us::mc::clk_pads {c} {
    set rs [pinrects $c CLK met3]
    set v [rule via3]; set out {}
    foreach r $rs {
        lassign $r x1 y1 x2 y2
        if {$x2 - $x1 > 1.0} continue   ;# the trunk itself
        # the pad: this slice's x range, the y range every met3 rect covers there
        set ylo $y1; set yhi $y2
        foreach s $rs {
            lassign $s sx1 sy1 sx2 sy2
            if {$sx1 <= $x1 + 1e-6 && $sx2 >= $x2 - 1e-6} {
                if {$sy2 >= $ylo - 1e-6 && $sy1 < $ylo} { set ylo $sy1 }
                if {$sy1 <= $yhi + 1e-6 && $sy2 > $yhi} { set yhi $sy2 }
            }
        }
        if {$x2 - $x1 >= $v - 1e-6 && $yhi - $ylo >= $v - 1e-6} {
            lappend out [list [us::g [expr {($x1 + $x2) / 2.0}]] [us::g [expr {($ylo + $yhi) / 2.0}]]]
        }
    }
    return [lsort -unique -real -index 0 $out]
}

# Where a stack lands on an li1 pin of a clock buffer: an mcon square with
# li.5's surround (li_enc_end) on two opposite sides inside one rect of the
# pin.  A: the centre of the A rect.  X: at dx = k site widths from A, so
# that a buffer whose X sits on a tree point lies on the site grid.
proc us::mc::li_point {c pin {xa ""}} {
    set m [expr {[us::T mcon] / 2.0}]; set e [us::T li_enc_end]
    foreach r [pinrects $c $pin li1] {
        lassign $r x1 y1 x2 y2
        set xs [expr {$xa eq "" ? [list [expr {($x1 + $x2) / 2.0}]] : [lmap k {1 2 3 4 5 6 7 8} {expr {$xa + $k * [us::T site_w]}}]}]
        foreach x $xs {
            set y [expr {($y1 + $y2) / 2.0}]
            set inx [expr {$x - $m - $x1 >= -1e-6 && $x2 - $x - $m >= -1e-6}]
            set iny [expr {$y - $m - $y1 >= -1e-6 && $y2 - $y - $m >= -1e-6}]
            set ex [expr {$x - $m - $x1 >= $e - 1e-6 && $x2 - $x - $m >= $e - 1e-6}]
            set ey [expr {$y - $m - $y1 >= $e - 1e-6 && $y2 - $y - $m >= $e - 1e-6}]
            if {$inx && $iny && ($ex || $ey)} { return [list [us::g $x] [us::g $y]] }
        }
    }
    error "us::macro: no place for a via stack on pin $pin of $c"
}

# Rule values the macro's wiring needs, beyond the flip-flop router's
# (us::fl::rule): Magic's drawn via3 (via3.1 + 2 * via3.4) with its met3
# surround in one direction (via3.5) and met4 overlap (met4.3); met4 width
# and spacing (met4.1, met4.2); met3/met4 minimum area (met3.6, met4.4a);
# mcon with its met1 surround (ct.4, met1.5 directional); met2 width
# (met2.1: the pins) and met2 minimum area (met2.6); via4 with its
# met4 surround (via4.1 + 2 * via4.4): the width of a supply strap that a
# block's met5 can land on.
proc us::mc::rule {key} {
    set own {via3 0.32 via3_m3 0.38 via3_m4 0.33 m2w 0.14 m4w 0.30 m4sp 0.30
             m2_area 0.0676 m3_area 0.24 m4_area 0.24 stack_m1 {0.29 0.32} via4 1.18}
    if {[dict exists $own $key]} { return [dict get $own $key] }
    return [us::fl::rule $key]
}

# ---------------------------------------------------------------- the plan
# Everything the layout is, computed from the parameters and the cells' LEF:
#   insts   {name cell x y orient}      (orient N or FS: mirrored row)
#   shapes  {net layer x1 y1 x2 y2}     what our procs paint (tree, supplies)
#   pins    {name dir use layer x1 y1 x2 y2}
#   nets    {net {PIN name} {inst pin}}  for the router (D, Q)
#   ctree   {column {segs leaves root}} each column's tree, rtree the root's:
#           segments {level x1 y1 x2 y2} as drawn (centre lines), the
#           leaves, and the driving buffer's landing
#   w h     the macro's size; rows cols; cells; leafpad
proc us::mc::plan {p} {
    dict with p {}
    set h [us::T row_h]; set sw [us::T site_w]
    set tap [us::fullname tap 1]
    set cb [us::fullname clkbuf [fig col_drive]]
    set rb [us::fullname clkbuf [fig root_drive]]
    set wt [dict get [lefinfo $tap] w]
    set wf [dict get [lefinfo $ff] w]
    # the column pitch in whole sites and even, so that the middle of two
    # columns (a branch point of the root tree) is on the site grid too
    set ch [fig channel_sites]
    set fsites [expr {round(($wf + 2 * $wt) / $sw)}]
    if {($fsites + $ch) % 2} { incr ch }
    set wch [expr {$ch * $sw}]
    set P [expr {$wch + 2 * $wt + $wf}]
    set ml [expr {[fig margin_sites] * $sw}]
    set W [us::g [expr {2 * $ml + $cols * $P}]]
    # bottom margin: the pins' band below the first rail; the top margin
    # holds the last rail's upper half; together one row, so the height is
    # whole rows
    set rw2 [expr {[us::T rail_w] / 2.0}]
    set mb [expr {$h - $rw2}]
    set H [us::g [expr {($rows + 2) * $h}]]
    set R $rows
    set yrow [lmap k [iota [expr {$R + 1}]] {us::g [expr {$mb + $k * $h}]}]
    set ycr [lindex $yrow $R]
    # where the stacks land on the buffers
    set A [li_point $cb A]
    set Xc [li_point $cb X [lindex $A 0]]
    set Xr [li_point $rb X [lindex $A 0]]
    set Ar [li_point $rb A]
    set s [fig tree_step]
    set L [expr {round(log($cols) / log(2))}]
    set LR [expr {round(log($R) / log(2))}]
    # the leaf pad: the one nearest the flip-flop's middle for which the
    # column buffer and the root buffer fit beside each other in the clock
    # row between the column's taps
    if {![llength [clk_pads $ff]]} {
        error "us::macro regbank: -cell [dict get $p cell]: its CLK has no met3 pad for the tree's via3"
    }
    set best ""
    foreach pad [lsort -command [list apply {{m a b} {
                    expr {abs([lindex $a 0] - $m) < abs([lindex $b 0] - $m) ? -1 : 1}}} [expr {$wf / 2.0}]] [clk_pads $ff]] {
        set xl [lindex $pad 0]
        set xtop [expr {$xl + ($LR - 1) * $s}]
        set cbx [expr {ceil(($xtop + $s - [lindex $Xc 0]) / $sw - 1e-9) * $sw}]
        set rbx [expr {$cbx + [lindex $A 0] + $P / 2.0 - [lindex $Xr 0]}]
        set wcb [dict get [lefinfo $cb] w]; set wrb [dict get [lefinfo $rb] w]
        if {$cbx >= 0 && $cbx + $wcb <= $rbx && $rbx + $wrb <= $wf + 1e-6} { set best $pad; break }
    }
    if {$best eq ""} { error "us::macro regbank: no CLK pad of $ff leaves room for the clock buffers (pads: [clk_pads $ff])" }
    lassign $best xl yl
    if {abs($rbx / $sw - round($rbx / $sw)) > 1e-6} { error "us::macro regbank: the root buffer falls off the site grid ($rbx)" }
    set cbx [us::g $cbx]; set rbx [us::g $rbx]
    set insts {}; set shapes {}; set pins {}; set nets {}
    # ---- instances
    for {set k 0} {$k <= $R} {incr k} {
        set y [lindex $yrow $k]; set o [expr {$k % 2 ? "FS" : "N"}]
        for {set c 0} {$c < $cols} {incr c} {
            set x0 [expr {$ml + $c * $P}]
            foreach {cell x} [fillers [expr {$x0}] $ch 0] { lappend insts [list f_${k}_${c}_[us::g $x] $cell $x $y $o] }
            lappend insts [list tl_${k}_${c} $tap [us::g [expr {$x0 + $wch}]] $y $o]
            set xf [expr {$x0 + $wch + $wt}]
            if {$k < $R} {
                lappend insts [list ff_[expr {$c * $R + $k}] $ff [us::g $xf] $y $o]
            } else {
                # clock row: column buffer, the root buffer in the middle
                # column, decaps and fill around them
                set here [list $cbx cb_$c $cb]
                if {$c == $cols / 2 - 1} { lappend here $rbx rb $rb }
                set at 0.0
                foreach {bx bn bc} $here {
                    set n [expr {round(($bx - $at) / $sw)}]
                    foreach {cell x} [fillers [expr {$xf + $at}] $n 1] { lappend insts [list f_${k}_${c}_[us::g $x] $cell $x $y $o] }
                    lappend insts [list $bn $bc [us::g [expr {$xf + $bx}]] $y $o]
                    set at [expr {$bx + [dict get [lefinfo $bc] w]}]
                }
                set n [expr {round(($wf - $at) / $sw)}]
                foreach {cell x} [fillers [expr {$xf + $at}] $n 1] { lappend insts [list f_${k}_${c}_[us::g $x] $cell $x $y $o] }
            }
            lappend insts [list tr_${k}_${c} $tap [us::g [expr {$xf + $wf}]] $y $o]
        }
    }
    # ---- column trees (met4), one per column
    set ctree {}
    for {set c 0} {$c < $cols} {incr c} {
        set xf [expr {$ml + $c * $P + $wch + $wt}]
        set nodes {}
        for {set k 0} {$k < $R} {incr k} {
            set y [expr {$k % 2 ? [lindex $yrow $k] + $h - $yl : [lindex $yrow $k] + $yl}]
            lappend nodes [list [us::g [expr {$xf + $xl}]] [us::g $y]]
        }
        set leaves $nodes
        set segs {}; set lev 1
        while {[llength $nodes] > 1} {
            set next {}
            foreach {a b} $nodes {
                lassign $a xa ya; lassign $b xb yb
                set xn [expr {$lev == 1 ? $xa : $xa + $s}]
                if {$lev > 1} {
                    lappend segs [list $lev $xa $ya $xn $ya] [list $lev $xa $yb $xn $yb]
                }
                lappend segs [list $lev $xn $ya $xn $yb]
                lappend next [list [us::g $xn] [us::g [expr {($ya + $yb) / 2.0}]]]
            }
            set nodes $next; incr lev
        }
        lassign [lindex $nodes 0] xt yt
        set xX [us::g [expr {$xf + $cbx + [lindex $Xc 0]}]]
        set yX [us::g [expr {$ycr + [fig slot0]}]]
        # the buffer's stub: common to every leaf of the column
        lappend segs [list 0 $xt $yt $xX $yt] [list 0 $xX $yt $xX $yX]
        dict set ctree $c [list segs $segs leaves $leaves root [list $xX $yX]]
        foreach sg $segs { lappend shapes [list clk_col$c {*}[wire metal4 {*}[lrange $sg 1 end] [rule m4w]]] }
        foreach lf $leaves {
            # the flip-flop's pad is a via2 landing, 0.33 square: widen it in
            # x along its own trunk for via3.5's surround in one direction
            lappend shapes [list clk_col$c metal3 {*}[rc {*}$lf [rule via3_m3] [rule via2_m3]]]
            lappend shapes [list clk_col$c via3 {*}[sq {*}$lf [rule via3]]]
            lappend shapes [list clk_col$c metal4 {*}[sq {*}$lf [rule via3_m4]]]
        }
        # the column buffer's X: li1 -> met1 -> met2 riser -> met3 pad -> met4
        set xv [us::g [expr {$xf + $cbx + [lindex $Xc 0]}]]
        set yv [us::g [expr {$ycr + [lindex $Xc 1]}]]
        lappend shapes {*}[stack clk_col$c $xv $yv 1 2]
        lappend shapes [list clk_col$c {*}[wire metal2 $xv $yv $xv $yX [lindex [rule via_m2] 0]]]
        lappend shapes {*}[stack clk_col$c $xv $yX 2 4]
    }
    # ---- the root tree in the clock row (met3 tracks, met2 jogs)
    set tp [fig track_pitch]
    set ytr [lmap j [iota [expr {$L + 1}]] {
        us::g [expr {$ycr + [fig slot0] + [lindex [rule via3_m3] 0] / 2.0 + [rule m3sp] + [rule via2_m3] / 2.0 + ($j - 1) * $tp}]}]
    set ytr [lrange $ytr 1 end]   ;# track j (1..L) is ytr index j-1
    if {[lindex $ytr end] + [rule via2_m3] / 2.0 > $ycr + $h - [rule m3sp] / 2.0 + 1e-6} {
        error "us::macro regbank: $cols columns need $L met3 tracks in the clock row; it has room for fewer"
    }
    set rsegs {}; set rleaves {}
    set nodes {}
    for {set c 0} {$c < $cols} {incr c} {
        set xa [us::g [expr {$ml + $c * $P + $wch + $wt + $cbx + [lindex $A 0]}]]
        set ya [us::g [expr {$ycr + [lindex $A 1]}]]
        lappend rleaves [list $xa $ya]
        lappend shapes {*}[stack clk_root $xa $ya 1 2]
        lappend shapes [list clk_root {*}[wire metal2 $xa $ya $xa [lindex $ytr 0] [lindex [rule via_m2] 0]]]
        lappend shapes {*}[stack clk_root $xa [lindex $ytr 0] 2 3]
        lappend rsegs [list 1 $xa $ya $xa [lindex $ytr 0]]
        lappend nodes [list $xa [lindex $ytr 0]]
    }
    for {set j 1} {$j <= $L} {incr j} {
        set yj [lindex $ytr $j-1]
        set next {}
        foreach {a b} $nodes {
            set xa [lindex $a 0]; set xb [lindex $b 0]
            set xm [us::g [expr {($xa + $xb) / 2.0}]]
            lappend rsegs [list $j $xa $yj $xb $yj]
            lappend shapes [list clk_root {*}[wire metal3 $xa $yj $xb $yj [rule m3w]]]
            if {$j < $L} {
                set yn [lindex $ytr $j]
                lappend rsegs [list [expr {$j + 1}] $xm $yj $xm $yn]
                lappend shapes {*}[stack clk_root $xm $yj 2 3]
                lappend shapes [list clk_root {*}[wire metal2 $xm $yj $xm $yn [lindex [rule via2_m2] 0]]]
                lappend shapes {*}[stack clk_root $xm $yn 2 3]
                lappend next [list $xm $yn]
            } else {
                lappend next [list $xm $yj]
            }
        }
        set nodes $next
    }
    # the root buffer's X lands on the last branch point; its A is CLK
    lassign [lindex $nodes 0] xm ym
    set xrb [expr {$ml + ($cols / 2 - 1) * $P + $wch + $wt + $rbx}]
    if {abs($xrb + [lindex $Xr 0] - $xm) > 1e-6} { error "us::macro regbank: root buffer off its branch point ($xrb + [lindex $Xr 0] != $xm)" }
    set yv [us::g [expr {$ycr + [lindex $Xr 1]}]]
    lappend shapes {*}[stack clk_root $xm $yv 1 2]
    lappend shapes [list clk_root {*}[wire metal2 $xm $yv $xm $ym [lindex [rule via_m2] 0]]]
    lappend shapes {*}[stack clk_root $xm $ym 2 3]
    set rroot [list $xm $yv]
    lappend rsegs [list 0 $xm $yv $xm $ym]
    # CLK: a met2 pin on the met2 track through the root buffer's A, at the
    # top edge, and a riser down to A
    set xa [us::g [expr {$xrb + [lindex $Ar 0]}]]
    set ya [us::g [expr {$ycr + [lindex $Ar 1]}]]
    set xtrk [track_x met2 $xa]
    lappend shapes {*}[stack CLK $xa $ya 1 2]
    # the riser stops inside the pin: at the edge there is only the pin
    lappend shapes [list CLK {*}[wire metal2 $xa $ya $xa [us::g [expr {$H - [fig pin_len]}]] [lindex [rule via_m2] 0]]]
    lappend pins [list CLK input clock metal2 {*}[pinrect $xtrk $H -1]]
    # ---- supplies: a met4 strap on every tap column (VPWR left, VGND right),
    # a stack on each rail of its net wherever it clears the clock wiring
    set sw4 [rule via4]; set fed {}
    set ytop $H; set ybot [us::g [expr {$mb - $rw2}]]
    for {set c 0} {$c < $cols} {incr c} {
        foreach {net xt} [list VPWR [expr {$ml + $c * $P + $wch}] VGND [expr {$ml + $c * $P + $wch + $wt + $wf}]] {
            set xc [us::g [expr {$xt + $wt / 2.0}]]
            lappend shapes [list $net metal4 [us::g [expr {$xc - $sw4 / 2.0}]] $ybot [us::g [expr {$xc + $sw4 / 2.0}]] $ytop]
            lappend pins [list $net inout [expr {$net eq "VPWR" ? "power" : "ground"}] metal4 \
                              [us::g [expr {$xc - $sw4 / 2.0}]] $ybot [us::g [expr {$xc + $sw4 / 2.0}]] $ytop]
            for {set k 0} {$k <= $R + 1} {incr k} {
                if {($k % 2 ? "VPWR" : "VGND") ne $net} continue
                set yr [us::g [expr {$mb + $k * $h}]]
                set st [power_stack $net $xc $yr $H]
                if {[clear $st $shapes]} { lappend shapes {*}$st; dict incr fed $k }
            }
        }
    }
    # every rail reaches its strap somewhere, or it floats
    for {set k 0} {$k <= $R + 1} {incr k} {
        if {![dict exists $fed $k]} { error "us::macro regbank: rail $k has no room for a supply stack" }
    }
    # ---- D and Q pins at the bottom edge, on met2 tracks, the D pins of a
    # column about its channel, its Q pins about the flip-flops' Q
    # column c's pins are column 0's moved by c pitches (the column pitch is
    # whole met2 tracks), so that every column routes alike (us::mc::route)
    set qx [expr {[lindex [lindex [pinrects $ff Q met2] 0] 0] / 2.0 + [lindex [lindex [pinrects $ff Q met2] 0] 2] / 2.0}]
    set m2p [lindex [dict get [us::T tracks] met2] 1]
    if {abs($P / $m2p - round($P / $m2p)) > 1e-6} { error "us::macro regbank: the column pitch $P is not whole met2 tracks ($m2p)" }
    set step [expr {[fig pin_step] * $m2p}]
    for {set c 0} {$c < $cols} {incr c} {
        set x0 $ml
        # a group stays inside its column (and the macro)
        set half [expr {($R - 1) / 2.0 * $step + $step}]
        foreach {pn xcen} [list D [expr {$x0 + $wch / 2.0}] Q [expr {$x0 + $wch + $wt + $qx}]] {
            set xcen [expr {max($x0 + $ml + $half, min($xcen, $x0 + $P - $half))}]
            for {set r 0} {$r < $R} {incr r} {
                set i [expr {$c * $R + $r}]
                set xp [us::g [expr {[track_x met2 [expr {$xcen + ($r - ($R - 1) / 2.0) * $step}]] + $c * $P}]]
                lappend pins [list $pn\[$i\] [expr {$pn eq "D" ? "input" : "output"}] signal metal2 {*}[pinrect $xp 0 1]]
                lappend nets [list $pn\[$i\] [list PIN $pn\[$i\]] [list ff_$i $pn]]
            }
        }
    }
    # one pin per track: a block's router reaches each from below
    set seen {}
    foreach pn $pins {
        lassign $pn n - - layer x1
        if {$layer ne "metal2"} continue
        if {[dict exists $seen $x1]} { error "us::macro regbank: pins [dict get $seen $x1] and $n on the same met2 track" }
        dict set seen $x1 $n
    }
    return [list insts $insts shapes $shapes pins $pins nets $nets w $W h $H rows $R cols $cols \
                 pitch [us::g $P] col0 [us::g $ml] ycr $ycr \
                 ctree $ctree rtree [list segs $rsegs leaves $rleaves root $rroot] \
                 cells [list ff $ff cb $cb rb $rb tap $tap] leafpad $best]
}

proc us::mc::iota {n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $i }; return $l }

# A rectangle around a centre line from (x1,y1) to (x2,y2), w wide, the
# ends extended by w/2 (a wire as the router draws it).
proc us::mc::wire {layer x1 y1 x2 y2 w} {
    set e [expr {$w / 2.0}]
    return [list $layer [us::g [expr {min($x1, $x2) - $e}]] [us::g [expr {min($y1, $y2) - $e}]] \
                        [us::g [expr {max($x1, $x2) + $e}]] [us::g [expr {max($y1, $y2) + $e}]]]
}
proc us::mc::sq {x y a} { return [us::fl::rect_c $x $y $a $a] }
proc us::mc::rc {x y w h} { return [us::fl::rect_c $x $y $w $h] }

# A via stack at (x,y) from layer lo to hi (1 = li1/met1 ... 4 = met4),
# with each metal's landing as the rules ask: list of {net layer rect}.
proc us::mc::stack {net x y lo hi} {
    set out {}
    if {$lo <= 1 && $hi >= 1} {
        lappend out [list $net mcon {*}[sq $x $y [us::T mcon]]]
        lappend out [list $net metal1 {*}[rc $x $y {*}[rule stack_m1]]]
    }
    if {$lo <= 1 && $hi >= 2} {
        lappend out [list $net via1 {*}[sq $x $y [rule via1]]]
        lappend out [list $net metal2 {*}[rc $x $y {*}[rule via_m2]]]
    }
    if {$lo <= 2 && $hi >= 3} {
        lappend out [list $net metal2 {*}[rc $x $y {*}[rule via2_m2]]]
        lappend out [list $net via2 {*}[sq $x $y [rule via2]]]
        lappend out [list $net metal3 {*}[sq $x $y [rule via2_m3]]]
    }
    if {$lo <= 3 && $hi >= 4} {
        # a lone met3 pad between via2 and via3: met3.6's area, long in x
        set a [lindex [rule via3_m3] 0]
        set lx [expr {max($a, [rule m3_area] / $a)}]
        lappend out [list $net metal3 {*}[rc $x $y [us::g [expr {ceil($lx / 0.01) * 0.01}]] $a]]
        lappend out [list $net via3 {*}[sq $x $y [rule via3]]]
        lappend out [list $net metal4 {*}[sq $x $y [rule via3_m4]]]
    }
    return $out
}

# A supply stack from a met1 rail to the met4 strap, inside the tap's
# footprint (the flip-flops' side bands): met2 and met3 landings no wider
# than the block PDN's (stack_m2, stack_m3), met3 long along the tap column
# for met3.6's area.
# On the macro's top rail the met3 landing is pushed down to stay inside
# the macro (top edge ytop).
proc us::mc::power_stack {net x y ytop} {
    set m2 [rule stack_m2]; set m3 [rule stack_m3]
    set l3 [us::g [expr {ceil([rule m3_area] / $m3 / 0.01) * 0.01}]]
    set y3 [expr {min($y, $ytop - $l3 / 2.0)}]
    return [list [list $net via1 {*}[sq $x $y [rule via1]]] \
                 [list $net metal2 {*}[sq $x $y $m2]] \
                 [list $net via2 {*}[sq $x $y [rule via2]]] \
                 [list $net metal3 {*}[rc $x $y3 $m3 $l3]] \
                 [list $net via3 {*}[sq $x $y [rule via3]]]]
}

# Does a stack keep its spacing from every other net's shape on its layers?
proc us::mc::clear {st shapes} {
    foreach s $st {
        lassign $s net layer
        if {$layer ni {metal2 metal3}} continue
        set d [rule [dict get {metal2 m2sp metal3 m3sp} $layer]]
        foreach o $shapes {
            if {[lindex $o 0] eq $net || [lindex $o 1] ne $layer} continue
            if {[us::fl::near [lrange $s 2 5] [lrange $o 2 5] $d]} { return 0 }
        }
    }
    return 1
}

# The template's track of a layer nearest x (vertical tracks: x offset/pitch).
proc us::mc::track_x {layer x} {
    lassign [dict get [us::T tracks] $layer] xo xp
    return [us::g [expr {$xo + round(($x - $xo) / $xp) * $xp}]]
}

# A pin rectangle on a met2 track at an edge: the layer's width, pin_len
# long, from the edge at y inward (dir 1: up, -1: down).
proc us::mc::pinrect {x y dir} {
    set w [rule m2w]; set l [fig pin_len]
    set y2 [expr {$y + $dir * $l}]
    return [list [us::g [expr {$x - $w / 2.0}]] [us::g [expr {min($y, $y2)}]] [us::g [expr {$x + $w / 2.0}]] [us::g [expr {max($y, $y2)}]]]
}

# Cells that fill n sites from x: decaps first where allowed, then fill
# cells, widest first.  Returns {cell x ...}.
proc us::mc::fillers {x n decap} {
    set out {}; set sw [us::T site_w]
    set kinds {}
    if {$decap} { foreach d [lsort -integer -decreasing [dict keys [us::decap_defaults]]] { lappend kinds decap $d } }
    foreach d [lsort -integer -decreasing [dict keys [us::fill_defaults]]] { lappend kinds fill $d }
    while {$n > 0} {
        foreach {fn d} $kinds {
            if {$d <= $n} {
                lappend out [us::fullname $fn $d] [us::g $x]
                set x [expr {$x + $d * $sw}]; set n [expr {$n - $d}]
                break
            }
        }
    }
    return $out
}

# ---------------------------------------------------------------- the tree
# Length of the wire from a tree's root to each of its leaves, walking the
# segments as drawn (centre lines): {leaf length ...}.  A leaf no path
# reaches is an error.
proc us::mc::tree_lengths {segs root leaves} {
    # split every segment at every point of the tree lying on it
    set pts [list $root {*}$leaves]
    foreach sg $segs { lappend pts [lrange $sg 1 2] [lrange $sg 3 4] }
    set adj {}
    foreach sg $segs {
        lassign $sg - x1 y1 x2 y2
        set on {}
        foreach pt $pts {
            lassign $pt x y
            if {$x >= min($x1,$x2) - 1e-6 && $x <= max($x1,$x2) + 1e-6 && $y >= min($y1,$y2) - 1e-6 && $y <= max($y1,$y2) + 1e-6} {
                lappend on [list [us::g $x] [us::g $y] [expr {abs($x - $x1) + abs($y - $y1)}]]
            }
        }
        set on [lsort -unique -real -index 2 $on]
        for {set i 1} {$i < [llength $on]} {incr i} {
            lassign [lindex $on $i-1] ax ay ad; lassign [lindex $on $i] bx by bd
            dict lappend adj "$ax $ay" [list "$bx $by" [expr {$bd - $ad}]]
            dict lappend adj "$bx $by" [list "$ax $ay" [expr {$bd - $ad}]]
        }
    }
    set start "[us::g [lindex $root 0]] [us::g [lindex $root 1]]"
    set dist [dict create $start 0.0]; set todo [list $start]
    while {[llength $todo]} {
        set n [lindex $todo 0]; set todo [lrange $todo 1 end]
        if {![dict exists $adj $n]} continue
        foreach e [dict get $adj $n] {
            lassign $e m l
            if {![dict exists $dist $m]} { dict set dist $m [expr {[dict get $dist $n] + $l}]; lappend todo $m }
        }
    }
    set out {}
    foreach lf $leaves {
        set k "[us::g [lindex $lf 0]] [us::g [lindex $lf 1]]"
        if {![dict exists $dist $k]} { error "us::mc::tree_lengths: leaf $k is not reached from the root" }
        lappend out $k [dict get $dist $k]
    }
    return $out
}

# ---------------------------------------------------------------- routing
# Magic layer name -> LEF/DEF layer name
proc us::mc::deflayer {l} {
    return [dict get {metal1 met1 metal2 met2 metal3 met3 metal4 met4 via1 via via2 via2 via3 via3 mcon mcon} $l]
}
proc us::mc::dbu {v} { return [expr {round($v * 1000)}] }

# OpenROAD's detailed router on the fixed placement: the D/Q nets only; our
# tree and supply shapes are routing obstructions.  The columns are alike
# (cells, pins and column tree moved by the column pitch), so the router
# routes one column, a tile of the macro's rows one column pitch wide, and
# every column takes its wires moved by its pitches: each column's clock
# net then sees the same D/Q wires (the skew between columns is the tree's
# alone), and the router's work is one column's.  The tile's obstructions
# are every column's shapes brought onto it (a wire of the tile clears them
# in every column), the clock row is closed to it, and a strip of the
# layer's spacing along its right edge keeps its wires apart from the next
# column's.  Writes dir/tile.def, dir/route.tcl and dir/in.def (the whole
# macro, unrouted), runs OpenROAD (one thread: the same input gives the same
# wires), returns dir/routed.def, the whole macro with every column's wires.
# A route with violations or opens is an error naming the log.
proc us::mc::defwrite {file name die insts pins bl nets} {
    set f [open $file w]
    puts $f "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\nDESIGN $name ;\nUNITS DISTANCE MICRONS 1000 ;"
    lassign $die x1 y1 x2 y2
    puts $f "DIEAREA ( [dbu $x1] [dbu $y1] ) ( [dbu $x2] [dbu $y2] ) ;"
    puts $f "COMPONENTS [llength $insts] ;"
    foreach i $insts {
        lassign $i n c x y o
        puts $f "- $n $c + FIXED ( [dbu $x] [dbu $y] ) $o ;"
    }
    puts $f "END COMPONENTS"
    puts $f "PINS [llength $pins] ;"
    foreach pn $pins {
        lassign $pn n pdir use layer x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        puts $f "- $n + NET $n + DIRECTION [string toupper $pdir] + USE [string toupper $use] + LAYER [deflayer $layer]\
                 ( [dbu [expr {$x1 - $xc}]] [dbu $y1] ) ( [dbu [expr {$x2 - $xc}]] [dbu $y2] ) + FIXED ( [dbu $xc] 0 ) N ;"
    }
    puts $f "END PINS"
    puts $f "BLOCKAGES [llength $bl] ;"
    foreach s $bl {
        lassign $s net layer x1 y1 x2 y2
        puts $f "- LAYER [deflayer $layer] RECT ( [dbu $x1] [dbu $y1] ) ( [dbu $x2] [dbu $y2] ) ;"
    }
    puts $f "END BLOCKAGES"
    puts $f "NETS [llength $nets] ;"
    foreach n $nets {
        set conns [lmap c [lrange $n 1 end] { format "( %s %s )" {*}$c }]
        puts $f "- [lindex $n 0] [join $conns { }] ;"
    }
    puts $f "END NETS\nEND DESIGN"
    close $f
}

# the cells' own via1/via2 as obstructions: Magic cannot take a router's
# via that overlaps a cell's via in part (and the cut would not be square)
proc us::mc::inst_cuts {insts} {
    set h [us::T row_h]; set bl {}
    foreach i $insts {
        lassign $i n c x y o
        foreach cut [cell_cuts $c] {
            lassign $cut layer x1 y1 x2 y2
            if {$o eq "FS"} { lassign [list [expr {$h - $y2}] [expr {$h - $y1}]] y1 y2 }
            lappend bl [list - $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
        }
    }
    return $bl
}

# A routed DEF's wiring moved by dx (dbu): every point's x but RECT's
# offsets, which are relative.
proc us::mc::shift_wires {txt dx} {
    set out {}; set inp 0; set pt {}; set rect 0
    foreach t [regexp -all -inline {\S+} $txt] {
        if {$t eq "("} { set inp 1; set pt {}; continue }
        if {$t eq ")" && $inp} {
            set inp 0
            if {!$rect && [string is integer -strict [lindex $pt 0]]} { lset pt 0 [expr {[lindex $pt 0] + $dx}] }
            set rect 0
            lappend out ( {*}$pt )
            continue
        }
        if {$inp} { lappend pt $t; continue }
        set rect [expr {$t eq "RECT"}]
        lappend out $t
    }
    return [join $out " "]
}

proc us::mc::route {p plan dir} {
    set name [dict get $p name]
    file mkdir $dir
    set W [dict get $plan w]; set H [dict get $plan h]
    set P [dict get $plan pitch]; set x0 [dict get $plan col0]
    set R [dict get $plan rows]; set C [dict get $plan cols]; set ycr [dict get $plan ycr]
    set insts [dict get $plan insts]
    set rp [lsearch -all -inline -index 0 -regexp [dict get $plan pins] {^[DQ]\[}]
    set nets [dict get $plan nets]
    set sh [lsearch -all -inline -regexp [dict get $plan shapes] {^\S+ metal[1-4] }]
    # the whole macro unrouted: routed.def is it with the wires
    defwrite [file join $dir in.def] $name [list 0 0 $W $H] $insts $rp [concat $sh [inst_cuts $insts]] $nets
    # the tile: column 0's cells below the clock row, its pins and nets
    set x1 $x0; set x2 [expr {$x0 + $P}]
    set ti [lmap i $insts {
        lassign $i n c x y
        if {$x < $x1 - 1e-6 || $x >= $x2 - 1e-6 || $y >= $ycr - 1e-6} continue
        set i
    }]
    # every column's cells below the clock row are the tile's moved by its pitches
    set tk {}
    foreach i $ti { lassign $i n c x y o; dict set tk [list $c [us::g $x] [us::g $y] $o] 1 }
    foreach i $insts {
        lassign $i n c x y o
        if {$y >= $ycr - 1e-6} continue
        set k [expr {int(floor(($x - $x1 + 1e-6) / $P))}]
        if {![dict exists $tk [list $c [us::g [expr {$x - $k * $P}]] [us::g $y] $o]]} { error "us::macro: $n is not a cell of column 0 moved by $k pitches" }
    }
    set tp {}; set tn {}
    foreach pn $rp n $nets {
        if {![regexp {^([DQ])\[(\d+)\]$} [lindex $pn 0] -> pk i]} { error "us::macro: unexpected pin [lindex $pn 0]" }
        set c [expr {$i / $R}]
        # every column's pins are column 0's moved by its pitches
        set pz [lindex [lsearch -exact -inline -index 0 $rp "$pk\[[expr {$i % $R}]\]"] 4]
        if {abs([lindex $pn 4] - $pz - $c * $P) > 1e-6} { error "us::macro: pin [lindex $pn 0] is not its column-0 pin moved by $c pitches" }
        if {$c == 0} { lappend tp $pn; lappend tn $n }
    }
    # obstructions: every column's shapes brought onto the tile, clipped
    set tb {}
    foreach s $sh {
        lassign $s net layer a b cc d
        for {set c 0} {$c < $C} {incr c} {
            set ax [expr {max($a - $c * $P, $x1)}]; set cx [expr {min($cc - $c * $P, $x2)}]
            set by $b; set dy [expr {min($d, $ycr)}]
            if {$cx > $ax + 1e-6 && $dy > $by + 1e-6} {
                set r [list - $layer [us::g $ax] [us::g $by] [us::g $cx] [us::g $dy]]
                if {$r ni $tb} { lappend tb $r }
            }
        }
    }
    foreach {layer sp} [list metal1 [rule m1sp] metal2 [rule m2sp] metal3 [rule m3sp] metal4 [rule m4sp]] {
        lappend tb [list - $layer $x1 $ycr $x2 $H] [list - $layer [us::g [expr {$x2 - $sp}]] 0 $x2 $ycr]
    }
    defwrite [file join $dir tile.def] ${name}_tile [list $x1 0 $x2 $H] $ti $tp [concat $tb [inst_cuts $ti]] $tn
    set b $::us::outdir
    set f [open [file join $dir route.tcl] w]
    puts $f "read_lef [file join $b lef [us::T lib]_tech.tlef]"
    foreach c [cells $p] { puts $f "read_lef [file join $b cells $c $c.lef]" }
    puts $f "read_def [file join $dir tile.def]"
    foreach {layer t} [us::T tracks] {
        lassign $t xo xp yo yp
        puts $f "make_tracks $layer -x_offset $xo -x_pitch $xp -y_offset $yo -y_pitch $yp"
    }
    puts $f "set_thread_count 1"
    puts $f "set_routing_layers -signal met1-met4"
    puts $f "global_route"
    puts $f "detailed_route -output_drc [file join $dir drc.rpt] -verbose 1"
    puts $f "write_def [file join $dir tile_routed.def]"
    close $f
    file delete -force [file join $dir routed.def] [file join $dir tile_routed.def]
    if {[catch {exec openroad -no_init -exit [file join $dir route.tcl] > [file join $dir route.log] 2>@1} err]} {
        error "us::macro: OpenROAD's router failed (see [file join $dir route.log])"
    }
    set f [open [file join $dir route.log]]; set log [read $f]; close $f
    set viol [regexp -all -inline {Number of violations = (\d+)} $log]
    if {![llength $viol] || [lindex $viol end] != 0 || ![file exists [file join $dir tile_routed.def]]} {
        error "us::macro: the router left [lindex $viol end] violations (see [file join $dir route.log])"
    }
    # the tile's wires, net by net
    set f [open [file join $dir tile_routed.def]]; set txt [read $f]; close $f
    if {![regexp {\nNETS \d+ ;\n(.*)\nEND NETS} $txt -> nb]} { error "us::macro: no NETS in [file join $dir tile_routed.def]" }
    set wires {}
    foreach blk [regexp -all -inline {\-\s+[DQ]\[\d+\][^;]*;} $nb] {
        regexp {^\-\s+([DQ])\[(\d+)\]} $blk -> pk r
        if {![regexp {\+ ROUTED (.*) ;$} $blk -> w]} { error "us::macro: $pk\[$r\] of the tile is not routed" }
        dict set wires $pk$r $w
    }
    set vias ""
    regexp {\n(VIAS \d+ ;\n.*?\nEND VIAS)\n} $txt -> vias
    # every column takes them moved by its pitches
    set out {}
    foreach n $nets {
        regexp {^([DQ])\[(\d+)\]$} [lindex $n 0] -> pk i
        set c [expr {$i / $R}]; set r [expr {$i % $R}]
        if {![dict exists $wires $pk$r]} { error "us::macro: $pk\[$r\] of the tile has no wires" }
        set conns [lmap cn [lrange $n 1 end] { format "( %s %s )" {*}$cn }]
        lappend out "- [lindex $n 0] [join $conns { }] + USE SIGNAL\n  + ROUTED [shift_wires [dict get $wires $pk$r] [dbu [expr {$c * $P}]]] ;"
    }
    set f [open [file join $dir in.def]]; set txt [read $f]; close $f
    set nt "NETS [llength $out] ;\n[join $out \n]\nEND NETS"
    set k [string first "\nNETS " $txt]; set e [string first "END NETS" $txt]
    set txt "[string range $txt 0 $k]$nt[string range $txt [expr {$e + 8}] end]"
    if {$vias ne ""} { set k [string first "\nCOMPONENTS " $txt]; set txt "[string range $txt 0 $k]$vias\n[string range $txt [expr {$k + 1}] end]" }
    set f [open [file join $dir routed.def] w]; puts -nonewline $f $txt; close $f
    return [file join $dir routed.def]
}

# The via1/via2 rectangles of a built cell (from its .mag, Magic's drawn
# contact areas): {layer x1 y1 x2 y2 ...} in microns.
proc us::mc::cell_cuts {c} {
    variable cutcache
    if {[info exists cutcache($c)]} { return $cutcache($c) }
    set f [open [file join $::us::outdir cells $c $c.mag]]; set txt [read $f]; close $f
    regexp -line {^magscale (\d+) (\d+)} $txt -> m1 m2
    # a .mag unit is one lambda (0.01 um in sky130A) times magscale's ratio
    set u [expr {0.01 * $m1 / double($m2)}]
    set out {}; set sec ""
    foreach ln [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $ln -> sec]} continue
        if {$sec in {via1 via2} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $ln -> a b cc d]} {
            lappend out [list $sec [us::g [expr {$a * $u}]] [us::g [expr {$b * $u}]] [us::g [expr {$cc * $u}]] [us::g [expr {$d * $u}]]]
        }
    }
    set cutcache($c) $out
    return $out
}

# ---------------------------------------------------------------- build
# Route, then in Magic: read the routed DEF (cells and router wires), paint
# the tree and supplies, pins and labels; save, GDS, extract; LEF, Verilog
# and the LVS netlist from the plan.
proc us::regbank_build {p} {
    variable outdir
    set name [dict get $p name]
    set mdir [file join $outdir macros $name]
    file mkdir $mdir [file join $outdir gds]
    foreach c [mc::cells $p] {
        addpath [file join $outdir cells $c]
        if {[lsearch [cellname list allcells] $c] < 0} { load $c -silent }
    }
    set plan [mc::plan $p]
    set def [mc::route $p $plan [file join $mdir route]]
    if {[lsearch [cellname list allcells] $name] >= 0} { cellname delete $name }
    load $name -silent
    grid_init
    box values 0 0 0 0
    # the router's vias (M1M2_PR ...) are the technology LEF's
    lef read [file join $outdir lef [T lib]_tech.tlef]
    def read $def -noblockage
    # the router's pin shapes become ours below, labels and all
    select top cell
    erase labels
    foreach pass {metal cut} {
        foreach s [dict get $plan shapes] {
            lassign $s net layer x1 y1 x2 y2
            if {($layer in {mcon via1 via2 via3}) == ($pass eq "cut")} { p $layer $x1 $y1 $x2 $y2 }
        }
    }
    # one port per name, numbered in port order; a name with several
    # shapes (the supply straps) has one label on each
    set idx 0; set seen {}
    foreach pn [mc::port_order $plan] {
        lassign $pn n dir use layer x1 y1 x2 y2
        p $layer $x1 $y1 $x2 $y2
        box values [iu $x1]i [iu $y1]i [iu $x2]i [iu $y2]i
        label $n c $layer
        if {![dict exists $seen $n]} { dict set seen $n [incr idx] }
        port make [dict get $seen $n]
        port $n class $dir
        port $n use $use
    }
    set lam [expr {$us::per_um / [lindex [tech lambda] 1] * [lindex [tech lambda] 0]}]
    property FIXED_BBOX "0 0 [expr {round([dict get $plan w] * $lam)}] [expr {round([dict get $plan h] * $lam)}]"
    foreach k {bits cols tree pins cell} { property us_$k [dict get $p $k] }
    property us_macro regbank
    property us_template [T name]
    select top cell
    set here [pwd]
    cd $mdir
    save $name
    mc::unpath $name.mag
    gds write [file join $outdir gds $name.gds]
    extract_cell $name 0
    macro_lef $name $plan $name.lef
    macro_verilog $name $p $name.v
    mc::write_netlist $name $p $plan $name.spice
    mc::write_figures $name $p $plan $name.figures
    cd $here
    return $name
}

# Magic writes the folder a subcell was found in on its first "use" line;
# the cells are found through the search path (addpath) instead, so the
# .mag names no folder of this machine.
proc us::mc::unpath {file} {
    set f [open $file]; set txt [read $f]; close $f
    regsub -all -line {^(use \S+ +\S+) .*$} $txt {\1} txt
    set f [open $file.tmp w]; puts -nonewline $f $txt; close $f
    file rename -force $file.tmp $file
}

# Pins in port order: CLK, D[0..], Q[0..], VPWR, VGND (one entry per shape).
proc us::mc::port_order {plan} {
    set out {}
    foreach pat {CLK {D\[} {Q\[} VPWR VGND} {
        set sel [lsearch -all -inline -index 0 -regexp [dict get $plan pins] "^$pat"]
        if {[string match {*\\[*} $pat]} {
            set sel [lsort -command [list apply {{a b} {
                regexp {\[(\d+)\]} [lindex $a 0] -> i; regexp {\[(\d+)\]} [lindex $b 0] -> j; expr {$i - $j}}}] $sel]
        }
        lappend out {*}$sel
    }
    return $out
}

# ---------------------------------------------------------------- netlist
# The netlist LVS checks the macro against, from the parameters (the plan's
# instances and what each connects to), not from the layout: one .subckt
# of instances of the library's cells, in each cell's own port order (its
# extracted .subckt line, which is its schematic's).
proc us::mc::write_netlist {name p plan file} {
    set R [dict get $plan rows]; set B [dict get $p bits]
    set ports [list CLK {*}[lmap i [iota $B] {string cat D\[$i\]}] {*}[lmap i [iota $B] {string cat Q\[$i\]}] VPWR VGND]
    set f [open $file.tmp w]
    puts $f "* $name: [dict get $p bits] x [dict get $p cell] in [dict get $p cols] columns, structural H-tree"
    puts $f "* generated from the parameters by us::macro (the LVS source, not derived from the layout)"
    puts $f ".subckt $name [join $ports { }]"
    foreach i [dict get $plan insts] {
        lassign $i n c
        set conn [dict create VPWR VPWR VPB VPWR VGND VGND VNB VGND]
        if {[regexp {^ff_(\d+)$} $n -> b]} {
            set conn [dict merge $conn [dict create CLK clk_col[expr {$b / $R}] D D\[$b\] Q Q\[$b\]]]
        } elseif {[regexp {^cb_(\d+)$} $n -> col]} {
            set conn [dict merge $conn [dict create A clk_root X clk_col$col]]
        } elseif {$n eq "rb"} {
            set conn [dict merge $conn [dict create A CLK X clk_root]]
        }
        set line "X$n"
        foreach pt [subckt_ports $c] {
            if {![dict exists $conn $pt]} { error "us::mc::write_netlist: no net for pin $pt of $n ($c)" }
            append line " [dict get $conn $pt]"
        }
        puts $f "$line $c"
    }
    puts $f ".ends"
    close $f
    file rename -force $file.tmp $file
}

# A built cell's ports in the order of its extracted .subckt line.
proc us::mc::subckt_ports {c} {
    variable portcache
    if {![info exists portcache($c)]} {
        set f [open [file join $::us::outdir cells $c $c.lvs.spice]]; set txt [read $f]; close $f
        if {![regexp -line "^\\.subckt $c (.*)$" $txt -> ps]} { error "us::mc: no .subckt $c in its extraction" }
        set portcache($c) [string trim $ps]
    }
    return $portcache($c)
}

# The macro's figures (build folder, one "key value" a line): size, area,
# buffers and levels, and the tree's branch lengths as drawn: the largest
# difference between the wires from a buffer to its loads, per tree.
proc us::mc::write_figures {name p plan file} {
    set W [dict get $plan w]; set H [dict get $plan h]; set B [dict get $p bits]
    set nbuf 0
    foreach i [dict get $plan insts] { if {[regexp {^(cb_\d+|rb)$} [lindex $i 0]]} { incr nbuf } }
    set mm 0.0; set lmin ""; set lmax ""
    dict for {c t} [dict get $plan ctree] {
        set ls [dict values [tree_lengths [dict get $t segs] [dict get $t root] [dict get $t leaves]]]
        set d [expr {[tcl::mathfunc::max {*}$ls] - [tcl::mathfunc::min {*}$ls]}]
        set mm [expr {max($mm, $d)}]
        set lmax [expr {$lmax eq "" ? [tcl::mathfunc::max {*}$ls] : max($lmax, [tcl::mathfunc::max {*}$ls])}]
        set lmin [expr {$lmin eq "" ? [tcl::mathfunc::min {*}$ls] : min($lmin, [tcl::mathfunc::min {*}$ls])}]
    }
    set rt [dict get $plan rtree]
    set rl [dict values [tree_lengths [dict get $rt segs] [dict get $rt root] [dict get $rt leaves]]]
    set rm [expr {[tcl::mathfunc::max {*}$rl] - [tcl::mathfunc::min {*}$rl]}]
    set f [open $file.tmp w]
    puts $f "name $name"
    foreach k {bits cols rows tree pins cell} { puts $f "$k [dict get $p $k]" }
    puts $f "width_um [format %.3f $W]"
    puts $f "height_um [format %.3f $H]"
    puts $f "area_um2 [format %.2f [expr {$W * $H}]]"
    puts $f "area_per_bit_um2 [format %.2f [expr {$W * $H / $B}]]"
    puts $f "clock_buffers $nbuf"
    puts $f "root_buffer [dict get $plan cells rb]"
    puts $f "column_buffer [dict get $plan cells cb]"
    puts $f "root_tree_layers met3 met2"
    puts $f "column_tree_layers met4"
    puts $f "root_branch_um [format %.3f [tcl::mathfunc::min {*}$rl]] [format %.3f [tcl::mathfunc::max {*}$rl]]"
    puts $f "column_branch_um [format %.3f $lmin] [format %.3f $lmax]"
    puts $f "mismatch_root_um [format %.3f $rm]"
    puts $f "mismatch_column_um [format %.3f $mm]"
    puts $f "leaf_pad [dict get $plan leafpad]"
    close $f
    file rename -force $file.tmp $file
}
