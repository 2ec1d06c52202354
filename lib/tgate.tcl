proc aca::tgate {args} {
    variable rule
    set opt [aca::options aca::tgate {
        wn "" wp "" l 0.15 lp "" vt svt fingers 1 name "" frame ""
    } $args]
    dict with opt {}
    lassign [aca::tgate_devices $vt] - - nmodel pmodel
    aca::positive_integer aca::tgate fingers $fingers
    foreach option {wn wp} {
        if {[dict get $opt $option] eq ""} {
            error "aca::tgate: -$option is required"
        }
    }

    # lengths; a device left out is not held to its minimum
    aca::tgate_length wn $wn
    aca::tgate_length wp $wp
    aca::tgate_length l $l
    if {$lp eq ""} {
        set lp [expr {$vt eq "lvt" ? $rule(pfet_lvt_l_min) : $l}]
    }
    aca::tgate_length lp $lp
    set lp_min [expr {$vt eq "lvt" ? $rule(pfet_lvt_l_min) : $rule(fet_l_min)}]
    foreach {option value model minimum width} [list l $l $nmodel $rule(fet_l_min) $wn lp $lp $pmodel $lp_min $wp] {
        if {$width > 0 && [aca::tgate_steps $value] < [aca::tgate_steps $minimum]} {
            error "aca::tgate: -$option $value um is under the kit's minimum length $minimum um of $model"
        }
    }

    # widths, a finger at a time; a width of 0 leaves that device out
    foreach {option value model} [list wn $wn $nmodel wp $wp $pmodel] {
        aca::tgate_length $option $value
        if {$value == 0} {
            continue
        }
        set finger [expr {double($value) / $fingers}]
        if {$fingers == 1} {
            set what "-$option $value um"
        } else {
            set what "-$option $value um in $fingers fingers gives [aca::tgate_number $finger] um a finger, which"
        }
        if {![aca::on_grid $finger]} {
            error "aca::tgate: $what is off the $rule(grid) um grid"
        }
        if {[aca::tgate_steps $finger] < [aca::tgate_steps $rule(fet_w_min)]} {
            error "aca::tgate: $what is under the kit's minimum width $rule(fet_w_min) um of $model"
        }
    }

    if {$wn == 0 && $wp == 0} {
        error "aca::tgate: -wn and -wp are both 0, which leaves no device"
    }

    # outline: the finger widths it holds, at least the cell's own; a device left out
    # keeps room for the narrowest one
    set own {}
    foreach width [list $wn $wp] {
        lappend own [expr {$width > 0 ? double($width) / $fingers : $rule(fet_w_min)}]
    }
    if {$frame eq ""} {
        set frame $own
    }
    if {[llength $frame] != 2} {
        error "aca::tgate: -frame '$frame' is not an n and a p finger width"
    }
    foreach value $frame mine $own kind {n p} {
        aca::tgate_length frame $value
        if {[aca::tgate_steps $value] < [aca::tgate_steps $rule(fet_w_min)]} {
            error "aca::tgate: -frame $kind width $value um is under the kit's minimum width $rule(fet_w_min) um"
        }
        if {[aca::tgate_steps $value] < [aca::tgate_steps $mine]} {
            error "aca::tgate: -frame $kind width $value um is under the cell's own finger width [aca::tgate_number $mine] um"
        }
    }
    set framed [expr {[aca::tgate_steps [lindex $frame 0]] != [aca::tgate_steps [lindex $own 0]]
                      || [aca::tgate_steps [lindex $frame 1]] != [aca::tgate_steps [lindex $own 1]]}]

    if {$name eq ""} {
        set name [join [list aca_tgate_$vt n[aca::tgate_tag $wn] p[aca::tgate_tag $wp] \
            l[aca::tgate_tag $l] lp[aca::tgate_tag $lp] f$fingers] _]
        if {$framed} {
            append name _in[aca::tgate_tag [lindex $frame 0]]x[aca::tgate_tag [lindex $frame 1]]
        }
    } elseif {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "aca::tgate: -name '$name' is not a cell name of letters, digits and _"
    }

    # A cell drawn before with the same parameters is kept, so that parents placing
    # it do not see it change; Magic warns on every save after a redraw.
    variable tgate_cells
    set parameters [list $vt {*}[lmap value [list $wn $wp $l $lp {*}$frame] {aca::tgate_number $value}] $fingers]
    if {[info exists tgate_cells($name)] && [lindex $tgate_cells($name) 0] eq $parameters
            && [lsearch -exact [cellname list allcells] $name] >= 0} {
        set layout [lindex $tgate_cells($name) 1]
    } else {
        set layout [aca::leaf::tgate $name $vt $wn $wp $l $lp $fingers $frame]
        set tgate_cells($name) [list $parameters $layout]
    }

    # Finger k lies between S/D strips k and k + 1, and the strips alternate A, B, A.
    set lines {}
    set finger_wn [aca::tgate_number [expr {double($wn) / $fingers}]]
    set finger_wp [aca::tgate_number [expr {double($wp) / $fingers}]]
    for {set k 0} {$k < $fingers && $wn > 0} {incr k} {
        lassign [expr {$k % 2 ? {B A} : {A B}}] left right
        lappend lines "XN$k $left G $right VSS $nmodel w=$finger_wn l=[aca::tgate_number $l]"
    }
    for {set k 0} {$k < $fingers && $wp > 0} {incr k} {
        lassign [expr {$k % 2 ? {B A} : {A B}}] left right
        lappend lines "XP$k $left GB $right VDD $pmodel w=$finger_wp l=[aca::tgate_number $lp]"
    }
    aca::tgate_netlist $name $lines

    dict merge [dict create cell $name] $layout
}

# Magic types and kit models of the n and p devices
proc aca::tgate_devices {vt} {
    switch -exact -- $vt {
        svt { return {nfet pfet sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} }
        lvt { return {nfetlvt pfetlvt sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt} }
        default { error "aca::tgate: -vt '$vt' is not svt or lvt" }
    }
}

proc aca::tgate_length {option value} {
    variable rule
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $value]} {
        error "aca::tgate: -$option '$value' is not a length in um"
    }
    if {![aca::on_grid $value]} {
        error "aca::tgate: -$option $value um is off the $rule(grid) um grid"
    }
}

proc aca::tgate_steps {value} {
    variable rule
    expr {round($value / $rule(grid))}
}

# 0.150 -> 0.15, 1.000 -> 1, as Magic prints w and l
proc aca::tgate_number {value} {
    string trimright [string trimright [format %.3f $value] 0] .
}

# Like aca::tag, with a third decimal when the length needs it: 0.425 -> 0p425
proc aca::tgate_tag {value} {
    set text [format %.2f $value]
    if {abs($text - $value) > 1e-6} {
        set text [format %.3f $value]
    }
    string map {. p} $text
}

# aca::netlist holds one subcircuit, and a parent may be half way through its own,
# so the parent's state is put back after the leaf's file is written.
proc aca::tgate_netlist {cell lines} {
    aca::netlist::write_cell $cell {A B G GB VDD VSS} $lines
}
