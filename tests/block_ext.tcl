# Magic on the routed block: full DRC, then an LVS extraction.
# Env: US_GDS, US_TOP, US_DIR (results: drc_count.txt "N [rule: n] ...", <top>.spice)
set gds $env(US_GDS); set top $env(US_TOP); set dir $env(US_DIR)
gds readonly true
gds read $gds
load $top
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set n 0; set why {}
foreach {w boxes} [drc listall why] { incr n [llength $boxes]; append why " \[$w: [llength $boxes]\]" }
# the count only: tests/block_signoff.sh judges it against the spec
set f [open $dir/drc_count.txt w]
puts $f "$n$why"
close $f
cd $dir
port makeall
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o $top.spice
quit -noprompt
