namespace eval aca::netlist {
    variable cell ""
    variable ports {}
    variable lines {}
}

proc aca::netlist::begin {cell ports} {
    variable lines {}
    set aca::netlist::cell $cell
    set aca::netlist::ports $ports
}

proc aca::netlist::add {line} {
    variable lines
    lappend lines $line
}

proc aca::netlist::write {} {
    variable cell
    variable ports
    variable lines
    set folder [file join $aca::build netlist]
    file mkdir $folder
    set path [file join $folder $cell.spice]
    set out [open $path w]
    puts $out "* $cell, written by acatap"
    set header ".subckt $cell"
    foreach port $ports {
        if {[string length "$header $port"] > 78} {
            puts $out $header
            set header "+"
        }
        append header " $port"
    }
    puts $out $header
    foreach line $lines {
        puts $out $line
    }
    puts $out ".ends $cell"
    close $out
    return $path
}

# One cell's whole file, written while a parent may be half way through its own:
# the parent's state is put back afterwards.
proc aca::netlist::write_cell {cell ports lines} {
    set saved [list $::aca::netlist::cell $::aca::netlist::ports $::aca::netlist::lines]
    aca::netlist::begin $cell $ports
    foreach line $lines {
        aca::netlist::add $line
    }
    catch aca::netlist::write path options
    lassign $saved ::aca::netlist::cell ::aca::netlist::ports ::aca::netlist::lines
    return -options $options $path
}
