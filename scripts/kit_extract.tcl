# Extract one cell of the kit's sky130_fd_sc_hs GDS (where the flow platform
# keeps it) with parasitic C into the current folder, for comparison benches
# only: nothing of it enters the library.
#   US_KITCELL=sky130_fd_sc_hs__dfxtp_1 magic -dnull -noconsole -rcfile <sky130A.magicrc> kit_extract.tcl
set cell $env(US_KITCELL)
gds read [file join $env(FLOW_HOME) platforms sky130hs gds sky130_fd_sc_hs.gds]
load $cell
select top cell
extract path .
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $cell.pex.spice
quit -noprompt
