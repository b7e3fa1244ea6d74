# The `us` package: a standard-cell library generator for Magic 8.3 / sky130A.
#   package require us ; us::template hs333 ; us::cell inv 1
package provide us 0.1

namespace eval us {
    variable dir [file dirname [file normalize [info script]]]
    variable root [file dirname $dir]
    # where generated files go; the Makefile points it at build/
    variable outdir [file join $root build]
}
# (the Makefile's PKG lists the first seven: a cell is rebuilt when one
# changes; MPKG adds the macro files, which only the macros depend on)
foreach f {template paint flop cells arrange views macro macro_views} {
    source [file join $us::dir $f.tcl]
}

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
# (LVS and parasitic netlists) and write its LEF and Verilog views.
proc us::cell {fn {drive 1}} {
    variable outdir
    _check_env
    set name [_check_cell $fn $drive]
    set cdir [file join $outdir cells $name]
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
    save $name
    gds write [file join $outdir gds $name.gds]
    extract_cell $name
    views $name
    cd $here
    return $name
}

# Extract the loaded cell twice: for LVS, and with parasitic capacitance for
# simulation.  Output in dir: <name>.lvs.spice, <name>.pex.spice.  A macro
# asks for the second only (lvs 0): its LVS extracts its GDS, as a block
# sees it (tests/macro_signoff.sh).
proc us::extract_cell {name {lvs 1}} {
    extract path .
    extract all
    ext2spice lvs
    if {$lvs} { ext2spice -o $name.lvs.spice }
    ext2spice cthresh 0
    ext2spice -o $name.pex.spice
    ext2spice default
}
