#!/usr/bin/env tclsh
# Transistor-level functional check of one cell at one corner (ngspice on the
# extracted netlist with parasitic caps, expected values from the Verilog model).
#
#   tclsh tests/sim.tcl <cellname> <corner> <result-file>
#   tclsh tests/sim.tcl --damaged us_hs333__inv_1 <corner> <result-file>
#   tclsh tests/sim.tcl --pex OTHER.pex.spice <cellname> <corner> <result-file>
#
# Corners, model library and every limit below come from the spec
# (spec/us_hs333.tcl: corners, kit, limits sim; US_SPEC names another copy).
# Inputs : build/cells/<cell>/<cell>.pex.spice and <cell>.v (run `make` first).
# Output : <result-file>, one line "PASS <figures>" or "FAIL <reason> <figures>";
#          exit 0 on PASS, 1 on FAIL, 2 on a usage error (nothing written).
# Scratch: <dir of result-file>/sim_<corner>[_damaged]/ holds the decks,
#          .spiceinit, ngspice logs, Verilog testbench; nothing else is written.
#
# --damaged: self-check that the inverter bench can fail.  The DUT copy of the
# netlist gets its NMOS drain moved from the output to a new floating node; the
# run must report FAIL, and then this mode writes "PASS damaged copy caught: ..".

set ROOT  [file normalize [file join [file dirname [info script]] ..]]
set BENCH [file join $ROOT tests benches]
set LIBNAME us_hs333
source [file join $ROOT us spec.tcl]

# ---------------------------------------------------------------- constants
# cell (without library prefix) -> bench
set CELLS {
    inv_1 inv  inv_2 inv  inv_4 inv  inv_8 inv  inv_12 inv  inv_16 inv
    clkinv_2 inv  clkinv_4 inv  clkinv_8 inv
    buf_1 inv  buf_2 inv  buf_4 inv  buf_8 inv  buf_16 inv
    clkbuf_1 inv  clkbuf_2 inv  clkbuf_4 inv  clkbuf_8 inv  clkbuf_16 inv
    conb_1 conb  tap_1 nodev
    fill_1 nodev  fill_2 nodev  fill_4 nodev  fill_8 nodev
    decap_4 decap  decap_8 decap
}

# logic thresholds (fraction of VDD) for reading a settled analog level,
# and the other limits: read from the spec (read_limits) once the arguments
# are known, so that a spec error is reported in the result file
proc read_limits {} {
    foreach {var key} {LOGIC_HI logic_hi LOGIC_LO logic_lo CONB_HI_MIN conb_hi_min
                       CONB_LO_MAX conb_lo_max CONB_IMAX conb_imax NODEV_IMAX nodev_imax
                       DECAP_IMAX decap_imax DECAP_TOL decap_tol} {
        set v [us::spec limits sim $key]
        if {![string is double -strict $v]} { error "us::spec: limits sim $key '$v' is not a number" }
        set ::$var $v
    }
}

# inverter bench: one input value per interval, edges of INV_SLEW, output
# sampled at INV_SAMPLE*interval (settled), load of INV_NLOAD inverter inputs
set INV_SEQ     {0 1 0 1}
set INV_T       1e-9
set INV_SLEW    0.1e-9
set INV_SAMPLE  0.9
set INV_NLOAD   5
set INV_TSTEP   1e-12

# tie cell: VPWR ramp time, end of simulation; the required output levels
# (x VDD) are CONB_HI_MIN / CONB_LO_MAX (spec)
set CONB_TRAMP  1e-6
set CONB_TSTOP  1.2e-6
# Static current of the tie cell at VDD.  In this topology no junction is
# biased once HI=VDD and LO=0: the NMOS (d=LO, s=VGND, b=VNB) has all its
# diffusions at its body potential, and so has the PMOS (d=VPWR, s=HI,
# b=VPB); both channels have Vds=0.  The measured current is solver noise
# (|I| < 1e-16 A at tt and ss), so "a few times above measured" would be a
# bound on round-off.  The bound CONB_IMAX (spec limits sim conb_imax) sits
# far below the off-state leakage of one inv_1 (~0.2 nA, tt) instead, so any
# subthreshold channel or reverse-biased junction across the supply shows.

# Cells without transistors (tap, fill): no DC path exists from VPWR to VGND,
# only extracted capacitors, so the DC supply current must be zero; anything
# above NODEV_IMAX (spec) means a short or a modelling error.

# Decap: gate leakage is not modelled for the sky130 1.8 V devices
# (igcmod = igbmod = 0 in the model cards), and source/drain/body of each
# transistor sit on the same rail (PMOS d=s=b=VPWR, NMOS d=s=b=VGND), so no
# junction is biased either.  Measured |I| < 1e-16 A (solver noise) at tt and
# ss for decap_4 and decap_8.  The bound DECAP_IMAX (spec) is chosen as the
# tie cell's: well below the leakage of any device or junction that a layout
# error could add between the rails, and not a bound on round-off.
# Decap capacitance: thin (1.8 V) gate oxide, tox = 4.148 nm (sky130 tt
# sw_tox_lv), Cox = 3.9 eps0 / tox = 8.32 fF/um^2.  Both transistors are in
# strong inversion (|Vgs| = VDD), so C ~= Cox * sum(W*L) + the extracted
# capacitors between the two rails.  Accepted window: +-DECAP_TOL (spec)
# around that figure (to cover the inversion-layer/poly-depletion loss of
# ~10-15 % and the overlap/fringe gain, not a factor of two).
set EPS0        8.854e-12
set TOX_LV      4.148e-9
set COX         [expr {3.9 * $EPS0 / $TOX_LV}]
set DECAP_FREQ  1e6

# ---------------------------------------------------------------- helpers
proc usage_error {msg} {
    puts stderr "sim.tcl: error: $msg"
    puts stderr "usage: tclsh tests/sim.tcl \[--damaged\] <cellname> <corner> <result-file>"
    exit 2
}

proc readfile {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc writefile {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# {name ports body-lines} of the first .subckt of a netlist file
proc read_subckt {file} {
    set name ""; set ports {}; set body {}; set in 0
    foreach line [split [readfile $file] \n] {
        if {!$in && [regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            set ports {}
            foreach p $rest { if {[string first = $p] < 0} { lappend ports $p } }
            set in 1
        } elseif {$in && [regexp -nocase {^\s*\.ends} $line]} {
            break
        } elseif {$in} {
            lappend body $line
        }
    }
    if {$name eq ""} { error "no .subckt in $file" }
    return [list $name $ports $body]
}

# supply-port -> node; signal ports map to their lower-case name
proc port_node {port vdd_node} {
    switch -- [string toupper $port] {
        VGND - VNB { return 0 }
        VPWR - VPB { return $vdd_node }
        default    { return [string tolower $port] }
    }
}

# instance line, nodes in the .subckt port order; override: port -> node
proc instance {iname subckt ports vdd_node {override {}}} {
    set nodes {}
    foreach p $ports {
        if {[dict exists $override $p]} {
            lappend nodes [dict get $override $p]
        } else {
            lappend nodes [port_node $p $vdd_node]
        }
    }
    return "$iname [join $nodes] $subckt"
}

# inputs and outputs declared in the Verilog model
proc verilog_ports {file} {
    set ins {}; set outs {}
    foreach line [split [readfile $file] \n] {
        if {[regexp {^\s*input\s+(?:wire\s+)?(\w+)\s*;} $line -> p]}  { lappend ins $p }
        if {[regexp {^\s*output\s+(?:wire\s+)?(\w+)\s*;} $line -> p]} { lappend outs $p }
    }
    return [list $ins $outs]
}

# Run the Verilog model; stim is the body of the initial block; returns a
# dict "<k> <port>" -> value printed by lines "EXP <k> <port> <value>"
proc run_verilog {scratch cell vfile ins outs stim} {
    set decl ""; set conn {}
    foreach p $ins  { append decl "  reg $p;\n";  lappend conn ".$p\($p\)" }
    foreach p $outs { append decl "  wire $p;\n"; lappend conn ".$p\($p\)" }
    set tb [string map [list @CELL@ $cell @DECL@ [string trimright $decl] \
        @CONN@ [join $conn {, }] @STIM@ [string trimright $stim]] \
        [readfile [file join $::BENCH tb.v.in]]]
    writefile [file join $scratch tb.v] $tb
    set vvp [file join $scratch tb.vvp]
    if {[catch {exec iverilog -g2005 -o $vvp [file join $scratch tb.v] $vfile 2>@1} msg]} {
        error "iverilog failed: $msg"
    }
    if {[catch {exec vvp -n $vvp} out]} { error "vvp failed: $out" }
    writefile [file join $scratch vvp.log] $out\n
    set exp {}
    foreach line [split $out \n] {
        if {[regexp {^EXP\s+(\d+)\s+(\w+)\s+(\S+)} $line -> k p v]} {
            dict set exp "$k $p" $v
        }
    }
    return $exp
}

# Write the deck, run one batch ngspice in the scratch folder and return a
# dict of "name = value" lines printed by meas/print.
proc run_spice {scratch deckname deck} {
    # one thread: under make -j a second ngspice thread only competes for a core
    writefile [file join $scratch .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    writefile [file join $scratch $deckname.sp] $deck
    set log [file join $scratch $deckname.log]
    set here [pwd]
    cd $scratch
    set rc [catch {exec ngspice -b $deckname.sp >& $log}]
    cd $here
    set vals {}
    foreach line [split [readfile $log] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)} $line -> n v]} {
            dict set vals [string tolower $n] $v
        }
    }
    if {$rc} { dict set vals _error 1 }
    return $vals
}

proc logic_of {v vdd} {
    if {$v > $::LOGIC_HI * $vdd} { return 1 }
    if {$v < $::LOGIC_LO * $vdd} { return 0 }
    return X
}

proc ps {v}  { format %.1fps [expr {$v * 1e12}] }
# (values that print as zero are shown unsigned: "-0" is solver noise)
proc amp {v} { set s [format %.3g $v]; expr {$s == 0 ? "0A" : "${s}A"} }
proc volt {v} { set s [format %.4f $v]; expr {$s == 0 ? "0.0000V" : "${s}V"} }

# ---------------------------------------------------------------- benches
# Each returns {ok reason figures}.

proc bench_inv {cell c scratch dutpex loadpex vfile} {
    set vdd [dict get $c vdd]
    lassign [read_subckt $loadpex] lname lports
    lassign [read_subckt $dutpex]  dname dports
    lassign [verilog_ports $vfile] ins outs
    if {[llength $ins] != 1 || [llength $outs] != 1} {
        return [list 0 "bench_needs_1_input_1_output(in=$ins,out=$outs)" ""]
    }
    set in [lindex $ins 0]; set out [lindex $outs 0]
    set inn [string tolower $in]; set outn [string tolower $out]
    foreach p [list $in $out] {
        if {$p ni $dports} { return [list 0 "port_${p}_missing_in_netlist" ""] }
    }
    # input PWL and Verilog stimulus from the same sequence
    set T $::INV_T; set s $::INV_SLEW
    set prev [lindex $::INV_SEQ 0]
    set pwl [list 0 [expr {$prev * $vdd}]]
    set stim ""
    set k 0
    foreach b $::INV_SEQ {
        if {$k > 0 && $b != $prev} {
            lappend pwl [format %.4g [expr {$k*$T}]] [expr {$prev * $vdd}] \
                        [format %.4g [expr {$k*$T + $s}]] [expr {$b * $vdd}]
        }
        set t_samp [expr {($k + $::INV_SAMPLE) * $T}]
        append stim "    $in = 1'b$b; #[expr {$::INV_SAMPLE * $T * 1e9}];\
            \$display(\"EXP $k $out %b\", $out); #[expr {(1.0 - $::INV_SAMPLE) * $T * 1e9}];\n"
        set prev $b; incr k
    }
    set nseq $k
    set tstop [expr {$nseq * $T}]
    # loads: inputs of copies of the extracted inverter on the DUT output
    set loads ""
    lassign [verilog_ports [file rootname [file rootname $loadpex]].v] lins louts
    set lin_port [lindex $lins 0]; set lout_port [lindex $louts 0]
    for {set i 1} {$i <= $::INV_NLOAD} {incr i} {
        append loads [instance XL$i $lname $lports vpwr \
            [dict create $lin_port $outn $lout_port yl$i]] \n
    }
    # polarity from the Verilog model: the output's value for input 1
    set exp [run_verilog $scratch $cell $vfile $ins $outs $stim]
    set k1 [lsearch $::INV_SEQ 1]
    set inverting [expr {[dict exists $exp "$k1 $out"] && [dict get $exp "$k1 $out"] eq "0"}]
    set edge_hl [expr {$inverting ? "rise" : "fall"}]
    set edge_lh [expr {$inverting ? "fall" : "rise"}]
    # measurements: settled samples, delays, output transitions
    set half [format %.4g [expr {0.5 * $vdd}]]
    set v20 [format %.4g [expr {0.2 * $vdd}]]; set v80 [format %.4g [expr {0.8 * $vdd}]]
    set meas ""
    for {set k 0} {$k < $nseq} {incr k} {
        append meas "meas tran samp$k find v($outn) at=[format %.4g [expr {($k + $::INV_SAMPLE) * $T}]]\n"
    }
    append meas "meas tran tphl trig v($inn) val=$half $edge_hl=1 targ v($outn) val=$half fall=1\n"
    append meas "meas tran tplh trig v($inn) val=$half $edge_lh=1 targ v($outn) val=$half rise=1\n"
    append meas "meas tran tfall trig v($outn) val=$v80 fall=1 targ v($outn) val=$v20 fall=1\n"
    append meas "meas tran trise trig v($outn) val=$v20 rise=1 targ v($outn) val=$v80 rise=1\n"
    set deck [string map [list @CELL@ $cell @CORNER@ [dict get $c models] \
        @MODELLIB@ [us::spec::models [dict get $c models] $scratch] @LOADPEX@ $loadpex @DUTPEX@ $dutpex \
        @TEMP@ [dict get $c temp] @VDD@ $vdd @IN@ $inn @PWL@ [join $pwl] \
        @DUT@ [instance XDUT $dname $dports vpwr] @NLOAD@ $::INV_NLOAD \
        @LOADS@ [string trimright $loads] @TSTEP@ $::INV_TSTEP @TSTOP@ $tstop \
        @MEAS@ [string trimright $meas]] [readfile [file join $::BENCH inv.sp.in]]]
    set r [run_spice $scratch inv $deck]

    set good 0; set bits ""; set reasons {}
    for {set k 0} {$k < $nseq} {incr k} {
        set e [expr {[dict exists $exp "$k $out"] ? [dict get $exp "$k $out"] : "?"}]
        if {[dict exists $r samp$k]} {
            set g [logic_of [dict get $r samp$k] $vdd]
        } else { set g ? }
        append bits $g
        if {$g eq $e && $g in {0 1}} { incr good } else {
            lappend reasons "t$k:$in=[lindex $::INV_SEQ $k]:$out=${g}(expected_$e)"
        }
    }
    set figs "[dict get $c models] truth=$good/$nseq $out=$bits"
    foreach m {tplh tphl trise tfall} {
        if {[dict exists $r $m]} {
            append figs " $m=[ps [dict get $r $m]]"
        } else {
            append figs " $m=none"; lappend reasons "no_$m"
        }
    }
    append figs " load=${::INV_NLOAD}x$lname"
    if {[dict exists $r _error]} { lappend reasons ngspice_error }
    if {[llength $reasons]} { return [list 0 [join $reasons ,] $figs] }
    return [list 1 "" $figs]
}

proc bench_conb {cell c scratch dutpex loadpex vfile} {
    set vdd [dict get $c vdd]
    lassign [read_subckt $dutpex]  dname dports
    lassign [read_subckt $loadpex] lname lports
    lassign [verilog_ports $vfile] ins outs
    lassign [verilog_ports [file join [file dirname $loadpex] [file rootname [file rootname [file tail $loadpex]]].v]] lins louts
    if {[llength $ins] != 0 || [llength $outs] == 0} {
        return [list 0 "bench_needs_outputs_only(in=$ins,out=$outs)" ""]
    }
    set loads ""; set meas ""; set stim "    #1;\n"
    set i 0
    foreach p $outs {
        if {$p ni $dports} { return [list 0 "port_${p}_missing_in_netlist" ""] }
        incr i
        set n [string tolower $p]
        append loads [instance XL$i $lname $lports vpwr \
            [dict create [lindex $lins 0] $n [lindex $louts 0] yl$i]] \n
        append meas "meas tran v_$n find v($n) at=$::CONB_TSTOP\n"
        append stim "    \$display(\"EXP 0 $p %b\", $p);\n"
    }
    # leakage copy: outputs on own nodes; its op levels are printed so the
    # leakage is known to be that of the intended state
    set leakmap {}; set leakprint ""
    foreach p $outs {
        set n [string tolower $p]
        dict set leakmap $p leak_$n
        append leakprint "let lk_$n = v(leak_$n)\nprint lk_$n\n"
    }
    set deck [string map [list @CELL@ $cell @CORNER@ [dict get $c models] \
        @MODELLIB@ [us::spec::models [dict get $c models] $scratch] @LOADPEX@ $loadpex @DUTPEX@ $dutpex \
        @TEMP@ [dict get $c temp] @VDD@ $vdd @TRAMP@ $::CONB_TRAMP \
        @DUT@ [instance XDUT $dname $dports vpwr] \
        @LOADS@ [string trimright $loads] \
        @LEAKDUT@ [instance XLEAK $dname $dports vleak $leakmap] \
        @LEAKPRINT@ [string trimright $leakprint] \
        @TSTEP@ 1e-9 @TSTOP@ $::CONB_TSTOP @MEAS@ [string trimright $meas]] \
        [readfile [file join $::BENCH conb.sp.in]]]
    set r [run_spice $scratch conb $deck]
    set exp [run_verilog $scratch $cell $vfile $ins $outs $stim]

    set reasons {}; set figs "[dict get $c models]"; set good 0
    foreach p $outs {
        set n [string tolower $p]
        set e [expr {[dict exists $exp "0 $p"] ? [dict get $exp "0 $p"] : "?"}]
        if {![dict exists $r v_$n]} {
            lappend reasons "no_value_$p"; append figs " $p=none"; continue
        }
        set v [dict get $r v_$n]
        append figs " $p=[volt $v]"
        switch -- $e {
            1 { set ok [expr {$v > $::CONB_HI_MIN * $vdd}]; set lim ">[expr {$::CONB_HI_MIN*$vdd}]" }
            0 { set ok [expr {$v < $::CONB_LO_MAX * $vdd}]; set lim "<[expr {$::CONB_LO_MAX*$vdd}]" }
            default { set ok 0; set lim "verilog=$e" }
        }
        if {$ok} { incr good } else { lappend reasons "$p=[format %.3f $v]V(need$lim)" }
        # DC state of the leakage copy must be the expected one as well
        if {![dict exists $r lk_$n] || [logic_of [dict get $r lk_$n] $vdd] ne $e} {
            lappend reasons "leakage_copy_${p}_state"
        }
    }
    set figs "[dict get $c models] truth=$good/[llength $outs] [lrange $figs 1 end]"
    if {[dict exists $r ileak]} {
        set il [dict get $r ileak]
        append figs " ileak=[amp $il] (max [amp $::CONB_IMAX])"
        if {abs($il) > $::CONB_IMAX} { lappend reasons "leakage_[amp $il]>[amp $::CONB_IMAX]" }
    } else { lappend reasons no_leakage_value }
    if {[dict exists $r _error]} { lappend reasons ngspice_error }
    if {[llength $reasons]} { return [list 0 [join $reasons ,] $figs] }
    return [list 1 "" $figs]
}

# DC supply current (and, for decaps, AC capacitance VPWR-VGND)
proc bench_supply {kind cell c scratch dutpex} {
    set vdd [dict get $c vdd]
    lassign [read_subckt $dutpex] dname dports body
    set ac ""
    if {$kind eq "decap"} {
        set ac "ac lin 1 $::DECAP_FREQ $::DECAP_FREQ\nlet cap = -imag(i(vpwr))/(2*pi*$::DECAP_FREQ)\nprint cap"
    }
    set deck [string map [list @CELL@ $cell @CORNER@ [dict get $c models] \
        @MODELLIB@ [us::spec::models [dict get $c models] $scratch] @DUTPEX@ $dutpex @TEMP@ [dict get $c temp] \
        @VDD@ $vdd @DUT@ [instance XDUT $dname $dports vpwr] @AC@ $ac] \
        [readfile [file join $::BENCH supply.sp.in]]]
    set r [run_spice $scratch supply $deck]
    set imax [expr {$kind eq "decap" ? $::DECAP_IMAX : $::NODEV_IMAX}]
    set reasons {}
    set figs [dict get $c models]
    if {[dict exists $r ileak]} {
        set il [dict get $r ileak]
        append figs " ivpwr=[amp $il] (max [amp $imax])"
        if {abs($il) > $imax} { lappend reasons "supply_current_[amp $il]>[amp $imax]" }
    } else { lappend reasons no_current_value }
    if {$kind eq "decap"} {
        # expected: Cox * gate area + extracted caps between the two rails
        set area 0.0; set cpar 0.0; set nfet 0
        set pmap {}
        foreach p $dports { dict set pmap $p [port_node $p vpwr] }
        foreach line $body {
            set tok [regexp -all -inline {\S+} $line]
            if {[string match -nocase X* [lindex $tok 0]] &&
                [regexp {sky130_fd_pr__[np]fet_01v8} $line]} {
                if {![regexp {\mw=([0-9.eE+-]+)} $line -> w] ||
                    ![regexp {\ml=([0-9.eE+-]+)} $line -> l]} {
                    return [list 0 "no_W/L_in:[lindex $tok 0]" $figs]
                }
                set m 1
                regexp {\mm=([0-9.eE+-]+)} $line -> m
                set area [expr {$area + $w * $l * $m}]
                incr nfet
            } elseif {[string match -nocase C* [lindex $tok 0]] && [llength $tok] >= 4} {
                lassign $tok - a b v
                if {[dict exists $pmap $a] && [dict exists $pmap $b] &&
                    [dict get $pmap $a] ne [dict get $pmap $b]} {
                    set f 1.0
                    if {[regexp {^([0-9.eE+-]+)f$} $v -> v]} { set f 1e-15 }
                    set cpar [expr {$cpar + $v * $f}]
                }
            }
        }
        if {$nfet == 0} { return [list 0 no_transistors_found $figs] }
        set cnom [expr {$::COX * $area * 1e-12 + $cpar}]
        set cmin [expr {$cnom * (1.0 - $::DECAP_TOL)}]
        set cmax [expr {$cnom * (1.0 + $::DECAP_TOL)}]
        set ff {format %.2ffF}
        if {[dict exists $r cap]} {
            set cap [dict get $r cap]
            append figs " cap=[format %.2f [expr {$cap*1e15}]]fF"
            if {$cap < $cmin || $cap > $cmax} { lappend reasons "cap_out_of_range" }
        } else { lappend reasons no_cap_value }
        append figs " gate_area=[format %.4f $area]um2 cnom=[format %.2f [expr {$cnom*1e15}]]fF\
            range=[format %.2f [expr {$cmin*1e15}]]..[format %.2f [expr {$cmax*1e15}]]fF"
    }
    if {[dict exists $r _error]} { lappend reasons ngspice_error }
    if {[llength $reasons]} { return [list 0 [join $reasons ,] $figs] }
    return [list 1 "" $figs]
}

# ---------------------------------------------------------------- main
set damaged 0
set pex_override ""
set args $argv
while {[string match --* [lindex $args 0]]} {
    switch -- [lindex $args 0] {
        --damaged { set damaged 1; set args [lrange $args 1 end] }
        --pex     { set pex_override [file normalize [lindex $args 1]]; set args [lrange $args 2 end] }
        default   { usage_error "unknown option [lindex $args 0]" }
    }
}
if {[llength $args] != 3} { usage_error "expected 3 arguments, got [llength $args]" }
lassign $args cell corner result

# the corner (models, vdd, temp) from the spec; an unknown one is a usage
# error whose message us::spec::corner gives
if {[catch {us::spec::corner $corner} c]} {
    usage_error $c
}
set short [string range $cell [string length ${LIBNAME}__] end]
if {![string match ${LIBNAME}__* $cell] || ![dict exists $CELLS $short]} {
    usage_error "unknown cell '$cell' (known: [lmap s [dict keys $CELLS] {string cat ${LIBNAME}__ $s}])"
}
set kind [dict get $CELLS $short]
if {$damaged && $kind ne "inv"} {
    usage_error "--damaged is defined for the inverter bench only (e.g. ${LIBNAME}__inv_1)"
}
set celldir [file join $ROOT build cells $cell]
set pex [file join $celldir $cell.pex.spice]
set vfile [file join $celldir $cell.v]
# --pex: simulate another extraction of the same cell (a damaged layout)
if {$pex_override ne ""} { set pex $pex_override }
set invcell ${LIBNAME}__inv_1
set loadpex [file join $ROOT build cells $invcell $invcell.pex.spice]
foreach f [list $pex $vfile] {
    if {![file exists $f]} { usage_error "missing $f (run `make` in $ROOT)" }
}
if {$kind in {inv conb} && ![file exists $loadpex]} {
    usage_error "missing load netlist $loadpex (run `make` in $ROOT)"
}
set result [file normalize $result]
# the limits and the model library from the spec: an error there (a
# missing key, PDK_ROOT unset) is a FAIL that names it
if {[catch {read_limits; us::spec::modellib} err]} {
    file mkdir [file dirname $result]
    writefile $result "FAIL spec: $err\n"
    puts "FAIL spec: $err"
    exit 1
}
set scratch [file join [file dirname $result] sim_$corner[expr {$damaged ? "_damaged" : ""}]]
file mkdir $scratch

# DUT copy in the scratch folder, subckt renamed so it can sit next to the
# (original) load inverters; in --damaged mode the NMOS drain is cut off.
proc make_dut_copy {pex scratch damaged} {
    lassign [read_subckt $pex] name ports
    set out {}
    set lines [split [readfile $pex] \n]
    set outs [lindex [verilog_ports $::vfile] 1]
    set cut ""
    foreach line $lines {
        if {[regexp -nocase {^(\s*\.subckt\s+)(\S+)(.*)$} $line -> a n b] && $n eq $name} {
            set line "$a${name}_dut$b"
        } elseif {$damaged && $cut eq "" && [regexp {^\s*X\S*\s} $line] &&
                  [regexp {sky130_fd_pr__nfet_01v8\M} $line]} {
            set tok [regexp -all -inline {\S+} $line]
            # nodes: d g s b; move whichever of drain/source is the output
            foreach idx {1 3} {
                if {[lindex $tok $idx] in $outs} {
                    set cut "[lindex $tok 0]:[lindex $tok $idx]->dmg_float"
                    lset tok $idx dmg_float
                    set line [join $tok]
                    break
                }
            }
        }
        lappend out $line
    }
    if {$damaged && $cut eq ""} { error "damage edit found no NMOS on an output" }
    set f [file join $scratch [file tail [file rootname $pex]]_dut.spice]
    writefile $f [join $out \n]
    return [list $f $cut]
}

set cut ""
if {[catch {
    lassign [make_dut_copy $pex $scratch $damaged] dutpex cut
    switch -- $kind {
        inv   { set res [bench_inv $cell $c $scratch $dutpex $loadpex $vfile] }
        conb  { set res [bench_conb $cell $c $scratch $dutpex $loadpex $vfile] }
        default { set res [bench_supply $kind $cell $c $scratch $dutpex] }
    }
} err]} {
    set res [list -1 "script_error:[string map {" " _ "\n" _} $err]" ""]
}
lassign $res ok reason figs
set figs "$corner [lrange $figs 1 end]"
if {$damaged} {
    # only a genuine functional failure counts: a script or simulator error
    # must not be taken for a caught defect
    if {$ok == 0 && ![string match *ngspice_error* $reason]} {
        set line "PASS damaged copy caught: $reason ($cut) $figs"; set code 0
    } else {
        set line "FAIL damaged copy not caught ($cut) $figs"; set code 1
    }
} elseif {$ok == 1} {
    set line "PASS $figs"; set code 0
} else {
    set line "FAIL $reason $figs"; set code 1
}
file mkdir [file dirname $result]
writefile $result "[string trimright $line]\n"
puts $line
exit $code
