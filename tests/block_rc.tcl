# Parasitics of a routed block at one RC corner: OpenRCX with the kit's
# rule file of that corner (us::spec::rcrules), written as SPEF, with the
# rule file that made it recorded beside it (SPEF.rules; tests/sdc_check.tcl
# reads it to prove each STA corner timed the RC corner the spec pairs it with).
#   openroad -exit -no_init block_rc.tcl   (env: ODB, RC, SPEF; US_SPEC optional)
source [file join [file dirname [file dirname [file normalize [info script]]]] us spec.tcl]
set rules [us::spec::rcrules $::env(RC)]
if {![file readable $rules]} { error "block_rc: no rule file $rules for RC corner $::env(RC)" }
read_db $::env(ODB)
define_process_corner -ext_model_index 0 $::env(RC)
extract_parasitics -ext_model_file $rules
file delete -force $::env(SPEF) $::env(SPEF).rules
write_spef $::env(SPEF)
set f [open $::env(SPEF).rules w]
puts $f $rules
close $f
