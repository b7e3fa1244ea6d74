#!/usr/bin/env tclsh
# Checks of the Liberty files written by us::liberty (us/char.tcl), in parts
# that make runs as separate jobs (tests/lib.mk), so that make -j spreads the
# re-simulations over the cores:
#
#   tclsh tests/libcheck.tcl plan DIR                  parse the Liberty files, seeded picks
#   tclsh tests/libcheck.tcl resim DIR CORNER OUT K/N|CELL ?CELL ..?
#                                                      check 2's benches of group K of N
#                                                      (or of the cells given)
#   tclsh tests/libcheck.tcl ff DIR CORNER OUT CELL ?CELL ..?
#                                                      check 7's benches of a group of flip-flops
#   tclsh tests/libcheck.tcl sta|badinput|det DIR      checks 1, 5, 6
#   tclsh tests/libcheck.tcl gather DIR RESULT PART ?PART ..?
#                                                      judge 2, 3, 4, 7 on the resim/ff parts;
#                                                      collect 1, 5, 6
#
# DIR    : build/test/libcheck (plan.tcl, the resim and ff parts, sta.txt,
#          badinput.txt, det.txt, and the scratch of each part: decks and
#          logs in a folder named as the part, the damaged Liberty copy).
# Inputs : build/lib/us_hs333__<lib>.lib of every corner of the spec,
#          build/cells/<cell>/<cell>.pex.spice, tests/cases/libcheck_netlist.v,
#          tests/cases/libcheck.sdc; limits, corners and the model library
#          from the spec (us/spec.tcl; US_SPEC names another copy).
# Output : RESULT (build/test/libcheck.txt), one line per check starting with
#          PASS or FAIL; gather exits 0 when all pass, 1 otherwise.  The
#          simulation parts write measured values only; gather judges them,
#          so a limit change re-runs the judgement, not the simulations.
#
#  1 sta      OpenSTA reads each Liberty with at most sta_warnings_max
#             warning or error lines, links the netlist and reports the path
#             in -> u1 -> u2 -> u3 -> u4 -> out.
#  2 resim    for every cell with an arc: one arc (input edge -> output edge)
#             chosen by a generator seeded with (cell index + SEED), simulated
#             again by an independent bench (its own deck per group of
#             cells and corner, fixed 0.25 ps step) at one grid point and one point
#             between grid points; delay and transition must match the table
#             (bilinear interpolation off the grid) within tol of the
#             simulated value.  Every corner.
#  3 damage   a copy of the first corner's Liberty with one delay value (the
#             one check 2 compares at the grid point of one seeded cell)
#             halved must make check 2 fail.
#  4 ss>tt    every arc slower at ss: every transition entry, and every delay
#             entry where the input transition is no longer than the tt output
#             transition, is larger at ss than ss_slower x tt (see the check
#             for why the ramp-set delay entries cannot be judged); a damaged
#             copy must fail.
#  5 badinput scripts/char.tcl on a made-up corner, a malformed -load, a cell
#             without build files: exit non-zero, an error naming the culprit,
#             nothing written under build/char or build/lib.
#  6 determinism  inv_1 characterized again at the first corner (scratch
#             output folder) gives a byte-identical .tbl; us::liberty run
#             again on the .tbl files gives byte-identical Liberty files.
#  7 flip-flops  for every cell with an ff group, an independent bench (its
#             own deck per group and corner): clock-to-Q rise and fall and Q
#             transitions at one seeded grid point within tol of the table;
#             and for two of setup/hold x data edge (seeded per cell; the
#             corners take different pairs) at the middle of the constraint
#             grid: with the data edge at the table value the right value is
#             captured (Q within ff_capture x VDD of its rail) with
#             clock-to-Q <= ff_push x the relaxed one (+tol), and with the
#             data edge ff_margin closer to the clock it is not (wrong value,
#             or clock-to-Q > ff_push x).

set ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $ROOT us spec.tcl]
set LIB  us_hs333
# seed of every pick; bench settings: re-simulation step, flip-flop step
# ceiling and the time CLK stays at each level (ns)
set SEED 7919
set TSTEP 0.25e-12
set FF_TMAX 2e-12
set FF_HOLDT 2.0
# check 4 compares the slow corner with the typical one; check 5's corner
# is one no kit has
set SLOW ss
set TYP  tt
set NOCORNER nocorner

proc readfile {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
# written through a temp file: a part killed half-way leaves no result
proc writefile {f t} {
    file mkdir [file dirname $f]
    set h [open $f.tmp w]; puts -nonewline $h $t; close $h
    file rename -force $f.tmp $f
}
# corners of the spec, in its order; the Liberty file of each
proc corners {} { return [dict keys [us::spec corners]] }
proc libfile {c} {
    return [file join $::ROOT build lib ${::LIB}__[dict get [us::spec::corner $c] lib].lib]
}

# ------------------------------------------------------------ Liberty reader
# node = {type args attrs groups}; attrs: list of {name value}, value of a
# complex attribute (name (a, b);) is its argument list
proc lib_parse {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    set ::tok [regexp -all -inline {"[^"]*"|[A-Za-z0-9_.+\-!]+|[{}();:,]} $text]
    set ::pos 0
    set top [lib_stmts]
    return [lindex $top 3 0]
}
proc lib_next {} { set t [lindex $::tok $::pos]; incr ::pos; return $t }
proc lib_unq {t} { if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }; return $t }
proc lib_stmts {} {
    set attrs {}; set groups {}
    while {$::pos < [llength $::tok]} {
        set name [lib_next]
        if {$name eq "\}"} break
        set t [lib_next]
        if {$t eq ":"} {
            set v {}
            while {[set x [lib_next]] ne ";"} { lappend v [lib_unq $x] }
            lappend attrs [list $name [join $v]]
        } elseif {$t eq "("} {
            set args {}
            while {[set x [lib_next]] ne ")"} { if {$x ne ","} { lappend args [lib_unq $x] } }
            set t [lib_next]
            if {$t eq "\{"} {
                lassign [lib_stmts] - - a g
                lappend groups [list $name $args $a $g]
            } else {
                lappend attrs [list $name $args]
                if {$t ne ";"} { incr ::pos -1 }
            }
        } else {
            error "Liberty parse error near token $::pos: $name $t"
        }
    }
    return [list {} {} $attrs $groups]
}
proc lib_groups {node type} {
    set r {}
    foreach g [lindex $node 3] { if {[lindex $g 0] eq $type} { lappend r $g } }
    return $r
}
proc lib_attr {node name} {
    foreach a [lindex $node 2] { if {[lindex $a 0] eq $name} { return [lindex $a 1] } }
    return ""
}
proc nums {s} { return [lmap x [split [join $s ,] ,] { string trim $x }] }
# a table group -> {index_1 index_2 rows}
proc lib_table {g} {
    set i1 [nums [lib_attr $g index_1]]; set i2 [nums [lib_attr $g index_2]]
    set flat [nums [lib_attr $g values]]
    set rows {}
    for {set i 0} {$i < [llength $i1]} {incr i} {
        lappend rows [lrange $flat [expr {$i*[llength $i2]}] [expr {($i+1)*[llength $i2]-1}]]
    }
    return [list $i1 $i2 $rows]
}
# subckt ports -> instance nodes: supplies to vdd/0, pins from the map,
# anything else to a node of its own
proc inst_nodes {ports map b} {
    set nodes {}
    foreach p $ports {
        switch -- $p {
            VPWR - VPB { lappend nodes vdd }
            VGND - VNB { lappend nodes 0 }
            default { lappend nodes [expr {[dict exists $map $p] ? [dict get $map $p] : "nc${b}_$p"}] }
        }
    }
    return $nodes
}
# cell name -> dict in out sense tables{kind {i1 i2 rows}}
proc lib_arcs {file} {
    set lib [lib_parse [readfile $file]]
    set arcs {}
    foreach c [lib_groups $lib cell] {
        set cname [lindex $c 1 0]
        foreach p [lib_groups $c pin] {
            foreach t [lib_groups $p timing] {
                # combinational arcs only: a flip-flop's clock-to-Q needs a
                # clocked bench (check 7), its setup/hold have no delay table
                if {[lib_attr $t timing_type] ni {"" combinational}} continue
                set tabs {}
                foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                    set g [lindex [lib_groups $t $kind] 0]
                    if {$g eq ""} continue
                    dict set tabs $kind [lib_table $g]
                }
                dict set arcs $cname [dict create in [lib_attr $t related_pin] out [lindex $p 1 0] \
                    sense [lib_attr $t timing_sense] tables $tabs]
            }
        }
    }
    return $arcs
}
proc bilinear {i1 i2 rows x y} {
    set a 0
    while {$a < [llength $i1] - 2 && $x > [lindex $i1 [expr {$a+1}]]} { incr a }
    set b 0
    while {$b < [llength $i2] - 2 && $y > [lindex $i2 [expr {$b+1}]]} { incr b }
    set fx [expr {($x - [lindex $i1 $a]) / double([lindex $i1 [expr {$a+1}]] - [lindex $i1 $a])}]
    set fy [expr {($y - [lindex $i2 $b]) / double([lindex $i2 [expr {$b+1}]] - [lindex $i2 $b])}]
    set v00 [lindex $rows $a $b];             set v01 [lindex $rows $a [expr {$b+1}]]
    set v10 [lindex $rows [expr {$a+1}] $b];  set v11 [lindex $rows [expr {$a+1}] [expr {$b+1}]]
    return [expr {(1-$fx)*(1-$fy)*$v00 + (1-$fx)*$fy*$v01 + $fx*(1-$fy)*$v10 + $fx*$fy*$v11}]
}

# flip-flops: cell -> dict clk d q cq{kind {i1 i2 rows}} cons{setup_rising {rise {..} fall {..}} ...}
proc lib_ffs {file} {
    set lib [lib_parse [readfile $file]]
    set ffs {}
    foreach c [lib_groups $lib cell] {
        set ff [lindex [lib_groups $c ff] 0]
        if {$ff eq ""} continue
        set cname [lindex $c 1 0]
        set r [dict create clk [lib_unq [lib_attr $ff clocked_on]] d [lib_unq [lib_attr $ff next_state]]]
        foreach p [lib_groups $c pin] {
            foreach t [lib_groups $p timing] {
                set tt [lib_attr $t timing_type]
                foreach kind {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint} {
                    set g [lindex [lib_groups $t $kind] 0]
                    if {$g eq ""} continue
                    if {$tt eq "rising_edge"} {
                        dict set r q [lindex $p 1 0]
                        dict set r cq $kind [lib_table $g]
                    } else {
                        dict set r cons $tt $kind [lib_table $g]
                    }
                }
            }
        }
        dict set ffs $cname $r
    }
    return $ffs
}
proc subckt_ports {file} {
    foreach line [split [readfile $file] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> n rest]} { return [list $n $rest] }
    }
    error "no .subckt in $file"
}

# seeding: the seed is spread by a multiplicative hash so that neighbouring
# cell indices do not get correlated first draws
proc seed {s} { set ::rs [expr {($s * 2654435761) % 2147483648}]; rng; rng; rng }
proc rng {} { set ::rs [expr {(1103515245 * $::rs + 12345) % 2147483648}]; return [expr {$::rs / 2147483648.0}] }

# ------------------------------------------------------------ plan
# Both Liberty files parsed once; the cells, each one's seeded arc edge and
# points (check 2) and the flip-flops, for every other part.
proc part_plan {dir} {
    foreach c [corners] {
        if {![file isfile [libfile $c]]} { error "missing [libfile $c] (run the characterization and us::liberty first)" }
    }
    set ARCS {}; set FFS {}
    foreach c [corners] {
        dict set ARCS $c [lib_arcs [libfile $c]]
        dict set FFS $c [lib_ffs [libfile $c]]
    }
    set first [lindex [corners] 0]
    set cells [lsort [dict keys [dict get $ARCS $first]]]
    set ffcells [lsort [dict keys [dict get $FFS $first]]]
    foreach c [corners] {
        foreach cell $cells { if {![dict exists $ARCS $c $cell]} { error "$cell has an arc at $first, none at $c" } }
        foreach cell $ffcells { if {![dict exists $FFS $c $cell]} { error "$cell has an ff group at $first, none at $c" } }
    }
    # seeded choice per cell: output edge, grid point, off-grid point
    set picks {}
    set k 0
    foreach cell $cells {
        seed [expr {$k + $::SEED}]
        lassign [dict get $ARCS $first $cell tables cell_rise] i1 i2
        set n1 [llength $i1]; set n2 [llength $i2]
        set edge [expr {[rng] < 0.5 ? "rise" : "fall"}]
        set gi [expr {int([rng] * $n1)}]; set gj [expr {int([rng] * $n2)}]
        set oa [expr {int([rng] * ($n1 - 1))}]; set ob [expr {int([rng] * ($n2 - 1))}]
        set fx [expr {0.25 + 0.5 * [rng]}]; set fy [expr {0.25 + 0.5 * [rng]}]
        set ox [format %.6g [expr {[lindex $i1 $oa] + $fx * ([lindex $i1 [expr {$oa+1}]] - [lindex $i1 $oa])}]]
        set oy [format %.6g [expr {[lindex $i2 $ob] + $fy * ([lindex $i2 [expr {$ob+1}]] - [lindex $i2 $ob])}]]
        dict set picks $cell [dict create edge $edge grid [list $gi $gj] \
            points [list grid [list [lindex $i1 $gi] [lindex $i2 $gj]] off [list $ox $oy]]]
        incr k
    }
    set libs {}
    foreach c [corners] { dict set libs $c [libfile $c] }
    writefile [file join $dir plan.tcl] [list corners [corners] libs $libs cells $cells picks $picks \
        ffcells $ffcells arcs $ARCS ffs $FFS]\n
    puts "plan: [llength $cells] cells with an arc, [llength $ffcells] flip-flops, corners [corners]"
}
proc load_plan {dir} {
    set f [file join $dir plan.tcl]
    if {![file isfile $f]} { error "no $f (run: tclsh tests/libcheck.tcl plan $dir)" }
    set P [readfile $f]
    if {[dict get $P corners] ne [corners]} { error "$f was made for corners {[dict get $P corners]}, the spec has {[corners]}" }
    return $P
}

# one ngspice run in its own folder; returns {meas-name value ...}.  A run
# that did not finish its transient is a tool failure (an error: the part
# writes nothing and make repeats it); a measurement missing from a finished
# run is a result, judged by gather.
proc run_deck {dir deck re} {
    file mkdir $dir
    writefile [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    writefile [file join $dir deck.sp] $deck
    set here [pwd]; cd $dir
    set rc [catch {exec ngspice -b deck.sp 2>@1} out]
    cd $here
    writefile [file join $dir deck.log] $out\n
    if {![regexp {No\. of Data Rows} $out]} {
        error "ngspice did not finish the transient (rc $rc), [file join $dir deck.log]: [string range [join [lrange [split $out \n] end-5 end] { | }] 0 400]"
    }
    set vals {}
    foreach line [split $out \n] {
        if {[regexp $re $line -> n v]} { dict set vals $n $v }
    }
    return $vals
}

# ------------------------------------------------------------ 2 resim (simulation)
# a bench's end (s): its input edge at T0, then 4x the table's delay +
# transition after the ramp
set T0 0.1e-9
proc window {a edge slew load} {
    set ds [expr {[bilinear {*}[dict get $a tables cell_$edge] $slew $load] + [bilinear {*}[dict get $a tables ${edge}_transition] $slew $load]}]
    return [expr {$::T0 + $slew / 0.6 * 1e-9 + 4.0 * $ds * 1e-9 + 0.2e-9}]
}
# group K of N at corner C: the cells sorted by their benches' end, cut
# into N runs of neighbours, so that one deck does not run short benches
# over a long window (a deck's time grows with its cells x its window)
proc resim_group {P c k n} {
    set ends {}
    foreach cell [dict get $P cells] {
        set a [dict get $P arcs $c $cell]
        set pick [dict get $P picks $cell]
        set e 0.0
        foreach {pt xy} [dict get $pick points] { set e [expr {max($e, [window $a [dict get $pick edge] {*}$xy])}] }
        lappend ends [list $cell $e]
    }
    set sorted [lmap x [lsort -real -index 1 [lsort -index 0 $ends]] { lindex $x 0 }]
    set m [llength $sorted]
    return [lrange $sorted [expr {($k - 1) * $m / $n}] [expr {$k * $m / $n - 1}]]
}
# one deck for a group of cells (given, or K/N: resim_group) at one
# corner: every (cell, point) its own
# bench in one circuit, all input edges at T0, a fixed time step.  OUT:
# {kind resim corner C cells {cell {pick .. sim {grid {d .. s ..} off ..}}}}
proc part_resim {dir c out cells} {
    set P [load_plan $dir]
    set cc [us::spec::corner $c]; set vdd [dict get $cc vdd]
    if {[regexp {^(\d+)/(\d+)$} $cells -> k n]} {
        if {$k < 1 || $k > $n} { error "no group $k of $n" }
        set cells [resim_group $P $c $k $n]
    }
    set T0 $::T0
    set deck "* libcheck re-simulation, corner $c: $cells\n.lib \"[us::spec::models [dict get $cc models] [file rootname $out]]\" [dict get $cc models]\n.temp [dict get $cc temp]\n"
    append deck "Vdd vdd 0 dc $vdd\n"
    set meas ""; set tend 0.0; set b 0
    set benches {}
    foreach cell $cells {
        if {$cell ni [dict get $P cells]} { error "$cell has no arc in the Liberty files (cells: [dict get $P cells])" }
        set pex [file join $::ROOT build cells $cell $cell.pex.spice]
        append deck ".include \"$pex\"\n"
        lassign [subckt_ports $pex] sub ports
        set a [dict get $P arcs $c $cell]
        set pick [dict get $P picks $cell]
        set edge [dict get $pick edge]
        set inedge [expr {[dict get $a sense] eq "negative_unate" ? ($edge eq "rise" ? "fall" : "rise") : $edge}]
        set v0 [expr {$inedge eq "rise" ? 0 : $vdd}]; set v1 [expr {$vdd - $v0}]
        foreach {pt xy} [dict get $pick points] {
            lassign $xy slew load
            incr b
            set ramp [expr {$slew / 0.6 * 1e-9}]
            append deck "Vin$b in$b 0 pwl(0 $v0 [format %.6g $T0] $v0 [format %.6g [expr {$T0 + $ramp}]] $v1)\n"
            set nodes [inst_nodes $ports [dict create [dict get $a in] in$b [dict get $a out] out$b] $b]
            append deck "X$b [join $nodes] $sub\nC$b out$b 0 ${load}p\n"
            set h [expr {0.5 * $vdd}]; set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
            append meas "meas tran d$b trig v(in$b) val=$h $inedge=1 targ v(out$b) val=$h $edge=1\n"
            if {$edge eq "rise"} {
                append meas "meas tran s$b trig v(out$b) val=$lo rise=1 targ v(out$b) val=$hi rise=1\n"
            } else {
                append meas "meas tran s$b trig v(out$b) val=$hi fall=1 targ v(out$b) val=$lo fall=1\n"
            }
            set tend [expr {max($tend, [window $a $edge $slew $load])}]
            dict set benches $cell $pt $b
        }
    }
    append deck ".control\ntran [format %.4g $::TSTEP] [format %.6g $tend] 0 [format %.4g $::TSTEP]\n$meas.endc\n.end\n"
    set vals [run_deck [file rootname $out] $deck {^\s*([ds]\d+)\s+=\s+([-+0-9.eE]+)}]
    # simulated delay and transition (ns) per point; "" = not measured
    set res {}
    dict for {cell bs} $benches {
        set sim {}
        dict for {pt b} $bs {
            foreach m {d s} { dict set sim $pt $m [expr {[dict exists $vals $m$b] ? [dict get $vals $m$b] * 1e9 : ""}] }
        }
        dict set res $cell [dict create pick [dict get $P picks $cell] sim $sim]
        puts "resim $c $cell: $sim"
    }
    writefile $out [list kind resim corner $c cells $res]\n
}

# ------------------------------------------------------------ 7 flip-flops (simulation)
# one deck for a group of flip-flops at one corner.  OUT: {kind ff corner C
# margin M vals {meas-name value ..} cells {cell {benches {b {kind(cq|ref|at|
# in) v mode x cs ds load} ..}}}}
proc part_ff {dir c out cells} {
    set P [load_plan $dir]
    set ffcells [dict get $P ffcells]
    set ci [lsearch -exact [corners] $c]
    if {$ci < 0} { us::spec::corner $c }
    set FF_MARGIN [us::spec limits liberty ff_margin]
    set FF_HOLDT $::FF_HOLDT
    set cc [us::spec::corner $c]; set vdd [dict get $cc vdd]
    set h [expr {0.5 * $vdd}]
    set deck "* libcheck flip-flop benches, corner $c: $cells\n.lib \"[us::spec::models [dict get $cc models] [file rootname $out]]\" [dict get $cc models]\n.temp [dict get $cc temp]\n"
    append deck "Vdd vdd 0 dc $vdd\n"
    set meas ""; set tend 0.0; set b 0
    set FFB {}
    foreach cell $cells {
        set k [lsearch -exact $ffcells $cell]
        if {$k < 0} { error "$cell has no ff group in the Liberty files (flip-flops: $ffcells)" }
        set f [dict get $P ffs $c $cell]
        set pex [file join $::ROOT build cells $cell $cell.pex.spice]
        append deck ".include \"$pex\"\n"
        lassign [subckt_ports $pex] sub ports
        seed [expr {$k + $::SEED}]
        lassign [dict get $f cq cell_rise] i1 i2
        set cs [lindex $i1 [expr {int([rng] * [llength $i1])}]]
        set cl [lindex $i2 [expr {int([rng] * [llength $i2])}]]
        # the constraint point: middle of the grid, the table's own load
        lassign [dict get $f cons setup_rising rise_constraint] ci1 ci2 crows
        set m [expr {[llength $ci1] / 2}]
        set ccs [lindex $ci1 $m]; set cds [lindex $ci2 $m]
        set cload [lindex [dict get $f cq cell_rise] 1 3]
        # cases: {kind v mode x clkslew dslew load}
        set cases [list [list cq 1 cq 0 $cs $cds $cl]]
        # two of the four constraints (setup/hold x D edge), seeded per cell;
        # each further corner takes the next two
        set all {setup_rising 1 rise setup_rising 0 fall hold_rising 0 rise hold_rising 1 fall}
        set pick [expr {(int([rng] * 4) + 2 * $ci) % 4}]
        set sel [concat [lrange $all [expr {3 * $pick}] [expr {3 * $pick + 2}]] \
                        [lrange $all [expr {3 * (($pick + 1) % 4)}] [expr {3 * (($pick + 1) % 4) + 2}]]]
        foreach {tt v edge} $sel {
            set x [lindex [dict get $f cons $tt ${edge}_constraint] 2 $m $m]
            set mode [expr {$tt eq "setup_rising" ? "setup" : "hold"}]
            lappend cases [list ref $v $mode 0 $ccs $cds $cload] [list at $v $mode $x $ccs $cds $cload] \
                          [list in $v $mode [expr {$x - $FF_MARGIN}] $ccs $cds $cload]
        }
        foreach cs_ $cases {
            lassign $cs_ kind v mode x cslew dslew load
            incr b
            set cr [expr {$cslew / 0.6}]; set dr [expr {$dslew / 0.6}]
            set Pd [expr {2 * ($cr + $FF_HOLDT)}]
            set t0 0.1; set t1 [expr {$t0 + $Pd}]; set t2 [expr {$t0 + 2 * $Pd}]
            set clk {0 0}
            foreach t [list $t0 $t1 $t2] {
                lappend clk $t 0 [expr {$t + $cr}] $vdd [expr {$t + $cr + $FF_HOLDT}] $vdd [expr {$t + 2*$cr + $FF_HOLDT}] 0
            }
            set e1 [expr {$t1 + 0.5 * $cr}]
            set nv [expr {1 - $v}]
            # D as {time-of-50% level} steps from level nv
            switch -- $kind {
                cq  { set steps [list [expr {$t1 - $FF_HOLDT / 2}] 1 [expr {$t2 - $FF_HOLDT / 2}] 0]; set nv 0 }
                ref { set steps [list [expr {$e1 - $FF_HOLDT / 2}] $v] }
                default {
                    if {$mode eq "setup"} { set steps [list [expr {$e1 - $x}] $v] } \
                    else { set steps [list [expr {$e1 - $FF_HOLDT / 2}] $v [expr {$e1 + $x}] $nv] }
                }
            }
            set dp [list 0 [expr {$nv * $vdd}]]; set lv $nv
            foreach {t l} $steps {
                lappend dp [expr {$t - $dr/2}] [expr {$lv * $vdd}] [expr {$t + $dr/2}] [expr {$l * $vdd}]
                set lv $l
            }
            set clkw [join [lmap {t y} $clk {format "%.6gn %.6g" $t $y}]]
            set dw [join [lmap {t y} $dp {format "%.6gn %.6g" $t $y}]]
            append deck "Vc$b c$b 0 pwl($clkw)\nVd$b d$b 0 pwl($dw)\n"
            set nodes [inst_nodes $ports [dict create [dict get $f clk] c$b [dict get $f d] d$b [dict get $f q] q$b] $b]
            append deck "X$b [join $nodes] $sub\nC$b q$b 0 ${load}p\n"
            set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
            set td [format %.6gn $t1]
            if {$kind eq "cq"} {
                set td2 [format %.6gn $t2]
                append meas "meas tran r$b trig v(c$b) val=$h td=$td rise=1 targ v(q$b) val=$h td=$td rise=1\n"
                append meas "meas tran f$b trig v(c$b) val=$h td=$td2 rise=1 targ v(q$b) val=$h td=$td2 fall=1\n"
                append meas "meas tran sr$b trig v(q$b) val=$lo td=$td rise=1 targ v(q$b) val=$hi td=$td rise=1\n"
                append meas "meas tran sf$b trig v(q$b) val=$hi td=$td2 fall=1 targ v(q$b) val=$lo td=$td2 fall=1\n"
                set tend [expr {max($tend, $t2 + 2*$cr + 1.5*$FF_HOLDT)}]
            } else {
                set dir_ [expr {$v ? "rise" : "fall"}]
                set te [expr {$t1 + 2*$cr + 1.5*$FF_HOLDT}]
                append meas "meas tran r$b trig v(c$b) val=$h td=$td rise=1 targ v(q$b) val=$h td=$td $dir_=1\n"
                append meas "meas tran e$b find v(q$b) at=[format %.6gn $te]\n"
                set tend [expr {max($tend, $te)}]
            }
            dict set FFB $cell benches $b [dict create kind $kind v $v mode $mode x $x cs $cslew ds $dslew load $load]
        }
    }
    append deck ".control\ntran [format %.4g $::FF_TMAX] [format %.6gn [expr {$tend + 0.05}]] 0 [format %.4g $::FF_TMAX]\n$meas.endc\n.end\n"
    set vals [run_deck [file rootname $out] $deck {^\s*([a-z]+\d+)\s+=\s+([-+0-9.eE]+)}]
    writefile $out [list kind ff corner $c margin $FF_MARGIN vals $vals cells $FFB]\n
    puts "ff $c $cells: [dict size $vals] values"
}

# ------------------------------------------------------------ 1 sta
proc part_sta {dir} {
    set max [us::spec limits liberty sta_warnings_max]
    set ok 1; set figs {}
    foreach c [corners] {
        set scr [file join $dir sta sta_$c.tcl]
        writefile $scr "read_liberty [libfile $c]
read_verilog [file join $::ROOT tests cases libcheck_netlist.v]
link_design libcheck
read_sdc [file join $::ROOT tests cases libcheck.sdc]
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
"
        set rc [catch {exec sta -no_init -exit $scr 2>@1} out]
        writefile [file join $dir sta sta_$c.log] $out\n
        set bad [lsearch -all -inline -regexp [split $out \n] {(?i)warning|error}]
        set missing {}
        foreach pin {u1/A u1/Y u2/A u2/X u3/A u3/X u4/A u4/Y} {
            if {[string first $pin $out] < 0} { lappend missing $pin }
        }
        if {$rc || [llength $bad] > $max || [llength $missing] || ![regexp {([-0-9.]+)\s+slack} $out -> slack]} {
            set ok 0
            lappend figs "$c: rc=$rc [llength $bad] warning/error lines (max $max) [lrange $bad 0 1] missing pins {$missing}"
        } else {
            regexp {([0-9.]+)\s+data arrival time} $out -> arr
            lappend figs "$c: arrival ${arr} ns slack ${slack} ns"
        }
    }
    set line "[expr {$ok ? "PASS" : "FAIL"}] 1 sta: every Liberty file read with at most $max warning/error lines, path in->u1..u4->out reported ([join $figs {; }])"
    writefile [file join $dir sta.txt] $line\n
    puts $line
}

# ------------------------------------------------------------ 5 bad input
proc snapshot {} {
    set s {}
    foreach d [list [file join $::ROOT build char] [file join $::ROOT build lib]] {
        foreach f [glob -nocomplain -directory $d -type f *.lib */*.tbl] {
            lappend s [list $f [file size $f] [file mtime $f]]
        }
    }
    return [lsort $s]
}
proc part_badinput {dir} {
    set nc $::NOCORNER
    set c1 [lindex [corners] 0]
    set bad {}
    if {$nc in [corners]} { lappend bad "the made-up corner '$nc' is a corner of the spec" }
    set before [snapshot]
    set cases [list \
        [list [list inv_1 $nc]                  "unknown corner '$nc'"] \
        [list [list inv_1 $c1 -load {inv_1 5}]  {malformed -load 'inv_1 5'}] \
        [list [list inv_1 $c1 -load {foo x5}]   {unknown cell 'foo'}] \
        [list [list nand_1 $c1]                 {us_hs333__nand_1.pex.spice}] \
        [list [list --lib $nc inv_1]            "unknown corner '$nc'"] \
        [list [list --lib $c1 inv_1 nand_1]     {us_hs333__nand_1.tbl}]]
    foreach cs $cases {
        lassign $cs args want
        set rc [catch {exec tclsh [file join $::ROOT scripts char.tcl] {*}$args} out]
        if {!$rc || [string first $want $out] < 0} { lappend bad "{$args}: rc=$rc '[string range $out 0 80]'" }
    }
    set after [snapshot]
    if {$before ne $after} { lappend bad "files under build/char or build/lib changed" }
    set line "[expr {[llength $bad] ? "FAIL" : "PASS"}] 5 badinput: [llength $cases] bad calls of scripts/char.tcl (corner '$nc') exit non-zero naming the culprit, nothing written[expr {[llength $bad] ? ": [join $bad {; }]" : ""}]"
    writefile [file join $dir badinput.txt] $line\n
    puts $line
}

# ------------------------------------------------------------ 6 determinism
proc part_det {dir} {
    set D [file join $dir det]
    set first [lindex [corners] 0]
    file delete -force $D
    foreach c [corners] { file mkdir [file join $D char $c] }
    file link -symbolic [file join $D cells] [file join $::ROOT build cells]
    # the library's cells: those of its Liberty file (a macro's table
    # makes a library of its own)
    set names [regexp -all -inline {\n    cell \("([^"]+)"\)} [readfile [libfile $first]]]
    set names [lmap {- n} $names { set n }]
    foreach c [corners] {
        foreach n $names { file copy [file join $::ROOT build char $c $n.tbl] [file join $D char $c] }
    }
    file delete [file join $D char $first ${::LIB}__inv_1.tbl]
    set script "source [file join $::ROOT us template.tcl]; source [file join $::ROOT us char.tcl]
set us::outdir $D
us::char inv_1 -corners $first
"
    foreach c [corners] { append script "us::liberty $c $names\n" }
    writefile [file join $D det.tcl] $script
    set rc [catch {exec tclsh [file join $D det.tcl] 2>@1} out]
    set diff {}
    if {$rc} { lappend diff "rerun failed: [string range $out 0 200]" }
    set pairs [list [file join $::ROOT build char $first ${::LIB}__inv_1.tbl] [file join $D char $first ${::LIB}__inv_1.tbl]]
    foreach c [corners] { lappend pairs [libfile $c] [file join $D lib [file tail [libfile $c]]] }
    foreach {a b} $pairs {
        if {![file isfile $b] || [readfile $a] ne [readfile $b]} { lappend diff "[file tail $a] differs" }
    }
    set line "[expr {[llength $diff] ? "FAIL" : "PASS"}] 6 determinism: inv_1 $first .tbl re-characterized and every Liberty file regenerated byte-identical[expr {[llength $diff] ? ": [join $diff {; }]" : ""}]"
    writefile [file join $dir det.txt] $line\n
    puts $line
}

# ------------------------------------------------------------ gather
# compare the simulations with one set of parsed Liberty files
proc compare {arcs} {
    set fails {}; set worst 0.0; set n 0
    foreach c [corners] {
        foreach cell $::cells {
            set a [dict get $arcs $c $cell]
            set edge [dict get $::picks $cell edge]
            foreach {pt xy} [dict get $::picks $cell points] {
                lassign $xy slew load
                foreach {m kind} [list d cell_$edge s ${edge}_transition] {
                    set sim [dict get $::SIM $c $cell $pt $m]
                    set tab [bilinear {*}[dict get $a tables $kind] $slew $load]
                    incr n
                    if {$sim eq "" || $sim <= 0} {
                        lappend fails "$c $cell $kind @($slew,$load): no simulated value"; continue
                    }
                    set err [expr {abs($tab - $sim) / abs($sim)}]
                    set worst [expr {max($worst, $err)}]
                    if {[info exists ::env(LIBCHECK_VERBOSE)]} { puts [format "  %s %s %s %s @(%s,%s) table %.5f sim %.5f %.2f%%" $c $cell $kind $pt $slew $load $tab $sim [expr {100*$err}]] }
                    if {$err > $::TOL} {
                        lappend fails [format "%s %s %s %s @(%s ns,%s pF): table %.4f sim %.4f (%.1f %%)" \
                            $c $cell $kind $pt $slew $load $tab $sim [expr {100 * $err}]]
                    }
                }
            }
        }
    }
    return [list $fails $worst $n]
}

# Check 4.  Every arc slower at ss.  Transitions: every entry.  Delays: every
# entry where the cell, not the input ramp, sets the output edge, i.e. the
# input transition is no longer than the output transition at tt.  Where the
# input is slower than the output, the 50 %-50 % delay is mostly the time the
# input ramp takes from 50 % to the cell's switching threshold; that
# threshold, as a fraction of VDD, moves with corner, so the delay can shrink
# at ss (the kit's own hs inv_1 cell_rise at 1.5 ns, 0 pF: tt 0.1346 ns, ss
# 0.0643 ns).  Those entries are counted and listed, not judged.
proc slower {arcs} {
    set bad {}; set n 0; set nramp 0; set minr 1e9; set ramp {}
    set T $::TYP; set S $::SLOW
    foreach cell [lsort [dict keys [dict get $arcs $T]]] {
        foreach {kind tkind} {cell_rise rise_transition cell_fall fall_transition
                              rise_transition {} fall_transition {}} {
            lassign [dict get $arcs $T $cell tables $kind] i1 - rt
            set rs [lindex [dict get $arcs $S $cell tables $kind] 2]
            set tr [expr {$tkind eq "" ? {} : [lindex [dict get $arcs $T $cell tables $tkind] 2]}]
            if {[llength $rt] != [llength $rs]} { lappend bad "$cell $kind: table sizes differ"; continue }
            set i 0
            foreach r1 $rt r2 $rs {
                set j 0
                foreach a $r1 b $r2 {
                    if {$tkind ne "" && [lindex $i1 $i] > [lindex $tr $i $j]} {
                        incr nramp
                        if {!($b > $a)} { lappend ramp "$cell $kind\[$i\]\[$j\]" }
                    } else {
                        incr n
                        if {!($b > $::SSR * $a)} { lappend bad "$cell $kind\[$i\]\[$j\]: $S $b <= $::SSR x $T $a" }
                        if {$a > 0} { set minr [expr {min($minr, $b / $a)}] }
                    }
                    incr j
                }
                incr i
            }
        }
    }
    return [list $bad $n $nramp $minr $ramp]
}

proc part_gather {dir result parts} {
    global cells picks SIM TOL SSR
    set TOL [us::spec limits liberty tol]
    set FF_PUSH [us::spec limits liberty ff_push]
    set FF_CAP [us::spec limits liberty ff_capture]
    set SSR [us::spec limits liberty ss_slower]
    set FF_MARGIN [us::spec limits liberty ff_margin]
    set P [load_plan $dir]
    set ARCS [dict get $P arcs]
    set cells [dict get $P cells]
    set picks [dict get $P picks]
    set first [lindex [corners] 0]
    set lines {}
    # parts whose FAIL line is removed with the result, so that make repeats them
    set redo {}
    set line1 [part_line $dir sta.txt "1 sta"]
    if {![string match PASS* $line1]} { lappend redo [file join $dir sta.txt] }

    # the simulation parts: kind -> corner -> cell -> its record; ff
    # records carry the margin and the measured values of their deck
    set got {}
    set dup {}
    foreach f $parts {
        set r [readfile $f]
        set kind [dict get $r kind]; set c [dict get $r corner]
        dict for {cell rec} [dict get $r cells] {
            if {[dict exists $got $kind $c $cell]} { lappend dup "$kind $c $cell in two parts ([file tail $f])" }
            if {$kind eq "ff"} { dict set rec margin [dict get $r margin]; dict set rec vals [dict get $r vals] }
            dict set got $kind $c $cell $rec
        }
    }
    # ---- 2 resim: the simulated values of every cell and corner
    set missing [lsearch -all -inline $dup "resim *"]
    set SIM {}
    foreach c [corners] {
        foreach cell $cells {
            if {![dict exists $got resim $c $cell]} { lappend missing "no result for resim $c $cell"; continue }
            set r [dict get $got resim $c $cell]
            if {[dict get $r pick] ne [dict get $picks $cell]} { lappend missing "resim $c $cell made for another plan"; continue }
            dict set SIM $c $cell [dict get $r sim]
        }
    }
    if {![llength $cells]} {
        set line2 "FAIL 2 resim: no cell with an arc in the $first Liberty"
        set line3 "FAIL 3 damage: no cell with an arc to damage"
    } elseif {[llength $missing]} {
        set line2 "FAIL 2 resim: [join [lrange $missing 0 4] {; }] (tests/lib.mk: LC_GROUPS)"
        set line3 "FAIL 3 damage: check 2 has no result to judge"
    } else {
        lassign [compare $ARCS] fails worst n
        set line2 [format "%s 2 resim: %d values (%d cells x 2 points x delay+transition x %s), worst %.2f %% (limit %.3g %%)%s" \
            [expr {[llength $fails] ? "FAIL" : "PASS"}] $n [llength $cells] [join [corners] ,] [expr {100 * $worst}] [expr {100 * $TOL}] \
            [expr {[llength $fails] ? ": [join [lrange $fails 0 4] {; }]" : ""}]]

        # ---- 3 damage: the seeded cell's grid-point delay of check 2, halved
        # in a copy of the first corner's Liberty
        seed $::SEED
        set dcell [lindex $cells [expr {int([rng] * [llength $cells])}]]
        set dedge [dict get $picks $dcell edge]
        lassign [dict get $picks $dcell grid] gi gj
        set text [readfile [libfile $first]]
        set cstart [string first "cell (\"$dcell\")" $text]
        set tstart [string first "cell_$dedge (" $text $cstart]
        set vstart [string first "values (" $text $tstart]
        set vend [string first ");" $text $vstart]
        set block [string range $text $vstart [expr {$vend + 1}]]
        set flat [regexp -all -inline {[-+]?[0-9]+\.[0-9]+} $block]
        set n2 [llength [lindex [dict get $ARCS $first $dcell tables cell_$dedge] 1]]
        set idx [expr {$gi * $n2 + $gj}]
        set old [lindex $flat $idx]
        set k 0
        set newblock ""
        set at 0
        foreach {s e} [join [regexp -all -inline -indices {[-+]?[0-9]+\.[0-9]+} $block]] {
            append newblock [string range $block $at [expr {$s - 1}]]
            set v [string range $block $s $e]
            append newblock [expr {$k == $idx ? [format %.6f [expr {$v / 2.0}]] : $v}]
            set at [expr {$e + 1}]; incr k
        }
        append newblock [string range $block $at end]
        set dtext [string replace $text $vstart [expr {$vend + 1}] $newblock]
        set dfile [file join $dir damaged_$first.lib]
        writefile $dfile $dtext
        if {$cstart < 0 || $tstart < 0 || $dtext eq $text} {
            set line3 "FAIL 3 damage: could not halve cell_$dedge\[$gi\]\[$gj\] of $dcell in a copy"
        } else {
            set DARCS $ARCS
            dict set DARCS $first [lib_arcs $dfile]
            lassign [compare $DARCS] dfails
            set caught [lsearch -all -inline $dfails "$first $dcell cell_$dedge grid *"]
            set line3 "[expr {[llength $caught] ? "PASS" : "FAIL"}] 3 damage: $dcell cell_$dedge\[$gi\]\[$gj\] $old -> [format %.6f [expr {$old / 2.0}]] in [file tail $dfile]: check 2 [expr {[llength $caught] ? "fails: [lindex $caught 0]" : "does NOT fail"}]"
        }
    }

    # ---- 4 ss > tt
    lassign [slower $ARCS] bad n nramp minr ramp
    set txt [format "4 %s>%s: %d entries judged (all transitions; delays with input slew <= %s output transition) against %s > %.3g x %s, %d not slower, smallest %s/%s %.3f; %d ramp-set delay entries not judged, %d of them smaller at %s" \
        $::SLOW $::TYP $n $::TYP $::SLOW $SSR $::TYP [llength $bad] $::SLOW $::TYP $minr $nramp [llength $ramp] $::SLOW]
    if {[llength $bad]} { append txt ": [join [lrange $bad 0 4] {; }]" }
    # the judged part must be able to fail: a copy of ss with one judged delay
    # entry (inv_1 cell_fall at the smallest slew, largest load) set 10 %
    # below the limit
    set dcell ${::LIB}__inv_1
    set D $ARCS
    set tab [dict get $D $::SLOW $dcell tables cell_fall]
    set last [expr {[llength [lindex $tab 1]] - 1}]
    set tv [lindex [dict get $D $::TYP $dcell tables cell_fall] 2 0 $last]
    lset tab 2 0 $last [expr {0.9 * $SSR * $tv}]
    dict set D $::SLOW $dcell tables cell_fall $tab
    set dbad [lindex [slower $D] 0]
    set caught [expr {[llength $dbad] == [llength $bad] + 1}]
    append txt "; damaged $::SLOW copy ($dcell cell_fall\[0\]\[$last\] = 0.9 x [format %.3g $SSR] x $::TYP) [expr {$caught ? "caught" : "NOT caught"}]"
    set line4 "[expr {![llength $bad] && $caught ? "PASS" : "FAIL"}] $txt"

    set line5 [part_line $dir badinput.txt "5 badinput"]
    if {![string match PASS* $line5]} { lappend redo [file join $dir badinput.txt] }
    set line6 [part_line $dir det.txt "6 determinism"]
    if {![string match PASS* $line6]} { lappend redo [file join $dir det.txt] }

    # ---- 7 flip-flops
    set ffcells [dict get $P ffcells]
    set fails [lsearch -all -inline $dup "ff *"]; set worst 0.0; set nv 0; set ncons 0; set figs {}
    foreach c [corners] {
        set vdd [dict get [us::spec::corner $c] vdd]
        foreach cell $ffcells {
            if {![dict exists $got ff $c $cell]} { lappend fails "no result for ff $c $cell (tests/lib.mk: LC_FF)"; continue }
            set r [dict get $got ff $c $cell]
            if {[dict get $r margin] != $FF_MARGIN} { lappend fails "ff $c $cell made with ff_margin [dict get $r margin], the spec has $FF_MARGIN"; continue }
            set vals [dict get $r vals]
            set f [dict get $P ffs $c $cell]
            set ref {}
            dict for {b d} [dict get $r benches] {
                dict with d {}
                set key "$c $cell"
                if {$kind eq "cq"} {
                    foreach {m tab} {r cell_rise f cell_fall sr rise_transition sf fall_transition} {
                        if {![dict exists $vals $m$b]} { lappend fails "$key $tab: no simulated value"; continue }
                        set sim [expr {[dict get $vals $m$b] * 1e9}]
                        set tv [bilinear {*}[dict get $f cq $tab] $cs $load]
                        set err [expr {abs($tv - $sim) / $sim}]
                        set worst [expr {max($worst, $err)}]; incr nv
                        if {$err > $TOL} { lappend fails [format "%s %s @(%s,%s): table %.4f sim %.4f" $key $tab $cs $load $tv $sim] }
                    }
                    continue
                }
                set cap [expr {[dict exists $vals r$b] && [dict exists $vals e$b] && abs([dict get $vals e$b] - $v * $vdd) < $FF_CAP * $vdd}]
                set cq [expr {$cap ? [dict get $vals r$b] * 1e9 : ""}]
                switch -- $kind {
                    ref { if {!$cap} { lappend fails "$key $mode $v: relaxed capture failed" } else { dict set ref $mode$v $cq } }
                    at - in {
                        if {![dict exists $ref $mode$v]} continue
                        set lim [expr {$FF_PUSH * [dict get $ref $mode$v]}]
                        set ok [expr {$cap && $cq <= $lim}]
                        if {$kind eq "at"} {
                            incr ncons
                            if {!($cap && $cq <= $lim * (1 + $TOL))} {
                                lappend fails [format "%s %s of %d = %.4f ns: %s" $key $mode $v $x [expr {$cap ? "clock-to-Q [format %.4f $cq] > [format %.2f $FF_PUSH] x relaxed" : "wrong value captured"}]]
                            }
                            if {$c eq $first && $v == 1} { lappend figs [format "%s %s %.3f" [string map [list ${::LIB}__ {}] $cell] $mode $x] }
                        } elseif {$ok} {
                            lappend fails [format "%s %s of %d: still met %.3f ns closer (table %.4f too pessimistic)" $key $mode $v $FF_MARGIN $x]
                        }
                    }
                }
            }
        }
    }
    if {![llength $ffcells]} { lappend fails "no flip-flop in the $first Liberty" }
    set line7 [format "%s 7 flip-flops: %d cells, clock-to-Q/transition %d values worst %.2f %% (limit %.3g %%); %d setup/hold entries hold at the table value (push %.3g, Q within %.3g x VDD) and fail %.2f ns closer (%s, captured 1: %s)%s" \
        [expr {[llength $fails] ? "FAIL" : "PASS"}] [llength $ffcells] $nv [expr {100 * $worst}] [expr {100 * $TOL}] $ncons $FF_PUSH $FF_CAP $FF_MARGIN $first [join $figs {, }] \
        [expr {[llength $fails] ? ": [join [lrange $fails 0 4] {; }]" : ""}]]

    set lines [list $line1 $line2 $line3 $line4 $line5 $line6 $line7]
    writefile $result "[join $lines \n]\n"
    foreach l $lines { puts $l }
    foreach f $redo { file delete $f }
    return [expr {[llength [lsearch -all $lines FAIL*]] ? 1 : 0}]
}
# the one line a part wrote (FAIL when it did not run)
proc part_line {dir name what} {
    set f [file join $dir $name]
    if {![file isfile $f]} { return "FAIL $what: not run (no [file join [file tail $dir] $name])" }
    set l [lindex [split [readfile $f] \n] 0]
    if {![regexp {^(PASS|FAIL) } $l]} { return "FAIL $what: [file join [file tail $dir] $name] has no PASS/FAIL line" }
    return $l
}

# ------------------------------------------------------------ main
proc usage {} {
    puts stderr "usage: tclsh tests/libcheck.tcl plan DIR | resim|ff DIR CORNER OUT CELL ?CELL ..? | sta|badinput|det DIR | gather DIR RESULT PART ?PART ..?"
    exit 2
}
set argv [lassign $argv cmd dir]
if {$dir eq ""} usage
set dir [file normalize $dir]
set rc [catch {
    switch -- $cmd {
        plan     { if {[llength $argv]} usage; part_plan $dir; set code 0 }
        resim - ff {
            if {[llength $argv] < 3} usage
            part_$cmd $dir [lindex $argv 0] [file normalize [lindex $argv 1]] [lrange $argv 2 end]; set code 0
        }
        sta      { if {[llength $argv]} usage; part_sta $dir; set code 0 }
        badinput { if {[llength $argv]} usage; part_badinput $dir; set code 0 }
        det      { if {[llength $argv]} usage; part_det $dir; set code 0 }
        gather   { if {![llength $argv]} usage; set code [part_gather $dir [file normalize [lindex $argv 0]] [lrange $argv 1 end]] }
        default usage
    }
} msg]
if {$rc} { puts stderr "libcheck.tcl $cmd: error: $msg"; exit 1 }
exit $code
