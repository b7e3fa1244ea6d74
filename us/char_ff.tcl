# Characterization of the flip-flops (sourced by us/char.tcl): ngspice on
# the extracted netlist with parasitic caps, the same pipe and conventions
# as the row cells, and the Liberty groups of a positive-edge D flip-flop.
#
# Definitions (also written into the Liberty header):
#  * clock-to-Q (cell_rise/cell_fall vs CLK transition x Q load): 50 % CLK
#    rise to 50 % Q, D settled half a clock phase before the edge; Q
#    transition 20-80 %.
#  * setup / hold by the thesis's definition (section 4.3): the data edge
#    moves toward the clock edge until clock-to-Q has grown to ff_push (1.2,
#    the spec's limits liberty ff_push: the checks judge by the same factor)
#    times its relaxed value (or the wrong value is captured), bisected to
#    ff_bisect_tol.  Setup: D changes to the new value ts before CLK (50 %
#    to 50 %).  Hold: D leaves the captured value th after CLK.  Tables vs
#    CLK transition (index_1) x D transition (index_2), at the ff_cons_load
#    point of the load index.  Liberty's rise_constraint of hold_rising is
#    the case where D rises after the edge (a captured 0 must survive).
#  * energies from one seven-period bench per grid point (windows k = one
#    clock period from the start of CLK rise k):
#      w0 capture 0 (init), D rises late in the low phase
#      w1 Q rises               w4 Q falls
#      w2 clock only, D = Q = 1 w5 clock only, D = Q = 0
#      w3 D falls late in w3    w6 D rises late in w6
#    Q rise_power = E(w1) - E(w2) - 0.5 C VDD^2, fall_power = E(w4) - E(w5)
#    - 0.5 C VDD^2; CLK rise/fall_power = energy of the high / low half of
#    the clock-only windows (mean of w2 and w5); D rise/fall_power = the
#    low half of w6 / w3 minus that of w5 / w2.  Scalars for CLK and D.
#  * input capacitance = source charge over the edge and its half phase / VDD.
#  * leakage = VDD * mean supply current, CLK low, over the last tenth of a
#    long hold (ff_leak_hold) after capturing 1, then 0 (ff_leak).  Not in
#    the seven-period bench: a clock phase later the current still carries
#    the tail of the stack nodes charging (dice_tspc_1: 670 nW one
#    nanosecond after CLK falls, 0.5 nW settled).

# the flip-flop's ports from its Verilog model: always @(posedge CLK) q <= D
proc us::ch::ff_ports {v} {
    if {![dict exists $v ff]} { return {} }
    lassign [dict get $v ff] clk state d
    set outs [dict get $v outs]
    if {[llength $outs] != 1 || [dict get $v assign [lindex $outs 0]] ne $state} {
        error "flip-flop model: output must be assigned the state $state"
    }
    return [list kind ff clk $clk d $d out [lindex $outs 0]]
}

# The clock edges a macro's flip-flops see (us/char_macro.tcl): when set, a
# dict {rise {dt f ...} fall {dt f ...}}, each edge as simulated at the
# flip-flops' CLK pins in the macro (dt ns from its 50 % crossing, f its
# level / VDD), which ff_tran draws in place of the linear CLK ramps, each
# with its 50 % crossing where the ramp's is.  Empty: ramps (a cell alone).
namespace eval us::ch { variable clkshape {} }

# one ff bench run.  Times in ns.  clk: list of edge-rise start times (each
# high for W after its ramp; W may be a list, one per edge); dpts: PWL of D
# as {t v01 ...} points.
proc us::ch::ff_tran {vdd cslew dslew cpf clkstarts W dpts tstop tmax meas} {
    variable clkshape
    set ns 1e-9
    set cr [expr {$cslew / ([cfg th_hi] - [cfg th_lo])}]
    set pts [list 0 0]
    set Ws [expr {[llength $W] > 1 ? $W : [lrepeat [llength $clkstarts] $W]}]
    foreach t $clkstarts W $Ws {
        if {![llength $clkshape]} {
            lappend pts [expr {$t*$ns}] 0 [expr {($t+$cr)*$ns}] $vdd \
                [expr {($t+$cr+$W)*$ns}] $vdd [expr {($t+2*$cr+$W)*$ns}] 0
            continue
        }
        # the recorded edges about the ramps' 50 % times; a point not after
        # the one before it is dropped (the first edge's foot, at 0)
        foreach {m e} [list [expr {$t + $cr / 2}] rise [expr {$t + 1.5 * $cr + $W}] fall] {
            foreach {dt f} [dict get $clkshape $e] {
                set x [expr {($m + $dt) * $ns}]
                if {$x > [lindex $pts end-1]} { lappend pts $x [expr {$f * $vdd}] }
            }
        }
    }
    sp "alter @vclk_m\[pwl\] = \[ [pwl $pts] \]"
    set dp {}
    foreach {t v} $dpts { lappend dp [expr {$t*$ns}] [expr {$v*$vdd}] }
    sp "alter @vd_m\[pwl\] = \[ [pwl $dp] \]"
    if {$cpf ne ""} { sp "alter C_m [format %.6g [expr {$cpf * 1e-12}]]" }
    tran [expr {$tmax*$ns}] [expr {($tstop + 0.01)*$ns}]
    set r [meas $meas]
    sp "destroy all"
    return $r
}
# D waveform: level v0 until t1 (50 % crossing), v1 until t2, v0 after
proc us::ch::dwave {dslew v0 t1 v1 {t2 ""}} {
    set dr [expr {$dslew / ([cfg th_hi] - [cfg th_lo])}]
    set p [list 0 $v0 [expr {$t1 - $dr/2}] $v0 [expr {$t1 + $dr/2}] $v1]
    if {$t2 ne ""} { lappend p [expr {$t2 - $dr/2}] $v1 [expr {$t2 + $dr/2}] $v0 }
    return $p
}
proc us::ch::fmt_t {t} { format %.6g [expr {$t * 1e-9}] }

# settle window W (ns) for a load: the arc benches' guess plus the
# flip-flop's own clock-to-Q allowance
proc us::ch::ff_window {b c} {
    set tau [expr {[cfg r_drive] * [dict get $b rfac] * ($c + [cfg c_self])}]
    return [expr {[cfg w_base] + [cfg ff_w_cq] * [dict get $b rfac] + [cfg w_tau] * $tau}]
}

# settled leakage (nW) with Q = 1 and Q = 0: capture 1, hold CLK low for
# ff_leak_hold ns, capture 0, hold again; the mean supply current over the
# last tenth of each hold.  The step ceiling is a tenth of the hold's
# measured stretch: the solver's own error control sets the steps at the edges.
proc us::ch::ff_leak {b} {
    set vdd [dict get $b vdd]
    set cs [lindex [cfg slews] [lindex [cfg cin_point] 0]]
    set c [lindex [dict get [cfg loads] [dict get $b drive]] [lindex [cfg cin_point] 1]]
    set H [cfg ff_leak_hold]
    set W [ff_window $b $c]
    set t0 [cfg t_lead]; set t1 [expr {$t0 + $H}]
    # D = 1 before the first edge, 0 from the middle of the first hold
    set d [dwave $cs 1 [expr {$t0 + $H / 2.0}] 0]
    set m {}
    foreach {nm q tend} [list i1 1 $t1 i0 0 [expr {$t1 + $H}]] {
        lappend m "meas tran $nm avg i(vsup_m) from=[fmt_t [expr {$tend - $H / 10.0}]] to=[fmt_t $tend]"
        lappend m "meas tran v$nm find v(out_m) at=[fmt_t $tend]"
    }
    set r [ff_tran $vdd $cs $cs $c [list $t0 $t1] $W $d [expr {$t1 + $H}] [expr {$H / 100.0}] $m]
    set tol [expr {[cfg settle_tol] * $vdd}]
    foreach {nm want} [list vi1 $vdd vi0 0] {
        if {![dict exists $r $nm] || abs([dict get $r $nm] - $want) > $tol} {
            error "[dict get $b name] [dict get $b corner]: leakage bench did not hold Q=[expr {$want > 0}] (see ngspice.err)"
        }
    }
    return [list [expr {abs([dict get $r i1]) * $vdd * 1e9}] [expr {abs([dict get $r i0]) * $vdd * 1e9}]]
}

# the seven-period bench at one (CLK slew, load) point; returns figures
proc us::ch::ff_point {b cslew c tmax} {
    set vdd [dict get $b vdd]
    set h [expr {[cfg th_delay] * $vdd}]
    set lo [expr {[cfg th_lo] * $vdd}]; set hi [expr {[cfg th_hi] * $vdd}]
    set dslew [lindex [cfg slews] [lindex [cfg cin_point] 0]]
    set cr [expr {$cslew / ([cfg th_hi] - [cfg th_lo])}]
    set W [ff_window $b $c]
    for {set try 0} {$try < [cfg w_tries]} {incr try} {
        set P [expr {2 * ($cr + $W)}]
        set t0 [cfg t_lead]
        set tk {}
        for {set k 0} {$k <= 7} {incr k} { lappend tk [expr {$t0 + $k * $P}] }
        # mid-point of the high phase end (= fall start) of window k
        set fs {}
        foreach t $tk { lappend fs [expr {$t + $cr + $W}] }
        # D: rises late in w0 and w6, falls late in w3 (mid of the low phase)
        set late [expr {$P - $W / 2.0}]
        set d [list 0 0]
        foreach {k v0 v1} {0 0 1 3 1 0 6 0 1} {
            set tm [expr {[lindex $tk $k] + $late}]
            set dr [expr {$dslew / ([cfg th_hi] - [cfg th_lo])}]
            lappend d [expr {$tm - $dr/2}] $v0 [expr {$tm + $dr/2}] $v1
        }
        set m {}
        foreach {nm k dir} {cq_r 1 rise cq_f 4 fall} {
            set td [fmt_t [lindex $tk $k]]
            lappend m "meas tran $nm trig v(clk_m) val=$h td=$td rise=1 targ v(out_m) val=$h td=$td $dir=1"
            set a [expr {$dir eq "rise" ? $lo : $hi}]; set z [expr {$dir eq "rise" ? $hi : $lo}]
            lappend m "meas tran tr_$dir trig v(out_m) val=$a td=$td $dir=1 targ v(out_m) val=$z td=$td $dir=1"
        }
        # energy of the high (a) and low (b) half of every window
        for {set k 1} {$k <= 6} {incr k} {
            lappend m "meas tran ea$k integ i(vsup_m) from=[fmt_t [lindex $tk $k]] to=[fmt_t [lindex $fs $k]]"
            lappend m "meas tran eb$k integ i(vsup_m) from=[fmt_t [lindex $fs $k]] to=[fmt_t [lindex $tk [expr {$k+1}]]]"
        }
        # input charges: CLK rise of w2 (to its fall), D edges of w3 / w6
        lappend m "meas tran qc integ i(visc_m) from=[fmt_t [lindex $tk 2]] to=[fmt_t [lindex $fs 2]]"
        lappend m "meas tran qdf integ i(visd_m) from=[fmt_t [lindex $fs 3]] to=[fmt_t [lindex $tk 4]]"
        lappend m "meas tran qdr integ i(visd_m) from=[fmt_t [lindex $fs 6]] to=[fmt_t [lindex $tk 7]]"
        # settled levels and static currents at the end of the windows
        foreach {nm k} {v1 2 v2 3 v4 5 v5 6} {
            lappend m "meas tran $nm find v(out_m) at=[fmt_t [expr {[lindex $tk $k] - 0.001}]]"
        }
        set r [ff_tran $vdd $cslew $dslew $c [lrange $tk 0 6] $W $d [lindex $tk 7] $tmax $m]
        set ok 1
        foreach n [concat cq_r cq_f tr_rise tr_fall qc qdf qdr v1 v2 v4 v5 \
                       {*}[lmap k {1 2 3 4 5 6} {list ea$k eb$k}]] {
            if {![dict exists $r $n]} { set ok 0 }
        }
        set tol [expr {[cfg settle_tol] * $vdd}]
        if {$ok} {
            foreach {n want} [list v1 $vdd v2 $vdd v4 0 v5 0] {
                if {abs([dict get $r $n] - $want) > $tol} { set ok 0 }
            }
        }
        if {$ok} break
        set W [expr {2 * $W}]
    }
    if {!$ok} {
        error "[dict get $b name] [dict get $b corner]: no complete flip-flop measurement (Q not settled or transient failed, see ngspice.err) at CLK slew $cslew ns, load $c pF, window $W ns"
    }
    # energies (J): supply current i(vsup) < 0 when delivered
    foreach k {1 2 3 4 5 6} {
        set E(a$k) [expr {-$vdd * [dict get $r ea$k]}]
        set E(b$k) [expr {-$vdd * [dict get $r eb$k]}]
    }
    set sw [expr {0.5 * $c * 1e-12 * $vdd * $vdd}]
    set pj 1e12
    return [dict create \
        cell_rise [expr {[dict get $r cq_r] * 1e9}] cell_fall [expr {[dict get $r cq_f] * 1e9}] \
        rise_transition [expr {[dict get $r tr_rise] * 1e9}] fall_transition [expr {[dict get $r tr_fall] * 1e9}] \
        rise_power [expr {($E(a1) + $E(b1) - $E(a2) - $E(b2) - $sw) * $pj}] \
        fall_power [expr {($E(a4) + $E(b4) - $E(a5) - $E(b5) - $sw) * $pj}] \
        clk_rise_power [expr {($E(a2) + $E(a5)) / 2 * $pj}] clk_fall_power [expr {($E(b2) + $E(b5)) / 2 * $pj}] \
        d_rise_power [expr {($E(b6) - $E(b5)) * $pj}] d_fall_power [expr {($E(b3) - $E(b2)) * $pj}] \
        cin_clk [expr {abs([dict get $r qc]) / $vdd * 1e12}] \
        cin_d_rise [expr {abs([dict get $r qdr]) / $vdd * 1e12}] cin_d_fall [expr {abs([dict get $r qdf]) / $vdd * 1e12}] \
        W $W]
}

# one constraint trial: capture v at the edge of w1 with D given by dpts;
# returns the clock-to-Q (ns) towards v, or "" when v was not captured and
# held to the end (CLK fall and half the low phase after it)
proc us::ch::ff_capture {b cslew dslew c W v dmode tx tmax} {
    set cr [expr {$cslew / ([cfg th_hi] - [cfg th_lo])}]
    set P [expr {2 * ($cr + $W)}]
    set t0 [cfg t_lead]
    set t1 [expr {$t0 + $P}]
    # 50 % of CLK rise 1
    set e1 [expr {$t1 + [cfg th_delay] * $cr}]
    set nv [expr {1 - $v}]
    switch -- $dmode {
        setup { set d [dwave $dslew $nv [expr {$e1 - $tx}] $v] }
        hold  { set d [dwave $dslew $nv [expr {$e1 - $W / 2.0}] $v [expr {$e1 + $tx}]] }
        ref   { set d [dwave $dslew $nv [expr {$e1 - $W / 2.0}] $v] }
    }
    set tend [expr {$t1 + 2 * $cr + 1.5 * $W}]
    return [ff_capture_run $b $cslew $dslew $c [list $t0 $t1] $W $d $tend $tmax $v \
                "CLK slew $cslew, D slew $dslew, $dmode $tx ns"]
}
# the capture at the edge starting at the last of clkstarts: its
# clock-to-Q (ns) towards v, or "" when v was not captured and held to tend;
# an error (naming what) when Q did not hold the other value before it
proc us::ch::ff_capture_run {b cslew dslew c clkstarts W d tend tmax v what} {
    set vdd [dict get $b vdd]
    set h [expr {[cfg th_delay] * $vdd}]
    set t1 [lindex $clkstarts end]
    set nv [expr {1 - $v}]
    set dir [expr {$v ? "rise" : "fall"}]
    set td [fmt_t $t1]
    set m [list "meas tran cq trig v(clk_m) val=$h td=$td rise=1 targ v(out_m) val=$h td=$td $dir=1" \
               "meas tran q0 find v(out_m) at=[fmt_t [expr {$t1 - 0.001}]]" \
               "meas tran qe find v(out_m) at=[fmt_t $tend]"]
    set r [ff_tran $vdd $cslew $dslew $c $clkstarts $W $d $tend $tmax $m]
    set tol [expr {[cfg settle_tol] * $vdd}]
    if {![dict exists $r q0] || abs([dict get $r q0] - $nv * $vdd) > $tol} {
        error "[dict get $b name] [dict get $b corner]: Q did not start at $nv before the test edge ($what)"
    }
    if {![dict exists $r cq] || ![dict exists $r qe] || abs([dict get $r qe] - $v * $vdd) > $tol} { return "" }
    return [expr {[dict get $r cq] * 1e9}]
}

# bisect the setup (or hold) time for capturing v: the smallest tx whose
# clock-to-Q is at most ff_push times the relaxed one.  ins: a clock
# insertion delay (ns) before this flip-flop, counted in the clock-to-Q the
# push is judged on (a macro's CLK pin to Q, us/char_macro.tcl): the limit
# is ff_push x (ins + relaxed) - ins; 0 for the cell alone
proc us::ch::ff_constraint {b cslew dslew c W v mode tmax {ins 0} {guess ""}} {
    set ref [ff_capture $b $cslew $dslew $c $W $v ref "" $tmax]
    if {$ref eq ""} { error "[dict get $b name] [dict get $b corner]: relaxed capture of $v failed (CLK slew $cslew, D slew $dslew)" }
    set lim [expr {[us::spec limits liberty ff_push] * ($ref + $ins) - $ins}]
    set half [expr {$W / 2.0}]
    set what "[dict get $b name] [dict get $b corner]: $mode of $v not bracketed by ±[format %.3f $half] ns (CLK slew $cslew, D slew $dslew)"
    if {$guess eq ""} {
        set pass $half
        set fail [expr {-$half}]
        foreach {x want} [list $pass 1 $fail 0] {
            set cq [ff_capture $b $cslew $dslew $c $W $v $mode $x $tmax]
            set ok [expr {$cq ne "" && $cq <= $lim}]
            if {$ok != $want} { error $what }
        }
    } else {
        # a neighbouring entry's value: bracket it by ff_bracket either
        # side, the step doubled outward until bracketed, at most to ±W/2
        set guess [expr {min(max($guess, -$half), $half)}]
        set fail ""
        set h [cfg ff_bracket]
        while {1} {
            set x [expr {min($guess + $h, $half)}]
            set cq [ff_capture $b $cslew $dslew $c $W $v $mode $x $tmax]
            if {$cq ne "" && $cq <= $lim} { set pass $x; break }
            if {$x >= $half} { error $what }
            set fail $x
            set h [expr {2 * $h}]
        }
        set h [cfg ff_bracket]
        while {$fail eq ""} {
            set x [expr {max($guess - $h, -$half)}]
            set cq [ff_capture $b $cslew $dslew $c $W $v $mode $x $tmax]
            if {$cq eq "" || $cq > $lim} { set fail $x; break }
            if {$x <= -$half} { error $what }
            set pass $x
            set h [expr {2 * $h}]
        }
    }
    while {$pass - $fail > [cfg ff_bisect_tol]} {
        set x [expr {($pass + $fail) / 2.0}]
        set cq [ff_capture $b $cslew $dslew $c $W $v $mode $x $tmax]
        if {$cq ne "" && $cq <= $lim} { set pass $x } else { set fail $x }
    }
    return $pass
}

# the shortest CLK pulse (50 % to 50 %, ns) of the given level, high or
# low, with which the flip-flop still captures each value with clock-to-Q
# at most ff_push x (ins + relaxed) - ins (ins as ff_constraint's) and
# holds it: high, the capturing edge's high phase; low, the low phase
# between a capture of the other value and the capturing edge.  The larger
# over the two values, bisected to ff_bisect_tol between W and the
# narrowest pulse the CLK ramps make (a triangle, as wide at 50 % as one
# ramp is long): when that one passes, it is the figure (the flip-flop
# needs no more; narrower is not tested).
proc us::ch::ff_pulse {b cslew c W level tmax {ins 0}} {
    set cr [expr {$cslew / ([cfg th_hi] - [cfg th_lo])}]
    set worst $cr
    foreach v {0 1} {
        set ref [ff_pulse_trial $b $cslew $c $W $level $v $W $tmax]
        if {$ref eq ""} { error "[dict get $b name] [dict get $b corner]: capture of $v with a $level phase of $W ns failed" }
        set lim [expr {[us::spec limits liberty ff_push] * ($ref + $ins) - $ins}]
        set cq [ff_pulse_trial $b $cslew $c $W $level $v $cr $tmax]
        if {$cq ne "" && $cq <= $lim} continue
        set pass $W; set fail $cr
        while {$pass - $fail > [cfg ff_bisect_tol]} {
            set w [expr {($pass + $fail) / 2.0}]
            set cq [ff_pulse_trial $b $cslew $c $W $level $v $w $tmax]
            if {$cq ne "" && $cq <= $lim} { set pass $w } else { set fail $w }
        }
        set worst [expr {max($worst, $pass)}]
    }
    return $worst
}
# one pulse trial: the clock-to-Q (ns) of capturing v with the tested phase
# w ns wide at 50 %, or "" when v was not captured and held
proc us::ch::ff_pulse_trial {b cslew c W level v w tmax} {
    set cr [expr {$cslew / ([cfg th_hi] - [cfg th_lo])}]
    set nv [expr {1 - $v}]
    set t0 [cfg t_lead]
    # the tested phase's flat part (its ramps count half each at 50 %; w is
    # at least one ramp)
    set flat [expr {$w - $cr}]
    if {$level eq "high"} {
        # edge 0 writes nv, D goes to v in the low phase, edge 1 (high for w)
        set t1 [expr {$t0 + 2 * ($cr + $W)}]
        set Ws [list $W $flat]
        set dm [expr {$t0 + 2 * $cr + 1.5 * $W}]
    } else {
        # edge 0 captures nv, D goes to v half-way through its high phase,
        # CLK low for w, edge 1
        set t1 [expr {$t0 + 2 * $cr + $W + $flat}]
        set Ws [list $W $W]
        set dm [expr {$t0 + $cr + $W / 2.0}]
    }
    set d [dwave $cslew $nv $dm $v]
    set tend [expr {$t1 + 2 * $cr + 2 * $W}]
    return [ff_capture_run $b $cslew $cslew $c [list $t0 $t1] $Ws $d $tend $tmax $v "$level pulse $w ns"]
}

# The flip-flop bench deck in rundir (bench.sp, .spiceinit): bench m, the
# DUT on supply vdd_m, CLK and D from PWL sources through 0 V sense sources,
# lumped load C_m on Q.  Returns the bench constants ff_point and
# ff_constraint take.
proc us::ch::ff_bench {name corner cin fs cls sub ports rundir} {
    set vdd [dict get $cin vdd]
    lassign [fn_drive $name] fn drive
    set clk [dict get $cls clk]; set dpin [dict get $cls d]; set q [dict get $cls out]
    set deck [deck_head $name $corner $cin $rundir]
    append deck ".include \"[dict get $fs pex]\"\n"
    append deck "Vsup_m vdd_m 0 dc $vdd\n"
    append deck "Vclk_m clks_m 0 pwl(0 0 1 0)\nVisc_m clks_m clk_m 0\n"
    append deck "Vd_m ds_m 0 pwl(0 0 1 0)\nVisd_m ds_m d_m 0\n"
    append deck "[inst Xdut $sub $ports vdd_m [dict create $clk clk_m $dpin d_m $q out_m]]\n"
    append deck "C_m out_m 0 1f\n.end\n"
    writefile [file join $rundir bench.sp] $deck
    writefile [file join $rundir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set rfac [expr {1.8 / $vdd * ($corner eq "tt" ? 1.0 : 1.5)}]
    return [dict create name $name corner $corner vdd $vdd drive $drive rfac $rfac]
}

# a first guess for the next constraint entry from those found (rows: the
# CLK slews done, row: this one so far): the entry before it in the row,
# moved by the step the row before took there; "" for the first entry (or
# ff_bracket 0)
proc us::ch::cons_guess {rows row} {
    if {[cfg ff_bracket] <= 0} { return "" }
    set j [llength $row]
    if {![llength $rows]} { return [expr {$j ? [lindex $row end] : ""}] }
    set up [lindex $rows end $j]
    if {!$j} { return $up }
    return [expr {[lindex $row end] + $up - [lindex $rows end [expr {$j - 1}]]}]
}

proc us::ch::run_ff {T name corner cin fs cls sub ports rundir} {
    set vdd [dict get $cin vdd]
    lassign [fn_drive $name] fn drive
    set clk [dict get $cls clk]; set dpin [dict get $cls d]; set q [dict get $cls out]
    set slews [cfg slews]
    set loads [dict get [cfg loads] $drive]
    set b [ff_bench $name $corner $cin $fs $cls $sub $ports $rundir]
    set tabs {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    sp_open $rundir
    try {
        sp "source bench.sp"
        foreach t $tabs { set tab($t) {} }
        set ci [cfg cin_point]
        for {set i 0} {$i < [llength $slews]} {incr i} {
            foreach t $tabs { set row($t) {} }
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set c [lindex $loads $j]
                # step ceiling: the Q transition one slew lower (first row: tau)
                set tr_est [expr {$i ? $prevtr($j) : [cfg r_drive] * [dict get $b rfac] * ($c + [cfg c_self])}]
                set tmax [expr {max([cfg ff_tmax_min], $tr_est / [cfg tmax_div])}]
                set p [ff_point $b [lindex $slews $i] $c $tmax]
                set prevtr($j) [expr {min([dict get $p rise_transition], [dict get $p fall_transition])}]
                foreach t $tabs { lappend row($t) [num [dict get $p $t]] }
                if {$i == [lindex $ci 0] && $j == [lindex $ci 1]} { set pins $p }
            }
            foreach t $tabs { lappend tab($t) $row($t) }
        }
        lassign [ff_leak $b] lq1 lq0
        dict set pins leak_q1 $lq1; dict set pins leak_q0 $lq0
        # setup and hold on the constraint grid
        set ci [cfg ff_cons_idx]
        set c [lindex $loads [cfg ff_cons_load]]
        foreach key {setup_rise setup_fall hold_rise hold_fall} { set cons($key) {} }
        foreach ic $ci {
            set cs [lindex $slews $ic]
            set tmax [expr {max([cfg ff_cons_tmax_min], [lindex $tab(rise_transition) $ic [cfg ff_cons_load]] / [cfg tmax_div])}]
            foreach key {setup_rise setup_fall hold_rise hold_fall} { set r($key) {} }
            foreach id $ci {
                set ds [lindex $slews $id]
                # the D ramp must fit in half a phase on either side of the
                # edge: the bracket is +-W/2
                set W [expr {[ff_window $b $c] + 2 * $ds / ([cfg th_hi] - [cfg th_lo])}]
                # Liberty rise_constraint = D rising: setup captures 1,
                # hold protects a captured 0 from D rising after the edge
                foreach {key v mode} {setup_rise 1 setup setup_fall 0 setup hold_rise 0 hold hold_fall 1 hold} {
                    lappend r($key) [num [ff_constraint $b $cs $ds $c $W $v $mode $tmax 0 [cons_guess $cons($key) $r($key)]]]
                }
            }
            foreach key {setup_rise setup_fall hold_rise hold_fall} { lappend cons($key) $r($key) }
        }
    } finally { sp_close }
    dict set T clock $clk
    dict set T data $dpin
    dict set T outputs [dict create $q IQ]
    dict set T inputs [list $clk [dict create rise [num [dict get $pins cin_clk]] fall [num [dict get $pins cin_clk]]] \
                            $dpin [dict create rise [num [dict get $pins cin_d_rise]] fall [num [dict get $pins cin_d_fall]]]]
    dict set T pin_power [list $clk [list [num [dict get $pins clk_rise_power]] [num [dict get $pins clk_fall_power]]] \
                               $dpin [list [num [dict get $pins d_rise_power]] [num [dict get $pins d_fall_power]]]]
    # leakage to ff_leak_digits significant digits: a few nA averaged over
    # a long hold move in the 7th digit with the order Magic writes the
    # extracted capacitors in (seen between two clean builds)
    set lq {}
    foreach {when k} {"!CLK&!D&!IQ" leak_q0 "!CLK&D&IQ" leak_q1} {
        lappend lq $when [num [format %.[cfg ff_leak_digits]g [dict get $pins $k]]]
    }
    dict set T leakage $lq
    dict set T index_1 $slews
    dict set T index_2 $loads
    foreach t $tabs { dict set T $t $tab($t) }
    set cslews [lmap i $ci { lindex $slews $i }]
    dict set T cons_index $cslews
    dict set T cons_load [num $c]
    foreach key {setup_rise setup_fall hold_rise hold_fall} { dict set T $key $cons($key) }
    return $T
}
