#!/usr/bin/env tclsh
# Compare our inverter/buffer family with the SKY130 hs kit at tt.
#
#   tclsh tests/compare.tcl OUT.txt ?FIGURES.txt?
#
# FIGURES.txt: the median and worst ratio of each figure over the family
# (family.<figure>.median|max), for the spec's targets (tests/targets.tcl).
#
# Ours : ngspice (combined sky130 models, tt, 1.80 V, 25 C) on the extracted
#        netlists build/cells/<cell>/<cell>.pex.spice, load = 5 copies of our
#        extracted inv_1; size from build/cells/<cell>/<cell>.lef.
# Kit  : sky130_fd_sc_hs__tt_025C_1v80.lib NLDM/power tables, interpolated
#        bilinearly (in index space) at the same input transition and at
#        load = 5 x kit inv_1 A pin capacitance; size from the hs LEF.
# Output: OUT.txt (a text table).  Scratch: build/compare/.
# Exit 0 on success, 1 if an input is missing or a simulation fails.

set ROOT [file normalize [file join [file dirname [info script]] ..]]
set LIBNAME us_hs333
set KITPFX  sky130_fd_sc_hs__

# ---------------------------------------------------------------- settings
set CELLS {inv_1 inv_2 inv_4 inv_8 inv_12 inv_16 buf_1 buf_2 buf_4 buf_8 buf_16
           clkinv_2 clkinv_4 clkinv_8 clkbuf_1 clkbuf_2 clkbuf_4 clkbuf_8 clkbuf_16}
source [file join $ROOT us spec.tcl]
# the kit's Liberty is at tt: so is the comparison (the spec's tt corner)
set CORNER  tt
set VDD     [dict get [us::spec::corner $CORNER] vdd]
set TEMP    [dict get [us::spec::corner $CORNER] temp]
set MODELS  [dict get [us::spec::corner $CORNER] models]
set SLEW_NS 0.1          ;# input transition, Liberty definition (thresholds/derate of the kit lib)
set NLOAD   5            ;# load = NLOAD inverter inputs (inv_1)
set T_EDGE1 0.2e-9       ;# input starts rising
set T_HALF  2.0e-9       ;# time between the two input edges (and after the second)
set TSTEP   1e-12
# parallel ngspice processes (models are loaded once per process): one per core
set NJOBS   [expr {[catch {exec nproc} n] ? 2 : $n}]

# ---------------------------------------------------------------- helpers
proc die {msg} { puts stderr "compare.tcl: error: $msg"; exit 1 }
proc readfile {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc writefile {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc need {f what} { if {![file readable $f]} { die "missing $what: $f" } }

if {[llength $argv] ni {1 2}} {
    puts stderr "usage: tclsh tests/compare.tcl OUT.txt ?FIGURES.txt?"; exit 2
}
set OUT [file normalize [lindex $argv 0]]
set FIGS [expr {[llength $argv] == 2 ? [file normalize [lindex $argv 1]] : ""}]
set T0 [clock milliseconds]

foreach v {PDK_ROOT FLOW_HOME} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { die "environment variable $v is not set" }
}
if {[auto_execok ngspice] eq ""} { die "ngspice not found on PATH" }
set MODELLIB [us::spec::modellib]
set KITLIB   [file join $::env(FLOW_HOME) platforms sky130hs lib [us::spec kit cells]__[dict get [us::spec::corner $CORNER] lib].lib]
set KITLEF   [file join $::env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs_merged.lef]
set KITTLEF  [file join $::env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs.tlef]
set OURTLEF  [file join $ROOT build lef ${LIBNAME}_tech.tlef]
need $MODELLIB "sky130 combined model library"
need $KITLIB  "kit Liberty"
need $KITLEF  "kit LEF"
need $KITTLEF "kit technology LEF"
need $OURTLEF "our technology LEF (run make)"
set ourcells [lsort -unique [concat $CELLS inv_1]]
foreach c $ourcells {
    set d [file join $ROOT build cells ${LIBNAME}__$c]
    foreach ext {pex.spice v lef} {
        need [file join $d ${LIBNAME}__$c.$ext] "$ext view of ${LIBNAME}__$c (run make)"
    }
}

# site width of a technology LEF
proc site_width {tlef site} {
    if {![regexp "\nSITE $site\\s.*?SIZE\\s+(\\S+)\\s+BY" [readfile $tlef] -> w]} {
        die "no SITE $site in $tlef"
    }
    return $w
}
# {name ports} of the first .subckt
proc subckt_ports {file} {
    foreach line [split [readfile $file] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            set ports {}
            foreach p $rest { if {[string first = $p] < 0} { lappend ports $p } }
            return [list $name $ports]
        }
    }
    die "no .subckt in $file"
}
# in, out, inverting? from the Verilog model (single continuous assign)
proc verilog_func {file} {
    set t [readfile $file]
    if {![regexp {\n\s*input\s+(\w+)\s*;} $t -> in] || ![regexp {\n\s*output\s+(\w+)\s*;} $t -> out]} {
        die "cannot find input/output in $file"
    }
    if {![regexp "assign\\s+$out\\s*=\\s*(~?)\\s*$in\\s*;" $t -> neg]} {
        die "cannot read the function (assign $out = \[~\]$in) from $file"
    }
    return [list $in $out [expr {$neg eq "~"}]]
}
proc median {l} {
    set s [lsort -real $l]; set n [llength $s]
    if {$n == 0} { return "" }
    if {$n % 2} { return [lindex $s [expr {$n/2}]] }
    return [expr {([lindex $s [expr {$n/2-1}]] + [lindex $s [expr {$n/2}]]) / 2.0}]
}

# ---------------------------------------------------------------- Liberty
puts "compare.tcl: reading kit Liberty ..."
set LIB [readfile $KITLIB]
set hdrend [string first "\n    cell (" $LIB]
set HDR [string range $LIB 0 $hdrend]
proc libattr {name} {
    if {![regexp "\n\\s*$name\\s*:\\s*\"?(\[^\";\]+)\"?\\s*;" $::HDR -> v]} { die "Liberty header has no $name" }
    return [string trim $v]
}
foreach a {slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
           slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
           input_threshold_pct_rise input_threshold_pct_fall
           output_threshold_pct_rise output_threshold_pct_fall
           slew_derate_from_library time_unit voltage_unit} {
    set LIBA($a) [libattr $a]
}
if {![regexp {capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)} $HDR -> cu cn]} {
    die "Liberty header has no capacitive_load_unit"
}
# unit scales to SI
proc unit_scale {s} {
    if {![regexp -nocase {^\s*([0-9.eE+-]*)\s*([munpf]?)([a-z]+)\s*$} $s -> k pfx base]} { die "unit '$s'" }
    if {$k eq ""} { set k 1 }
    set m [dict get {"" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $pfx]]
    return [expr {$k * $m}]
}
set TU [unit_scale $LIBA(time_unit)]
set VU [unit_scale $LIBA(voltage_unit)]
set CU [expr {$cu * [unit_scale $cn]}]
# internal_power table values are energies per transition; Liberty has no
# separate energy unit, it is voltage_unit^2 * capacitive_load_unit (1 V^2 pF = 1 pJ)
set EU [expr {$VU * $VU * $CU}]
foreach e {rise fall} {
    set lo($e) [expr {$LIBA(slew_lower_threshold_pct_$e) / 100.0}]
    set hi($e) [expr {$LIBA(slew_upper_threshold_pct_$e) / 100.0}]
}
set DERATE $LIBA(slew_derate_from_library)
set THIN_R [expr {$LIBA(input_threshold_pct_rise) / 100.0}]
set THIN_F [expr {$LIBA(input_threshold_pct_fall) / 100.0}]
set THOUT_R [expr {$LIBA(output_threshold_pct_rise) / 100.0}]
set THOUT_F [expr {$LIBA(output_threshold_pct_fall) / 100.0}]

# template name -> {variable_1 variable_2}
set TMPL {}
foreach {- nm v1 v2} [regexp -all -inline {(?:lu_table_template|power_lut_template)\s*\(\s*"?(\w+)"?\s*\)\s*\{\s*variable_1\s*:\s*"?(\w+)"?\s*;\s*variable_2\s*:\s*"?(\w+)"?\s*;} $HDR] {
    dict set TMPL $nm [list $v1 $v2]
}

proc kit_cell_text {name} {
    set s [string first "\n    cell (\"$name\")" $::LIB]
    if {$s < 0} { return "" }
    set e [string first "\n    cell (" $::LIB [expr {$s + 10}]]
    if {$e < 0} { set e end }
    return [string range $::LIB $s $e]
}
proc numlist {s} { string map {\" " " \\ " " , " " \n " " \r " "} $s }

# table -> {swap index_1 index_2 values(rows)}; swap=1 if index_1 is the load
proc kit_table {ctext pin tab} {
    set p [string first "pin (\"$pin\")" $ctext]
    if {$p < 0} { die "kit cell has no pin $pin" }
    set t [string range $ctext $p end]
    set re [string map [list @TAB@ $tab] {\s@TAB@\s*\(\s*"?(\w+)"?\s*\)\s*\{\s*index_1\s*\(\s*([^)]*)\)\s*;\s*index_2\s*\(\s*([^)]*)\)\s*;\s*values\s*\(([^)]*)\)}]
    if {![regexp $re $t -> tn i1 i2 vals]} {
        die "kit table $tab of pin $pin not found"
    }
    if {![dict exists $::TMPL $tn]} { die "unknown table template $tn" }
    lassign [dict get $::TMPL $tn] v1 v2
    set slewv {input_net_transition input_transition_time}
    if {$v1 in $slewv && $v2 eq "total_output_net_capacitance"} { set swap 0
    } elseif {$v2 in $slewv && $v1 eq "total_output_net_capacitance"} { set swap 1
    } else { die "template $tn has variables $v1/$v2" }
    set i1 [numlist $i1]; set i2 [numlist $i2]; set vl [numlist $vals]
    if {[llength $vl] != [llength $i1] * [llength $i2]} { die "table $tab: size mismatch" }
    return [list $swap $i1 $i2 $vl]
}
# linear segment position (extrapolates outside the index)
proc seg {idx x} {
    set n [llength $idx]
    set i 0
    while {$i < $n - 2 && $x > [lindex $idx [expr {$i+1}]]} { incr i }
    set a [lindex $idx $i]; set b [lindex $idx [expr {$i+1}]]
    return [list $i [expr {($x - $a) / double($b - $a)}]]
}
proc interp2 {tbl slew load} {
    lassign $tbl swap i1 i2 vl
    if {$swap} { set x $load; set y $slew } else { set x $slew; set y $load }
    set n2 [llength $i2]
    lassign [seg $i1 $x] i u
    lassign [seg $i2 $y] j w
    set v00 [lindex $vl [expr {$i*$n2 + $j}]];     set v01 [lindex $vl [expr {$i*$n2 + $j+1}]]
    set v10 [lindex $vl [expr {($i+1)*$n2 + $j}]]; set v11 [lindex $vl [expr {($i+1)*$n2 + $j+1}]]
    return [expr {(1-$u)*(1-$w)*$v00 + (1-$u)*$w*$v01 + $u*(1-$w)*$v10 + $u*$w*$v11}]
}
proc kit_attr {ctext re what} {
    if {![regexp $re $ctext -> v]} { die "kit: no $what" }
    return $v
}
proc pin_cap {ctext pin} {
    set p [string first "pin (\"$pin\")" $ctext]
    if {$p < 0} { die "kit cell has no pin $pin" }
    return [kit_attr [string range $ctext $p end] {\n\s*capacitance\s*:\s*([0-9.eE+-]+)} "capacitance of $pin"]
}

# kit sizes from the LEF
set KLEF [readfile $KITLEF]
proc kit_size {name} {
    if {![regexp "\nMACRO $name\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $::KLEF -> w h]} { die "kit LEF has no $name" }
    return [list $w $h]
}

# kit drives per family
set KITDRIVES {}
foreach {- fam d} [regexp -all -inline "cell \\(\"${KITPFX}(inv|buf|clkinv|clkbuf)_(\\d+)\"\\)" $LIB] {
    dict lappend KITDRIVES $fam $d
}
proc kit_match {c} {
    regexp {^(\w+?)_(\d+)$} $c -> fam d
    if {![dict exists $::KITDRIVES $fam]} { die "kit has no $fam cells" }
    set best ""; set bd 1e9
    foreach k [lsort -integer -unique [dict get $::KITDRIVES $fam]] {
        set dist [expr {abs(log(double($k) / $d))}]
        if {$dist < $bd - 1e-9} { set bd $dist; set best $k }
    }
    return [list ${fam}_$best [expr {$best != $d}]]
}

set KSITE [site_width $KITTLEF unit]
set OSITE [site_width $OURTLEF ${LIBNAME}_site]
set kinv1 [kit_cell_text ${KITPFX}inv_1]
if {$kinv1 eq ""} { die "kit Liberty has no ${KITPFX}inv_1" }
set KCLOAD [expr {$NLOAD * [pin_cap $kinv1 A]}]          ;# lib cap units
set SLEW_LIB [expr {$SLEW_NS * 1e-9 / $TU}]               ;# lib time units

set KIT {}
foreach c $CELLS {
    lassign [kit_match $c] kc subst
    set txt [kit_cell_text $KITPFX$kc]
    if {$txt eq ""} { die "kit Liberty has no $KITPFX$kc" }
    set out [expr {[regexp {^(inv|clkinv)_} $kc] ? "Y" : "X"}]
    lassign [kit_size $KITPFX$kc] w h
    set r [dict create name $kc subst $subst sites [expr {$w / $KSITE}] \
        area [expr {$w * $h}] cin [expr {[pin_cap $txt A] * $CU}]]
    foreach {key tab sc} {tplh cell_rise TU tphl cell_fall TU trise rise_transition TU
                          tfall fall_transition TU erise rise_power EU efall fall_power EU} {
        dict set r $key [expr {[interp2 [kit_table $txt $out $tab] $SLEW_LIB $KCLOAD] * [set $sc]}]
    }
    dict set r energy [expr {([dict get $r erise] + [dict get $r efall]) / 2.0}]
    dict set KIT $c $r
}
unset LIB

# ---------------------------------------------------------------- ngspice
set SCR [file join $ROOT build compare]
file delete -force $SCR
file mkdir $SCR
writefile [file join $SCR .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"   ;# one thread per ngspice under make -j

# input ramp: SLEW_NS between the lower and upper slew thresholds (x derate),
# extrapolated linearly to a full 0..VDD ramp
set RAMP_R [expr {$SLEW_NS * 1e-9 * $DERATE / ($hi(rise) - $lo(rise))}]
set RAMP_F [expr {$SLEW_NS * 1e-9 * $DERATE / ($hi(fall) - $lo(fall))}]
set T_EDGE2 [expr {$T_EDGE1 + $T_HALF}]
set TSTOP   [expr {$T_EDGE2 + $T_HALF}]
# energy/charge windows: [W0,W1] input rising, [W1,W2] input falling
set W0 [expr {$T_EDGE1 - 0.1e-9}]
set W1 [expr {$T_EDGE2 - 0.1e-9}]
set W2 [expr {$TSTOP - 0.05e-9}]
proc g {x} { format %.6g $x }

lassign [subckt_ports [file join $ROOT build cells ${LIBNAME}__inv_1 ${LIBNAME}__inv_1.pex.spice]] lname lports
lassign [verilog_func [file join $ROOT build cells ${LIBNAME}__inv_1 ${LIBNAME}__inv_1.v]] lin lout linv
if {!$linv} { die "${LIBNAME}__inv_1 is not an inverter" }

proc inst {iname sub ports map} {
    set n {}
    foreach p $ports {
        if {![dict exists $map [string toupper $p]]} { die "$sub: unexpected port $p" }
        lappend n [dict get $map [string toupper $p]]
    }
    return "$iname [join $n] $sub"
}

# one deck per job; cells dealt out round-robin, big cells first
set order [lsort -command {apply {{a b} {
    regexp {_(\d+)$} $a -> da; regexp {_(\d+)$} $b -> db; expr {$db - $da}}}} $CELLS]
set njobs [expr {min($NJOBS, [llength $CELLS])}]
for {set j 0} {$j < $njobs} {incr j} { set JOBCELLS($j) {} }
set k 0
foreach c $order { lappend JOBCELLS([expr {$k % $njobs}]) $c; incr k }

set includes [list [file join $ROOT build cells ${LIBNAME}__inv_1 ${LIBNAME}__inv_1.pex.spice]]
set POL {}
set vhr [g [expr {$THIN_R * $VDD}]]; set vhf [g [expr {$THIN_F * $VDD}]]
set vor [g [expr {$THOUT_R * $VDD}]]; set vof [g [expr {$THOUT_F * $VDD}]]
set pipes {}
for {set j 0} {$j < $njobs} {incr j} {
    set deck "* compare bench $j (generated by tests/compare.tcl)\n"
    append deck ".lib \"[us::spec::models $MODELS $SCR]\" $MODELS\n.temp $TEMP\n"
    set body ""; set meas ""
    set incs $includes
    append body "Vload vddl 0 dc $VDD\n"
    foreach c $JOBCELLS($j) {
        set cn ${LIBNAME}__$c
        set pex [file join $ROOT build cells $cn $cn.pex.spice]
        if {$pex ni $incs} { lappend incs $pex }
        lassign [subckt_ports $pex] sname sports
        lassign [verilog_func [file join $ROOT build cells $cn $cn.v]] in out inv
        dict set POL $c $inv
        set a a_$c; set y y_$c; set yl yl_$c; set vd vdd_$c
        set t1 [g $T_EDGE1]; set t2 [g [expr {$T_EDGE1 + $RAMP_R}]]
        set t3 [g $T_EDGE2]; set t4 [g [expr {$T_EDGE2 + $RAMP_F}]]
        append body "* ---- $cn\n"
        append body "Vdd_$c $vd 0 dc $VDD\n"
        append body "Vin_$c $a 0 pwl(0 0 $t1 0 $t2 $VDD $t3 $VDD $t4 0)\n"
        append body "Vs_$c $y $yl dc 0\n"
        append body [inst X_$c $sname $sports [dict create [string toupper $in] $a \
            [string toupper $out] $y VPWR $vd VPB $vd VGND 0 VNB 0]] \n
        for {set i 1} {$i <= $NLOAD} {incr i} {
            append body [inst XL${i}_$c $lname $lports [dict create [string toupper $lin] $yl \
                [string toupper $lout] ol${i}_$c VPWR vddl VPB vddl VGND 0 VNB 0]] \n
        }
        # edges of the output: rise first if non-inverting
        set er [expr {$inv ? 2 : 1}]   ;# input edge (1 rising, 2 falling) that makes the output rise
        set ain_r [expr {$er == 1 ? "rise" : "fall"}]
        set ain_f [expr {$er == 1 ? "fall" : "rise"}]
        set vin_r [expr {$er == 1 ? $vhr : $vhf}]
        set vin_f [expr {$er == 1 ? $vhf : $vhr}]
        append meas "meas tran tplh_$c trig v($a) val=$vin_r $ain_r=1 targ v($y) val=$vor rise=1\n"
        append meas "meas tran tphl_$c trig v($a) val=$vin_f $ain_f=1 targ v($y) val=$vof fall=1\n"
        append meas "meas tran trise_$c trig v($y) val=[g [expr {$lo(rise)*$VDD}]] rise=1 targ v($y) val=[g [expr {$hi(rise)*$VDD}]] rise=1\n"
        append meas "meas tran tfall_$c trig v($y) val=[g [expr {$hi(fall)*$VDD}]] fall=1 targ v($y) val=[g [expr {$lo(fall)*$VDD}]] fall=1\n"
        append meas "meas tran qdd1_$c integ i(Vdd_$c) from=[g $W0] to=[g $W1]\n"
        append meas "meas tran qdd2_$c integ i(Vdd_$c) from=[g $W1] to=[g $W2]\n"
        append meas "meas tran qin1_$c integ i(Vin_$c) from=[g $W0] to=[g $W1]\n"
        append meas "meas tran qin2_$c integ i(Vin_$c) from=[g $W1] to=[g $W2]\n"
        append meas "meas tran qld1_$c integ i(Vs_$c) from=[g $W0] to=[g $W1]\n"
        append meas "meas tran qld2_$c integ i(Vs_$c) from=[g $W1] to=[g $W2]\n"
        append meas "meas tran vend1_$c find v($y) at=[g $W1]\n"
        append meas "meas tran vend2_$c find v($y) at=[g $W2]\n"
    }
    foreach f $incs { append deck ".include \"$f\"\n" }
    append deck $body
    append deck ".control\ntran [g $TSTEP] [g $TSTOP]\n$meas.endc\n.end\n"
    writefile [file join $SCR compare_$j.sp] $deck
}
puts "compare.tcl: running $njobs ngspice jobs ..."
cd $SCR
for {set j 0} {$j < $njobs} {incr j} {
    set fh [open |[list ngspice -b -o compare_$j.log compare_$j.sp 2>@1] r]
    lappend pipes $j $fh
}
set failed {}
foreach {j fh} $pipes {
    read $fh
    if {[catch {close $fh} msg]} { lappend failed "job $j: $msg" }
}
cd $ROOT

set R {}
for {set j 0} {$j < $njobs} {incr j} {
    foreach line [split [readfile [file join $SCR compare_$j.log]] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)} $line -> n v]} {
            dict set R [string tolower $n] $v
        }
    }
}
set OURS {}
foreach c $CELLS {
    set m {}
    foreach k {tplh tphl trise tfall qdd1 qdd2 qin1 qin2 qld1 qld2 vend1 vend2} {
        set key [string tolower ${k}_$c]
        if {![dict exists $R $key]} { lappend failed "$c: no $k (see $SCR/compare_*.log)"; continue }
        dict set m $k [dict get $R $key]
    }
    if {[dict size $m] < 12} { continue }
    set inv [dict get $POL $c]
    # settled at the end of both windows (within the spec's settle_tol x VDD
    # of the rail: the energy window must hold the whole edge)?
    set v1 [dict get $m vend1]; set v2 [dict get $m vend2]
    set e1 [expr {$inv ? 0.0 : $VDD}]; set e2 [expr {$inv ? $VDD : 0.0}]
    set stol [expr {[us::spec limits sim settle_tol] * $VDD}]
    if {abs($v1 - $e1) > $stol || abs($v2 - $e2) > $stol} {
        lappend failed "$c: output not settled in the window ($v1 V, $v2 V)"
    }
    set cn ${LIBNAME}__$c
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [readfile [file join $ROOT build cells $cn $cn.lef]] -> w h]} {
        die "no SIZE in $cn.lef"
    }
    # supply energy (VPWR source) per window; ngspice source current is
    # negative when the source delivers charge
    set E1 [expr {-[dict get $m qdd1] * $VDD}]
    set E2 [expr {-[dict get $m qdd2] * $VDD}]
    # charge into the load during the output-rising window
    set qld [expr {$inv ? [dict get $m qld2] : [dict get $m qld1]}]
    set eload [expr {$qld * $VDD}]
    set cin [expr {(abs([dict get $m qin1]) + abs([dict get $m qin2])) / 2.0 / $VDD}]
    dict set OURS $c [dict create sites [expr {$w / $OSITE}] area [expr {$w * $h}] cin $cin \
        tplh [dict get $m tplh] tphl [dict get $m tphl] \
        trise [expr {[dict get $m trise] / $DERATE}] tfall [expr {[dict get $m tfall] / $DERATE}] \
        energy [expr {($E1 + $E2 - $eload) / 2.0}] eload $eload]
}
if {[llength $failed]} { die "simulation failed:\n  [join $failed "\n  "]" }
set ourload [expr {[dict get $OURS inv_1 cin] * $NLOAD}]

# ---------------------------------------------------------------- table
proc r2 {a b} { if {$b == 0} { return "-" }; format %.2f [expr {double($a) / $b}] }
proc sites {x} { expr {abs($x - round($x)) < 1e-6 ? [format %d [expr {round($x)}]] : [format %.2f $x]} }
set o ""
append o "Uskein ${LIBNAME} vs sky130_fd_sc_hs (kit) -- inverter/buffer family, corner $CORNER ([format %.2f $VDD] V, $TEMP C)\n"
append o "Ours: ngspice on build/cells/<cell>/<cell>.pex.spice (extracted, parasitic C), combined sky130 models '$CORNER'.\n"
append o "Kit : [file tail $KITLIB] NLDM/internal_power tables, bilinear interpolation in index space.\n"
append o "Operating point: input transition [format %.3f $SLEW_NS] ns (Liberty: [format %g [expr {$lo(rise)*100}]]-[format %g [expr {$hi(rise)*100}]] % thresholds,\n"
append o "  slew_derate_from_library [format %g $DERATE]; our input is a linear 0-VDD ramp of [format %.1f [expr {$RAMP_R*1e12}]] ps).\n"
append o "  Load: $NLOAD x inv_1 input. Ours: $NLOAD copies of our extracted inv_1 (= [format %.2f [expr {$ourload*1e15}]] fF measured);\n"
append o "  kit: $NLOAD x kit inv_1 A pin capacitance = [format %.2f [expr {$KCLOAD*$CU*1e15}]] fF.\n"
append o "Delays 50%-50% (input/output thresholds from the kit lib: [format %g $LIBA(input_threshold_pct_rise)]/[format %g $LIBA(output_threshold_pct_rise)] %).\n"
append o "  trise/tfall = output transition, [format %g [expr {$lo(rise)*100}]]-[format %g [expr {$hi(rise)*100}]] % time / slew_derate_from_library, as in the kit lib.\n"
append o "Cin(A): ours = |charge into A| over a full 0->VDD (and VDD->0) input transition / VDD, averaged\n"
append o "  (includes the Miller charge at the operating point above); kit = Liberty pin capacitance.\n"
append o "Energy per output transition (internal energy): ours = (E_VPWR(out rise) + E_VPWR(out fall) - VDD*Q_load)/2,\n"
append o "  E_VPWR = VDD * charge drawn from the cell's VPWR/VPB supply over the edge window, Q_load = charge into the\n"
append o "  load inputs while the output rises (VDD*Q_load = energy to charge the load; the load's own supply is separate).\n"
append o "  Kit = (rise_power + fall_power)/2 of the internal_power tables at the same point; Liberty internal_power\n"
append o "  values are energy per transition in voltage_unit^2 x capacitive_load_unit = [format %g [expr {$EU/1e-12}]] pJ; shown in fJ.\n"
append o "  (The kit's rise/fall_power carry +/- half the load energy; their average cancels it.)\n"
append o "Ratio = ours/kit. '*' = the kit has no cell of that drive; compared with the nearest drive (log scale).\n"
append o "Sites: ours [g $OSITE] um, kit [g $KSITE] um.\n\n"

set f1 "%-10s %-11s | %5s %5s %7s %7s %5s | %6s %6s %5s\n"
append o [format $f1 cell kit sites kit "area" "kit" ratio "Cin fF" kit ratio]
append o [format $f1 "" "" ours "" "um2" "um2" "" ours "" ""]
append o "[string repeat - 86]\n"
set RAT {}
foreach c $CELLS {
    set u [dict get $OURS $c]; set k [dict get $KIT $c]
    set kn [dict get $k name][expr {[dict get $k subst] ? "*" : ""}]
    foreach q {area cin tplh tphl trise tfall energy} {
        dict lappend RAT $q [expr {[dict get $u $q] / [dict get $k $q]}]
    }
    append o [format $f1 $c $kn [sites [dict get $u sites]] [sites [dict get $k sites]] \
        [format %.2f [dict get $u area]] [format %.2f [dict get $k area]] [r2 [dict get $u area] [dict get $k area]] \
        [format %.2f [expr {[dict get $u cin]*1e15}]] [format %.2f [expr {[dict get $k cin]*1e15}]] \
        [r2 [dict get $u cin] [dict get $k cin]]]
}
append o "\n"
set f2 "%-10s %-11s | %5s %5s %4s | %5s %5s %4s | %5s %5s %4s | %5s %5s %4s | %6s %6s %4s\n"
append o [format $f2 cell kit "tplh" kit rat "tphl" kit rat "trise" kit rat "tfall" kit rat "E" kit rat]
append o [format $f2 "" "" ps ps "" ps ps "" ps ps "" ps ps "" fJ fJ ""]
append o "[string repeat - 112]\n"
proc ps {x} { format %.1f [expr {$x * 1e12}] }
proc fj {x} { format %.2f [expr {$x * 1e15}] }
foreach c $CELLS {
    set u [dict get $OURS $c]; set k [dict get $KIT $c]
    set kn [dict get $k name][expr {[dict get $k subst] ? "*" : ""}]
    set row [list $c $kn]
    foreach q {tplh tphl trise tfall} {
        lappend row [ps [dict get $u $q]] [ps [dict get $k $q]] [r2 [dict get $u $q] [dict get $k $q]]
    }
    lappend row [fj [dict get $u energy]] [fj [dict get $k energy]] [r2 [dict get $u energy] [dict get $k energy]]
    append o [format $f2 {*}$row]
}
append o "\nMedian of ours/kit over the family ([llength $CELLS] cells):\n"
foreach {q lbl} {area "area" cin "Cin(A)" tplh "rise delay (tplh)" tphl "fall delay (tphl)"
                 trise "output rise transition" tfall "output fall transition" energy "energy/transition"} {
    append o [format "  %-24s %.2f\n" $lbl [median [dict get $RAT $q]]]
}
if {$FIGS ne ""} {
    set fl {}
    foreach q {area cin tplh tphl trise tfall energy} {
        set r [dict get $RAT $q]
        lappend fl family.$q.median [format %.3f [median $r]] family.$q.max [format %.3f [tcl::mathfunc::max {*}$r]]
    }
    us::spec::figures $FIGS $fl "(reports/family_vs_kit.txt, tt, [llength $CELLS] cells)"
}
append o "\nClock-cell balance (rise/fall), ours vs kit:\n"
set f3 "  %-10s %-9s | %9s %9s | %11s %11s\n"
append o [format $f3 cell kit "tplh/tphl" kit "trise/tfall" kit]
foreach c $CELLS {
    if {![regexp {^clk} $c]} continue
    set u [dict get $OURS $c]; set k [dict get $KIT $c]
    append o [format $f3 $c [dict get $k name] \
        [r2 [dict get $u tplh] [dict get $u tphl]] [r2 [dict get $k tplh] [dict get $k tphl]] \
        [r2 [dict get $u trise] [dict get $u tfall]] [r2 [dict get $k trise] [dict get $k tfall]]]
}
file mkdir [file dirname $OUT]
writefile $OUT $o
puts -nonewline $o
puts "compare.tcl: wrote $OUT in [format %.1f [expr {([clock milliseconds] - $T0) / 1000.0}]] s"
exit 0
