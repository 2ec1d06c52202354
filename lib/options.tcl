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

proc aca::positive_integer {command name value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$command: -$name must be a positive integer, not '$value'"
    }
}

proc aca::count_integer {command name value} {
    if {![string is integer -strict $value] || $value < 0} {
        error "$command: -$name must be a whole number, not '$value'"
    }
}
