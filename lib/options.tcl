proc aca::options {command defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$command: options come in pairs: $arguments"
    }
    set result $defaults
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            error "$command: unknown option $key (known: [dict keys $defaults])"
        }
        dict set result $name $value
    }
    return $result
}

# Tcl reads 010 as octal and takes 0x10 and " 16" as integers, so only plain decimals pass.
proc aca::positive_integer {command name value} {
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "$command: -$name must be a positive integer, not '$value'"
    }
}

proc aca::count_integer {command name value} {
    if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
        error "$command: -$name must be a whole number, not '$value'"
    }
}
