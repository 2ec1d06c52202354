source [file join $aca::root checks guardring.tcl]
set block $::env(ACA_BLOCK)
aca::check_guardring -cell $block -gds [file join $aca::build gds $block.gds] \
    -netlist [file join $aca::build netlist $block.spice]
