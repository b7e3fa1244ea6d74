# Characterization of a macro (us::macro regbank): sourced by us/char.tcl.
#
#   us::char regbank_64x8 -corners {tt ss}
#       -> build/char/<corner>/us_hs333__regbank_64x8.tbl
#
# The whole extracted macro in ngspice costs far more than a cell, so its
# tables are composed, not bisected on the macro:
#  1. tree bench: the Magic extraction of the whole macro (parasitic C) in
#     ngspice, D held (a checkerboard), one CLK pulse per CLK transition of
#     the index (and one before them that writes every flip-flop): at every
#     flip-flop's CLK pin the arrival (50 % CLK pin to 50 % there, rising and
#     falling) and the transition (20-80 %); the clock waveform at the
#     median column's flip-flops (its edges, us::ch::edge_shape); the energy
#     drawn from VPWR over each half of the pulse (the CLK pin's internal
#     power: tree and flip-flops, Q held); the charge from the CLK source
#     over each edge at the cin point's transition / VDD (CLK pin
#     capacitance).
#  2. each Q[b]: clock-to-Q = the arrival at flip-flop b + the flip-flop's
#     clock-to-Q on its own bench (us/char_ff.tcl's ff_point) driven by the
#     recorded edges of that CLK transition (us::ch::clkshape), its Q loaded
#     by the table's load plus the median Q wire (the extraction's
#     capacitance on that net: ground and coupling, no resistance, so the
#     wire adds no delay of its own); bit b's own wire and transition are
#     added as the difference of the flip-flop's table entries at b's and
#     at the median's.  Q transition and internal power the same way
#     (internal power + 0.5 Cwire VDD^2: the wire is inside the macro, the
#     tool only adds its pin load).
#  3. setup and hold of each D[b] by the thesis's definition applied at the
#     macro's pins: the data edge moves toward the CLK pin's edge until the
#     macro's clock-to-Q (arrival + the flip-flop's) has grown to ff_push
#     times its relaxed value.  The flip-flop's bench bisects it with the
#     arrival counted in (ff_constraint's ins), its CLK the recorded edges,
#     its Q load the constraint load plus the median Q wire; setup(D[b]) =
#     t - arrival_b, hold(D[b]) = t + arrival_b.  One bisection serves every
#     bit: the tree is balanced, and the spread of arrivals times (ff_push -
#     1) must stay under the bisection's resolution (checked; an error
#     otherwise).  The shortest CLK pulses the same way, on ramps.
#  4. D[b] capacitance = the flip-flop's D + D[b]'s wire; D internal power =
#     the flip-flop's; leakage = the sum over the macro's instances of each
#     cell's characterized leakage (flip-flops: the mean of their states;
#     clock buffers: input low, CLK being low).
# make test checks the composition against the whole extracted macro with
# a deck of its own (tests/benches/macro_timing.py) at seeded points: per
# corner one clock-to-Q grid point, one setup and one hold entry.

namespace eval us::ch {}

# the macro generators (us/macro.tcl) and the cells' and views' tables their
# parameter checks read: loaded by `package require us` in Magic, sourced
# here for tclsh (procedure definitions only)
foreach f {cells views macro} {
    if {[info commands ::us::[dict get {cells fullname views write_verilog macro macro} $f]] eq ""} {
        source [file join $us::ch::root us $f.tcl]
    }
}
unset f

# kinds of macro: those with a generator (us::<kind>_build)
proc us::ch::macro_kinds {} {
    return [lsort [lmap c [info commands ::us::*_build] { regsub {^::us::(.*)_build$} $c {\1} }]]
}
# the macro a name stands for, or "" when it is not a macro's name: a kind
# (its defaults: regbank -> us_hs333__regbank_64x8), or <kind>_<...> with
# or without the library prefix
proc us::ch::macro_of {name} {
    if {$name in [macro_kinds]} {
        return [dict get [::us::${name}_check [::us::${name}_defaults]] name]
    }
    set full [fullname $name]
    set short [string range $full [string length [::us::T lib]__] end]
    foreach k [macro_kinds] {
        if {[string match ${k}_* $short]} { return $full }
    }
    return ""
}
proc us::ch::macrofiles {name} {
    set d [file join [outdir] macros $name]
    set fs {}
    foreach {k e} {pex .pex.spice spice .spice lef .lef v .v figures .figures} {
        dict set fs $k [file join $d $name$e]
    }
    return $fs
}
# the built macro's files, or an error naming the first missing one
proc us::ch::macro_require {name} {
    set fs [macrofiles $name]
    dict for {k f} $fs {
        if {![file isfile $f]} {
            error "macro '$name' is not built (no $f): build it first with us::macro"
        }
    }
    return $fs
}
proc us::ch::read_figures {file} {
    set d {}
    foreach line [split [readfile $file] \n] {
        if {[llength $line] >= 2} { dict set d [lindex $line 0] [lrange $line 1 end] }
    }
    return $d
}

# The top .subckt of an extracted netlist: its ports, its instances
# {name nodes subckt} and the capacitance on each of its nets (pF: every C
# line's value added to both its nets, ground and coupling alike, Magic's
# negative adjustments as they are); and every .subckt's port list.
proc us::ch::read_pex {file top} {
    set lines {}
    foreach l [split [readfile $file] \n] {
        if {[string index $l 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set subs {}; set in ""; set ports {}; set insts {}; set cap {}
    foreach l $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> n ps]} {
            dict set subs $n [lsearch -all -inline -not $ps *=*]
            set in $n
            continue
        }
        if {[regexp -nocase {^\.ends} $l]} { set in ""; continue }
        if {$in ne $top} continue
        switch -glob -- [string index $l 0] {
            X - x { lappend insts [list [string range [lindex $l 0] 1 end] [lrange $l 1 end-1] [lindex $l end]] }
            C - c {
                lassign $l - a b v
                # Magic writes fF ("0.52205f"), pF ("-0.30973p") or a bare 0
                set pf [expr {[dict get {f 1e-3 p 1.0 {} 1e12} [string trimleft $v -+.0123456789e]] * [string trimright $v fp]}]
                foreach n [list $a $b] {
                    if {![dict exists $cap $n]} { dict set cap $n 0.0 }
                    dict set cap $n [expr {[dict get $cap $n] + $pf}]
                }
            }
        }
    }
    if {![dict exists $subs $top]} { error "no .subckt $top in $file" }
    return [dict create ports [dict get $subs $top] insts $insts cap $cap subs $subs]
}
proc us::ch::wirecap {P net} {
    return [expr {[dict exists $P cap $net] ? [dict get $P cap $net] : 0.0}]
}

# ------------------------------------------------------------ tree bench
# The whole macro, D held, CLK pulses: pulse 0 at the cin point's transition
# writes every flip-flop; pulse k = 1..n at CLK transition k-1 of the index.
# Returns {nodes {node {ins_r {..} ins_f {..} tr_r {..} tr_f {..}}}
# e_hi {..} e_lo {..} q_r q_f} with one value per transition of the index.
proc us::ch::macro_tree {name corner cin P ffcell rundir} {
    set vdd [dict get $cin vdd]
    set slews [cfg slews]
    set ns 1e-9
    set rfac [expr {1.8 / $vdd * ($corner eq "tt" ? 1.0 : 1.5)}]
    set W [expr {[cfg macro_w] * $rfac}]
    set fs [macrofiles $name]
    # the flip-flops' CLK nodes (each instance's node at its CLK port)
    set ffports [dict get $P subs $ffcell]
    set ci [lsearch -exact $ffports CLK]
    set nodes {}
    foreach i [dict get $P insts] {
        lassign $i n nn c
        if {$c eq $ffcell} { dict lappend nodes [string tolower [lindex $nn $ci]] $n }
    }
    # pulse start times: 0 settles, then one per transition of the index
    set cs0 [lindex $slews [lindex [cfg cin_point] 0]]
    set tk {}; set fk {}; set t [cfg t_lead]
    foreach s [concat [list $cs0] $slews] {
        set r [expr {$s / ([cfg th_hi] - [cfg th_lo])}]
        lappend tk $t; lappend fk [expr {$t + $r + $W}]
        set t [expr {$t + 2 * ($r + $W)}]
    }
    set tend $t
    set pts [list 0 0]
    foreach s [concat [list $cs0] $slews] t0 $tk t1 $fk {
        set r [expr {$s / ([cfg th_hi] - [cfg th_lo])}]
        lappend pts [expr {$t0*$ns}] 0 [expr {($t0+$r)*$ns}] $vdd [expr {$t1*$ns}] $vdd [expr {($t1+$r)*$ns}] 0
    }
    set deck [deck_head $name $corner $cin $rundir]
    # KLU: the sparse solver for a netlist of thousands of nodes
    append deck ".options klu\n"
    append deck ".include \"[dict get $fs pex]\"\n"
    append deck "Vsup_m vdd_m 0 dc $vdd\nVsupd_m vdd_d 0 dc $vdd\n"
    append deck "Vclk_m clks_m 0 pwl([pwl $pts])\nVisc_m clks_m clk_m 0\n"
    set conn {}
    foreach p [dict get $P ports] {
        if {$p eq "CLK"} { lappend conn clk_m
        } elseif {$p eq "VPWR"} { lappend conn vdd_m
        } elseif {$p eq "VGND"} { lappend conn 0
        } elseif {[regexp {^D\[(\d+)\]$} $p -> b]} { lappend conn [expr {$b % 2 ? "vdd_d" : "0"}]
        } elseif {[regexp {^Q\[(\d+)\]$} $p -> b]} { lappend conn q$b
        } else { error "$name: unexpected port $p" }
    }
    append deck "Xdut [join $conn] $name\n"
    foreach p [dict get $P ports] {
        if {[regexp {^Q\[(\d+)\]$} $p -> b]} { append deck "Cq$b q$b 0 1f\n" }
    }
    append deck ".save v(clk_m) i(vsup_m) i(visc_m) [join [lmap n [dict keys $nodes] {string cat v(xdut. $n )}]]\n.end\n"
    writefile [file join $rundir tree.sp] $deck
    writefile [file join $rundir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set h [expr {[cfg th_delay] * $vdd}]
    set lo [expr {[cfg th_lo] * $vdd}]; set hi [expr {[cfg th_hi] * $vdd}]
    sp_open $rundir
    try {
        sp "source tree.sp"
        tran [expr {[cfg macro_tmax] * $ns}] [expr {$tend * $ns}]
        set m {}
        set k 0
        foreach t0 $tk t1 $fk {
            set a [fmt_t $t0]; set z [fmt_t $t1]
            set e [fmt_t [expr {$k + 1 < [llength $tk] ? [lindex $tk $k+1] : $tend - 0.001}]]
            lappend m "meas tran ehi$k integ i(vsup_m) from=$a to=$z" "meas tran elo$k integ i(vsup_m) from=$z to=$e"
            lappend m "meas tran qhi$k integ i(visc_m) from=$a to=$z" "meas tran qlo$k integ i(visc_m) from=$z to=$e"
            set j 0
            foreach n [dict keys $nodes] {
                set v "v(xdut.$n)"
                lappend m "meas tran ir${j}_$k trig v(clk_m) val=$h td=$a rise=1 targ $v val=$h td=$a rise=1"
                lappend m "meas tran if${j}_$k trig v(clk_m) val=$h td=$z fall=1 targ $v val=$h td=$z fall=1"
                lappend m "meas tran sr${j}_$k trig $v val=$lo td=$a rise=1 targ $v val=$hi td=$a rise=1"
                lappend m "meas tran sf${j}_$k trig $v val=$hi td=$z fall=1 targ $v val=$lo td=$z fall=1"
                lappend m "meas tran vh${j}_$k find $v at=[fmt_t [expr {$t1 - 0.001}]]"
                incr j
            }
            incr k
        }
        set r [meas $m]
        # the clock waveform at the flip-flops of the median column (by its
        # arrival at the reference transition): the edges the flip-flop
        # benches draw (us::ch::clkshape)
        set kc [expr {[lindex [cfg cin_point] 0] + 1}]
        set js [lsort -real -index 1 [lmap j [iota [dict size $nodes]] { list $j [dict get $r ir${j}_$kc] }]]
        set ref [lindex [dict keys $nodes] [lindex $js [expr {[llength $js] / 2}] 0]]
        sp "wrdata clkwave.txt v(xdut.$ref)"
        sp "destroy all"
    } finally { sp_close }
    set wave {}
    foreach l [split [readfile [file join $rundir clkwave.txt]] \n] {
        if {[llength $l] >= 2} { lappend wave [expr {[lindex $l 0] / $ns}] [expr {[lindex $l 1] / $vdd}] }
    }
    # every measurement present; every clock node past the transition's
    # upper threshold before CLK falls (the rising edge complete: else the
    # window is too short for the falling one)
    foreach c $m {
        set n [lindex $c 2]
        if {![dict exists $r $n]} { error "$name $corner: tree bench: no value for $n (see ngspice.err)" }
        if {[string match vh* $n] && [dict get $r $n] < [cfg th_hi] * $vdd} {
            error "$name $corner: tree bench: a clock node at [format %.3f [dict get $r $n]] V before CLK falls (window too short)"
        }
    }
    set vmin [tcl::mathfunc::min {*}[lmap c $m { expr {[string match vh* [lindex $c 2]] ? [dict get $r [lindex $c 2]] : $vdd} }]]
    # pulse 0 only writes the flip-flops: the tables take pulses 1..n
    set out {}
    set j 0
    foreach n [dict keys $nodes] {
        set d {}
        foreach {key pre} {ins_r ir ins_f if tr_r sr tr_f sf} {
            dict set d $key [lmap k [lrange [iota [llength $tk]] 1 end] { expr {[dict get $r ${pre}${j}_$k] * 1e9} }]
        }
        dict set d ffs [dict get $nodes $n]
        dict set out nodes $n $d
        incr j
    }
    set ks [lrange [iota [llength $tk]] 1 end]
    # each pulse's edges: rise between the CLK pin's rise and fall starts,
    # fall from there to the next pulse (or the end)
    dict set out shapes [lmap k $ks {
        set t0 [lindex $tk $k]; set t1 [lindex $fk $k]
        set t2 [expr {$k + 1 < [llength $tk] ? [lindex $tk $k+1] : $tend}]
        dict create rise [edge_shape $wave $t0 $t1 rise] fall [edge_shape $wave $t1 $t2 fall]
    }]
    # energies (pJ) drawn from VPWR (i < 0 when delivered); CLK charge (pC)
    dict set out e_hi [lmap k $ks { expr {-$vdd * [dict get $r ehi$k] * 1e12} }]
    dict set out e_lo [lmap k $ks { expr {-$vdd * [dict get $r elo$k] * 1e12} }]
    set kc [expr {[lindex [cfg cin_point] 0] + 1}]
    dict set out cin_r [expr {abs([dict get $r qhi$kc]) / $vdd * 1e12}]
    dict set out cin_f [expr {abs([dict get $r qlo$kc]) / $vdd * 1e12}]
    dict set out vhigh_min $vmin
    return $out
}
# One edge of a recorded waveform {t f ...} (ns, level / VDD) inside
# [ta, tb]: from its last point still at its start level to its first at
# its end level (within macro_edge_tol), resampled to macro_edge_pts points
# evenly in time, as {dt f ...} with dt from its 50 % crossing.
proc us::ch::edge_shape {wave ta tb dir} {
    set seg {}
    foreach {t f} $wave { if {$t >= $ta && $t <= $tb} { lappend seg $t $f } }
    set f0 [lindex $seg 1]; set f1 [lindex $seg end]
    set tol [cfg macro_edge_tol]
    set a 0; set z [expr {[llength $seg] - 2}]
    for {set i 0} {$i < [llength $seg]} {incr i 2} {
        if {abs([lindex $seg $i+1] - $f0) <= $tol} { set a $i }
        if {abs([lindex $seg $i+1] - $f1) <= $tol} { set z $i; break }
    }
    set seg [lrange $seg $a [expr {$z + 1}]]
    # dt from the crossing the arrivals are measured at
    set mid [cfg th_delay]
    set t50 ""
    for {set i 2} {$i < [llength $seg]} {incr i 2} {
        lassign [lrange $seg $i-2 $i+1] ta fa tb fb
        if {($fa - $mid) * ($fb - $mid) <= 0 && $fa != $fb} {
            set t50 [expr {$ta + ($mid - $fa) * ($tb - $ta) / ($fb - $fa)}]
            break
        }
    }
    if {$t50 eq ""} { error "us::char: no $dir edge in the recorded clock between $ta and $tb ns" }
    set n [cfg macro_edge_pts]
    set ts [lindex $seg 0]; set te [lindex $seg end-1]
    set out {}; set i 0
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$ts + ($te - $ts) * $k / ($n - 1.0)}]
        while {$i < [llength $seg] - 4 && [lindex $seg $i+2] < $x} { incr i 2 }
        lassign [lrange $seg $i $i+3] ta fa tb fb
        set f [expr {$tb > $ta ? $fa + ($fb - $fa) * ($x - $ta) / ($tb - $ta) : $fb}]
        lappend out [format %.5f [expr {$x - $t50}]] [format %.5f $f]
    }
    return $out
}
proc us::ch::iota {n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $i }; return $l }
proc us::ch::median {l} {
    set s [lsort -real $l]; set n [llength $s]
    return [expr {$n % 2 ? [lindex $s [expr {$n / 2}]] : ([lindex $s [expr {$n/2 - 1}]] + [lindex $s [expr {$n/2}]]) / 2.0}]
}

# ------------------------------------------------------------ the macro
proc us::ch::run_macro {name corner} {
    set cin [corner $corner]
    set vdd [dict get $cin vdd]
    set fs [macro_require $name]
    set fig [read_figures [dict get $fs figures]]
    set ffcell [fullname [dict get $fig cell]]
    set P [read_pex [dict get $fs pex] $name]
    # the characterizations composed: the flip-flop's, and every cell's
    # leakage (at this corner)
    set cellsin [lsort -unique [lmap i [dict get $P insts] { lindex $i 2 }]]
    foreach c $cellsin {
        set f [file join [outdir] char $corner $c.tbl]
        if {![file isfile $f]} {
            error "macro '$name' at $corner needs the characterization of $c (no $f): run us::char $c -corners $corner first"
        }
        set TB($c) [read_tbl $f]
    }
    set FT $TB($ffcell)
    set out [file join [outdir] char $corner $name.tbl]
    set rundir [file join [outdir] char $corner $name.run]
    file mkdir $rundir
    set t0 [::tcl::clock::milliseconds]
    variable nsim {tran 0 op 0}
    set slews [cfg slews]
    set loads [dict get $FT index_2]
    set nb [dict get $fig bits]
    # 1. the tree
    set tree [macro_tree $name $corner $cin $P $ffcell $rundir]
    # per bit: its flip-flop's clock node's figures
    dict for {n d} [dict get $tree nodes] {
        foreach ff [dict get $d ffs] {
            if {![regexp {^ff_(\d+)$} $ff -> b]} { error "$name: flip-flop instance '$ff' is not ff_<bit>" }
            set arr($b) $d
        }
    }
    if {[array size arr] != $nb} { error "$name: [array size arr] flip-flops on the tree, $nb bits" }
    # the flip-flop's bench, driven by the clock edges recorded in the
    # macro (us::ch::clkshape): clock-to-Q, setup and hold; its Q loaded
    # with the table's load plus the median Q wire, and each bit's own wire
    # and transition added from the flip-flop's tables (the difference
    # between its entries at the bit's and at the median's)
    set push [us::spec limits liberty ff_push]
    set i1 [dict get $FT index_1]; set i2 $loads
    set ci [dict get $FT cons_index]
    set cidx [lmap s $ci { lsearch -exact -real $slews $s }]
    set cload [dict get $FT cons_load]
    set cwq [median [lmap b [iota $nb] { wirecap $P Q\[$b\] }]]
    set fcls [classify [parse_v [dict get [require $ffcell {pex v}] v]]]
    lassign [parse_subckt [dict get [require $ffcell {pex}] pex]] fsub fports
    set frun [file join $rundir ff]
    file mkdir $frun
    set bench [ff_bench $ffcell $corner $cin [require $ffcell {pex v}] $fcls $fsub $fports $frun]
    foreach key {setup_rise setup_fall hold_rise hold_fall} { set cons($key) {} }
    set tabs {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    variable clkshape
    sp_open $frun
    try {
        sp "source bench.sp"
        # 2. the grid at the median clock: per CLK transition of the index
        # (its recorded edges), per Q load
        for {set i 0} {$i < [llength $slews]} {incr i} {
            set clkshape [lindex [dict get $tree shapes] $i]
            set trm($i) [median [lmap b [iota $nb] { lindex [dict get $arr($b) tr_r] $i }]]
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set c [expr {[lindex $loads $j] + $cwq}]
                set tr_est [expr {$i ? min($G(rise_transition,[expr {$i-1}],$j), $G(fall_transition,[expr {$i-1}],$j)) : [cfg r_drive] * [dict get $bench rfac] * ($c + [cfg c_self])}]
                set p [ff_point $bench $trm($i) $c [expr {max([cfg ff_tmax_min], $tr_est / [cfg tmax_div])}]]
                foreach t $tabs { set G($t,$i,$j) [dict get $p $t] }
            }
        }
        # 3. setup and hold: one flip-flop bisection per grid point with the
        # median arrival, transition and Q wire; the spread of arrivals
        # must stay inside the bisection's resolution
        foreach ic $cidx {
            set clkshape [lindex [dict get $tree shapes] $ic]
            set ins [lmap b [iota $nb] { lindex [dict get $arr($b) ins_r] $ic }]
            set spread [expr {([tcl::mathfunc::max {*}$ins] - [tcl::mathfunc::min {*}$ins]) * ($push - 1)}]
            if {$spread > [cfg ff_bisect_tol]} {
                error "$name $corner: clock arrivals spread [format %.4f [expr {$spread / ($push - 1)}]] ns at CLK transition [lindex $slews $ic]: more than one flip-flop bisection would be needed"
            }
            set insm [median $ins]
            set c [expr {$cload + $cwq}]
            # the cells' constraint settings (us/char_ff.tcl's run_ff): the
            # runs' step floor and the bisection bracketed about the
            # entries found so far
            set tmax [expr {max([cfg ff_cons_tmax_min], [lindex [dict get $FT rise_transition] $ic [lsearch -exact -real $loads $cload]] / [cfg tmax_div])}]
            foreach key {setup_rise setup_fall hold_rise hold_fall} { set cr($key) {} }
            foreach ds $ci {
                set W [expr {[ff_window $bench $c] + 2 * $ds / ([cfg th_hi] - [cfg th_lo])}]
                foreach {key v mode} {setup_rise 1 setup setup_fall 0 setup hold_rise 0 hold hold_fall 1 hold} {
                    lappend cr($key) [ff_constraint $bench $trm($ic) $ds $c $W $v $mode $tmax $insm [cons_guess $cons($key) $cr($key)]]
                }
            }
            foreach key {setup_rise setup_fall hold_rise hold_fall} { lappend cons($key) $cr($key) }
        }
        # the shortest CLK pulses at the reference transition, on linear
        # ramps of the flip-flops' transition (a recorded edge cannot be
        # narrowed): bisected at the flip-flop, then at the pin each bit's
        # arrivals move the edges (a high pulse is ins_f - ins_r wider at
        # the flip-flop, a low one as much narrower); the largest over the bits
        set clkshape {}
        set kc [lindex [cfg cin_point] 0]
        set insm [median [lmap b [iota $nb] { lindex [dict get $arr($b) ins_r] $kc }]]
        set c [expr {$cload + $cwq}]
        set tmax [expr {max([cfg ff_tmax_min], [lindex [dict get $FT rise_transition] $kc [lsearch -exact -real $loads $cload]] / [cfg tmax_div])}]
        foreach level {high low} sgn {-1 1} {
            set w [ff_pulse $bench $trm($kc) $c [ff_window $bench $c] $level $tmax $insm]
            set mpw($level) [tcl::mathfunc::max {*}[lmap b [iota $nb] {
                expr {$w + $sgn * ([lindex [dict get $arr($b) ins_f] $kc] - [lindex [dict get $arr($b) ins_r] $kc])} }]]
        }
    } finally { sp_close; set clkshape {} }
    # per bit: the grid + the arrival (delays), + the difference of the
    # flip-flop's table entries at the bit's transition and load and at
    # the median's, + 0.5 Cwire VDD^2 (energies)
    set Q {}
    for {set b 0} {$b < $nb} {incr b} {
        set cw [wirecap $P Q\[$b\]]
        set d $arr($b)
        set tb {}
        foreach t $tabs {
            set rows {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set ins [lindex [dict get $d ins_r] $i]; set tr [lindex [dict get $d tr_r] $i]
                set row {}
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set c [lindex $loads $j]
                    set v [expr {$G($t,$i,$j) + [interp $i1 $i2 [dict get $FT $t] $tr [expr {$c + $cw}]] \
                                 - [interp $i1 $i2 [dict get $FT $t] $trm($i) [expr {$c + $cwq}]]}]
                    if {$t in {cell_rise cell_fall}} { set v [expr {$v + $ins}] }
                    if {$t in {rise_power fall_power}} { set v [expr {$v + 0.5 * $cw * $vdd * $vdd}] }
                    lappend row [num $v]
                }
                lappend rows $row
            }
            dict set tb $t $rows
        }
        dict set tb wire [num $cw]
        dict set Q $b $tb
    }
    set D {}
    set dcr [dict get [dict get $FT inputs] [dict get $FT data] rise]
    set dcf [dict get [dict get $FT inputs] [dict get $FT data] fall]
    for {set b 0} {$b < $nb} {incr b} {
        set cw [wirecap $P D\[$b\]]
        set d [dict create wire [num $cw] rise [num [expr {$dcr + $cw}]] fall [num [expr {$dcf + $cw}]]]
        foreach key {setup_rise setup_fall hold_rise hold_fall} {
            set sgn [expr {[string match setup* $key] ? -1 : 1}]
            set rows {}
            foreach crow $cons($key) ic $cidx {
                set ins [lindex [dict get $arr($b) ins_r] $ic]
                lappend rows [lmap v $crow { num [expr {$v + $sgn * $ins}] }]
            }
            dict set d $key $rows
        }
        dict set D $b $d
    }
    # 4. leakage: each instance's cell's, in the state a held CLK low gives
    set leak 0.0
    foreach i [dict get $P insts] {
        set c [lindex $i 2]
        set lk [dict get $TB($c) leakage]
        if {[dict get $TB($c) kind] eq "arc"} {
            # a clock buffer with its input low
            set v [dict get $lk "![dict get $TB($c) related]"]
        } else {
            set s 0.0; foreach {w v} $lk { set s [expr {$s + $v}] }
            set v [expr {[llength $lk] ? $s / ([llength $lk] / 2) : 0.0}]
        }
        set leak [expr {$leak + $v}]
    }
    # the tree's figures at the reference CLK transition (the cin point)
    set kc [lindex [cfg cin_point] 0]
    foreach e {r f} {
        set ins [lmap b [iota $nb] { lindex [dict get $arr($b) ins_$e] $kc }]
        dict set TR ins_${e}_min [num [tcl::mathfunc::min {*}$ins]]
        dict set TR ins_${e}_max [num [tcl::mathfunc::max {*}$ins]]
        dict set TR skew_$e [num [expr {[tcl::mathfunc::max {*}$ins] - [tcl::mathfunc::min {*}$ins]}]]
    }
    dict set TR slew [lindex $slews $kc]
    # the lowest level a clock node reached before CLK fell (V)
    dict set TR vhigh_min [format %.3f [dict get $tree vhigh_min]]
    dict set TR arrival [lmap b [iota $nb] { list [lindex [dict get $arr($b) ins_r] $kc] [lindex [dict get $arr($b) ins_f] $kc] }]
    set T [dict create format 1 cell $name corner $corner \
               conditions [dict create lib [dict get $cin lib] vdd $vdd temp [dict get $cin temp]] \
               kind macro bits $nb flop $ffcell area [lef_area [dict get $fs lef]] pg_pins {VPWR VGND} \
               clock CLK index_1 $slews index_2 $loads ref [cfg cin_point] cons_index $ci cons_load $cload \
               clk [dict create rise [num [dict get $tree cin_r]] fall [num [dict get $tree cin_f]] \
                        rise_power [lmap v [dict get $tree e_hi] { num $v }] fall_power [lmap v [dict get $tree e_lo] { num $v }] \
                        max_transition [lindex $slews end] \
                        min_pulse_width_high [num $mpw(high)] min_pulse_width_low [num $mpw(low)]] \
               d_power [lmap v [dict get $FT pin_power [dict get $FT data]] { num $v }] \
               max_capacitance [lindex $loads end] leakage [num $leak] tree $TR Q $Q D $D]
    dict set T sims $nsim
    set txt "# us::char table (Tcl dict); generated by us/char_macro.tcl, do not edit\n"
    dict for {k v} $T { append txt "$k [list $v]\n" }
    writefile $out $txt
    set dt [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]
    writefile [file join [outdir] char $corner $name.log] \
        [format "%s %s: %d simulations (%d tran) in %.1f s\n" $name $corner [dict get $nsim tran] [dict get $nsim tran] $dt]
    return $out
}
