# Characterization of the row cells (ngspice on the extracted netlist with
# parasitic caps) and the Liberty writer.  Part of the package (us/us.tcl
# sources it: the commands work in Magic's console) and plain tclsh, no
# Magic (scripts/char.tcl, scripts/specify.tcl, tests/libcheck.tcl):
#
#   source us/template.tcl; source us/char.tcl
#   us::char <cell> ?-corners {tt ss}? ?-load {inv_1 x5}?
#       -> build/char/<corner>/<lib>__<cell>.tbl  (one data file per corner)
#   us::liberty ?-out FILE? <corner> <cell> ?<cell> ...?
#       -> build/lib/<lib>__tt_025C_1v80.lib  (ss: <lib>__ss_100C_1v60.lib)
#
# <cell> may be given with or without the library prefix (inv_1 or
# us_hs333__inv_1), or as a function that has one drive (dice_tspc means
# dice_tspc_1).  Files are always named with the prefix.  Timing uses
# ::tcl::clock (Magic renames Tcl's clock to orig_clock).
#
# One ngspice process per (cell, corner), models loaded once in it, driven
# through a pipe (`ngspice -p`): every transient is an `alter` of the input
# PWL source and the load capacitor followed by `tran` and `meas`.
#
# Definitions used in the tables (all stated in the Liberty header too):
#  * input transition (index_1) = 20 %-80 % time of the input ramp; the ramp
#    is linear, so its 0-100 % time is slew / 0.6.
#  * delay = 50 % input to 50 % output; transition = 20 %-80 % of the output.
#  * load (index_2) = a lumped capacitor on the output, in pF.
#  * input capacitance = charge delivered by the ideal input source over the
#    input edge (and the settling that follows) / VDD, measured at the cin
#    point of the index grid (Miller charge included).  rise_capacitance from
#    the rising input edge, fall_capacitance from the falling one,
#    capacitance = their mean.
#  * internal energy per output transition (rise_power / fall_power, pJ) =
#    VDD * (charge drawn from VPWR+VPB over the edge's window, minus the
#    static current after the edge times the window) - 0.5 * Cload * VDD^2.
#    This is the kit's convention: the tool adds 0.5*C*V^2 per transition of
#    the net as switching power, so rise + fall internal energy is the whole
#    supply energy of one cycle minus C*V^2 (fall_power may be negative).
#  * leakage per input state = VDD * |DC current from VPWR+VPB| (nW);
#    cell_leakage_power = mean over the input states.

namespace eval us {
    # Every characterization choice lives here.
    # (corners and the model library are the spec's: spec/us_hs333.tcl)
    variable charcfg {
        # Liberty nom_process of every corner
        nom_process 1.0
        # index_1: input transition 20-80 % (ns), 7 points, all cells
        slews {0.01 0.025 0.06 0.15 0.35 0.7 1.5}
        # index_2: output load (pF), 7 points per drive strength
        loads {
            1  {0.0005 0.0012 0.003 0.007 0.017 0.04 0.1}
            2  {0.0005 0.0013 0.0035 0.009 0.022 0.058 0.15}
            4  {0.0005 0.0014 0.004 0.011 0.032 0.09 0.25}
            8  {0.0005 0.0015 0.0045 0.013 0.04 0.12 0.35}
            12 {0.0005 0.0016 0.005 0.015 0.045 0.14 0.45}
            16 {0.0005 0.0016 0.005 0.016 0.05 0.16 0.5}
        }
        # grid point (index_1 index_2, from 0) where input cap is measured
        cin_point {3 3}
        # slew index for the fanout cross-check (-load)
        fanout_slew 3
        load_default {inv_1 x5}
        # the corner whose characterization gives a cell's Verilog model its
        # specify block (us::ch::specify; the Makefile's .specify rule reads
        # build/char/tt)
        specify_corner tt
        # thresholds (fraction of VDD)
        th_delay 0.5  th_lo 0.2  th_hi 0.8
        # bench timing: first edge at t_lead (ns); each edge is followed by a
        # settle window (after the ramp) of w_base + w_tau * tau (+ w_buf for
        # two-stage cells), tau = r_drive/drive * (C + c_self*drive) (kOhm*pF
        # = ns), doubled up to w_tries times until the output has settled
        # within settle_tol*VDD of its rail
        t_lead 0.02  w_base 0.2  w_tau 6  r_drive 5.0  c_self 0.002
        w_buf 0.3  w_tries 5  settle_tol 0.005
        # transient step ceiling: tmax = max(tmax_min, tr/tmax_div), tr = the
        # smaller output transition measured at the same load one slew lower
        # (first row: tau / tmax_div); the row cells' arc benches take
        # tr/arc_tmax_div from the second row on (against tr/50: tr/20 moved
        # no delay or transition of inv_1, buf_16, clkbuf_16 at tt by more
        # than 0.2 %, with 2.4x fewer steps; tau, a poor guess at light
        # loads, keeps /50: at /12 4 ps transitions moved 1.1 %)
        tmax_div 50  tmax_min 0.0002  arc_tmax_div 20
        # the arc benches' input has a corner (flat both sides) i_bp ns before
        # each static-current sample: ngspice's backward-Euler step after it
        # ends the trapezoidal ringing that, at coarse steps, made the sample
        # +3e-7 A instead of -7e-9 A (inv_1 tt at 4.75 ps: an energy 4 % off;
        # the tr/50 steps too: clkbuf_1 ss energies up to 6.6 % off those at
        # tr/200); less than w_base
        i_bp 0.01
        # flip-flops (us/char_ff.tcl): clock-to-Q allowance in the settle
        # window (ns, tt; scaled like r_drive; the setup/hold push-out factor
        # is the spec's limits liberty ff_push), bisection resolution (ns),
        # constraint grid (slew indices, CLK x D; 2x2 keeps the 2-core make
        # test inside its hour) and its load (index_2 index)
        ff_w_cq 0.6  ff_bisect_tol 0.002
        ff_cons_idx {1 4}  ff_cons_load 3
        # step ceiling floor for the flip-flop benches (ns): their transients
        # are long.  (Not the solver's error control but this floor sets the
        # steps at Q's edges: a 10 ps floor moved msdff_1's tt Q transitions
        # by 4.6 %, 20 ps by 20 %.)
        ff_tmax_min 0.005
        # the setup/hold runs (cells and macros): 10 ps moved no entry of msdff_1 and
        # dice_tspc_1 (tt) by more than 1.5 ps (dice_tspc_1's hold of 1:
        # -0.1518 -> -0.1508 ns).  (A 20 ps floor was 3x faster and moved
        # msdff_1's by <= 5 ps, but put dice_tspc_1's tt hold of 1 at -0.158
        # ns, where libcheck's 2 ps bench captures 0.)
        ff_cons_tmax_min 0.01
        # the setup/hold bisection (cells and macros) starts +-ff_bracket ns about the
        # value the entries found so far predict, doubled outward until
        # bracketed (at most +-W/2, as without a guess): 216-221 runs instead
        # of 266 per flip-flop and corner, the same ff_bisect_tol
        ff_bracket 0.016
        # flip-flop leakage: CLK-low hold after each capture (ns).  dice_tspc_1's
        # stack-node tail: 400 nA 1 ns after CLK falls, 1.8 nA at 100 ns,
        # 0.27 nA settled (tt, extracted)
        ff_leak_hold 1000  ff_leak_digits 4
        # macros (us/char_macro.tcl): the tree bench's step ceiling (ns;
        # on the 16-bit macro at tt the arrival moved 0.1 ps from 2 to 5 ps,
        # 0.4 ps at 10, 1.7 ps at 20, and the column-to-column difference
        # less than 0.01 ps up to 10) and the time each clock level is held
        # after its ramp (ns at tt, scaled like r_drive): the flip-flops
        # settle well inside it
        macro_tmax 0.010  macro_w 1.0
        # the recorded clock edge the flip-flop benches draw: from its last
        # point within macro_edge_tol (x VDD) of its start level to its first
        # within it of its end level, resampled to macro_edge_pts points
        # (16 and 32 moved the 16-bit macro's clock-to-Q by 0.1 %; an ideal
        # ramp of the same 20-80 % time was 3-7 % fast against the whole
        # macro: the buffer's edge has a slow top)
        macro_edge_tol 0.002  macro_edge_pts 16
        # simulator options for every bench
        options {}
        # numbers written: times ns, caps pF, energies pJ, leakage nW
        fmt %.6f
    }
}
namespace eval us::ch {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the comments in charcfg are for the reader: drop them to get the dict
    set cfg {}
    foreach line [split $::us::charcfg \n] {
        if {![string match #* [string trimleft $line]]} { append cfg $line \n }
    }
    set ::us::charcfg [dict create {*}$cfg]
    unset cfg line
}
source [file join $us::ch::root us char_ff.tcl]
source [file join $us::ch::root us spec.tcl]
if {[info commands ::us::T] eq ""} {
    source [file join $us::ch::root us template.tcl]
}
# a tclsh script that sources this file alone gets the hs333 template; in
# the package (us/us.tcl sets us::package) the user's us::template chooses
if {$us::T eq "" && ![info exists ::us::package]} { us::template hs333 }
source [file join $us::ch::root us char_macro.tcl]

proc us::ch::cfg {key} { dict get $::us::charcfg $key }
proc us::ch::readfile {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
# write through a temp file and rename: no half-written file is ever left
proc us::ch::writefile {f text} {
    file mkdir [file dirname $f]
    set tmp $f.tmp[pid]
    set h [open $tmp w]
    fconfigure $h -translation lf
    puts -nonewline $h $text
    close $h
    file rename -force $tmp $f
}
proc us::ch::outdir {} {
    if {[info exists ::us::outdir]} { return $::us::outdir }
    return [file join $::us::ch::root build]
}
proc us::ch::num {v} {
    set s [format [cfg fmt] $v]
    if {[regexp {^-0\.0*$} $s]} { set s [string range $s 1 end] }
    return $s
}

# a corner of the spec as the characterizer names its fields: lib = model
# section, name = the Liberty's corner name
proc us::ch::corner {c} {
    set s [us::spec::corner $c]
    return [dict create lib [dict get $s models] vdd [dict get $s vdd] temp [dict get $s temp] \
                process [cfg nom_process] name [dict get $s lib]]
}
proc us::ch::fullname {cell} {
    set lib [::us::T lib]
    if {[string match ${lib}__* $cell]} { return $cell }
    return ${lib}__$cell
}
# A cell as a user names it: inv_1, us_hs333__inv_1, or a function that has
# one drive (dice_tspc -> us_hs333__dice_tspc_1; a function of several
# drives is an error listing them).  The functions and their drives are
# us/cells.tcl's: the package has them, a tclsh script gets them here when
# it names a function.  A name with a drive is the cell's name: its build
# files name it when they are missing (us::ch::require).
proc us::ch::resolve {cell} {
    set lib [::us::T lib]
    set short $cell
    if {[string match ${lib}__* $cell]} { set short [string range $cell [string length ${lib}__] end] }
    if {[regexp {_[0-9]+$} $short]} { return ${lib}__$short }
    if {![info exists ::us::functions]} { uplevel #0 [list source [file join $::us::ch::root us cells.tcl]] }
    if {![dict exists $::us::functions $short]} {
        error "unknown cell '$cell' (functions: [join [dict keys $::us::functions] {, }])"
    }
    set drives [dict keys [::us::${short}_defaults]]
    if {[llength $drives] != 1} {
        error "'$cell' has [llength $drives] drives ([join $drives {, }]): name one, e.g. ${short}_[lindex $drives 0]"
    }
    return ${lib}__${short}_[lindex $drives 0]
}
# the corners asked for, each one of the spec's, and the kit's models there;
# who: the command named in the error
proc us::ch::check_corners {who corners} {
    if {![info exists ::env(PDK_ROOT)] || [catch {modellib} ml] || ![file isfile $ml]} {
        error "$who: PDK_ROOT is not set or has no [us::spec kit pdk]/[us::spec kit models]"
    }
    if {![llength $corners]} { error "$who: no corner given" }
    foreach c $corners {
        if {[catch {corner $c} msg]} { error "$who: $msg" }
    }
    return $corners
}
# function and drive from the name: inv_12 -> inv 12
proc us::ch::fn_drive {name} {
    set short [string range $name [string length [::us::T lib]__] end]
    if {![regexp {^([a-z][a-z0-9_]*)_(\d+)$} $short -> fn d]} {
        error "cell '$name' is not <function>_<drive>"
    }
    return [list $fn $d]
}
proc us::ch::cellfiles {name} {
    set d [file join [outdir] cells $name]
    return [dict create pex [file join $d $name.pex.spice] v [file join $d $name.v] \
                lef [file join $d $name.lef]]
}
proc us::ch::require {name keys} {
    set fs [cellfiles $name]
    set miss {}
    foreach k $keys {
        if {![file isfile [dict get $fs $k]]} { lappend miss [dict get $fs $k] }
    }
    if {[llength $miss]} {
        error "cell '$name' has no build files: missing [join $miss {, }] (build it first: make, or us::cell in Magic)"
    }
    return $fs
}

# Verilog model -> dict ins outs assign {out expr}
proc us::ch::parse_v {file} {
    set ins {}; set outs {}; set asg {}
    foreach line [split [readfile $file] \n] {
        if {[regexp {^\s*input\s+(\w+)\s*;} $line -> p]} { lappend ins $p }
        if {[regexp {^\s*output\s+(\w+)\s*;} $line -> p]} { lappend outs $p }
        if {[regexp {^\s*assign\s+(\w+)\s*=\s*([^;]+);} $line -> o e]} {
            dict set asg $o [string trim $e]
        }
        if {[regexp {^\s*always\s*@\s*\(\s*posedge\s+(\w+)\s*\)\s*(\w+)\s*<=\s*(\w+)\s*;} $line -> c st d]} {
            set ff [list $c $st $d]
        }
    }
    set v [dict create ins $ins outs $outs assign $asg]
    if {[info exists ff]} { dict set v ff $ff }
    return $v
}
# first .subckt: name, ports, number of devices
proc us::ch::parse_subckt {file} {
    set name ""; set ports {}; set ndev 0; set in 0
    foreach line [split [readfile $file] \n] {
        if {!$in && [regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            foreach p $rest { if {[string first = $p] < 0} { lappend ports $p } }
            set in 1
        } elseif {$in && [regexp -nocase {^\s*\.ends} $line]} {
            break
        } elseif {$in && [regexp -nocase {^\s*[xm]} $line]} {
            incr ndev
        }
    }
    if {$name eq ""} { error "no .subckt in $file" }
    return [list $name $ports $ndev]
}
proc us::ch::lef_area {file} {
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [readfile $file] -> w h]} {
        error "no SIZE in $file"
    }
    return [format %.4f [expr {$w * $h}]]
}

# What the cell is, from its Verilog model:
#   arc   one input, one output, assign out = in | ~in
#   const no input, outputs assigned constants
#   none  no signal ports
#   ff    positive-edge D flip-flop (us/char_ff.tcl)
proc us::ch::classify {v} {
    set ins [dict get $v ins]; set outs [dict get $v outs]; set asg [dict get $v assign]
    set ff [ff_ports $v]
    if {[llength $ff]} { return $ff }
    if {![llength $ins] && ![llength $outs]} { return [list kind none] }
    if {![llength $ins]} {
        set fns {}
        foreach o $outs {
            if {![dict exists $asg $o]} { error "output $o has no assign" }
            switch -- [dict get $asg $o] {
                1'b1 { dict set fns $o 1 }
                1'b0 { dict set fns $o 0 }
                default { error "output $o: unsupported constant [dict get $asg $o]" }
            }
        }
        return [list kind const function $fns]
    }
    if {[llength $ins] != 1 || [llength $outs] != 1} {
        error "unsupported ports: inputs {$ins} outputs {$outs}"
    }
    set i [lindex $ins 0]; set o [lindex $outs 0]
    if {![dict exists $asg $o]} { error "output $o has no assign" }
    set e [string map {" " ""} [dict get $asg $o]]
    if {$e eq "~$i" || $e eq "!$i"} {
        return [list kind arc in $i out $o function [dict create $o "!$i"] sense negative_unate inv 1]
    } elseif {$e eq $i} {
        return [list kind arc in $i out $o function [dict create $o $i] sense positive_unate inv 0]
    }
    error "unsupported function $o = $e"
}

proc us::ch::parse_load {spec} {
    if {[llength $spec] != 2 || ![regexp {^x([1-9][0-9]*)$} [lindex $spec 1] -> n]} {
        error "malformed -load '$spec' (expected {<cell> x<N>}, e.g. {inv_1 x5})"
    }
    set lname [fullname [lindex $spec 0]]
    if {[catch {fn_drive $lname}] || ![file isdirectory [file join [outdir] cells $lname]]} {
        error "malformed -load '$spec': unknown cell '[lindex $spec 0]' (no build/cells/$lname)"
    }
    set fs [require $lname {pex v}]
    set c [classify [parse_v [dict get $fs v]]]
    if {[dict get $c kind] ne "arc"} {
        error "malformed -load '$spec': cell '$lname' has no single input to load with"
    }
    return [list $lname $n]
}

# ------------------------------------------------------------ ngspice pipe
proc us::ch::sp_open {dir} {
    variable sp
    variable nsim
    set here [pwd]
    cd $dir
    # one thread per process: make -j runs many of them side by side
    set ::env(OMP_NUM_THREADS) 1
    # (back to the caller's folder even when ngspice does not start: in
    # Magic's console the folder outlives the command)
    try { set sp [open "|ngspice -p 2>ngspice.err" r+] } finally { cd $here }
    fconfigure $sp -buffering line
    set nsim {tran 0 op 0}
}
proc us::ch::sp {c} {
    variable sp
    puts $sp $c
    puts $sp "echo __DONE__"
    set out {}
    while {1} {
        if {[gets $sp l] < 0} { error "ngspice ended unexpectedly after: $c" }
        if {$l eq "__DONE__"} break
        lappend out $l
    }
    return $out
}
proc us::ch::sp_close {} {
    variable sp
    catch { puts $sp "quit" ; flush $sp }
    catch { close $sp }
    unset -nocomplain sp
}
# run a list of meas commands; returns dict name -> value (missing = failed)
proc us::ch::meas {cmds} {
    set r {}
    foreach c $cmds {
        set name [lindex $c 2]
        foreach l [sp $c] {
            if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)} $l -> n v] && $n eq $name} {
                dict set r $n $v
            }
        }
    }
    return $r
}
proc us::ch::tran {tmax tstop} {
    variable nsim
    set t0 [::tcl::clock::microseconds]
    set out [sp [format "tran %.4g %.6g 0 %.4g" $tmax $tstop $tmax]]
    if {[info exists ::env(US_CHAR_PROFILE)]} {
        puts stderr [format "tran tmax=%.3gps tstop=%.3gns %.0f ms" [expr {$tmax*1e12}] [expr {$tstop*1e9}] [expr {([::tcl::clock::microseconds]-$t0)/1000.0}]]
    }
    dict incr nsim tran
}
proc us::ch::op_print {vecs} {
    variable nsim
    sp "op"
    dict incr nsim op
    set r {}
    foreach l [sp "print [join $vecs]"] {
        if {[regexp {^(\S+)\s+=\s+([-+0-9.eE]+)} $l -> n v]} { dict set r $n $v }
    }
    sp "destroy all"
    foreach v $vecs {
        if {![dict exists $r $v]} { error "ngspice op: no value for $v" }
    }
    return $r
}

# port -> node for an instance: supplies to vdd / 0, else map or lower case
proc us::ch::inst {iname subckt ports vdd {map {}}} {
    set nodes {}
    foreach p $ports {
        if {[dict exists $map $p]} { lappend nodes [dict get $map $p]; continue }
        switch -- $p {
            VPWR - VPB { lappend nodes $vdd }
            VGND - VNB { lappend nodes 0 }
            default    { lappend nodes [string tolower $p] }
        }
    }
    return "$iname [join $nodes] $subckt"
}
proc us::ch::pwl {pts} {
    set s {}
    foreach p $pts { lappend s [format %.6g $p] }
    return [join $s]
}

# ------------------------------------------------------------ arc benches
# Two-edge transient on bench <p> (sources Vin_<p>, supply Vsup_<p>, input
# sense Vis_<p>, output out_<p>, load capacitor C_<p>): input rises at
# t_lead, falls after the first window.  extra: more meas commands, with
# @T2@ standing for the end of the first window.  Returns a dict of measured
# figures, or {} when the output had not settled.
proc us::ch::arc_tran {p inv vdd slew_ns c_pf W_ns tmax {extra {}}} {
    set ns 1e-9
    set ramp [expr {$slew_ns / ([cfg th_hi] - [cfg th_lo])}]
    set tl [cfg t_lead]
    set t2 [expr {$tl + $ramp + $W_ns}]
    set tend [expr {$t2 + $ramp + $W_ns}]
    if {$c_pf ne ""} { sp "alter C_$p [format %.6g [expr {$c_pf * 1e-12}]]" }
    # a corner i_bp before each static-current sample (charcfg)
    set bp [cfg i_bp]
    set pw [list 0 0 [expr {$tl*$ns}] 0 [expr {($tl+$ramp)*$ns}] $vdd [expr {($t2-$bp)*$ns}] $vdd \
        [expr {$t2*$ns}] $vdd [expr {($t2+$ramp)*$ns}] 0 [expr {($tend-$bp)*$ns}] 0]
    sp "alter @vin_$p\[pwl\] = \[ [pwl $pw] \]"
    # run a little past the last measurement time.  (ngspice may report
    # "Timestep too small ... aborted" for a round-off sized last step at the
    # stop time; the measurements end 10 ps earlier and are checked, so a
    # transient that really stopped short shows up as missing values)
    tran [expr {$tmax*$ns}] [expr {($tend + 0.01)*$ns}]
    set h [expr {[cfg th_delay] * $vdd}]
    set lo [expr {[cfg th_lo] * $vdd}]; set hi [expr {[cfg th_hi] * $vdd}]
    set o1 [expr {$inv ? "fall" : "rise"}]; set o2 [expr {$inv ? "rise" : "fall"}]
    set T2 [format %.6g [expr {$t2*$ns}]]; set TE [format %.6g [expr {$tend*$ns}]]
    set in v(in_$p); set out v(out_$p)
    set m {}
    lappend m "meas tran d1 trig $in val=$h rise=1 targ $out val=$h $o1=1"
    lappend m "meas tran d2 trig $in val=$h fall=1 targ $out val=$h $o2=1"
    foreach k {1 2} o [list $o1 $o2] {
        set a [expr {$o eq "rise" ? $lo : $hi}]; set b [expr {$o eq "rise" ? $hi : $lo}]
        lappend m "meas tran s$k trig $out val=$a $o=1 targ $out val=$b $o=1"
    }
    lappend m "meas tran e1 integ i(vsup_$p) from=0 to=$T2"
    lappend m "meas tran e2 integ i(vsup_$p) from=$T2 to=$TE"
    lappend m "meas tran q1 integ i(vis_$p) from=0 to=$T2"
    lappend m "meas tran q2 integ i(vis_$p) from=$T2 to=$TE"
    lappend m "meas tran v1 find $out at=$T2"
    lappend m "meas tran v2 find $out at=$TE"
    lappend m "meas tran i1 find i(vsup_$p) at=$T2"
    lappend m "meas tran i2 find i(vsup_$p) at=$TE"
    foreach e $extra { lappend m [string map [list @T2@ $T2] $e] }
    set r [meas $m]
    sp "destroy all"
    dict set r t2 [expr {$t2*$ns}]; dict set r tend [expr {$tend*$ns}]
    # settled: each window ends within settle_tol of the expected rail
    set tol [expr {[cfg settle_tol] * $vdd}]
    set want1 [expr {$inv ? 0.0 : $vdd}]; set want2 [expr {$vdd - $want1}]
    foreach k {d1 d2 s1 s2 e1 e2 q1 q2 v1 v2 i1 i2} {
        if {![dict exists $r $k]} { return {} }
    }
    foreach e $extra {
        if {![dict exists $r [lindex $e 2]]} { return {} }
    }
    if {abs([dict get $r v1] - $want1) > $tol || abs([dict get $r v2] - $want2) > $tol} { return {} }
    return $r
}

# one grid point with the settle retries; returns the derived figures
# tr_est: a lower bound of the output transition (ns), from the grid row
# of the next smaller slew; "" for the first row (then tau is used)
proc us::ch::arc_point {b slew c tr_est} {
    set vdd [dict get $b vdd]
    set ramp [expr {$slew / ([cfg th_hi] - [cfg th_lo])}]
    set d [dict get $b drive]
    set tau [expr {[cfg r_drive] / $d * [dict get $b rfac] * ($c + [cfg c_self] * $d)}]
    set W [expr {[cfg w_base] + [cfg w_tau] * $tau + ([dict get $b inv] ? 0 : [cfg w_buf])}]
    # (the first row: tau / tmax_div, charcfg)
    set tmax [expr {$tr_est eq "" ? $tau / [cfg tmax_div] : $tr_est / [cfg arc_tmax_div]}]
    set tmax [expr {max([cfg tmax_min], $tmax)}]
    for {set k 0} {$k < [cfg w_tries]} {incr k} {
        set r [arc_tran m [dict get $b inv] $vdd $slew $c $W $tmax]
        if {[llength $r]} break
        set W [expr {2 * $W}]
    }
    if {![llength $r]} {
        error "[dict get $b name] [dict get $b corner]: no complete measurement (output not settled or transient failed, see ngspice.err) at slew $slew ns, load $c pF, window $W ns"
    }
    return [derive $r $vdd $c [dict get $b inv]]
}
# measured -> delays (ns), transitions (ns), energies (pJ), input caps (pF)
proc us::ch::derive {r vdd c inv} {
    set t2 [dict get $r t2]; set te [dict get $r tend]
    # supply current is i(vdd) < 0 when delivered
    set E1 [expr {$vdd * ([dict get $r i1] * $t2 - [dict get $r e1])}]
    set E2 [expr {$vdd * ([dict get $r i2] * ($te - $t2) - [dict get $r e2])}]
    set sw [expr {0.5 * $c * 1e-12 * $vdd * $vdd}]
    set d1 [expr {[dict get $r d1] * 1e9}]; set d2 [expr {[dict get $r d2] * 1e9}]
    set s1 [expr {[dict get $r s1] * 1e9}]; set s2 [expr {[dict get $r s2] * 1e9}]
    set p1 [expr {($E1 - $sw) * 1e12}]; set p2 [expr {($E2 - $sw) * 1e12}]
    # input source charge: delivered on the rising edge, taken back on the fall
    set cr [expr {abs([dict get $r q1]) / $vdd * 1e12}]
    set cf [expr {abs([dict get $r q2]) / $vdd * 1e12}]
    # edge 1 = input rise: output falls if inverting
    if {$inv} {
        return [dict create cell_fall $d1 fall_transition $s1 fall_power $p1 \
                    cell_rise $d2 rise_transition $s2 rise_power $p2 cin_rise $cr cin_fall $cf]
    }
    return [dict create cell_rise $d1 rise_transition $s1 rise_power $p1 \
                cell_fall $d2 fall_transition $s2 fall_power $p2 cin_rise $cr cin_fall $cf]
}

# bilinear interpolation in a table (OpenSTA style, extrapolates linearly)
proc us::ch::interp {i1 i2 vals x y} {
    set n1 [llength $i1]; set n2 [llength $i2]
    set a 0
    while {$a < $n1 - 2 && $x > [lindex $i1 [expr {$a + 1}]]} { incr a }
    set b 0
    while {$b < $n2 - 2 && $y > [lindex $i2 [expr {$b + 1}]]} { incr b }
    set x0 [lindex $i1 $a]; set x1 [lindex $i1 [expr {$a+1}]]
    set y0 [lindex $i2 $b]; set y1 [lindex $i2 [expr {$b+1}]]
    set fx [expr {($x - $x0) / double($x1 - $x0)}]
    set fy [expr {($y - $y0) / double($y1 - $y0)}]
    set v00 [lindex $vals $a $b]; set v01 [lindex $vals $a [expr {$b+1}]]
    set v10 [lindex $vals [expr {$a+1}] $b]; set v11 [lindex $vals [expr {$a+1}] [expr {$b+1}]]
    return [expr {(1-$fx)*(1-$fy)*$v00 + (1-$fx)*$fy*$v01 + $fx*(1-$fy)*$v10 + $fx*$fy*$v11}]
}

# ------------------------------------------------------------ decks
proc us::ch::modellib {} {
    return [us::spec::modellib]
}
# (the corner's section of the kit's models, copied into the run folder:
# us::spec::models)
proc us::ch::deck_head {name corner cin rundir} {
    set txt "* us::char bench $name $corner (generated)\n"
    append txt ".lib \"[us::spec::models [dict get $cin lib] $rundir]\" [dict get $cin lib]\n"
    append txt ".temp [dict get $cin temp]\n"
    if {[llength [cfg options]]} { append txt ".options [join [cfg options]]\n" }
    return $txt
}

# ------------------------------------------------------------ us::char
proc us::char {cell args} {
    set opts [dict create -corners [dict keys [us::spec corners]] -load [us::ch::cfg load_default]]
    if {[llength $args] % 2} { error "us::char: usage: us::char <cell> ?-corners {tt ss}? ?-load {inv_1 x5}?" }
    foreach {k v} $args {
        if {![dict exists $opts $k]} { error "us::char: unknown option '$k' (known: -corners, -load)" }
        dict set opts $k $v
    }
    # validate everything before anything is written
    set corners [us::ch::check_corners us::char [dict get $opts -corners]]
    # a macro: its tables are composed from its tree bench and its cells'
    # characterizations (us/char_macro.tcl)
    if {[set m [us::ch::macro_of $cell]] ne ""} {
        if {[catch {us::ch::macro_require $m} msg]} { error "us::char: $msg" }
        if {[catch {us::ch::parse_load [dict get $opts -load]} msg]} { error "us::char: $msg" }
        return [lmap c $corners { us::ch::run_macro $m $c }]
    }
    if {[catch {us::ch::resolve $cell} name]} { error "us::char: $name" }
    if {[catch {us::ch::fn_drive $name} fd]} { error "us::char: $fd" }
    if {[catch {us::ch::require $name {pex v lef}} fs]} { error "us::char: $fs" }
    if {[catch {us::ch::classify [us::ch::parse_v [dict get $fs v]]} cls]} {
        error "us::char: cell '$name': $cls"
    }
    lassign [us::ch::parse_subckt [dict get $fs pex]] sub ports ndev
    # -load is checked for every cell (it is only used by cells with an arc)
    if {[catch {us::ch::parse_load [dict get $opts -load]} load]} { error "us::char: $load" }
    if {[dict get $cls kind] in {arc ff}} {
        lassign $fd fn drive
        if {![dict exists [us::ch::cfg loads] $drive]} {
            error "us::char: no load index for drive $drive (add it to us::charcfg loads)"
        }
        set sigs [expr {[dict get $cls kind] eq "ff" ? [list [dict get $cls clk] [dict get $cls d]] : [list [dict get $cls in]]}]
        foreach p [concat $sigs [list [dict get $cls out]]] {
            if {$p ni $ports} { error "us::char: cell '$name': port $p of the Verilog model is not in [dict get $fs pex]" }
        }
    }
    set written {}
    foreach c $corners {
        lappend written [us::ch::run $name $c $fs $cls $sub $ports $ndev $load]
    }
    return $written
}

proc us::ch::run {name corner fs cls sub ports ndev load} {
    set cin [corner $corner]
    set vdd [dict get $cin vdd]
    set out [file join [outdir] char $corner $name.tbl]
    set rundir [file join [outdir] char $corner $name.run]
    lassign [fn_drive $name] fn drive
    set t0 [::tcl::clock::milliseconds]
    variable nsim {tran 0 op 0}
    set T [dict create format 1 cell $name corner $corner \
               conditions [dict create lib [dict get $cin lib] vdd $vdd temp [dict get $cin temp]] \
               function $fn drive $drive kind [dict get $cls kind] \
               area [lef_area [dict get $fs lef]] pg_pins [lsearch -all -inline -regexp $ports {^V(PWR|GND|PB|NB)$}]]
    switch -- [dict get $cls kind] {
        none {
            if {$ndev} { file mkdir $rundir; set T [run_none $T $name $corner $cin $fs $sub $ports $rundir] } \
            else { dict set T leakage [list {} [num 0]] }
        }
        const {
            dict set T outputs [dict get $cls function]
            file mkdir $rundir
            set T [run_none $T $name $corner $cin $fs $sub $ports $rundir [dict get $cls function]]
        }
        arc {
            file mkdir $rundir
            set T [run_arc $T $name $corner $cin $fs $cls $sub $ports $rundir $load]
        }
        ff {
            file mkdir $rundir
            set T [run_ff $T $name $corner $cin $fs $cls $sub $ports $rundir]
        }
    }
    dict set T sims $nsim
    set txt "# us::char table (Tcl dict); generated by us/char.tcl, do not edit\n"
    dict for {k v} $T { append txt "$k [list $v]\n" }
    writefile $out $txt
    set dt [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]
    set n [expr {[dict get $nsim tran] + [dict get $nsim op]}]
    writefile [file join [outdir] char $corner $name.log] \
        [format "%s %s: %d simulations (%d tran, %d op) in %.1f s\n" $name $corner $n \
             [dict get $nsim tran] [dict get $nsim op] $dt]
    return $out
}

# leakage (and output levels) of cells without an arc
proc us::ch::run_none {T name corner cin fs sub ports rundir {consts {}}} {
    set vdd [dict get $cin vdd]
    set deck [deck_head $name $corner $cin $rundir]
    append deck ".include \"[dict get $fs pex]\"\n"
    append deck "Vvdd vdd 0 dc $vdd\n"
    # outputs of a tie cell float (no load: its DC state is the one we want)
    append deck "[inst Xdut $sub $ports vdd]\n.end\n"
    writefile [file join $rundir bench.sp] $deck
    writefile [file join $rundir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    sp_open $rundir
    try {
        sp "source bench.sp"
        set vecs {i(vvdd)}
        dict for {o v} $consts { lappend vecs v([string tolower $o]) }
        set r [op_print $vecs]
    } finally { sp_close }
    dict for {o v} $consts {
        set lv [dict get $r v([string tolower $o])]
        if {abs($lv - $v * $vdd) > [cfg settle_tol] * $vdd} {
            error "$name $corner: output $o at [format %.4f $lv] V, Verilog model says $v"
        }
    }
    dict set T leakage [list {} [num [expr {abs([dict get $r i(vvdd)]) * $vdd * 1e9}]]]
    return $T
}

proc us::ch::run_arc {T name corner cin fs cls sub ports rundir load} {
    set vdd [dict get $cin vdd]
    set in [dict get $cls in]; set outp [dict get $cls out]; set inv [dict get $cls inv]
    lassign [fn_drive $name] fn drive
    lassign $load lname nload
    set lfs [cellfiles $lname]
    lassign [parse_subckt [dict get $lfs pex]] lsub lports
    set lcls [classify [parse_v [dict get $lfs v]]]
    set slews [cfg slews]
    set loads [dict get [cfg loads] $drive]
    # bench m: the DUT with a lumped load C_m, supply vdd_m, input source
    # Vin_m with its 0 V sense source Vis_m.  The fanout (nload real cells on
    # their own supply vdd_l) hangs on the output through Rfo, open (1e15
    # Ohm, inputs held low by Rtie) for the grid, closed (1 mOhm, C_m ~ 0)
    # for the fanout cross-check; Vfo senses the charge it takes.
    set deck [deck_head $name $corner $cin $rundir]
    append deck ".include \"[dict get $fs pex]\"\n"
    if {$lname ne $name} { append deck ".include \"[dict get $lfs pex]\"\n" }
    append deck "Vsup_m vdd_m 0 dc $vdd\n"
    append deck "Vin_m in_m 0 pwl(0 0 1 0)\n"
    append deck "Vis_m in_m a_m 0\n"
    append deck "[inst Xdut $sub $ports vdd_m [dict create $in a_m $outp out_m]]\n"
    append deck "C_m out_m 0 1f\n"
    append deck "Vsup_l vdd_l 0 dc $vdd\n"
    append deck "Rfo out_m fo_s 1e15\n"
    append deck "Vfo fo_s fo 0\n"
    append deck "Rtie fo 0 1e9\n"
    for {set k 1} {$k <= $nload} {incr k} {
        append deck "[inst Xl$k $lsub $lports vdd_l [dict create [dict get $lcls in] fo [dict get $lcls out] lo$k]]\n"
    }
    append deck ".end\n"
    writefile [file join $rundir bench.sp] $deck
    writefile [file join $rundir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    # bench constants for arc_point
    # drive-resistance guess for the settle window: scaled by 1/VDD, and
    # by 1.5 for any corner other than tt (slow models); a short guess only
    # costs a retry
    set rfac [expr {1.8 / $vdd * ($corner eq "tt" ? 1.0 : 1.5)}]
    set b [dict create name $name corner $corner vdd $vdd drive $drive inv $inv rfac $rfac]
    sp_open $rundir
    try {
        sp "source bench.sp"
        # leakage and logic per input state (Verilog model vs transistor level)
        set leak {}
        foreach a {0 1} {
            sp "alter @vin_m\[pwl\] = \[ 0 [expr {$a * $vdd}] 1 [expr {$a * $vdd}] \]"
            set r [op_print {i(vsup_m) v(out_m)}]
            set want [expr {$inv ? 1 - $a : $a}]
            if {abs([dict get $r v(out_m)] - $want * $vdd) > [cfg settle_tol] * $vdd} {
                error "$name $corner: $outp = [format %.4f [dict get $r v(out_m)]] V for $in=$a, Verilog model says $want"
            }
            lappend leak [expr {$a ? $in : "!$in"}] [num [expr {abs([dict get $r i(vsup_m)]) * $vdd * 1e9}]]
        }
        # the grid
        set tabs {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
        foreach t $tabs { set tab($t) {} }
        set ci [cfg cin_point]
        for {set i 0} {$i < [llength $slews]} {incr i} {
            foreach t $tabs { set row($t) {} }
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set tr_est [expr {$i ? $prevtr($j) : ""}]
                set p [arc_point $b [lindex $slews $i] [lindex $loads $j] $tr_est]
                set prevtr($j) [expr {min([dict get $p rise_transition], [dict get $p fall_transition])}]
                foreach t $tabs { lappend row($t) [num [dict get $p $t]] }
                if {$i == [lindex $ci 0] && $j == [lindex $ci 1]} {
                    set cin_r [num [dict get $p cin_rise]]; set cin_f [num [dict get $p cin_fall]]
                }
            }
            foreach t $tabs { lappend tab($t) $row($t) }
        }
        # fanout cross-check: real cells as load, compared with the table
        # at the charge they took (C_eff = |Q into the fanout| / VDD)
        sp "alter Rfo 1e-3"
        set fslew [lindex $slews [cfg fanout_slew]]
        set ramp [expr {$fslew / ([cfg th_hi] - [cfg th_lo])}]
        set W [expr {[cfg w_base] + 1.0}]
        # step ceiling from the grid's output transition at this slew, smallest load
        set fi [cfg fanout_slew]
        set ftr [expr {min([lindex $tab(rise_transition) $fi 0], [lindex $tab(fall_transition) $fi 0])}]
        set ftmax [expr {max([cfg tmax_min], $ftr / [cfg arc_tmax_div])}]
        set fo {}
        for {set k 0} {$k < [cfg w_tries]} {incr k} {
            set fo [arc_tran m $inv $vdd $fslew 1e-9 $W $ftmax {"meas tran qfo integ i(vfo) from=0 to=@T2@"}]
            if {[llength $fo]} break
            set W [expr {2 * $W}]
        }
        if {![llength $fo]} { error "$name $corner: fanout bench did not settle" }
    } finally { sp_close }
    dict set T inputs [list $in [dict create rise $cin_r fall $cin_f]]
    dict set T outputs [dict create $outp [dict get $cls function $outp]]
    dict set T related $in
    dict set T sense [dict get $cls sense]
    dict set T leakage $leak
    dict set T index_1 $slews
    dict set T index_2 $loads
    foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        dict set T $t $tab($t)
    }
    set fr [derive $fo $vdd 0 $inv]
    set ceff [expr {abs([dict get $fo qfo]) / $vdd * 1e12}]
    set F [dict create cell $lname n $nload slew [num $fslew] c_eff [num $ceff]]
    foreach t {cell_rise cell_fall} {
        set tv [interp $slews $loads $tab($t) $fslew $ceff]
        dict set F $t [num [dict get $fr $t]]
        dict set F ${t}_table [num $tv]
    }
    dict set T fanout $F
    return $T
}

# the Liberty writer (us/liberty.tcl) reads the .tbl files this writes
source [file join $us::ch::root us liberty.tcl]
