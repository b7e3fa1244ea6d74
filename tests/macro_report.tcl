#!/usr/bin/env tclsh
# The regbank macros beside the kit: size, area and area per bit beside
# sky130_fd_sc_hs__dfxtp_1 (SIZE from the kit's LEF) and beside DFFRAM's
# 32x32 register file on sky130_fd_sc_hd (the spec's regbank_area target);
# clock buffers, levels and the tree's largest branch mismatch (the tree
# check's result); build time (us::macro) and sign-off times (DRC and LVS,
# the simulation at each corner).
# The product's area per bit is the spec's figure regbank.area_per_bit.
#   tclsh tests/macro_report.tcl BUILD REPORT FIGURES PRODUCT NAME...
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root us spec.tcl]
lassign $argv build report figs product
set names [lrange $argv 4 end]

proc readkv {f} {
    set d {}
    set h [open $f]
    foreach ln [split [read $h] \n] { if {[llength $ln] >= 2} { dict set d [lindex $ln 0] [lrange $ln 1 end] } }
    close $h
    return $d
}
proc first {f} { set h [open $f]; gets $h ln; close $h; return $ln }
proc readtbl {f} {
    set h [open $f]; set txt {}
    foreach l [split [read $h] \n] { if {![string match #* $l]} { append txt $l \n } }
    close $h
    return [dict create {*}$txt]
}
# "key value" lines of a bench result (after its first line)
proc benchkv {f} {
    set d {}; set h [open $f]; gets $h
    foreach l [split [read $h] \n] { if {[llength $l] == 2} { dict set d {*}$l } }
    close $h
    return $d
}
# the largest (or smallest) entry over the bits of a per-bit table at [i j]
proc overbits {T bus key i j {fn max}} {
    set vs {}
    dict for {b d} [dict get $T $bus] { lappend vs [lindex [dict get $d $key] $i $j] }
    return [tcl::mathfunc::$fn {*}$vs]
}

# The datasheet's timing and power (issue 14): the product's Liberty at
# each corner at the characterization's reference point, its skew in
# ngspice and OpenSTA, clock power (its Liberty's CLK energy; the power
# bench's split at each data activity) and leakage; beside 64 x the kit's
# flip-flop on our benches (tests/benches/ff_bench.py on its extraction).
proc timing_section {build n kit kita} {
    set corners [dict keys [us::spec corners]]
    set cq {}; set su {}; set ho {}; set sk {}; set ck {}; set ce {}; set lk {}; set kq {}; set ks {}; set kh {}; set mp {}
    foreach c $corners {
        set T [readtbl [file join $build char $c $n.tbl]]
        set slews [dict get $T index_1]; set loads [dict get $T index_2]; set ci [dict get $T cons_index]
        lassign [dict get $T ref] i j
        set m [expr {[llength $ci] / 2}]
        lappend cq [format "%.3f / %.3f" [overbits $T Q cell_rise $i $j] [overbits $T Q cell_fall $i $j]]
        lappend su [format "%.3f / %.3f" [overbits $T D setup_rise $m $m] [overbits $T D setup_fall $m $m]]
        lappend ho [format "%.3f / %.3f" [overbits $T D hold_rise $m $m] [overbits $T D hold_fall $m $m]]
        set l [first [file join $build test $n skew.txt]]
        set h [open [file join $build test $n skew.txt]]; set rows [split [read $h] \n]; close $h
        set r [lsearch -inline $rows "$c *"]
        regexp {ngspice arrival (\S+)-(\S+) ns skew (\S+) \| OpenSTA latency (\S+)-(\S+) ns skew (\S+)} $r -> a1 a2 s1 o1 o2 s2
        lappend sk [format "%.1f / %.1f ps (insertion %.3f-%.3f / %.3f-%.3f ns)" [expr {$s1 * 1e3}] [expr {$s2 * 1e3}] $a1 $a2 $o1 $o2]
        set C [dict get $T clk]
        lappend ck [format "%.2f fF" [expr {1e3 * ([dict get $C rise] + [dict get $C fall]) / 2}]]
        set e [expr {[lindex [dict get $C rise_power] $i] + [lindex [dict get $C fall_power] $i]}]
        lappend ce [format "%.2f pJ (%.2f mW at 500 MHz)" $e [expr {$e * 0.5}]]
        lappend lk [format "%.1f nW" [dict get $T leakage]]
        lappend mp [format "%.3f / %.3f" [dict get $C min_pulse_width_high] [dict get $C min_pulse_width_low]]
        set kt [file join $build kit ffb dfxtp_1_${c}_timing.txt]
        if {[file exists $kt]} {
            set K [benchkv $kt]
            lappend kq [format "%.3f / %.3f" [expr {[dict get $K clkq_rise] / 1e3}] [expr {[dict get $K clkq_fall] / 1e3}]]
            lappend ks [format "%.3f / %.3f" [expr {[dict get $K setup_rise] / 1e3}] [expr {[dict get $K setup_fall] / 1e3}]]
            lappend kh [format "%.3f / %.3f" [expr {[dict get $K hold_rise] / 1e3}] [expr {[dict get $K hold_fall] / 1e3}]]
        } else { foreach v {kq ks kh} { lappend $v "not measured" } }
    }
    set slew [lindex $slews $i]; set load [lindex $loads $j]; set cs [lindex $ci $m]
    set d {}
    lappend d "Timing and power, from the product's Liberty (\`lib/${n}__<corner>.lib\`: the extracted clock tree in ngspice composed with [string map {us_hs333__ {}} [dict get $T flop]]'s characterization, us/char_macro.tcl; checked against the whole extracted macro at seeded points by tests/benches/macro_timing.py (per corner one clock-to-Q grid point with its transitions and one setup and one hold entry, within the spec's limits liberty tol; the other entries are not re-simulated)), worst bit, ns unless marked. Beside: $kit on our flip-flop benches (tests/benches/ff_bench.py on its extraction: CLK and D through inverters, Q on five inv_1; setup/hold by the same push-out definition), one flip-flop: a register of 64 of them has the same figures plus its clock tree's."
    lappend d ""
    lappend d "| figure | [join [lmap c $corners {string cat "macro, " $c}] { | }] | [join [lmap c $corners {string cat "$kit, " $c}] { | }] |"
    lappend d "|---|[string repeat ---| [expr {2 * [llength $corners]}]]"
    lappend d "| clock-to-Q rise / fall (CLK $slew ns, Q $load pF) | [join $cq { | }] | [join $kq { | }] |"
    lappend d "| setup, D rise / fall (CLK and D $cs ns) | [join $su { | }] | [join $ks { | }] |"
    lappend d "| hold, D rise / fall (CLK and D $cs ns) | [join $ho { | }] | [join $kh { | }] |"
    lappend d "| clock skew, ngspice / OpenSTA | [join $sk { | }] | [join [lmap c $corners {string cat -}] { | }] |"
    lappend d "| CLK pin capacitance | [join $ck { | }] | [join [lmap c $corners {string cat -}] { | }] |"
    lappend d "| clock energy per cycle, D held (CLK $slew ns) | [join $ce { | }] | [join [lmap c $corners {string cat -}] { | }] |"
    lappend d "| CLK min pulse width high / low (CLK $slew ns) | [join $mp { | }] | [join [lmap c $corners {string cat -}] { | }] |"
    # the kit's leakage: its Liberty (tt only in the flow's platform)
    set kl [lmap c $corners { string cat - }]
    set klib [file join $::env(FLOW_HOME) platforms sky130hs lib [us::spec kit cells]__[us::spec corners tt lib].lib]
    set h [open $klib]; set ktxt [read $h]; close $h
    set k0 [string first "cell (\"$kit\")" $ktxt]
    set k1 [string first "pin (" $ktxt $k0]
    if {$k0 >= 0 && [regexp {cell_leakage_power\s*:\s*([0-9.eE+-]+)} [string range $ktxt $k0 $k1] -> kleak]} {
        lset kl [lsearch $corners tt] [format "%.4g nW (x 64: %.1f nW; kit Liberty)" $kleak [expr {64 * $kleak}]]
    }
    lappend d "| leakage | [join $lk { | }] | [join $kl { | }] |"
    # the power bench (tests/benches/macro_power.py): clock tree, flip-flops
    # and data at each data activity, and 64 x the kit's flip-flop on its bench
    set pf [file join $build test $n macro_power_tt.txt]
    set kp [file join $build kit ffb dfxtp_1_tt_power.txt]
    if {[file exists $pf]} {
        set h [open $pf]; set pl [split [read $h] \n]; close $h
        set kit64 {}
        if {[file exists $kp]} {
            set h [open $kp]
            foreach l [split [read $h] \n] {
                if {[regexp {^activity ([0-9.]+) %:.*total ([0-9.]+) uW, ([0-9.]+) fJ per cycle} $l -> a u e]} { dict set kit64 $a [list [expr {64 * $u}] [expr {64 * $e / 1e3}]] }
            }
            close $h
        }
        lappend d ""
        lappend d "Power at tt, 500 MHz (tests/benches/macro_power.py on the whole extracted macro: the clock buffers on a supply of their own; energy per cycle, pJ, and power): beside 64 x $kit on its power bench (tests/benches/ff_bench.py: no clock tree)."
        lappend d ""
        lappend d "| data activity | clock tree | flip-flops | data | macro total | 64 x $kit |"
        lappend d "|---|---|---|---|---|---|"
        foreach l $pl {
            if {[regexp {^activity\s+([0-9.]+) %: clock tree (\S+) pJ \((\S+) uW\), flip-flops (\S+) pJ \((\S+) uW\), data (\S+) pJ \((\S+) uW\).*total (\S+) pJ per cycle, (\S+) uW} $l -> a et pt ef pff ed pd etot ptot]} {
                set k [expr {[dict exists $kit64 $a] ? [format "%.2f pJ, %.0f uW" [lindex [dict get $kit64 $a] 1] [lindex [dict get $kit64 $a] 0]] : "-"}]
                lappend d "| $a % | $et pJ, $pt uW | $ef pJ, $pff uW | $ed pJ, $pd uW | $etot pJ, $ptot uW | $k |"
            }
            if {[regexp {^leakage .*mean ([0-9.]+) nW} $l -> lm]} { set plk $lm }
        }
        if {[info exists plk]} { lappend d "" "Leakage on the same bench (CLK low, settled): $plk nW (the Liberty's, composed from the cells': [lindex $lk 0])." }
    }
    lappend d ""
    lappend d "Clock skew: the tree's branches are equal as drawn; what differs between columns is the capacitance the extraction gives each column's clock net (2.0-4.3 fF, coupling included), so all flip-flops of a column see one arrival and the skew is the columns' spread. OpenSTA (our cells' Liberty, the SPEF of the same extraction) and ngspice agree on the insertion delay within about 1 %."
    return [join $d \n]
}
# the kit's flip-flop: its SIZE in the kit's LEF
set kit [us::spec kit cells]__dfxtp_1
set h [open [file join $::env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs_merged.lef]]
set lef [read $h]; close $h
# (a whole match: Tcl takes the first quantifier's greed for all of it)
if {![regexp "MACRO $kit\\s.*?SIZE\\s+(\[0-9.\]+)\\s+BY\\s+(\[0-9.\]+)\\s*;" $lef -> kw kh]} { error "no $kit in the kit's LEF" }
set kita [expr {$kw * $kh}]
set dffram [us::spec targets regbank_area value]

set out {}
lappend out "Regbank macros (us::macro regbank, tests/macro.mk), template hs333"
lappend out ""
lappend out [format "%-26s %5s %5s %18s %10s %8s %8s %8s" macro bits cols "size (um)" "area um2" "um2/bit" "/$kit" "/DFFRAM"]
foreach n $names {
    set f [readkv [file join $build macros $n $n.figures]]
    set bits [dict get $f bits]
    set apb [expr {[dict get $f area_um2] / $bits}]
    lappend out [format "%-26s %5d %5d %8.2f x %7.2f %10.1f %8.2f %8.2f %8.2f" $n $bits [dict get $f cols] \
        [dict get $f width_um] [dict get $f height_um] [dict get $f area_um2] $apb [expr {$apb / $kita}] [expr {$apb / $dffram}]]
    dict set F $n $f
}
lappend out ""
lappend out [format "Beside: $kit %.2f um2 a bit (its cell alone: no taps, no clock tree, no routing); DFFRAM 32x32 on sky130_fd_sc_hd %.1f um2 a bit (unhardened)." $kita $dffram]
lappend out ""
lappend out [format "%-26s %-44s %s" macro "clock tree" "branches (um): root / column, largest mismatch"]
foreach n $names {
    set f [dict get $F $n]
    set tree [first [file join $build test $n tree.txt]]
    regexp {levels (\S+) for all (\d+) flip-flops, (\d+) clock buffers} $tree -> lev nff nbuf
    lappend out [format "%-26s %-44s %s / %s, %s" $n \
        "$nbuf x [string map {us_hs333__ {}} [lindex [dict get $f column_buffer] 0]] in $lev levels, met3+met2 / met4" \
        [lindex [dict get $f root_branch_um] 0] [lindex [dict get $f column_branch_um] 0] \
        [expr {[regexp {mismatch (\S+ um)} $tree -> mm] ? $mm : "?"}]]
}
lappend out ""
lappend out [format "%-26s %10s %22s %s" macro "build s" "DRC+extraction+LVS s" "ngspice s, each corner"]
foreach n $names {
    set lvs [first [file join $build test $n lvs.txt]]
    set sims {}
    foreach c [dict keys [us::spec corners]] {
        set l [first [file join $build test $n sim_$c.txt]]
        lappend sims "$c [expr {[regexp {ngspice (\d+) s} $l -> t] ? $t : {?}}]"
    }
    lappend out [format "%-26s %10s %22s %s" $n [dict get [dict get $F $n] build_s] \
        [expr {[regexp {\((\d+) s with DRC\)} $lvs -> t] ? $t : "?"}] [join $sims {, }]]
}
set h [open $report.tmp w]; puts $h [join $out \n]; close $h
file rename -force $report.tmp $report
set f [dict get $F $product]
us::spec::figures $figs [list regbank.area_per_bit [format %.2f [expr {[dict get $f area_um2] / [dict get $f bits]}]]] reports/regbank.txt

# the product's datasheet (build/docs/, copied into docs/ by make update)
set n $product
set f [dict get $F $n]
set B [dict get $f bits]; set C [dict get $f cols]; set R [dict get $f rows]
set d {}
lappend d "# $n — datasheet"
lappend d ""
lappend d "$B-bit register of [dict get $f cell] (hardened positive-edge D flip-flops): \`us::macro regbank -bits $B -cols $C -tree [dict get $f tree] -pins [dict get $f pins]\`."
lappend d "Generated by tests/macro_report.tcl from the build (\`make test\`; \`make update\` copies it here). Do not edit by hand."
lappend d ""
lappend d "Layout picture (made by \`make\`, not committed): \[../build/png/$n.png\](../build/png/$n.png)."
lappend d ""
lappend d "| pin | direction | layer | where |"
lappend d "|---|---|---|---|"
lappend d "| CLK | input (clock) | met2 | top edge, on a met2 track |"
lappend d "| D\[[expr {$B - 1}]:0\] | input | met2 | bottom edge, every second met2 track; D\[i\] feeds column i / $R, row i % $R |"
lappend d "| Q\[[expr {$B - 1}]:0\] | output | met2 | bottom edge, beside the D pins of the same column |"
lappend d "| VPWR, VGND | supply | met4 | straps 1.18 µm wide on each column's left (VPWR) and right (VGND) tap, full height; a block's met5 lands on them (met5 is free over the macro) |"
lappend d ""
lappend d "| figure | value |"
lappend d "|---|---|"
lappend d [format "| size | %.2f × %.2f µm (%.1f µm²) |" [dict get $f width_um] [dict get $f height_um] [dict get $f area_um2]]
lappend d [format "| area per bit | %.2f µm² (%.2f × $kit, %.2f × DFFRAM's %.1f) |" [expr {[dict get $f area_um2] / $B}] \
    [expr {[dict get $f area_um2] / $B / $kita}] [expr {[dict get $f area_um2] / $B / $dffram}] $dffram]
lappend d "| floorplan | $R rows of $C flip-flops (odd rows mirrored), a clock row on top; a column is a fill channel, a tap, the flip-flop, a tap |"
set tree [first [file join $build test $n tree.txt]]
regexp {levels (\S+) for all (\d+) flip-flops, (\d+) clock buffers} $tree -> lev nff nbuf
lappend d "| clock tree | H-tree of $nbuf [string map {us_hs333__ {}} [dict get $f column_buffer]], $lev buffer levels from CLK to every flip-flop |"
lappend d "| tree layers | root to column buffers: met3 tracks of the clock row, met2 jogs; column buffer to flip-flops: met4 |"
lappend d "| branch lengths | root [lindex [dict get $f root_branch_um] 0] µm, column [lindex [dict get $f column_branch_um] 0] µm; largest mismatch [expr {[regexp {mismatch (\S+ um)} $tree -> mm] ? $mm : {?}}] |"
lappend d ""
lappend d "Sign-off (\`make test\`, tests/macro.mk):"
lappend d ""
foreach {k what} {drc_magic "Magic drc(full)" drc_klayout "KLayout deck" lvs "netgen LVS" sim_tt "ngspice tt" sim_ss "ngspice ss" pins "pins" lef "LEF abstract"} {
    # (run times stay in reports/regbank.txt: the datasheet changes only with the macro)
    regsub { *\(\d+ s with DRC\)} [first [file join $build test $n $k.txt]] {} l
    regsub {; ngspice .*} $l {} l
    lappend d "- $what: [string range $l 0 240]"
}
lappend d ""
lappend d [timing_section $build $n $kit [expr {$kita}]]
file mkdir [file join $build docs]
set h [open [file join $build docs datasheet_[string map {us_hs333__ {}} $n].md].tmp w]; puts $h [join $d \n]; close $h
file rename -force [file join $build docs datasheet_[string map {us_hs333__ {}} $n].md].tmp [file join $build docs datasheet_[string map {us_hs333__ {}} $n].md]
