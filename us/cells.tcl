# Cell generators.  As in Magic's toolkit.tcl, each function <fn> has
#   us::<fn>_defaults  -> dict of per-drive parameters (its keys are the drives)
#   us::<fn>_draw d    -> paints the cell for drive d into the edit cell
# and us::cell dispatches on them.  Pins are numbered in the order of the
# schematic's .subckt line.

namespace eval us {
    # function -> one line for the datasheet/README
    variable functions {
        tap     "well and substrate ties (VPWR-nwell, VGND-substrate)"
        fill    "filler: rails and nwell only"
        decap   "decoupling capacitor: NMOS gate to VPWR, PMOS gate to VGND"
        conb    "constant HI and LO outputs (tie cell)"
        inv     "inverter Y = !A"
        clkinv  "clock inverter Y = !A, balanced rise and fall"
        buf     "buffer X = A, two inverting stages"
        clkbuf  "clock buffer X = A, two stages, balanced rise and fall"
        msdff   "positive-edge D flip-flop, transmission-gate master-slave (reference)"
        dice_tspc "positive-edge D flip-flop, TSPC input stage and DICE storage (hardened)"
        cpser   "positive-edge D flip-flop, clocked precharge with SERS storage (hardened)"
    }
}

proc us::fullname {fn drive} { return "[T lib]__${fn}_${drive}" }

# ---------------------------------------------------------------- tap
proc us::tap_defaults {} { return {1 {}} }
proc us::tap_draw {d} {
    set w [boundary 1]
    rails $w
    set xc [expr {$w / 2.0}]; set half [expr {$w / 2.0 - [T diff_edge]}]
    set c2 [expr {[T cont] / 2.0}]
    # N+ tap in the nwell under VPWR, P+ tap in the substrate over VGND;
    # each contact enclosed by tap_enc along the column (licon.7).
    lassign [T ntap_y] y1 y2
    p nsubdiff [expr {$xc - $half}] $y1 [expr {$xc + $half}] $y2
    lassign [cont_col nsubdiffcont $xc [expr {$y1 + [T tap_enc]}] [expr {$y2 - [T tap_enc]}]] cb ct
    li_col $xc [expr {$cb - [T li_enc_end]}] [T row_h]
    lassign [T ptap_y] y1 y2
    p psubdiff [expr {$xc - $half}] $y1 [expr {$xc + $half}] $y2
    lassign [cont_col psubdiffcont $xc [expr {$y1 + [T tap_enc]}] [expr {$y2 - [T tap_enc]}]] cb ct
    li_col $xc 0 [expr {$ct + [T li_enc_end]}]
    # tap implants over the whole width; the taps sit so that their implant
    # stops 0.19 short of the rail: half of nsdm.2/psdm.2 (0.38), so taps of
    # mirrored rows never leave a gap or a corner touch between implants
    lassign [T ntap_y] y1 y2
    hint NSDM [expr {$y1 - [T impl_enc]}] [expr {$y2 + [T impl_enc]}]
    lassign [T ptap_y] y1 y2
    hint PSDM [expr {$y1 - [T impl_enc]}] [expr {$y2 + [T impl_enc]}]
    set h [T row_h]; set rw [expr {[T rail_w] / 2.0}]
    pin VGND metal1 0 [expr {-$rw}] $w $rw 1 inout ground
    pin VPWR metal1 0 [expr {$h - $rw}] $w [expr {$h + $rw}] 2 inout power
}

# ---------------------------------------------------------------- fill
proc us::fill_defaults {} { return {1 {} 2 {} 4 {} 8 {}} }
proc us::fill_draw {d} {
    set w [boundary $d]
    rails $w
    power_pins $w 1
}

# ---------------------------------------------------------------- decap
# One long-channel NMOS and one PMOS across the cell; their gates reach the
# opposite rail through li1 columns in the middle of the cell.
proc us::decap_defaults {} { return {4 {wn 0.55 wp 1.12} 8 {wn 0.55 wp 1.12}} }
proc us::decap_draw {d} {
    set prm [dict get [decap_defaults] $d]
    set w [boundary $d]
    rails $w
    set c [T cont]; set c2 [expr {$c / 2.0}]; set h [T row_h]
    set x0 [T diff_edge]
    set l [expr {$w - 2 * ($x0 + [T diff_enc] + $c + [T cont_gate])}]
    set wn [dict get $prm wn]; set wp [dict get $prm wp]
    set nt [expr {[T n_top] - ([T n_wmax] - $wn)}]
    set nb [expr {$nt - $wn}]
    set pb [T p_bot]; set pt [expr {$pb + $wp}]
    lassign [mos_row n $x0 $nb $wn 1 $l] ncols ngates
    lassign [mos_row p $x0 $pb $wp 1 $l] pcols pgates
    set xg [lindex $ngates 0]
    # gate poly of each device, with end caps (poly.8)
    p poly $xg [expr {$nb - [T poly_endcap]}] [expr {$xg + $l}] [expr {$nt + [T poly_endcap]}]
    p poly $xg [expr {$pb - [T poly_endcap]}] [expr {$xg + $l}] [expr {$pt + [T poly_endcap]}]
    # gate pads: N pad rises above the ndiff at the left third, P pad hangs
    # below the pdiff at the right third; polycont kept 0.19/0.235 from diff.
    set pe [T poly_enc]; set pee [T poly_enc_end]
    set xn [expr {$xg + $l / 4.0}]; set xp [expr {$xg + 3 * $l / 4.0}]
    set ncb [expr {$nt + 0.19}]
    p poly [expr {$xn - $c2 - $pe}] $nt [expr {$xn + $c2 + $pe}] [expr {$ncb + $c + $pee}]
    p polycont [expr {$xn - $c2}] $ncb [expr {$xn + $c2}] [expr {$ncb + $c}]
    set pct [expr {$pb - 0.235}]
    p poly [expr {$xp - $c2 - $pe}] [expr {$pct - $c - $pee}] [expr {$xp + $c2 + $pe}] $pb
    p polycont [expr {$xp - $c2}] [expr {$pct - $c}] [expr {$xp + $c2}] $pct
    # li: N gate up to VPWR, P gate down to VGND
    pc_li $xn $ncb; li_col $xn $ncb $h
    pc_li $xp [expr {$pct - $c}]; li_col $xp 0 $pct
    # source/drain of both ends to their own rail
    foreach xc $ncols {
        lassign [cont_col ndiffc $xc [expr {$nb + [T diff_enc_end]}] [expr {$nt - [T diff_enc_end]}]] cb ct
        li_col $xc 0 [expr {$ct + [T li_enc_end]}]
    }
    foreach xc $pcols {
        lassign [cont_col pdiffc $xc [expr {$pb + [T diff_enc_end]}] [expr {$pt - [T diff_enc_end]}]] cb ct
        li_col $xc [expr {$cb - [T li_enc_end]}] $h
    }
    implant_bands $nb $nt $pb $pt
    npc_band $ncb [expr {$pct}]
    power_pins $w 1
}

# ---------------------------------------------------------------- conb
# HI = drain of a PMOS whose gate is LO; LO = drain of an NMOS whose gate is
# HI.  The pair settles at HI=1, LO=0 and no gate touches a rail.
proc us::conb_defaults {} { return {1 {wn 0.42 wp 0.42}} }
proc us::conb_draw {d} {
    set prm [dict get [conb_defaults] $d]
    set l [T lmin]; set c [T cont]; set c2 [expr {$c / 2.0}]; set h [T row_h]
    set w [boundary [sites [mos_row_w 1 $l]]]
    rails $w
    set x0 [T diff_edge]
    set wn [dict get $prm wn]; set wp [dict get $prm wp]
    set pb [T p_bot]; set pt [expr {$pb + $wp}]
    # stack from the pdiff down: P polycont 0.235 under pdiff, its pad,
    # poly spacing, N pad, N polycont 0.19 over ndiff.
    set pe [T poly_enc]; set pee [T poly_enc_end]
    set pc_p_t [expr {$pb - 0.235}]
    set pad_p_b [expr {$pc_p_t - $c - $pee}]
    set pad_n_t [expr {$pad_p_b - [T poly_sp]}]
    set pc_n_b [expr {$pad_n_t - $pee - $c}]
    set nt [expr {$pc_n_b - 0.19}]
    set nb [expr {$nt - $wn}]
    lassign [mos_row n $x0 $nb $wn 1 $l] ncols ngates
    lassign [mos_row p $x0 $pb $wp 1 $l] pcols pgates
    set xg [lindex $ngates 0]
    lassign $ncols xl xr
    # N gate, its pad to the left; P gate, its pad to the right
    p poly $xg [expr {$nb - [T poly_endcap]}] [expr {$xg + $l}] $pad_n_t
    p poly [expr {$xl - $c2 - $pe}] [expr {$pc_n_b - $pee}] [expr {$xg + $l}] $pad_n_t
    p polycont [expr {$xl - $c2}] $pc_n_b [expr {$xl + $c2}] [expr {$pc_n_b + $c}]
    p poly $xg $pad_p_b [expr {$xg + $l}] [expr {$pt + [T poly_endcap]}]
    p poly $xg $pad_p_b [expr {$xr + $c2 + $pe}] [expr {$pc_p_t + $pee}]
    p polycont [expr {$xr - $c2}] [expr {$pc_p_t - $c}] [expr {$xr + $c2}] $pc_p_t
    # contacts: N source left to VGND, N drain right = LO;
    # P drain left = HI, P source right to VPWR
    lassign [cont_col ndiffc $xl [expr {$nb + [T diff_enc_end]}] [expr {$nt - [T diff_enc_end]}]] cb ct
    set e [T li_enc_end]
    li_col $xl 0 [expr {$ct + $e}]
    lassign [cont_col ndiffc $xr [expr {$nb + [T diff_enc_end]}] [expr {$nt - [T diff_enc_end]}]] cb ct
    set lo_y [list [expr {$cb - $e}] $pc_p_t]
    li_col $xr {*}$lo_y
    pc_li $xr [expr {$pc_p_t - $c}]
    lassign [cont_col pdiffc $xl [expr {$pb + [T diff_enc_end]}] [expr {$pt - [T diff_enc_end]}]] cb ct
    set hi_y [list $pc_n_b [expr {$ct + $e}]]
    li_col $xl {*}$hi_y
    pc_li $xl $pc_n_b
    lassign [cont_col pdiffc $xr [expr {$pb + [T diff_enc_end]}] [expr {$pt - [T diff_enc_end]}]] cb ct
    li_col $xr [expr {$cb - $e}] $h
    implant_bands $nb $nt $pb $pt
    npc_band $pc_n_b $pc_p_t
    pin HI locali [expr {$xl - $c2}] [lindex $hi_y 0] [expr {$xl + $c2}] [lindex $hi_y 1] 1 output signal
    pin LO locali [expr {$xr - $c2}] [lindex $lo_y 0] [expr {$xr + $c2}] [lindex $lo_y 1] 2 output signal
    power_pins $w 3
}

# ---------------------------------------------------------------- inverter families
# A cell of this kind is a chain of inverting stages painted by us::stages:
# each stage is {nf wn wp}, nf fingers of an NMOS wn wide and a PMOS wp wide.
# inv and clkinv have one stage; buf and clkbuf two, the first sized for a
# stage ratio near 4.  Clock cells trade NMOS width for balanced rise and fall
# (wp/wn = 2.04 against 1.51 for the logic cells).
proc us::inv_defaults {} {
    set d {}
    foreach x {1 2 4 8 12 16} { dict set d $x [list stages [list [list $x 0.74 1.12]]] }
    return $d
}
proc us::clkinv_defaults {} {
    set d {}
    foreach x {2 4 8} { dict set d $x [list stages [list [list $x 0.42 1.12]]] }
    return $d
}
proc us::buf_defaults {} {
    return {
        1  {stages {{1 0.42 0.64} {1 0.74 1.12}}}
        2  {stages {{1 0.42 0.64} {2 0.74 1.12}}}
        4  {stages {{1 0.74 1.12} {4 0.74 1.12}}}
        8  {stages {{2 0.74 1.12} {8 0.74 1.12}}}
        16 {stages {{4 0.74 1.12} {16 0.74 1.12}}}
    }
}
proc us::clkbuf_defaults {} {
    return {
        1  {stages {{1 0.42 0.86} {1 0.55 1.12}}}
        2  {stages {{1 0.42 0.86} {2 0.55 1.12}}}
        4  {stages {{1 0.55 1.12} {4 0.55 1.12}}}
        8  {stages {{2 0.55 1.12} {8 0.55 1.12}}}
        16 {stages {{4 0.55 1.12} {16 0.55 1.12}}}
    }
}
proc us::_chain_draw {fn d out} {
    stages [dict get [${fn}_defaults] $d stages] A $out
}
proc us::inv_draw    {d} { _chain_draw inv $d Y }
proc us::clkinv_draw {d} { _chain_draw clkinv $d Y }
proc us::buf_draw    {d} { _chain_draw buf $d X }
proc us::clkbuf_draw {d} { _chain_draw clkbuf $d X }

# ---------------------------------------------------------------- flip-flops
# Painted by us::flop_cells from a column list (see flop.tcl): node columns
# {N-net P-net} alternate with gate columns {gate wn wp}.  Device widths are
# those of the cell's xschem schematic (the LVS source); a device of m
# fingers appears as m gate columns.
proc us::msdff_defaults {} { return {1 {}} }
proc us::msdff_draw {d} {
    flop_cells {
        {CKB CKB} {CLK 0.52 0.84} {VGND VPWR} {CKB 0.52 0.84} {CKP CKP} {- 0 0}
        {D -} {CKB 0.42 0} {m1 D} {CKP 0.42 0.42} {m3 m1} {CKB 0 0.42}
        {m3 m3} {m2 0.42 0.42} {VGND VPWR} {m1 0.74 1.12} {m2 m2}
        {CKP 0.74 0} {s1 m2} {CKB 0.42 1.12} {s3 s1} {CKP 0 0.42}
        {s3 s3} {s2 0.42 0.42} {VGND VPWR} {s1 0.42 0.55} {s2 s2} {- 0 0}
        {Q Q} {s1 0.74 1.12} {VGND VPWR}
    } {{CLK input clock} {D input signal} {Q output signal}}
}

# Input stage at the left, then the DICE nodes in four clusters with the
# pairs that hold the same value apart: X1 (with its writers), X0, the
# C-element, X3 (with the equalizer M18), X2 at the right end.
proc us::dice_tspc_defaults {} { return {1 {}} }
proc us::dice_tspc_draw {d} {
    flop_cells {
        {X VPWR} {D 0.42 1.0} {VGND n1} {CLK 0.74 1.0} {n2 X} {X 0.74 0} {Y -} {X 0.74 0} {n2 -}
        {CLK 0.74 0} {VGND -} {- 0 0} {- Y} {CLK 0 1.12} {- VPWR} {- 0 0}
        {VGND -} {CLK 0.74 0} {n3 VPWR} {Y 0.74 1.12} {X1 X1} {Y 0.74 1.12} {n3 VPWR}
        {CLK 0.74 0} {VGND -} {CLK 0.74 0} {n3 VPWR} {Y 0.74 1.12} {X1 X1}
        {X2 0.42 0} {VGND VPWR} {X0 0 0.42} {- X1} {- 0 0}
        {X0 -} {X1 0.74 0} {VGND VPWR} {X3 0 0.42} {- X0} {- 0 0}
        {VGND Q} {X3 0.74 1.12} {n5 n4} {X1 0.74 1.12} {Q VPWR} {X1 0.74 1.12} {n5 n4} {X3 0.74 1.12} {VGND Q} {- 0 0}
        {VGND -} {X0 0.42 0} {X3 -} {CLK 0.74 0} {X1 -} {CLK 0.74 0} {X3 VPWR} {Y 0 1.12} {- X3} {X2 0 0.42} {- VPWR} {- 0 0}
        {X2 -} {X3 0.74 0} {VGND VPWR} {X1 0 0.42} {- X2}
    } {{CLK input clock} {D input signal} {Q output signal}}
}

# CP SER: the SERS node pairs that hold the same value apart: Y1 (with its
# writer) at the left end, Y0, the clock inverter, input stage, XB inverter,
# Y precharge and output, then Y2, and Y3 (with its writer) at the right end.
proc us::cpser_defaults {} { return {1 {}} }
proc us::cpser_draw {d} {
    flop_cells {
        {VGND -} {CLK 0.64 0} {a4 -} {X 0.64 0} {Y1 -} {Y0 0.42 0}
        {VGND VPWR} {Y 0 1.12} {- Y1} {Y 0 1.12} {- VPWR} {Y2 0 0.42} {- Y1} {- 0 0}
        {- VPWR} {Y3 0 0.84} {Y0 Y0} {Y1 0.74 0} {VGND -} {- 0 0}
        {CLKB CLKB} {CLK 0.74 0.55} {VGND VPWR} {CLK 0 0.84} {- a1} {D 0 0.84}
        {VGND X} {CLKB 0.42 0} {a2 -} {D 0.42 0} {X -} {- 0 0}
        {XB XB} {X 0.42 0.42} {VGND VPWR} {- 0 0}
        {CLKB -} {XB 0.74 0} {Y Y} {CLK 0 0.42} {CLKB VPWR} {XB 0.74 0} {Y -} {- 0 0}
        {- VPWR} {Y0 0 1.12} {Q Q} {Y2 0.74 0} {VGND -} {Y2 0.74 0} {Q Q} {Y0 0 1.12} {- VPWR}
        {Y3 0 0.84} {Y2 Y2} {Y1 0.74 0}
        {VGND -} {CLK 0.74 0} {a3 -} {X 0.74 0} {Y3 -} {Y2 0.42 0}
        {VGND VPWR} {Y 0 1.12} {- Y3} {Y 0 1.12} {- VPWR} {Y0 0 0.42} {- Y3}
    } {{CLK input clock} {D input signal} {Q output signal}}
}
