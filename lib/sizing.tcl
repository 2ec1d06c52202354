proc aca::sizing {args} {
    if {"-report" in $args} {
        if {[llength $args] != 1} {
            error "aca::sizing: -report takes no value and no other option"
        }
        aca::sizing_report
        return
    }
    set opt [aca::options aca::sizing {array "" tree "" netlist ""} $args]
    if {[llength $args] != 2} {
        error "aca::sizing: give exactly one of -array M, -tree M, -netlist FILE or -report"
    }
    set kind [string trimleft [lindex $args 0] -]
    set value [dict get $opt $kind]
    if {$kind eq "netlist"} {
        return [aca::sizing_netlist $value]
    }
    aca::sizing_formula $kind $value
}

# FORMULAS

# M stops at 16 because a large M stalls Tcl's bignum arithmetic. A string of
# 2^16 units is far past any decoder drawn here.
proc aca::sizing_formula {kind bits} {
    if {![regexp {^[1-9][0-9]*$} $bits] || $bits > 16} {
        error "aca::sizing: -$kind M must be a whole number from 1 to 16, not '$bits'"
    }
    set units [expr {2 ** $bits}]
    if {$kind eq "array"} {
        set switches [expr {2 * ($bits - 1) * 2 ** ($bits - 1) + 2}]
    } else {
        set switches [expr {2 * ($units - 2) + 2}]
    }
    dict create resistors $units switches $switches
}

proc aca::sizing_report {} {
    foreach {kind formula} {resistors 2^M array 2(M-1)2^(M-1)+2 tree 2(2^M-2)+2} {
        set line [format "%-10s %-16s" $kind $formula]
        foreach bits {2 3 4} {
            if {$kind eq "resistors"} {
                set count [dict get [aca::sizing_formula array $bits] resistors]
            } else {
                set count [dict get [aca::sizing_formula $kind $bits] switches]
            }
            append line [format "  M=%d %-3d" $bits $count]
        }
        puts [string trimright $line]
    }
}

# NETLIST COUNT

proc aca::sizing_netlist {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "aca::sizing: netlist '$path' not found"
    }
    set in [open $path]
    set text [read $in]
    close $in

    # comments dropped, continuation lines joined
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "aca::sizing: $path line $number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    if {[llength $lines] == 0} {
        error "aca::sizing: netlist $path is empty"
    }

    # Each cell keeps its own counts and the cells it places. The key "" holds
    # instances outside any .subckt.
    set cells [dict create]
    set cell ""
    set inside 0
    foreach item $lines {
        lassign $item number line
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".end"} {
            break
        }
        switch -glob -- $first {
            .subckt {
                if {$inside} {
                    error "aca::sizing: $path line $number: .subckt inside .subckt $cell"
                }
                set cell [string tolower [lindex $words 1]]
                if {$cell eq "" || [dict exists $cells $cell]} {
                    error "aca::sizing: $path line $number: .subckt without a name or defined twice"
                }
                set inside 1
                dict set cells $cell [aca::sizing_empty_cell]
            }
            .ends {
                if {!$inside} {
                    error "aca::sizing: $path line $number: .ends outside a .subckt"
                }
                set inside 0
                set cell ""
            }
            .include - .inc - .lib {
                error "aca::sizing: $path line $number: $first is not followed"
            }
            x* {
                if {![dict exists $cells $cell]} {
                    dict set cells $cell [aca::sizing_empty_cell]
                }
                dict set cells $cell [aca::sizing_instance $path $number $words [dict get $cells $cell]]
            }
        }
    }
    if {$inside} {
        error "aca::sizing: $path: .subckt $cell has no .ends"
    }

    # TOP CELL
    set defined [lsearch -all -inline -not -exact [dict keys $cells] ""]
    if {[llength $defined] == 0} {
        error "aca::sizing: $path has no .subckt"
    }
    if {[dict exists $cells ""]} {
        set top ""
    } else {
        # a switch's own subcircuit is counted where it is placed, never as a top cell
        set placed [concat {*}[lmap name $defined {dict get $cells $name children}]]
        set tops [lmap name $defined {
            if {$name in $placed || [string match aca_tgate* $name]} continue
            set name
        }]
        if {[llength $tops] != 1} {
            error "aca::sizing: $path has [llength $tops] top cells ([join $tops {, }]), not one"
        }
        set top [lindex $tops 0]
    }
    aca::sizing_total $path $cells $top {}
}

proc aca::sizing_empty_cell {} {
    dict create resistors 0 switches 0 dummies 0 children {}
}

proc aca::sizing_instance {path number words counts} {
    set names {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
            break
        }
        lappend names $word
    }
    set nets [lrange $names 0 end-1]
    if {[llength $nets] < 2} {
        error "aca::sizing: $path line $number: instance [lindex $words 0] is cut off (fewer than two nets)"
    }
    set subckt [string tolower [lindex $names end]]

    if {[string match aca_tgate* $subckt]} {
        dict incr counts switches
    } elseif {[string match sky130_fd_pr__res_high_po_* $subckt]} {
        lassign $nets a b
        if {[string equal -nocase $a VSS] && [string equal -nocase $b VSS]} {
            dict incr counts dummies
        } else {
            dict incr counts resistors
        }
    } else {
        dict lappend counts children $subckt
    }
    return $counts
}

# Counts of a cell with everything it places. A placed cell that is neither
# in the file nor a kit device could hold switches, so it fails the count.
proc aca::sizing_total {path cells cell trail} {
    if {$cell in $trail} {
        error "aca::sizing: $path: cell $cell places itself"
    }
    set counts [dict get $cells $cell]
    set total [dict remove $counts children]
    foreach child [dict get $counts children] {
        if {[dict exists $cells $child]} {
            set inner [aca::sizing_total $path $cells $child [linsert $trail end $cell]]
            foreach key {resistors switches dummies} {
                dict incr total $key [dict get $inner $key]
            }
        } elseif {![string match sky130_fd_pr__* $child]} {
            error "aca::sizing: $path: cell '$cell' places $child, which is not defined in the file"
        }
    }
    return $total
}
