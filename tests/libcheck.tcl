#!/usr/bin/env tclsh
# Checks of the Liberty files written by us::liberty (us/char.tcl).
#
#   tclsh tests/libcheck.tcl ?<result-file>?
#
# Inputs : build/lib/us_hs333__tt_025C_1v80.lib, build/lib/us_hs333__ss_100C_1v60.lib,
#          build/cells/<cell>/<cell>.pex.spice, tests/cases/libcheck_netlist.v,
#          tests/cases/libcheck.sdc
# Output : <result-file> (default build/test/libcheck/libcheck.txt), one line per
#          check starting with PASS or FAIL; exit 0 when all pass, 1 otherwise.
# Scratch: build/test/libcheck/ (sta scripts and logs, ngspice decks and logs,
#          the damaged Liberty copies).
#
#  1 sta      OpenSTA reads each Liberty with no warning or error, links the
#             netlist and reports the path in -> u1 -> u2 -> u3 -> u4 -> out.
#  2 resim    for every cell with an arc: one arc (input edge -> output edge)
#             chosen by a generator seeded with (cell index + SEED), simulated
#             again by an independent bench (its own deck, fixed 0.25 ps step)
#             at one grid point and one point between grid points; delay and
#             transition must match the table (bilinear interpolation off the
#             grid) within 10 % of the simulated value.  Both corners.
#  3 damage   a copy of the Liberty with one delay value (the one check 2
#             compares at the grid point of one seeded cell) halved must make
#             check 2 fail.
#  4 ss>tt    every arc slower at ss: every transition entry, and every delay
#             entry where the input transition is no longer than the tt output
#             transition, is larger at ss than at tt (see the check for why the
#             ramp-set delay entries cannot be judged); a damaged copy must fail.
#  5 badinput scripts/char.tcl on an unknown corner, a malformed -load, a cell
#             without build files: exit non-zero, an error naming the culprit,
#             nothing written under build/char or build/lib.
#  6 determinism  inv_1 characterized again at tt (scratch output folder) gives
#             a byte-identical .tbl; us::liberty run again on the .tbl files
#             gives byte-identical Liberty files.
#  7 flip-flops  for every cell with an ff group, an independent bench (its
#             own deck, all cells in one circuit per corner): clock-to-Q rise
#             and fall and Q transitions at one seeded grid point within 10 %
#             of the table; and for two of setup/hold x data edge (seeded per
#             cell; tt and ss take the other two) at the
#             middle of the constraint grid: with the data edge at the table
#             value the right value is captured with clock-to-Q <= 1.2 x the
#             relaxed one (+10 %), and with the data edge FF_MARGIN closer to
#             the clock it is not (wrong value, or clock-to-Q > 1.2 x).

set ROOT [file normalize [file join [file dirname [info script]] ..]]
set LIB  us_hs333
set LIBS [dict create tt [file join $ROOT build lib ${LIB}__tt_025C_1v80.lib] \
                      ss [file join $ROOT build lib ${LIB}__ss_100C_1v60.lib]]
set CORNERS {tt {lib tt vdd 1.80 temp 25} ss {lib ss vdd 1.60 temp 100}}
set MODELLIB [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set SEED 7919
set TOL 0.10
set TSTEP 0.25e-12
# check 7: flip-flop constraint margin (ns), push-out factor of the
# definition, step ceiling and the time CLK stays at each level (ns)
set FF_MARGIN 0.1
set FF_PUSH 1.2
set FF_TMAX 2e-12
set FF_HOLDT 2.0
set RESULT [expr {[llength $argv] ? [file normalize [lindex $argv 0]] \
                      : [file join $ROOT build test libcheck libcheck.txt]}]
set SCRATCH [file join [file dirname $RESULT] scratch]
file mkdir $SCRATCH

proc readfile {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc writefile {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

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

# ------------------------------------------------------------ results
set results {}
proc result {ok text} {
    lappend ::results "[expr {$ok ? "PASS" : "FAIL"}] $text"
    puts "[expr {$ok ? "PASS" : "FAIL"}] $text"
}
proc finish {} {
    writefile $::RESULT "[join $::results \n]\n"
    exit [expr {[llength [lsearch -all $::results FAIL*]] ? 1 : 0}]
}
foreach c {tt ss} {
    if {![file isfile [dict get $LIBS $c]]} {
        result 0 "inputs: missing [dict get $LIBS $c] (run the characterization and us::liberty first)"
        finish
    }
}

# ------------------------------------------------------------ 1 sta
set ok 1; set figs {}
foreach c {tt ss} {
    set scr [file join $SCRATCH sta_$c.tcl]
    writefile $scr "read_liberty [dict get $LIBS $c]
read_verilog [file join $ROOT tests cases libcheck_netlist.v]
link_design libcheck
read_sdc [file join $ROOT tests cases libcheck.sdc]
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
"
    set rc [catch {exec sta -no_init -exit $scr 2>@1} out]
    writefile [file join $SCRATCH sta_$c.log] $out\n
    set bad [lsearch -all -inline -regexp [split $out \n] {(?i)warning|error}]
    set missing {}
    foreach pin {u1/A u1/Y u2/A u2/X u3/A u3/X u4/A u4/Y} {
        if {[string first $pin $out] < 0} { lappend missing $pin }
    }
    if {$rc || [llength $bad] || [llength $missing] || ![regexp {([-0-9.]+)\s+slack} $out -> slack]} {
        set ok 0
        lappend figs "$c: rc=$rc [llength $bad] warning/error lines [lrange $bad 0 1] missing pins {$missing}"
    } else {
        regexp {([0-9.]+)\s+data arrival time} $out -> arr
        lappend figs "$c: arrival ${arr} ns slack ${slack} ns"
    }
}
result $ok "1 sta: both Liberty files read with no warning, path in->u1..u4->out reported ([join $figs {; }])"

# ------------------------------------------------------------ 2 resim
set ARCS [dict create]
foreach c {tt ss} { dict set ARCS $c [lib_arcs [dict get $LIBS $c]] }
set cells [lsort [dict keys [dict get $ARCS tt]]]
if {![llength $cells]} { result 0 "2 resim: no cell with an arc in the tt Liberty"; finish }

# seeded choice per cell: output edge, grid point, off-grid point
# seeding: the seed is spread by a multiplicative hash so that neighbouring
# cell indices do not get correlated first draws
proc seed {s} { set ::rs [expr {($s * 2654435761) % 2147483648}]; rng; rng; rng }
proc rng {} { set ::rs [expr {(1103515245 * $::rs + 12345) % 2147483648}]; return [expr {$::rs / 2147483648.0}] }
set picks {}
set k 0
foreach cell $cells {
    seed [expr {$k + $SEED}]
    set a [dict get $ARCS tt $cell]
    set tb [dict get $a tables cell_rise]
    lassign $tb i1 i2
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

# one deck per corner: every (cell, point) is its own bench in one circuit,
# all input edges at T0, a fixed time step
set T0 0.1e-9
proc subckt_ports {file} {
    foreach line [split [readfile $file] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> n rest]} { return [list $n $rest] }
    }
    error "no .subckt in $file"
}
set SIM {}
set pipes {}
foreach c {tt ss} {
    set cc [dict get $CORNERS $c]; set vdd [dict get $cc vdd]
    set deck "* libcheck re-simulation, corner $c\n.lib \"$MODELLIB\" [dict get $cc lib]\n.temp [dict get $cc temp]\n"
    append deck "Vdd vdd 0 dc $vdd\n"
    set meas ""; set tend 0.0; set b 0
    foreach cell $cells {
        set pex [file join $ROOT build cells $cell $cell.pex.spice]
        append deck ".include \"$pex\"\n"
        lassign [subckt_ports $pex] sub ports
        set a [dict get $ARCS $c $cell]
        set edge [dict get $picks $cell edge]
        set inedge [expr {[dict get $a sense] eq "negative_unate" ? ($edge eq "rise" ? "fall" : "rise") : $edge}]
        set v0 [expr {$inedge eq "rise" ? 0 : $vdd}]; set v1 [expr {$vdd - $v0}]
        foreach {pt xy} [dict get $picks $cell points] {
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
            # window: 4x the table's delay + transition after the ramp
            set ds [expr {[bilinear {*}[dict get $a tables cell_$edge] $slew $load] + [bilinear {*}[dict get $a tables ${edge}_transition] $slew $load]}]
            set tend [expr {max($tend, $T0 + $ramp + 4.0 * $ds * 1e-9 + 0.2e-9)}]
            dict set SIM $c $cell $pt bench $b
        }
    }
    append deck ".control\ntran [format %.4g $TSTEP] [format %.6g $tend] 0 [format %.4g $TSTEP]\n$meas.endc\n.end\n"
    set dir [file join $SCRATCH resim_$c]
    file mkdir $dir
    writefile [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    writefile [file join $dir resim.sp] $deck
    set here [pwd]; cd $dir
    dict set pipes $c [open "|ngspice -b resim.sp 2>@1" r]
    cd $here
}
foreach c {tt ss} {
    set out [read [dict get $pipes $c]]
    catch {close [dict get $pipes $c]}
    writefile [file join $SCRATCH resim_$c resim.log] $out
    set vals {}
    foreach line [split $out \n] {
        if {[regexp {^\s*([ds]\d+)\s+=\s+([-+0-9.eE]+)} $line -> n v]} { dict set vals $n $v }
    }
    dict for {cell pts} [dict get $SIM $c] {
        dict for {pt d} $pts {
            set b [dict get $d bench]
            foreach m {d s} { dict set SIM $c $cell $pt $m [expr {[dict exists $vals $m$b] ? [dict get $vals $m$b] * 1e9 : ""}]}
        }
    }
}

# compare the simulations with one pair of parsed Liberty files
proc compare {arcs} {
    set fails {}; set worst 0.0; set n 0
    foreach c {tt ss} {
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
lassign [compare $ARCS] fails worst n
result [expr {![llength $fails]}] [format "2 resim: %d values (%d cells x 2 points x delay+transition x tt,ss), worst %.2f %% (limit %.0f %%)%s" \
    $n [llength $cells] [expr {100 * $worst}] [expr {100 * $TOL}] [expr {[llength $fails] ? ": [join [lrange $fails 0 4] {; }]" : ""}]]

# ------------------------------------------------------------ 3 damage
# the seeded cell's grid-point delay of check 2, halved in a copy (tt)
seed $SEED
set dcell [lindex $cells [expr {int([rng] * [llength $cells])}]]
set dedge [dict get $picks $dcell edge]
lassign [dict get $picks $dcell grid] gi gj
set text [readfile [dict get $LIBS tt]]
set cstart [string first "cell (\"$dcell\")" $text]
set tstart [string first "cell_$dedge (" $text $cstart]
set vstart [string first "values (" $text $tstart]
set vend [string first ");" $text $vstart]
set block [string range $text $vstart [expr {$vend + 1}]]
set flat [regexp -all -inline {[-+]?[0-9]+\.[0-9]+} $block]
set n2 [llength [lindex [dict get $ARCS tt $dcell tables cell_$dedge] 1]]
set idx [expr {$gi * $n2 + $gj}]
set old [lindex $flat $idx]
set k 0
set newblock [regsub -all {[-+]?[0-9]+\.[0-9]+} $block {[cnt &]}]
proc cnt {v} { global k idx; set r [expr {$k == $idx ? [format %.6f [expr {$v / 2.0}]] : $v}]; incr k; return $r }
set newblock [subst -novariables -nobackslashes $newblock]
set dtext [string replace $text $vstart [expr {$vend + 1}] $newblock]
set dfile [file join [file dirname $RESULT] damaged_tt.lib]
writefile $dfile $dtext
if {$cstart < 0 || $tstart < 0 || $dtext eq $text} {
    result 0 "3 damage: could not halve cell_$dedge\[$gi\]\[$gj\] of $dcell in a copy"
} else {
    set DARCS [dict create tt [lib_arcs $dfile] ss [dict get $ARCS ss]]
    lassign [compare $DARCS] dfails
    set caught [lsearch -all -inline $dfails "tt $dcell cell_$dedge grid *"]
    result [expr {[llength $caught] > 0}] "3 damage: $dcell cell_$dedge\[$gi\]\[$gj\] $old -> [format %.6f [expr {$old / 2.0}]] in [file tail $dfile]: check 2 [expr {[llength $caught] ? "fails: [lindex $caught 0]" : "does NOT fail"}]"
}

# ------------------------------------------------------------ 4 ss > tt
# Every arc slower at ss.  Transitions: every entry.  Delays: every entry
# where the cell, not the input ramp, sets the output edge, i.e. the input
# transition is no longer than the output transition at tt.  Where the input
# is slower than the output, the 50 %-50 % delay is mostly the time the input
# ramp takes from 50 % to the cell's switching threshold; that threshold, as
# a fraction of VDD, moves with corner, so the delay can shrink at ss (the
# kit's own hs inv_1 cell_rise at 1.5 ns, 0 pF: tt 0.1346 ns, ss 0.0643 ns).
# Those entries are counted and listed, not judged.
proc slower {arcs} {
    set bad {}; set n 0; set nramp 0; set minr 1e9; set ramp {}
    foreach cell [lsort [dict keys [dict get $arcs tt]]] {
        foreach {kind tkind} {cell_rise rise_transition cell_fall fall_transition
                              rise_transition {} fall_transition {}} {
            lassign [dict get $arcs tt $cell tables $kind] i1 - rt
            set rs [lindex [dict get $arcs ss $cell tables $kind] 2]
            set tr [expr {$tkind eq "" ? {} : [lindex [dict get $arcs tt $cell tables $tkind] 2]}]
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
                        if {!($b > $a)} { lappend bad "$cell $kind\[$i\]\[$j\]: ss $b <= tt $a" }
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
lassign [slower $ARCS] bad n nramp minr ramp
set txt [format "4 ss>tt: %d entries judged (all transitions; delays with input slew <= tt output transition), %d not slower at ss, smallest ss/tt %.3f; %d ramp-set delay entries not judged, %d of them smaller at ss" \
    $n [llength $bad] $minr $nramp [llength $ramp]]
if {[llength $bad]} { append txt ": [join [lrange $bad 0 4] {; }]" }
# the judged part must be able to fail: a copy of ss with one judged delay
# entry (inv_1 cell_fall at the smallest slew, largest load) set to 0.9 x tt
set dcell ${LIB}__inv_1
set D $ARCS
set tab [dict get $D ss $dcell tables cell_fall]
set last [expr {[llength [lindex $tab 1]] - 1}]
set tv [lindex [dict get $D tt $dcell tables cell_fall] 2 0 $last]
lset tab 2 0 $last [expr {0.9 * $tv}]
dict set D ss $dcell tables cell_fall $tab
set dbad [lindex [slower $D] 0]
set caught [expr {[llength $dbad] == [llength $bad] + 1}]
append txt "; damaged ss copy ($dcell cell_fall\[0\]\[$last\] = 0.9 x tt) [expr {$caught ? "caught" : "NOT caught"}]"
result [expr {![llength $bad] && $caught}] $txt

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
set before [snapshot]
set cases {
    {{inv_1 ff}                       {unknown corner 'ff'}}
    {{inv_1 tt -load {inv_1 5}}       {malformed -load 'inv_1 5'}}
    {{inv_1 tt -load {foo x5}}        {unknown cell 'foo'}}
    {{nand_1 tt}                      {us_hs333__nand_1.pex.spice}}
    {{--lib ff inv_1}                 {unknown corner 'ff'}}
    {{--lib tt inv_1 nand_1}          {us_hs333__nand_1.tbl}}
}
set bad {}
foreach cs $cases {
    lassign $cs args want
    set rc [catch {exec tclsh [file join $ROOT scripts char.tcl] {*}$args} out]
    if {!$rc || [string first $want $out] < 0} { lappend bad "{$args}: rc=$rc '[string range $out 0 80]'" }
}
set after [snapshot]
if {$before ne $after} { lappend bad "files under build/char or build/lib changed" }
result [expr {![llength $bad]}] "5 badinput: [llength $cases] bad calls of scripts/char.tcl exit non-zero naming the culprit, nothing written[expr {[llength $bad] ? ": [join $bad {; }]" : ""}]"

# ------------------------------------------------------------ 6 determinism
set D [file join $SCRATCH det]
file delete -force $D
file mkdir [file join $D char tt] [file join $D char ss]
file link -symbolic [file join $D cells] [file join $ROOT build cells]
set names {}
foreach c {tt ss} {
    foreach f [glob -directory [file join $ROOT build char $c] *.tbl] {
        file copy $f [file join $D char $c]
        if {$c eq "tt"} { lappend names [file rootname [file tail $f]] }
    }
}
file delete [file join $D char tt ${LIB}__inv_1.tbl]
set script "source [file join $ROOT us template.tcl]; source [file join $ROOT us char.tcl]
set us::outdir $D
us::char inv_1 -corners tt
us::liberty tt $names
us::liberty ss $names
"
writefile [file join $D det.tcl] $script
set rc [catch {exec tclsh [file join $D det.tcl] 2>@1} out]
set diff {}
if {$rc} { lappend diff "rerun failed: [string range $out 0 200]" }
foreach {a b} [list [file join $ROOT build char tt ${LIB}__inv_1.tbl] [file join $D char tt ${LIB}__inv_1.tbl] \
                   [dict get $LIBS tt] [file join $D lib [file tail [dict get $LIBS tt]]] \
                   [dict get $LIBS ss] [file join $D lib [file tail [dict get $LIBS ss]]]] {
    if {![file isfile $b] || [readfile $a] ne [readfile $b]} { lappend diff "[file tail $a] differs" }
}
result [expr {![llength $diff]}] "6 determinism: inv_1 tt .tbl re-characterized and both Liberty files regenerated byte-identical[expr {[llength $diff] ? ": [join $diff {; }]" : ""}]"
# ------------------------------------------------------------ 7 flip-flops
# cell -> dict clk d q cq{kind {i1 i2 rows}} cons{setup_rising {rise {..} fall {..}} ...}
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
set FFS [dict create tt [lib_ffs [dict get $LIBS tt]] ss [lib_ffs [dict get $LIBS ss]]]
set ffcells [lsort [dict keys [dict get $FFS tt]]]
# benches: name -> dict cell kind(cq|cap) ...; one circuit per corner
set FFB {}
set fpipes {}
foreach c {tt ss} {
    set cc [dict get $CORNERS $c]; set vdd [dict get $cc vdd]
    set h [expr {0.5 * $vdd}]
    set deck "* libcheck flip-flop benches, corner $c\n.lib \"$MODELLIB\" [dict get $cc lib]\n.temp [dict get $cc temp]\n"
    append deck "Vdd vdd 0 dc $vdd\n"
    set meas ""; set tend 0.0; set b 0; set k 0
    foreach cell $ffcells {
        set f [dict get $FFS $c $cell]
        set pex [file join $ROOT build cells $cell $cell.pex.spice]
        append deck ".include \"$pex\"\n"
        lassign [subckt_ports $pex] sub ports
        seed [expr {$k + $SEED}]; incr k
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
        # two of the four constraints (setup/hold x D edge), seeded per cell
        # and corner: each run checks half, the two corners differ
        set all {setup_rising 1 rise setup_rising 0 fall hold_rising 0 rise hold_rising 1 fall}
        set pick [expr {int([rng] * 4)}]
        if {$c eq "ss"} { set pick [expr {($pick + 2) % 4}] }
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
            set P [expr {2 * ($cr + $FF_HOLDT)}]
            set t0 0.1; set t1 [expr {$t0 + $P}]; set t2 [expr {$t0 + 2 * $P}]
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
                set dir [expr {$v ? "rise" : "fall"}]
                set te [expr {$t1 + 2*$cr + 1.5*$FF_HOLDT}]
                append meas "meas tran r$b trig v(c$b) val=$h td=$td rise=1 targ v(q$b) val=$h td=$td $dir=1\n"
                append meas "meas tran e$b find v(q$b) at=[format %.6gn $te]\n"
                set tend [expr {max($tend, $te)}]
            }
            dict set FFB $c $cell $b [dict create kind $kind v $v mode $mode x $x cs $cslew ds $dslew load $load]
        }
    }
    append deck ".control\ntran [format %.4g $FF_TMAX] [format %.6gn [expr {$tend + 0.05}]] 0 [format %.4g $FF_TMAX]\n$meas.endc\n.end\n"
    set dir [file join $SCRATCH ff_$c]
    file mkdir $dir
    writefile [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    writefile [file join $dir ff.sp] $deck
    set here [pwd]; cd $dir
    dict set fpipes $c [open "|ngspice -b ff.sp 2>@1" r]
    cd $here
}
set fails {}; set worst 0.0; set nv 0; set ncons 0; set figs {}
foreach c {tt ss} {
    set out [read [dict get $fpipes $c]]
    catch {close [dict get $fpipes $c]}
    writefile [file join $SCRATCH ff_$c ff.log] $out
    set vals {}
    foreach line [split $out \n] {
        if {[regexp {^\s*([a-z]+\d+)\s+=\s+([-+0-9.eE]+)} $line -> n v]} { dict set vals $n $v }
    }
    set vdd [dict get $CORNERS $c vdd]
    dict for {cell bs} [dict get $FFB $c] {
        set f [dict get $FFS $c $cell]
        set ref {}
        dict for {b d} $bs {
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
            set cap [expr {[dict exists $vals r$b] && [dict exists $vals e$b] && abs([dict get $vals e$b] - $v * $vdd) < 0.1 * $vdd}]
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
                        if {$c eq "tt" && $v == 1} { lappend figs [format "%s %s %.3f" [string map [list ${::LIB}__ {}] $cell] $mode $x] }
                    } elseif {$ok} {
                        lappend fails [format "%s %s of %d: still met %.3f ns closer (table %.4f too pessimistic)" $key $mode $v $::FF_MARGIN $x]
                    }
                }
            }
        }
    }
}
if {![llength $ffcells]} { lappend fails "no flip-flop in the tt Liberty" }
result [expr {![llength $fails]}] [format "7 flip-flops: %d cells, clock-to-Q/transition %d values worst %.2f %% (limit %.0f %%); %d setup/hold entries hold at the table value and fail %.2f ns closer (tt, captured 1: %s)%s" \
    [llength $ffcells] $nv [expr {100 * $worst}] [expr {100 * $TOL}] $ncons $FF_MARGIN [join $figs {, }] \
    [expr {[llength $fails] ? ": [join [lrange $fails 0 4] {; }]" : ""}]]

finish
