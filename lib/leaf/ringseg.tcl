# ptap, pdiff -> ptap
proc aca::ring_type {type} {
    switch -exact -- $type {
        ptap - pdiff { return ptap }
        default { error "unknown guard-ring type '$type' (known: ptap, pdiff)" }
    }
}

proc aca::leaf::ringseg {type length orient} {
    variable ::aca::rule
    set type [aca::ring_type $type]
    if {$orient ni {h v}} {
        error "ring segment orientation '$orient' must be h or v"
    }
    set width $rule(ring_width)
    set end [expr {$rule(diff_cont_end) + $rule(li_cont_end)}]
    if {![string is double -strict $length] || $length < 2 * $end + $rule(contact)} {
        error "ring segment length '$length' is shorter than one contact"
    }
    if {![aca::on_grid $length]} {
        error "ring segment length $length um is off the $rule(grid) um grid"
    }
    set name aca_ring_${type}_${orient}_[aca::tag $length]
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        return $name
    }

    # Drawn along x, then the coordinates swap for v. The contact strip stops short
    # of the ends so that segments abut at the corners.
    set side [expr {($width - $rule(ring_cont_width)) / 2.0}]
    set rects [list \
        psd 0 0 $length $width \
        psc $end $side [expr {$length - $end}] [expr {$width - $side}] \
        locali [expr {$end - $rule(li_cont_end)}] $side [expr {$length - $end + $rule(li_cont_end)}] [expr {$width - $side}] \
        mcon $end $side [expr {$length - $end}] [expr {$width - $side}] \
        metal1 0 0 $length $width]
    pushbox
    aca::new_cell $name
    foreach {layer x0 y0 x1 y1} $rects {
        if {$orient eq "h"} {
            aca::paint_rect $layer $x0 $y0 $x1 $y1
        } else {
            aca::paint_rect $layer $y0 $x0 $y1 $x1
        }
    }
    aca::save_cell $name
    popbox
    return $name
}
