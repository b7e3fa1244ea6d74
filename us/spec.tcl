# Reader of the library's spec (spec/<lib>.tcl): limits, targets, corners
# and the block's constraints as data.  Plain Tcl (tclsh, Magic, OpenROAD):
#   source us/spec.tcl
#   us::spec limits sim logic_hi     -> 0.8
#   us::spec::corner ss              -> {models ss vdd 1.60 temp 100 ...}
# The file is a Tcl dict whose lines starting with # are comments.  US_SPEC
# in the environment names another copy (the damaged copies of the tests).

namespace eval us::spec {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable data ""
    variable file ""
    # where measured figures go (build/figures/*.txt), one "key value source" a line
    variable figdir ""
}

# the spec file in use
proc us::spec::path {} {
    variable root
    if {[info exists ::env(US_SPEC)] && $::env(US_SPEC) ne ""} { return [file normalize $::env(US_SPEC)] }
    return [file join $root spec us_hs333.tcl]
}

# parse a spec file: drop comment lines, check it is a dict at every level
# that the readers walk
proc us::spec::parse {f} {
    if {![file readable $f]} { error "us::spec: no spec file $f" }
    set h [open $f r]; set txt [read $h]; close $h
    set body ""
    foreach line [split $txt \n] {
        if {![string match #* [string trimleft $line]]} { append body $line \n }
    }
    if {[catch {dict size $body}]} { error "us::spec: $f is not a Tcl dict" }
    return $body
}

proc us::spec::load {} {
    variable data
    variable file
    set f [path]
    if {$data eq "" || $file ne $f} {
        set data [parse $f]
        set file $f
    }
    return $data
}

# us::spec key ?key ...? -- one value; a missing key is an error naming it
proc us::spec {args} {
    set d [us::spec::load]
    set at {}
    foreach k $args {
        lappend at $k
        if {[catch {dict exists $d $k} ok] || !$ok} {
            error "us::spec: no '[join $at { }]' in [us::spec::path]"
        }
        set d [dict get $d $k]
    }
    return $d
}

# us::spec::corner name -- the corner's dict; an unknown corner is an error
# naming it and the known ones
proc us::spec::corner {c} {
    set cs [us::spec corners]
    if {![dict exists $cs $c]} {
        error "unknown corner '$c' (known: [join [dict keys $cs] {, }])"
    }
    return [dict get $cs $c]
}

# the SPICE model library of the kit, from PDK_ROOT
proc us::spec::modellib {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    return [file join $::env(PDK_ROOT) [us::spec kit pdk] [us::spec kit models]]
}

# us::spec::models section dir -- the file dir/models_<section>.lib holding
# that section of the kit's model library alone (.lib <section> .. .endl,
# each .include made absolute): the same lines ngspice loads for
# `.lib <kit library> <section>`, but ngspice reads every section of a
# library it is given (~7 s for sky130A's, 0.3 s for one section).
# Written when missing or different; a deck says `.lib "<file>" <section>`.
proc us::spec::models {section dir} {
    set lib [modellib]
    if {[catch {open $lib r} h]} { error "no model library $lib" }
    set txt [read $h]; close $h
    set out {}; set on 0
    foreach ln [split $txt \n] {
        set f [string tolower [lrange [regexp -all -inline {\S+} $ln] 0 1]]
        if {$f eq [list .lib $section]} { set on 1 }
        if {!$on} continue
        if {[regexp -nocase {^\s*\.inc(lude)?\s+"?([^"\s]+)"?\s*$} $ln -> - inc]} {
            set ln ".include \"[file join [file dirname $lib] $inc]\""
        } elseif {[regexp -nocase {^\s*\.lib\s} $ln] && $f ne [list .lib $section]} {
            error "section $section of $lib calls another library ($ln): not copied"
        }
        lappend out $ln
        if {$f eq [list .endl $section]} break
    }
    if {![llength $out] || [string tolower [lrange [regexp -all -inline {\S+} [lindex $out end]] 0 1]] ne [list .endl $section]} {
        error "no section '$section' (.lib $section .. .endl $section) in $lib"
    }
    set txt "* section $section of $lib (us::spec::models)\n[join $out \n]\n"
    set file [file join $dir models_$section.lib]
    if {[file exists $file]} {
        set h [open $file r]; set old [read $h]; close $h
        if {$old eq $txt} { return $file }
    }
    file mkdir $dir
    set h [open $file.tmp w]; puts -nonewline $h $txt; close $h
    file rename -force $file.tmp $file
    return $file
}

# the OpenRCX rule file of an RC corner
proc us::spec::rcrules {rc} {
    return [file join $::env(PDK_ROOT) [us::spec kit pdk] [us::spec rc $rc rules]]
}

# Measured figures for the targets: write FILE with one "key value source"
# line per figure (value "-" with a note in place of source: not measured).
proc us::spec::figures {file figs source} {
    file mkdir [file dirname $file]
    set h [open $file.tmp w]
    foreach {k v} $figs { puts $h "$k $v $source" }
    close $h
    file rename -force $file.tmp $file
}
