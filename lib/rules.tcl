namespace eval aca {
    variable rule
    array set rule {
        grid             0.005
        xpc_head         2.16
        res_l_delta      0.16
        res_l_min        0.50
        res_space        0.87
        res_row_gap      1.00
        res_to_tap       0.48
        contact          0.17
        diff_cont_end    0.12
        li_cont_end      0.08
        mcon_inset       0.06
        met1_min         0.14
        met1_space       0.14
        met2_width       0.50
        via1             1.00
        via1_m1_end      0.085
        via1_m2_end      0.06
        ring_width       0.80
        ring_cont_width  0.34
        fet_w_min        0.42
        fet_l_min        0.15
        pfet_lvt_l_min   0.35
        gate_endcap      0.13
        diff_overhang    0.25
        cont_to_gate     0.055
        sd_cont_side     0.04
        sd_cont_end      0.06
        poly_cont_side   0.05
        poly_cont_end    0.08
        pc_to_ndiff      0.19
        pc_to_pdiff      0.235
        poly_to_diff     0.075
        poly_to_tap      0.055
        diff_space       0.27
        li_space         0.17
        mcon_m1_side     0.03
        nwell_pdiff      0.18
        nwell_ndiff      0.34
        nwell_ntap       0.18
        npc_cont         0.10
    }

    # switch array, decoder row and logic leaves
    array set rule {
        via1_area        0.26
        via1_surround    0.03
        via2_area        0.28
        via2_m2_end      0.045
        via2_m3_side     0.025
        met2_track       0.28
        met2_space       0.14
        met3_space       0.30
        nwell_space      1.27
        tap_to_nwell     0.13
        ptap_height      0.80
        tap_implant      0.125
        ptap_to_fet      0.20
        logic_track      0.42
        logic_wn         0.42
        logic_wp         0.84
        slot_gap         0.06
        string_to_tap    0.50
    }

    # row lines on met4, and the tree column
    array set rule {
        via3_area        0.32
        via3_m3_end      0.03
        via3_m4_side     0.01
        via3_shift       0.40
        met4_space       0.30
        tree_margin      1.30
    }

    # predecoder
    array set rule {
        predecoder_wn    2.0
        predecoder_wp    4.0
        met3_area        0.24
        top_clearance    0.35
    }

    # high-resistance poly widths by device suffix
    variable res_width
    array set res_width {
        0p35 0.35
        0p69 0.69
        1p41 1.41
        2p85 2.85
        5p73 5.73
    }
}

proc aca::on_grid {value} {
    variable rule
    set steps [expr {$value / $rule(grid)}]
    expr {abs($steps - round($steps)) < 1e-3}
}

# A length rounded to the grid, printed for Magic
proc aca::snap {value} {
    variable rule
    format %.3f [expr {round($value / $rule(grid)) * $rule(grid)}]
}

# 2.000 -> 2p00 and 2.005 -> 2p005, for cell names
proc aca::tag {value} {
    set text [format %.3f $value]
    if {[string index $text end] eq "0"} {
        set text [string range $text 0 end-1]
    }
    string map {. p} $text
}
