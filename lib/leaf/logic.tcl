proc aca::leaf::inv {{wn ""} {wp ""}} {
    aca::leaf::logic inv $wn $wp
}

proc aca::leaf::nand2 {{wn ""} {wp ""}} {
    aca::leaf::logic nand2 $wn $wp
}

proc aca::leaf::nand3 {{wn ""} {wp ""}} {
    aca::leaf::logic nand3 $wn $wp
}

proc aca::leaf::nor2 {{wn ""} {wp ""}} {
    aca::leaf::logic nor2 $wn $wp
}

# Inputs, and the nets of the n and p S/D columns from left to right; "-" is a
# column shared by two series devices, with no contact.
proc aca::leaf::logic_kind {type} {
    switch -exact -- $type {
        inv   { return {{A} {VSS Y} {VDD Y}} }
        nand2 { return {{A B} {VSS - Y} {VDD Y VDD}} }
        nand3 { return {{A B C} {VSS - - Y} {VDD Y VDD Y}} }
        nor2  { return {{A B} {VSS Y VSS} {VDD - Y}} }
        default { error "unknown logic cell '$type' (known: inv, nand2, nand3, nor2)" }
    }
}

proc aca::leaf::logic_width {type option value} {
    variable ::aca::rule
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $value]} {
        error "$type: -$option '$value' is not a width in um"
    }
    if {![aca::on_grid $value]} {
        error "$type: -$option $value um is off the $rule(grid) um grid"
    }
    if {round($value / $rule(grid)) < round($rule(fet_w_min) / $rule(grid))} {
        error "$type: -$option $value um is under the kit's minimum width $rule(fet_w_min) um"
    }
}

# The cell of one static gate, standard-Vt at the kit's minimum length: n devices at the
# bottom over a VSS bar, p devices above in an n-well with its n-tap under the VDD bar.
# Gates stand on every second track of logic_track, S/D columns on the others, so that
# a parent can run met2 lines over the gates and the outputs.
proc aca::leaf::logic {type wn wp} {
    variable ::aca::rule
    lassign [aca::leaf::logic_kind $type] inputs n_nets p_nets
    if {$wn eq ""} {
        set wn $rule(logic_wn)
    }
    if {$wp eq ""} {
        set wp $rule(logic_wp)
    }
    aca::leaf::logic_width $type wn $wn
    aca::leaf::logic_width $type wp $wp
    set wn [aca::tgate_number $wn]
    set wp [aca::tgate_number $wp]
    set name aca_${type}_n[aca::tgate_tag $wn]_p[aca::tgate_tag $wp]

    set track $rule(logic_track)
    set contact $rule(contact)
    set half [expr {$contact / 2.0}]
    set l $rule(fet_l_min)
    set gates [llength $inputs]
    set width [expr {(2 * $gates + 2) * $track}]
    set via_half [expr {$rule(via1_area) / 2.0}]
    set pad_half [expr {$via_half + $rule(via1_surround)}]
    set edge [expr {$rule(met1_space) / 2.0}]

    # COLUMNS
    set sd_x {}
    for {set j 0} {$j <= $gates} {incr j} {
        lappend sd_x [expr {(2 * $j + 1) * $track}]
    }
    set gate_x {}
    for {set i 0} {$i < $gates} {incr i} {
        lappend gate_x [expr {(2 * $i + 2) * $track}]
    }
    set diff_x0 [expr {[lindex $sd_x 0] - $half - $rule(sd_cont_side)}]
    set diff_x1 [expr {[lindex $sd_x end] + $half + $rule(sd_cont_side)}]

    # ROWS
    set rail0 [expr {$edge + $rule(mcon_m1_side)}]
    set rail1 [expr {$rail0 + $contact}]
    set n0 [expr {$rail1 + $rule(li_space) + $rule(li_cont_end) - $rule(sd_cont_end)}]
    set n1 [expr {$n0 + $wn}]
    set pc0 [expr {$n1 + $rule(pc_to_ndiff)}]
    set pc1 [expr {$pc0 + $contact}]
    set input_y [expr {($pc0 + $pc1) / 2.0}]
    # The output pad sits a met1 space above the input pads, and the output li jog a
    # li space above the input li.
    set jog0 [expr {max($pc1 + $rule(li_cont_end) + $rule(li_space),
                        $input_y + 2 * $pad_half + $rule(met1_space) - $half)}]
    set jog1 [expr {$jog0 + $contact}]
    set output_y [expr {$jog0 + $half}]
    set p0 [expr {max($jog1 + $rule(li_space) + $rule(li_cont_end) - $rule(sd_cont_end),
                      $pc1 + $rule(pc_to_pdiff), $n1 + $rule(nwell_ndiff) + $rule(nwell_pdiff))}]
    set p1 [expr {$p0 + $wp}]
    set tap_y0 [expr {max($p1 + $rule(diff_space), $p1 + $rule(gate_endcap) + $rule(poly_to_tap))}]
    set tap_c0 [expr {$tap_y0 + $rule(sd_cont_side)}]
    set tap_c1 [expr {$tap_c0 + $contact}]
    set tap_y1 [expr {$tap_c1 + $rule(sd_cont_side)}]
    set height [expr {$tap_y1 + $rule(nwell_ntap)}]

    set pins [dict create]
    foreach input $inputs x $gate_x {
        dict set pins $input [list [expr {$x - $via_half}] [expr {$input_y - $pad_half}] \
            [expr {$x + $via_half}] [expr {$input_y + $pad_half}]]
    }
    set y_column [lsearch -exact $n_nets Y]
    set y_x [lindex $sd_x $y_column]
    dict set pins Y [list [expr {$y_x - $via_half}] [expr {$output_y - $pad_half}] \
        [expr {$y_x + $via_half}] [expr {$output_y + $pad_half}]]
    dict set pins VDD [list $edge [expr {$tap_c0 - $rule(mcon_m1_side)}] \
        [expr {$width - $edge}] [expr {$tap_c1 + $rule(mcon_m1_side)}]]
    dict set pins VSS [list $edge $edge [expr {$width - $edge}] [expr {$rail1 + $rule(mcon_m1_side)}]]

    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        pushbox
        aca::new_cell $name

        # wells and diffusion
        aca::paint_rect nwell 0 [expr {$p0 - $rule(nwell_pdiff)}] $width $height
        aca::paint_rect ndiff $diff_x0 $n0 $diff_x1 $n1
        aca::paint_rect pdiff $diff_x0 $p0 $diff_x1 $p1

        # gates with their contacts
        foreach x $gate_x {
            aca::paint_rect poly [expr {$x - $l / 2.0}] [expr {$n0 - $rule(gate_endcap)}] \
                [expr {$x + $l / 2.0}] [expr {$p1 + $rule(gate_endcap)}]
            aca::paint_rect nfet [expr {$x - $l / 2.0}] $n0 [expr {$x + $l / 2.0}] $n1
            aca::paint_rect pfet [expr {$x - $l / 2.0}] $p0 [expr {$x + $l / 2.0}] $p1
            aca::paint_rect poly [expr {$x - $half - $rule(poly_cont_side)}] [expr {$pc0 - $rule(poly_cont_end)}] \
                [expr {$x + $half + $rule(poly_cont_side)}] [expr {$pc1 + $rule(poly_cont_end)}]
            aca::paint_rect locali [expr {$x - $half}] [expr {$pc0 - $rule(li_cont_end)}] \
                [expr {$x + $half}] [expr {$pc1 + $rule(li_cont_end)}]
            aca::paint_rect pc [expr {$x - $half}] $pc0 [expr {$x + $half}] $pc1
            aca::paint_rect mcon [expr {$x - $half}] $pc0 [expr {$x + $half}] $pc1
        }

        # S/D contacts and their li
        set y_columns {}
        foreach x $sd_x n_net $n_nets p_net $p_nets {
            set x0 [expr {$x - $half}]
            set x1 [expr {$x + $half}]
            if {$n_net ne "-"} {
                aca::paint_rect ndc $x0 [expr {$n0 + $rule(sd_cont_end)}] $x1 [expr {$n1 - $rule(sd_cont_end)}]
            }
            if {$p_net ne "-"} {
                aca::paint_rect pdc $x0 [expr {$p0 + $rule(sd_cont_end)}] $x1 [expr {$p1 - $rule(sd_cont_end)}]
            }
            set n_li0 [expr {$n0 + $rule(sd_cont_end) - $rule(li_cont_end)}]
            set n_li1 [expr {$n1 - $rule(sd_cont_end) + $rule(li_cont_end)}]
            set p_li0 [expr {$p0 + $rule(sd_cont_end) - $rule(li_cont_end)}]
            set p_li1 [expr {$p1 - $rule(sd_cont_end) + $rule(li_cont_end)}]
            switch -exact -- $n_net {
                VSS { aca::paint_rect locali $x0 $rail0 $x1 $n_li1 }
                Y { aca::paint_rect locali $x0 $n_li0 $x1 $jog1; lappend y_columns $x }
            }
            switch -exact -- $p_net {
                VDD { aca::paint_rect locali $x0 $p_li0 $x1 $tap_c1 }
                Y { aca::paint_rect locali $x0 $jog0 $x1 $p_li1; lappend y_columns $x }
            }
        }

        # output jog and pad
        set y_columns [lsort -real $y_columns]
        aca::paint_rect locali [expr {[lindex $y_columns 0] - $half}] $jog0 [expr {[lindex $y_columns end] + $half}] $jog1
        aca::paint_rect mcon [expr {$y_x - $half}] $jog0 [expr {$y_x + $half}] $jog1

        # VSS rail
        aca::paint_rect locali $diff_x0 $rail0 $diff_x1 $rail1
        aca::paint_rect mcon [expr {$diff_x0 + $rule(li_cont_end)}] $rail0 [expr {$diff_x1 - $rule(li_cont_end)}] $rail1

        aca::paint_nwell_tap $diff_x0 $diff_x1 $tap_y0 $tap_y1 $tap_c0 $tap_c1
        aca::paint_pins $pins
        aca::save_cell $name
        popbox
    }

    # NETLIST
    set lines {}
    foreach {side nets body model w} [list n $n_nets VSS sky130_fd_pr__nfet_01v8 $wn \
                                           p $p_nets VDD sky130_fd_pr__pfet_01v8 $wp] {
        set nodes {}
        for {set j 0} {$j <= $gates} {incr j} {
            set net [lindex $nets $j]
            lappend nodes [expr {$net eq "-" ? "$side$j" : $net}]
        }
        for {set i 0} {$i < $gates} {incr i} {
            lappend lines "X[string toupper $side]$i [lindex $nodes $i] [lindex $inputs $i] [lindex $nodes [expr {$i + 1}]] $body $model w=$w l=[aca::tgate_number $l]"
        }
    }
    aca::decoder_subckt $name [concat $inputs {Y VDD VSS}] $lines

    set result [dict create cell $name]
    dict for {pin box} $pins {
        dict set result $pin [lmap value $box {aca::snap $value}]
    }
    dict set result inputs $inputs
    dict set result gate_x [lmap value $gate_x {aca::snap $value}]
    dict set result sd_x [lmap value $sd_x {aca::snap $value}]
    dict set result input_y [aca::snap $input_y]
    dict set result output_y [aca::snap $output_y]
    dict set result lane [list [aca::snap [expr {$output_y + $pad_half + $rule(met1_space)}]] \
        [aca::snap [expr {$tap_c0 - $rule(mcon_m1_side) - $rule(met1_space)}]]]
    dict set result nwell [list [aca::snap [expr {$p0 - $rule(nwell_pdiff)}]] [aca::snap $height]]
    dict set result width [aca::snap $width]
    dict set result height [aca::snap $height]
    return $result
}
