# res_high_po_5p73 or sky130_fd_pr__res_high_po_5p73 -> 5p73
proc aca::res_suffix {device} {
    variable res_width
    if {![regexp {^(?:sky130_fd_pr__)?res_high_po_(\d+p\d+)$} $device -> suffix]
            || ![info exists res_width($suffix)]} {
        error "unknown resistor device '$device' (known: res_high_po_[join [lsort [array names res_width]] {, res_high_po_}])"
    }
    return $suffix
}

proc aca::leaf::unitres {device length} {
    variable ::aca::rule
    variable ::aca::res_width
    set suffix [aca::res_suffix $device]
    if {![string is double -strict $length] || $length < $rule(res_l_min)} {
        error "resistor length '$length' must be a number of at least $rule(res_l_min) um"
    }
    # Magic extracts l as the painted body plus res_l_delta
    set body [expr {$length - $rule(res_l_delta)}]
    if {![aca::on_grid $body]} {
        error "resistor length $length um leaves a body off the $rule(grid) um grid"
    }
    set name aca_rhpo_${suffix}_l[aca::tag $length]
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        return $name
    }

    set w $res_width($suffix)
    set head $rule(xpc_head)
    set top [expr {2 * $head + $body}]
    set inset $rule(mcon_inset)
    pushbox
    aca::new_cell $name

    # heads and body
    aca::paint_rect xpc 0 0 $w $head
    aca::paint_rect ppres 0 $head $w [expr {$head + $body}]
    aca::paint_rect xpc 0 [expr {$head + $body}] $w $top

    # head contacts up to met1
    foreach {y0 y1} [list 0 $head [expr {$head + $body}] $top] {
        aca::paint_rect mcon $inset [expr {$y0 + $inset}] [expr {$w - $inset}] [expr {$y1 - $inset}]
        aca::paint_rect metal1 0 $y0 $w $y1
    }
    aca::save_cell $name
    popbox
    return $name
}
