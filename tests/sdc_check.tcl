#!/usr/bin/env tclsh
# The block's constraints and corner setup against the spec:
#  - each SDC given (the block's own and the flow's 6_final.sdc that STA
#    reads) is run in a safe interpreter whose SDC commands only record
#    what they set; every value is compared exactly with the spec's
#    block_sdc: the clock (name, port, period), the input delay of every
#    input but the clock port and the output delay and load of every output
#    (ports from the netlist), the early/late derates of cell and net delays
#    on clock and data paths, rise and fall, and max transition/capacitance/
#    fanout on the design.  A command that is not known here fails the check
#    (a constraint the spec does not hold would otherwise pass unseen).
#  - each corner of the spec timed by OpenSTA (tests/block_timing.tcl logs
#    what it read) used the Liberty of that corner, the SDC checked here,
#    and a SPEF made with the rule file of the RC corner the spec pairs it
#    with (tests/block_rc.tcl records it beside the SPEF).
# Usage: tclsh sdc_check.tcl RESULT TOP [--sdc SDC VERILOG]... [--sta LOGDIR]
#   LOGDIR holds sta_<corner>.log for every corner of the spec.
# RESULT: first line PASS or FAIL, then one line per finding; exit 1 on FAIL.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root us spec.tcl]

lassign $argv result top
set sdcs {}; set stadir ""
for {set i 2} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        --sdc { lappend sdcs [lindex $argv [incr i]] [lindex $argv [incr i]] }
        --sta { set stadir [lindex $argv [incr i]] }
        default { puts stderr "usage: tclsh sdc_check.tcl RESULT TOP ?--sdc SDC VERILOG?... ?--sta LOGDIR?"; exit 2 }
    }
}
set bad {}
set good {}
proc bad {msg} { lappend ::bad $msg }
# a finding while an SDC is read: named after that file
proc rbad {msg} { bad "$::cur: $msg" }
# exact comparison of numbers as numbers ("5.0000" in a written SDC is 5.0)
proc same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} { return [expr {$a == $b}] }
    return [expr {$a eq $b}]
}

# ports of module TOP in a (non-ANSI) Verilog netlist: dict name -> dir
proc ports {file top} {
    set h [open $file]; set txt [read $h]; close $h
    regsub -all {//[^\n]*} $txt {} txt
    regsub -all {/\*.*?\*/} $txt {} txt
    # the module's body: from the end of its header to the first endmodule
    set at -1
    foreach {m} [regexp -all -inline -indices {module\s+[^\s(]+} $txt] {
        if {[lindex [string range $txt {*}$m] 1] eq $top} { set at [lindex $m 1]; break }
    }
    set semi [string first ";" $txt [expr {$at + 1}]]
    set end [string first endmodule $txt [expr {$semi + 1}]]
    if {$at < 0 || $semi < 0 || $end < 0} { error "no module $top in $file" }
    set body [string range $txt [expr {$semi + 1}] [expr {$end - 1}]]
    set p {}
    foreach st [split $body ";"] {
        if {![regexp {^\s*(input|output|inout)\s+(?:wire\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$} $st -> dir hi lo names]} continue
        foreach n [split $names ,] {
            set n [string trim $n]
            if {$n eq ""} continue
            if {$hi eq ""} { dict set p $n $dir; continue }
            for {set k [expr {min($hi, $lo)}]} {$k <= max($hi, $lo)} {incr k} { dict set p "$n\[$k\]" $dir }
        }
    }
    if {![dict size $p]} { error "no ports of $top in $file" }
    return $p
}

# ---- the recording SDC commands (run in the master, called from the safe slave)
proc opts {argl spec} {
    # split argl into flags/options (spec: dict -opt nargs) and positionals
    set o {}; set pos {}
    for {set i 0} {$i < [llength $argl]} {incr i} {
        set a [lindex $argl $i]
        if {[dict exists $spec $a]} {
            if {[dict get $spec $a]} { dict set o $a [lindex $argl [incr i]] } else { dict set o $a 1 }
        } elseif {[string match -* $a] && ![string is double -strict $a]} {
            error "option $a is not known to tests/sdc_check.tcl"
        } else { lappend pos $a }
    }
    return [list $o $pos]
}
proc objs {l} {
    # a list of objects {kind name}, possibly nested one level by list building
    set out {}
    foreach x $l {
        if {[llength $x] == 2 && [lindex $x 0] in {port clock design}} { lappend out $x } else {
            foreach y $x { if {[llength $y] == 2} { lappend out $y } else { error "not an object: $y" } }
        }
    }
    return $out
}
proc s_get_ports {args} {
    set r {}
    foreach pat [concat {*}[lsearch -all -inline -not $args -*]] {
        if {[dict exists $::P $pat]} { lappend r [list port $pat]; continue }
        set g [string map {[ \\[ ] \\]} $pat]
        set m [lsearch -all -inline -glob [dict keys $::P] $g]
        if {![llength $m]} { error "get_ports: no port $pat" }
        foreach n $m { lappend r [list port $n] }
    }
    return $r
}
proc s_get_clocks {args} {
    set r {}
    foreach n [concat {*}[lsearch -all -inline -not $args -*]] { lappend r [list clock $n] }
    return $r
}
proc s_all_inputs {} { lmap n [dict keys $::P] { if {[dict get $::P $n] ne "input"} continue; list port $n } }
proc s_all_outputs {} { lmap n [dict keys $::P] { if {[dict get $::P $n] ne "output"} continue; list port $n } }
proc s_delete_from_list {a b} { set b [objs $b]; lmap x [objs $a] { if {$x in $b} continue; set x } }
proc s_current_design {args} {
    if {[llength $args] && [lindex $args 0] ne $::top} { error "current_design [lindex $args 0] is not $::top" }
    return [list [list design $::top]]
}
proc s_create_clock {args} {
    lassign [opts $args {-name 1 -period 1 -waveform 1 -add 0 -comment 1}] o pos
    if {![dict exists $o -period]} { error "create_clock without -period" }
    set ports [lmap x [objs [concat {*}$pos]] { lindex $x 1 }]
    set name [expr {[dict exists $o -name] ? [dict get $o -name] : [lindex $ports 0]}]
    set p [dict get $o -period]
    if {[dict exists $o -waveform]} {
        lassign [dict get $o -waveform] r f
        if {![same $r 0] || ![same $f [expr {$p / 2.0}]]} { rbad "clock $name: waveform {[dict get $o -waveform]} is not the spec's default {0 [expr {$p / 2.0}]}" }
    }
    dict set ::C clocks $name [list period $p ports $ports]
}
proc s_set_propagated_clock {args} { }
# input/output delays and loads: one entry per port and (rise|fall, min|max)
proc edges {o} {
    set rf [expr {[dict exists $o -rise] ? {rise} : [dict exists $o -fall] ? {fall} : {rise fall}}]
    set mm [expr {[dict exists $o -max] ? {max} : [dict exists $o -min] ? {min} : {min max}}]
    set e {}
    foreach a $rf { foreach b $mm { lappend e $a/$b } }
    return $e
}
proc iodelay {kind args} {
    lassign [opts $args {-clock 1 -add_delay 0 -rise 0 -fall 0 -max 0 -min 0 -clock_fall 0 -network_latency_included 0 -source_latency_included 0 -reference_pin 1}] o pos
    foreach k {-clock_fall -reference_pin -network_latency_included -source_latency_included} {
        if {[dict exists $o $k]} { rbad "$kind: $k is not in the spec" }
    }
    lassign $pos v ol
    # -clock NAME or -clock [get_clocks NAME]
    set cv [dict get $o -clock]
    set clk [expr {[llength $cv] == 1 && [llength [lindex $cv 0]] == 1 ? $cv : [lindex [objs $cv] 0 1]}]
    foreach x [objs $ol] {
        foreach e [edges $o] { dict set ::C $kind [lindex $x 1] $e [list $v $clk] }
    }
}
proc s_set_input_delay {args} { iodelay input_delay {*}$args }
proc s_set_output_delay {args} { iodelay output_delay {*}$args }
proc s_set_load {args} {
    lassign [opts $args {-pin_load 0 -wire_load 0 -subtract_pin_load 0 -rise 0 -fall 0 -max 0 -min 0}] o pos
    foreach k {-wire_load -subtract_pin_load} { if {[dict exists $o $k]} { rbad "set_load: $k is not in the spec" } }
    lassign $pos v ol
    foreach x [objs $ol] {
        if {[lindex $x 0] ne "port"} { rbad "set_load on [lindex $x 0] [lindex $x 1]: the spec loads ports" ; continue }
        foreach e [edges $o] { dict set ::C load [lindex $x 1] $e $v }
    }
}
proc s_set_timing_derate {args} {
    lassign [opts $args {-early 0 -late 0 -rise 0 -fall 0 -clock 0 -data 0 -cell_delay 0 -net_delay 0 -cell_check 0 -increment 0}] o pos
    lassign $pos v ol
    if {$ol ne ""} { rbad "set_timing_derate $v on [objs $ol]: the spec derates the whole design"; return }
    if {[dict exists $o -increment]} { rbad "set_timing_derate -increment is not in the spec"; return }
    set el [expr {[dict exists $o -early] ? {early} : [dict exists $o -late] ? {late} : {early late}}]
    set rf [expr {[dict exists $o -rise] ? {rise} : [dict exists $o -fall] ? {fall} : {rise fall}}]
    set cd [expr {[dict exists $o -clock] ? {clock} : [dict exists $o -data] ? {data} : {clock data}}]
    set ty {}
    foreach k {cell_delay net_delay cell_check} { if {[dict exists $o -$k]} { lappend ty $k } }
    if {$ty eq ""} { set ty {cell_delay net_delay} }
    foreach a $ty { foreach b $cd { foreach c $rf { foreach d $el { dict set ::C derate $a/$b/$c/$d $v } } } }
}
proc design_rule {what args} {
    lassign [opts $args {-clock_path 0 -data_path 0 -rise 0 -fall 0}] o pos
    if {[dict size $o]} { rbad "$what [dict keys $o]: the spec sets it for the whole design" }
    lassign $pos v ol
    set ol [objs $ol]
    if {$ol ne [list [list design $::top]]} { rbad "$what $v on $ol, not on the design"; return }
    dict set ::C $what $v
}
proc s_set_max_transition {args} { design_rule max_transition {*}$args }
proc s_set_max_capacitance {args} { design_rule max_capacitance {*}$args }
proc s_set_max_fanout {args} { design_rule max_fanout {*}$args }

# interpret one SDC; returns the record dict (clocks input_delay output_delay
# load derate max_*) or records why it could not be read
proc record {sdc} {
    set ::C {}
    set ::cur [file tail $sdc]
    set i [interp create -safe]
    foreach c [info commands s_*] { interp alias $i [string range $c 2 end] {} $c }
    interp alias $i remove_from_collection {} s_delete_from_list
    set h [open $sdc]; set txt [read $h]; close $h
    if {[catch {interp eval $i $txt} err]} { rbad $err }
    interp delete $i
    return $::C
}

# compare a record with the spec
proc check_sdc {sdc name} {
    set s [us::spec block_sdc]
    set want [us::spec block_sdc clock]
    set C [record $sdc]
    set n0 [llength $::bad]
    set cl [expr {[dict exists $C clocks] ? [dict get $C clocks] : {}}]
    set cname [dict get $want name]
    if {[dict size $cl] != 1 || ![dict exists $cl $cname]} {
        bad "$name: clocks [dict keys $cl], the spec has one: $cname"
    } else {
        set c [dict get $cl $cname]
        if {![same [dict get $c period] [dict get $want period]]} { bad "$name: clock $cname period [dict get $c period] != spec [dict get $want period]" }
        if {[dict get $c ports] ne [list [dict get $want port]]} { bad "$name: clock $cname on ports {[dict get $c ports]} != spec [dict get $want port]" }
    }
    set cport [dict get $want port]
    set ins 0; set outs 0
    foreach {kind dir} {input_delay input output_delay output load output} {
        set got [expr {[dict exists $C $kind] ? [dict get $C $kind] : {}}]
        set v [dict get $s $kind]
        foreach p [dict keys $::P] {
            if {[dict get $::P $p] ne $dir} continue
            if {$kind eq "input_delay" && $p eq $cport} {
                if {[dict exists $got $p]} { bad "$name: input delay on the clock port $p (not in the spec)" }
                continue
            }
            foreach e {rise/min rise/max fall/min fall/max} {
                if {![dict exists $got $p $e]} { bad "$name: $kind of $p ($e) missing (spec $v)"; continue }
                set g [dict get $got $p $e]
                if {$kind ne "load"} {
                    lassign $g g clk
                    if {$clk ne $cname} { bad "$name: $kind of $p relative to clock '$clk', not $cname" }
                }
                if {![same $g $v]} { bad "$name: $kind of $p ($e) $g != spec $v" }
            }
            if {$kind eq "input_delay"} { incr ins } elseif {$kind eq "output_delay"} { incr outs }
        }
        foreach p [dict keys $got] { if {![dict exists $::P $p]} { bad "$name: $kind on $p, not a port of $::top" } }
    }
    set der [expr {[dict exists $C derate] ? [dict get $C derate] : {}}]
    foreach k [dict keys $der] {
        if {[string match cell_check/* $k]} { bad "$name: derate $k [dict get $der $k] (the spec derates delays only)" }
    }
    foreach el {early late} {
        set v [dict get $s derate $el]
        foreach a {cell_delay net_delay} { foreach b {clock data} { foreach c {rise fall} {
            set k $a/$b/$c/$el
            if {![dict exists $der $k]} { bad "$name: derate $k missing (spec $v)" } elseif {![same [dict get $der $k] $v]} {
                bad "$name: derate $k [dict get $der $k] != spec $v"
            }
        } } }
    }
    foreach k {max_transition max_capacitance max_fanout} {
        if {![dict exists $C $k]} { bad "$name: $k missing (spec [dict get $s $k])" } elseif {![same [dict get $C $k] [dict get $s $k]]} {
            bad "$name: $k [dict get $C $k] != spec [dict get $s $k]"
        }
    }
    if {[llength $::bad] == $n0} {
        lappend ::good "$name: clock $cname [dict get $want period] ns on $cport, input delay [dict get $s input_delay] on $ins inputs, output delay [dict get $s output_delay] and load [dict get $s load] on $outs outputs, derate [dict get $s derate], max_transition [dict get $s max_transition] max_capacitance [dict get $s max_capacitance] max_fanout [dict get $s max_fanout]: as the spec"
    }
}

# the STA corner setup: Liberty, SDC and the SPEF's RC rules of each corner
proc check_sta {dir sdcfiles} {
    set cs [us::spec corners]
    # the run with the SDC and the clock tree's run (tests/block_sta.sh)
    foreach {c log} [concat {*}[lmap c [dict keys $cs] { list $c sta_$c.log "$c (tree run)" sta_${c}_tree.log }]] {
        set log [file join $dir $log]
        set c0 [lindex $c 0]
        if {![file readable $log]} { bad "corner $c: no STA log $log"; continue }
        set h [open $log]; set txt [read $h]; close $h
        set libs [regexp -all -inline -line {^READ_LIBERTY (.*)$} $txt]
        set spefs [regexp -all -inline -line {^READ_SPEF (.*)$} $txt]
        set sdcs [regexp -all -inline -line {^READ_SDC (.*)$} $txt]
        set n0 [llength $::bad]
        set wantlib us_hs333__[dict get $cs $c0 lib].lib
        if {[llength $libs] != 2 || [file tail [lindex $libs 1]] ne $wantlib} {
            bad "corner $c: STA read Liberty {[lmap {- l} $libs {file tail $l}]}, the spec's is $wantlib"
        }
        if {[llength $sdcs] != 2 || [file normalize [lindex $sdcs 1]] ni $sdcfiles} {
            bad "corner $c: STA read SDC {[lmap {- l} $sdcs {set l}]}, not one checked here"
        }
        set rc [dict get $cs $c0 rc]
        set want [file normalize [us::spec::rcrules $rc]]
        if {[llength $spefs] != 2} { bad "corner $c: STA read [expr {[llength $spefs] / 2}] SPEF files, not one"; continue }
        set spef [lindex $spefs 1]
        set rf $spef.rules
        if {![file readable $rf]} { bad "corner $c: SPEF $spef has no record of its RC rules ($rf)"; continue }
        set h [open $rf]; set got [file normalize [string trim [read $h]]]; close $h
        if {$got ne $want} {
            bad "corner $c: SPEF [file tail $spef] was made with [file tail $got], the spec pairs $c0 with rc $rc ([file tail $want])"
        }
        set h [open $spef]; set head [read $h 2000]; close $h
        if {![regexp -line "^\\*DESIGN\\s+\"?$::top\"?\\s*$" $head]} { bad "corner $c: SPEF [file tail $spef] is not of design $::top" }
        if {[llength $::bad] == $n0} {
            lappend ::good "corner $c: Liberty $wantlib, SPEF [file tail $spef] from [file tail $got] (rc $rc), SDC [file tail [lindex $sdcs 1]]: as the spec"
        }
    }
}

set checked {}
if {[catch {
    foreach {sdc v} $sdcs {
        set ::P [ports $v $top]
        check_sdc $sdc [file tail $sdc]
        lappend checked [file normalize $sdc]
    }
    if {$stadir ne ""} { check_sta $stadir $checked }
    if {![llength $sdcs] && $stadir eq ""} { bad "nothing to check" }
} err]} { bad "error: $err" }

file mkdir [file dirname $result]
set h [open $result.tmp w]
if {[llength $bad]} {
    puts $h "FAIL [llength $bad] finding(s): [lindex $bad 0]"
    foreach l $bad { puts $h "FAIL $l" }
} else {
    puts $h "PASS [expr {[llength $sdcs] / 2}] SDC file(s) and [expr {$stadir eq {} ? 0 : [dict size [us::spec corners]]}] STA corner(s) (runs with the SDC and of the tree) as the spec"
}
foreach l $good { puts $h "PASS $l" }
close $h
file rename -force $result.tmp $result
exit [expr {[llength $bad] > 0}]
