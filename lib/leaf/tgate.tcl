# A width of 0 leaves that device out. frame gives the n and p finger widths that the
# outline holds, so that switches of other widths keep the same pins: each diffusion lies
# against the middle of the cell and its gate reaches the fixed gate bar.
proc aca::leaf::tgate {name vt wn wp l lp fingers {frame {}}} {
    variable ::aca::rule
    lassign [aca::tgate_devices $vt] ntype ptype
    set contact $rule(contact)
    set finger_wn [expr {double($wn) / $fingers}]
    set finger_wp [expr {double($wp) / $fingers}]
    if {$frame eq ""} {
        set frame [list $finger_wn $finger_wp]
    }
    lassign $frame span_n span_p
    set has_n [expr {$wn > 0}]
    set has_p [expr {$wp > 0}]
    set lmax [expr {$has_n && $has_p ? max($l, $lp) : ($has_n ? $l : $lp)}]

    # COLUMNS
    # Both devices share one column pitch, so their S/D contacts line up and one li
    # strip joins them. The shorter gate sits in the middle of its slot.
    set edge [expr {max($rule(nwell_pdiff), $rule(diff_space) / 2.0)}]
    set outer [expr {max($rule(sd_cont_side), $rule(diff_overhang) - $contact - $rule(cont_to_gate))}]
    set pitch [expr {$lmax + $contact + 2 * $rule(cont_to_gate)}]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$edge + $outer + $k * $pitch}]
    }
    set diff_x0 $edge
    set diff_x1 [expr {[lindex $strips end] + $contact + $outer}]
    set width [expr {$diff_x1 + $edge}]
    set met1_x0 [expr {$rule(met1_space) / 2.0}]
    set met1_x1 [expr {$width - $met1_x0}]

    # ROWS
    set rows [aca::leaf::tgate_rows $span_n $span_p]
    dict with rows {}
    set n_d0 [expr {$n_y1 - $finger_wn}]
    set p_d1 [expr {$p_y0 + $finger_wp}]
    set bus_a [list $met1_x0 [expr {$middle - $rule(met1_space) / 2.0 - $bar}] \
                    $met1_x1 [expr {$middle - $rule(met1_space) / 2.0}]]
    set bus_b [list $met1_x0 [expr {$middle + $rule(met1_space) / 2.0}] \
                    $met1_x1 [expr {$middle + $rule(met1_space) / 2.0 + $bar}]]

    set pins [dict create \
        A $bus_a \
        B $bus_b \
        G [list $met1_x0 [expr {$n_pc0 - $rule(mcon_m1_side)}] $met1_x1 [expr {$n_pc1 + $rule(mcon_m1_side)}]] \
        GB [list $met1_x0 [expr {$p_pc0 - $rule(mcon_m1_side)}] $met1_x1 [expr {$p_pc1 + $rule(mcon_m1_side)}]] \
        VDD [list $met1_x0 [expr {$tap_c0 - $rule(mcon_m1_side)}] $met1_x1 [expr {$tap_c1 + $rule(mcon_m1_side)}]]]

    pushbox
    aca::new_cell $name

    # wells
    aca::paint_rect nwell 0 $well_y0 $width $height
    aca::paint_rect pwell 0 0 $width $n_y1

    # diffusion and gates
    if {$has_n} {
        aca::paint_rect ndiff $diff_x0 $n_d0 $diff_x1 $n_y1
    }
    if {$has_p} {
        aca::paint_rect pdiff $diff_x0 $p_y0 $diff_x1 $p_d1
    }
    for {set k 0} {$k < $fingers} {incr k} {
        set slot [expr {[lindex $strips $k] + $contact + $rule(cont_to_gate)}]
        if {$has_n} {
            set x0 [expr {$slot + [aca::leaf::tgate_floor [expr {($lmax - $l) / 2.0}]]}]
            set x1 [expr {$x0 + $l}]
            aca::paint_rect poly $x0 $n_bar0 $x1 [expr {$n_y1 + $rule(gate_endcap)}]
            aca::paint_rect $ntype $x0 $n_d0 $x1 $n_y1
        }
        if {$has_p} {
            set x0 [expr {$slot + [aca::leaf::tgate_floor [expr {($lmax - $lp) / 2.0}]]}]
            set x1 [expr {$x0 + $lp}]
            aca::paint_rect poly $x0 [expr {$p_y0 - $rule(gate_endcap)}] $x1 $p_bar1
            aca::paint_rect $ptype $x0 $p_y0 $x1 $p_d1
        }
    }

    # gate bars with their contacts
    set pc_x0 [expr {$diff_x0 + $rule(poly_cont_end)}]
    set pc_x1 [expr {$diff_x1 - $rule(poly_cont_end)}]
    set bars {}
    if {$has_n} {
        lappend bars $n_bar0 $n_bar1 $n_pc0 $n_pc1
    }
    if {$has_p} {
        lappend bars $p_bar0 $p_bar1 $p_pc0 $p_pc1
    }
    foreach {bar0 bar1 pc0 pc1} $bars {
        aca::paint_rect poly $diff_x0 $bar0 $diff_x1 $bar1
        aca::paint_rect locali [expr {$pc_x0 - $rule(li_cont_end)}] $pc0 [expr {$pc_x1 + $rule(li_cont_end)}] $pc1
        aca::paint_rect pc $pc_x0 $pc0 $pc_x1 $pc1
        aca::paint_rect mcon $pc_x0 $pc0 $pc_x1 $pc1
    }

    # S/D strips, n to p in li; a one-device switch's strips end past the bus contacts
    if {$has_n} {
        set li_y0 [expr {$n_d0 + $rule(sd_cont_end) - $rule(li_cont_end)}]
    } else {
        set li_y0 [expr {[lindex $bus_a 1] + $rule(mcon_m1_side) - $rule(li_cont_end)}]
    }
    if {$has_p} {
        set li_y1 [expr {$p_d1 - $rule(sd_cont_end) + $rule(li_cont_end)}]
    } else {
        set li_y1 [expr {[lindex $bus_b 3] - $rule(mcon_m1_side) + $rule(li_cont_end)}]
    }
    for {set k 0} {$k <= $fingers} {incr k} {
        set x0 [lindex $strips $k]
        set x1 [expr {$x0 + $contact}]
        aca::paint_rect locali $x0 $li_y0 $x1 $li_y1
        if {$has_n} {
            aca::paint_rect ndc $x0 [expr {$n_d0 + $rule(sd_cont_end)}] $x1 [expr {$n_y1 - $rule(sd_cont_end)}]
        }
        if {$has_p} {
            aca::paint_rect pdc $x0 [expr {$p_y0 + $rule(sd_cont_end)}] $x1 [expr {$p_d1 - $rule(sd_cont_end)}]
        }
        if {$k % 2 == 0} {
            set bus $bus_a
        } else {
            set bus $bus_b
        }
        aca::paint_rect mcon $x0 [expr {[lindex $bus 1] + $rule(mcon_m1_side)}] \
            $x1 [expr {[lindex $bus 3] - $rule(mcon_m1_side)}]
    }

    aca::paint_nwell_tap $diff_x0 $diff_x1 $tap_y0 $tap_y1 $tap_c0 $tap_c1
    aca::paint_pins $pins
    # The extractor names the substrate after a label on pwell, so this marker
    # makes VSS a port of the extracted cell for netgen to pair with the netlist's.
    aca::label_rect VSS pwell 0 0 $width $n_y1

    aca::save_cell $name
    popbox

    set result {}
    dict for {pin box} $pins {
        dict set result $pin [lmap value $box {aca::snap $value}]
    }
    dict set result frame [lmap span $frame {aca::tgate_number $span}]
    dict set result width [aca::snap $width]
    dict set result height [aca::snap $height]
    return $result
}

# A length rounded down to the grid
proc aca::leaf::tgate_floor {value} {
    variable ::aca::rule
    expr {floor($value / $rule(grid) + 1e-6) * $rule(grid)}
}

# Heights in the cell of a switch whose n and p fingers are span_n and span_p wide. The
# height grows by exactly the two spans.
proc aca::leaf::tgate_rows {span_n span_p} {
    variable ::aca::rule
    set contact $rule(contact)
    set n_pc0 $rule(npc_cont)
    set n_pc1 [expr {$n_pc0 + $contact}]
    set n_bar0 [expr {$n_pc0 - $rule(poly_cont_side)}]
    set n_bar1 [expr {$n_pc1 + $rule(poly_cont_side)}]
    set n_y0 [expr {max($n_pc1 + $rule(pc_to_ndiff), $n_bar1 + $rule(poly_to_diff),
                        $n_pc1 + $rule(li_space) + $rule(li_cont_end) - $rule(sd_cont_end))}]
    set n_y1 [expr {$n_y0 + $span_n}]

    set bar [expr {$contact + 2 * $rule(mcon_m1_side)}]
    set gap [expr {max($rule(nwell_ndiff) + $rule(nwell_pdiff),
                       2 * ($rule(met1_space) / 2.0 + $bar - $rule(mcon_m1_side) - $rule(sd_cont_end)))}]
    set gap [aca::leaf::tgate_floor $gap]
    set p_y0 [expr {$n_y1 + $gap}]
    set p_y1 [expr {$p_y0 + $span_p}]
    set middle [aca::leaf::tgate_floor [expr {$n_y1 + $gap / 2.0}]]

    set p_pc0 [expr {$p_y1 + $rule(pc_to_pdiff)}]
    set p_pc1 [expr {$p_pc0 + $contact}]
    set p_bar0 [expr {$p_pc0 - $rule(poly_cont_side)}]
    set p_bar1 [expr {$p_pc1 + $rule(poly_cont_side)}]
    set tap_c0 [expr {max($p_pc1 + $rule(mcon_m1_side) + $rule(met1_space) + $rule(mcon_m1_side),
                          $p_pc1 + $rule(li_space),
                          $p_pc1 + $rule(pc_to_ndiff) + $rule(sd_cont_side),
                          $p_bar1 + $rule(poly_to_tap) + $rule(sd_cont_side))}]
    set tap_c1 [expr {$tap_c0 + $contact}]
    set tap_y0 [expr {$tap_c0 - $rule(sd_cont_side)}]
    set tap_y1 [expr {$tap_c1 + $rule(sd_cont_side)}]
    set well_y0 [expr {$p_y0 - $rule(nwell_pdiff)}]
    set height [expr {$tap_y1 + $rule(nwell_ntap)}]

    set rows [dict create]
    foreach name {n_pc0 n_pc1 n_bar0 n_bar1 n_y0 n_y1 bar gap p_y0 p_y1 middle p_pc0 p_pc1 p_bar0 p_bar1 tap_c0 tap_c1 tap_y0 tap_y1 well_y0 height} {
        dict set rows $name [set $name]
    }
    return $rows
}
