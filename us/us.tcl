# The `us` package: a standard-cell library generator for Magic 8.3 / sky130A.
#   package require us ; us::template hs333
#   us::cell clkbuf 8                                   ;# every view, Liberty per corner
#   us::char dice_tspc -corners {tt ss} -load {inv_1 x5} ;# characterization tables
#   us::views regbank                                   ;# every view of a cell or macro
# Each returns the list of files it wrote.
package provide us 0.1

namespace eval us {
    variable dir [file dirname [file normalize [info script]]]
    variable root [file dirname $dir]
    # where generated files go; the Makefile points it at build/
    variable outdir [file join $root build]
    # us::cell also characterizes the cell at the spec's corners and writes
    # its Liberty files; the Makefile's batch build (scripts/cell.tcl) sets
    # 0: it characterizes in make jobs of their own
    variable cell_liberty 1
    # us/char.tcl, sourced by a tclsh script alone, selects hs333 itself;
    # loaded by the package it leaves that to us::template
    variable package 1
}
# (the Makefile's PKG lists the first seven: a cell is rebuilt when one
# changes; MPKG adds the macro files, which only the macros depend on)
foreach f {template paint flop cells arrange views macro macro_views} {
    source [file join $us::dir $f.tcl]
}
# The characterizer and the Liberty writer (us::char, us::liberty; char.tcl
# sources char_ff, spec and liberty).  Not in the Makefile's PKG, on
# purpose: a characterizer change re-characterizes the cells (CHARDEPS), it
# must not rebuild them.
source [file join $us::dir char.tcl]

# Fail before writing anything if the environment is not usable.
proc us::_check_env {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/sky130A]} {
        error "us: PDK_ROOT is not set or has no sky130A (set PDK_ROOT to the folder holding sky130A)"
    }
    if {[info commands ::tech] eq "" || [tech name] ne "sky130A"} {
        error "us: Magic must run with the sky130A technology (magic -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc)"
    }
}

# Validate function and drive; returns the cell name.
proc us::_check_cell {fn drive} {
    variable functions
    T name
    if {![dict exists $functions $fn]} {
        error "us::cell: unknown cell '$fn' (known: [join [dict keys $functions] {, }])"
    }
    set drives [dict keys [${fn}_defaults]]
    if {$drive ni $drives} {
        error "us::cell: $fn has no drive '$drive' (drives: [join $drives {, }])"
    }
    return [fullname $fn $drive]
}

# us::cell fn ?drive? -- paint the cell, save its .mag, write GDS, extract
# (LVS and parasitic netlists) and write its LEF and Verilog views; with
# us::cell_liberty (the default; the Makefile's batch build sets 0) also
# characterize it at the spec's corners and write its Liberty file per
# corner and the specify block of its Verilog (us::_char_views).  Returns
# the files written.  Everything is checked before the first is written.
proc us::cell {fn {drive 1}} {
    variable outdir
    variable cell_liberty
    _check_env
    set name [_check_cell $fn $drive]
    if {$cell_liberty} {
        set corners [ch::check_corners us::cell [dict keys [spec corners]]]
        _check_load us::cell $name
    }
    set cdir [file join $outdir cells $name]
    set gds [file join $outdir gds $name.gds]
    foreach d [list $cdir [file join $outdir gds]] { file mkdir $d }
    if {[lsearch [cellname list allcells] $name] >= 0} { cellname delete $name }
    load $name -silent
    box values 0 0 0 0
    grid_init
    ${fn}_draw $drive
    set_bbox
    property us_function $fn
    property us_drive $drive
    property us_template [T name]
    select top cell
    set here [pwd]
    cd $cdir
    try {
        save $name
        gds write $gds
        extract_cell $name
        write_views $name
    } finally { cd $here }
    set files [list $gds]
    foreach e {mag lef v pex.spice lvs.spice} { lappend files [file join $cdir $name.$e] }
    if {$cell_liberty} {
        foreach f [_char_views $name $corners 0] {
            if {$f ni $files} { lappend files $f }
        }
    }
    return $files
}

# The load us::char puts on a cell's output (us::charcfg load_default) must
# be built, unless it is the cell being built.
proc us::_check_load {who name} {
    variable outdir
    set load [ch::cfg load_default]
    set lname [ch::fullname [lindex $load 0]]
    if {$lname eq $name} return
    if {[catch {ch::require $lname {pex v}}]} {
        error "$who: the characterization's load cell $lname (us::charcfg load_default) is not built in $outdir: build it first (us::cell [ch::fn_drive $lname])"
    }
    if {[catch {ch::parse_load $load} msg]} { error "$who: $msg" }
}

# Characterize a built cell at each corner (reuse 1: a corner's .tbl is
# kept when it is newer than the cell's .pex.spice), write its Liberty file
# per corner into its folder (<name>__<corner lib>.lib) and its Verilog
# model with the specify block of the specify_corner's characterization
# (us::ch::specify; that corner is characterized too when its .tbl is
# missing or stale).  Returns the files written.
proc us::_char_views {name corners reuse} {
    variable outdir
    set cdir [file join $outdir cells $name]
    set pex [file join $cdir $name.pex.spice]
    set spc [ch::cfg specify_corner]
    set run {}
    foreach c [lsort -unique [concat $corners [list $spc]]] {
        set tbl [file join [ch::outdir] char $c $name.tbl]
        if {!$reuse || ![file isfile $tbl] || [file mtime $tbl] <= [file mtime $pex]} { lappend run $c }
    }
    # the spec's order
    set run [lmap c [dict keys [spec corners]] { if {$c in $run} { set c } else continue }]
    set files {}
    if {[llength $run]} { lappend files {*}[char $name -corners $run] }
    foreach c $corners {
        set lib [file join $cdir ${name}__[dict get [ch::corner $c] name].lib]
        lappend files [liberty -out $lib $c $name]
    }
    set T [ch::read_tbl [file join [ch::outdir] char $spc $name.tbl]]
    set delays [ch::specify $T]
    if {[llength $delays]} {
        set here [pwd]
        cd $cdir
        try { write_verilog $name [dict get $T function] $delays } finally { cd $here }
        lappend files [file join $cdir $name.v]
    }
    return $files
}

# us::views NAME ?-corners {tt ss}? -- write every view of a built cell or
# macro into its build folder, and return the files written.
#   a cell (inv_1, us_hs333__inv_1, or a function with one drive): LEF,
#     Verilog with the specify block of its tt characterization, and its
#     Liberty file per corner (<name>__<corner lib>.lib); a corner's .tbl
#     is reused when newer than the cell's .pex.spice, else us::char runs.
#   a macro (regbank_64x8, us_hs333__regbank_64x8, or a kind, regbank: the
#     macro of its defaults, us::regbank_defaults): us::macro_views.
# Corners: the spec's unless -corners names some.  Everything is checked
# (the name, the corners, the build files, the load cell) before the first
# file is written.  (The Makefile writes the product macro's views with it:
# scripts/cell.tcl, US_VIEWS.)
proc us::views {name args} {
    variable outdir
    set corners [dict keys [spec corners]]
    if {[llength $args] % 2} { error "us::views: usage: us::views <cell or macro> ?-corners {tt ss}?" }
    foreach {k v} $args {
        if {$k ne "-corners"} { error "us::views: unknown option '$k' (known: -corners)" }
        set corners $v
    }
    T name
    lassign [_view_name $name] kind full
    set corners [ch::check_corners us::views $corners]
    _check_env
    # a macro: us::macro_views (us/macro_views.tcl) checks it is built
    # before it writes
    if {$kind eq "macro"} { return [macro_views $full $corners] }
    set dir [file join $outdir cells $full]
    set miss {}
    foreach e {mag pex.spice} {
        if {![file isfile [file join $dir $full.$e]]} { lappend miss [file join $dir $full.$e] }
    }
    if {[llength $miss]} {
        error "us::views: cell $full is not built: missing [join $miss {, }] (us::cell first)"
    }
    _check_load us::views $full
    if {[lsearch [cellname list allcells] $full] >= 0} { cellname delete $full }
    load [file join $dir $full] -silent
    set here [pwd]
    cd $dir
    try { write_views $full } finally { cd $here }
    set files [list [file join $dir $full.lef] [file join $dir $full.v]]
    foreach f [_char_views $full $corners 1] {
        if {$f ni $files} { lappend files $f }
    }
    return $files
}

# NAME of us::views -> {cell <full name>} or {macro <full name>} (a macro
# kind, or a name of one: us::ch::macro_of, us/char_macro.tcl); an error
# naming it when it is neither
proc us::_view_name {name} {
    variable functions
    set m [ch::macro_of $name]
    if {$m ne ""} { return [list macro $m] }
    set unknown "us::views: unknown cell or macro '$name' (cell functions: [join [dict keys $functions] {, }]; macros: [join [ch::macro_kinds] {, }])"
    if {[catch {ch::resolve $name} full]} {
        if {[string match "unknown cell*" $full]} { error $unknown }
        error "us::views: $full"
    }
    if {[catch {ch::fn_drive $full} fd]} { error $unknown }
    lassign $fd fn d
    if {![dict exists $functions $fn] || $d ni [dict keys [${fn}_defaults]]} { error $unknown }
    return [list cell $full]
}

# Extract the loaded cell twice: for LVS, and with parasitic capacitance for
# simulation.  Output in dir: <name>.lvs.spice, <name>.pex.spice.  A macro
# asks for the second only (lvs 0): its LVS extracts its GDS, as a block
# sees it (tests/macro_signoff.sh).
proc us::extract_cell {name {lvs 1}} {
    extract path .
    extract all
    ext2spice lvs
    if {$lvs} { ext2spice -o $name.lvs.spice; canon_spice $name.lvs.spice }
    ext2spice cthresh 0
    ext2spice -o $name.pex.spice
    canon_spice $name.pex.spice
    ext2spice default
}

# Magic writes the same netlist with its elements in an order, and its
# capacitors' two nodes in an order, that change from run to run, and of
# the regbank macro's some 12000 capacitors one came out 1.01825 fF in one
# run and 1.01824 in the next, and a zero one was there or not; ngspice's
# results then differed in their last digits, and so did the macro's
# Liberty between two clean builds.  The netlist is rewritten in one form:
# capacitances to canon_digits significant digits (0.01 %, far inside what
# the extraction itself can claim), zero ones dropped; within each .subckt
# the elements sorted by their text with the capacitors' nodes in order,
# and the elements Magic numbers (C0, X12, ...) numbered again in that
# order; named instances (Xff_7) keep their names.
namespace eval us { variable canon_digits 4 }
proc us::canon_cap {v} {
    variable canon_digits
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $v -> x u] || ![string is double -strict $x]} { return $v }
    if {$x == 0} { return "" }
    # fixed point (no exponent before the unit letter), canon_digits
    # significant; what is below 1e-9 of the unit is dropped
    set dec [expr {$canon_digits - 1 - int(floor(log10(abs($x))))}]
    if {$dec > 9} { return "" }
    set r [format %.[expr {max(0, $dec)}]f $x]
    if {$r == 0} { return "" }
    return $r$u
}
proc us::canon_spice {file} {
    set f [open $file]; set txt [read $f]; close $f
    # each element with its continuation lines (kept as Magic wrapped them)
    set els {}
    foreach l [split [string trimright $txt \n] \n] {
        if {[string index $l 0] eq "+" && [llength $els]} { lset els end [list {*}[lindex $els end] $l] } else { lappend els [list $l] }
    }
    set out {}; set body {}; set in 0
    foreach e $els {
        set l [lindex $e 0]
        if {[regexp -nocase {^\.subckt\s} $l]} { lappend out {*}$e; set in 1; set body {}; continue }
        if {!$in || [string trim $l] eq "" || [string index $l 0] eq "*"} { lappend out {*}$e; continue }
        if {![regexp -nocase {^\.ends} $l]} { lappend body $e; continue }
        # the subcircuit's elements: {type, name unless generated, text, lines}
        set keyed {}
        foreach e $body {
            set tok [regexp -all -inline {\S+} [join [lmap x $e { string trimleft $x + }]]]
            set nm [lindex $tok 0]
            set t [string toupper [string index $nm 0]]
            set rest [lrange $tok 1 end]
            if {$t eq "C" && [llength $rest] == 3} {
                set v [canon_cap [lindex $rest 2]]
                if {$v eq ""} continue
                set rest [list {*}[lsort [lrange $rest 0 1]] $v]
                set e [list "$nm [join $rest]"]
            }
            set gen [regexp {^[A-Za-z][0-9]+$} $nm]
            lappend keyed [list $t [expr {$gen ? "" : $nm}] [join $rest] $e $gen]
        }
        # (lsort is stable: the last sort's key leads)
        set n {}
        foreach k [lsort -index 0 [lsort -index 1 [lsort -index 2 $keyed]]] {
            lassign $k t - - e gen
            if {$gen} {
                if {![dict exists $n $t]} { dict set n $t 0 }
                regsub {^\S+} [lindex $e 0] $t[dict get $n $t] first
                set e [lreplace $e 0 0 $first]
                dict incr n $t
            }
            lappend out {*}$e
        }
        lappend out $l
        set in 0
    }
    set f [open $file.tmp w]; puts $f [join $out \n]; close $f
    file rename -force $file.tmp $file
}
