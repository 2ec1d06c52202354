namespace eval aca {
    # met2 positions over the four slots of a tree row, from the west: the first-level
    # switch of E, the second level (E in even local rows, O in odd ones), the first-level
    # switch of O, and the upper levels. A position is one met2 track.
    variable tree_positions {
        0 {riser 0 N1 1 DL3 2 NDL3 3}
        1 {DL4 0 NDL4 1 N2E 2 N2O 3}
        2 {riser 0 N1 1 DL3 2 NDL3 3}
        3 {DL5 0 NDL5 1 GE 2 GO 3 stub 4 HE 5 HO 6 DL6 7 NDL6 8 REF0 9 REF1 10 DL7 11 NDL7 12 VDD 13}
    }

    # upper-level switch of each local row of a group: name, A, B, the bit on its gate
    # and the level that turns it on. %g is the group, %h the half of the four groups,
    # and a level of g is the group's own bit.
    variable tree_upper {
        2 {L3E N2E_%g_0 GE_%g 5 0}
        3 {L3O N2O_%g_0 GO_%g 5 0}
        4 {L4E GE_%g HE_%h 6 g}
        5 {L4O GO_%g HO_%h 6 g}
        6 {L3E N2E_%g_1 GE_%g 5 1}
        7 {L3O N2O_%g_1 GO_%g 5 1}
    }
}

# Gate and complement of a switch that is on when bit k of the code is level
proc aca::tree_gates {k level} {
    if {$level} {
        return [list DL$k NDL$k]
    }
    list NDL$k DL$k
}

# Left edge of met2 position i over slot c
proc aca::tree_x {layout c i} {
    variable rule
    expr {[dict get $layout slot_x $c] + $rule(slot_gap) + $i * ($rule(met2_track) + $rule(met2_space))}
}

proc aca::tree_position {c net} {
    variable tree_positions
    dict get [dict get $tree_positions $c] $net
}

# THE TREES
# The 3-bit tree of each group of 8 rows and the 2-bit tree over the four groups, in a
# column east of the array rows, one row of switches at each row pitch. E[r] and O[r]
# arrive on met4 from the west at the heights of the array's met3 tracks row_tracks.
# design gives each stage's switches by group: tree3, tree4 and tree5 for the 3-bit tree's
# levels, root6 for the 2-bit tree's first level by the group it passes, root7 for its last
# level by half.
proc aca::tree_column {command name plan rows design vt} {
    variable rule
    variable row_risers
    variable tree_upper
    if {$rows != 32} {
        error "$command: the trees need all 32 rows, not $rows"
    }
    set pitch [dict get $plan pitch]
    lassign [dict get $plan strip] strip_y0 strip_y1
    set switch_y [dict get $plan switch_y]
    set top [expr {$pitch + $strip_y0 - $rule(tap_to_nwell) - $switch_y}]
    set tgates [aca::decoder_frame $command [aca::decoder_specs $design {tree3 tree4 tree5 root6 root7}] \
        $vt $top $pitch]
    set first [lindex [dict values $tgates] 0]
    foreach stage {tree3 tree4 tree5 root6 root7} {
        set cell_of($stage) [lmap spec [dict get $design $stage] {dict get $tgates $spec}]
    }

    # COLUMNS
    set via $rule(via1_area)
    set step [expr {$rule(met2_track) + $rule(met2_space)}]
    set slot [expr {[tcl::mathfunc::max {*}[lmap tg [dict values $tgates] {dict get $tg width}]] + $rule(slot_gap)}]
    set layout [dict create]
    for {set c 0} {$c < 4} {incr c} {
        dict set layout slot_x $c [aca::snap [expr {$rule(tree_margin) + $c * $slot}]]
    }
    set last [expr {[aca::tree_x $layout 3 [aca::tree_position 3 VDD]] + $rule(met2_track)}]
    set width [aca::snap [expr {max([dict get $layout slot_x 3] + $slot,
                                    $last + $rule(via1_surround) + $rule(met1_space))}]]
    set height [aca::snap [expr {$rows * $pitch}]]

    # pads and bars of a switch, in the row's um
    set pads [dict create]
    set bars [dict create]
    foreach pin {A B G GB VDD} {
        lassign [dict get $first $pin] - y0 - y1
        dict set bars $pin [list [expr {$switch_y + $y0}] [expr {$switch_y + $y1}]]
        switch -exact -- $pin {
            B - VDD { set span [list $y0 [expr {$y0 + $via}]] }
            default { set span [list [expr {$y1 - $via}] $y1] }
        }
        dict set pads $pin [lmap y $span {expr {$switch_y + $y}}]
    }
    set pad_y [dict create]
    dict for {pin span} $pads {
        dict set pad_y $pin [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
    }
    set tracks [dict get $plan tracks]
    set jog_y [lindex $tracks end-2]
    set nwell [aca::decoder_layer_span [dict get $first cell] nwell]

    set strip [aca::leaf::ringseg ptap $width h]
    aca::netlist::begin $name [aca::tree_ports $rows]
    aca::new_cell $name
    suspendall

    # SWITCHES
    # Each entry: slot, row, instance, cell layout, nets of A B G GB
    set switches {}
    for {set r 0} {$r < $rows} {incr r} {
        set g [expr {$r / 8}]
        set i [expr {$r % 8}]
        set j [expr {$i / 2}]
        foreach stage {tree3 tree4 tree5 root6} {
            set use($stage) [lindex $cell_of($stage) $g]
        }
        lappend switches 0 $r L1E_$r $use(tree3) [list E$r N1E_${g}_$j {*}[aca::tree_gates 3 [expr {$i & 1}]]]
        lappend switches 2 $r L1O_$r $use(tree3) [list O$r N1O_${g}_$j {*}[aca::tree_gates 3 [expr {$i & 1}]]]
        if {$i % 2 == 0} {
            lappend switches 1 $r L2E_$r $use(tree4) [list N2E_${g}_[expr {$j / 2}] N1E_${g}_$j {*}[aca::tree_gates 4 [expr {$j & 1}]]]
        } else {
            lappend switches 1 $r L2O_$r $use(tree4) [list N2O_${g}_[expr {$j / 2}] N1O_${g}_$j {*}[aca::tree_gates 4 [expr {$j & 1}]]]
        }
        if {[dict exists $tree_upper $i]} {
            lassign [string map [list %g $g %h [expr {$g / 2}]] [dict get $tree_upper $i]] kind a b k level
            set upper $use(tree5)
            if {$level eq "g"} {
                set level [expr {$g & 1}]
                set upper $use(root6)
            }
            lappend switches 3 $r ${kind}_$r $upper [list $a $b {*}[aca::tree_gates $k $level]]
        } elseif {$r in {8 24}} {
            set half [expr {$r / 16}]
            lappend switches 3 $r L5E_$r [lindex $cell_of(root7) $half] [list HE_$half REF0 {*}[aca::tree_gates 7 $half]]
        } elseif {$r in {9 25}} {
            set half [expr {$r / 16}]
            lappend switches 3 $r L5O_$r [lindex $cell_of(root7) $half] [list HO_$half REF1 {*}[aca::tree_gates 7 $half]]
        }
    }

    # VIAS
    # Every net's vias, as position x -> {kind y} lists, and the x of each net's track
    set vias [dict create]
    set cells_of_row [dict create]
    foreach {c r instance cell nets} $switches {
        set base [expr {$r * $pitch}]
        set x [dict get $layout slot_x $c]
        aca::place [dict get $cell cell] X$instance $x [expr {$base + $switch_y}]
        aca::netlist::add "X$instance [join $nets] VDD VSS [dict get $cell cell]"

        dict lappend cells_of_row $r [list $c $x [dict get $cell width] [lindex $nets 1]]

        foreach pin {A B G GB} net $nets {
            set family [aca::tree_family $c $pin $net]
            if {$family eq "join"} {
                continue
            }
            set x [aca::tree_x $layout $c [aca::tree_position $c $family]]
            aca::route_bar_pad $x {*}[lmap y [dict get $pads $pin] {expr {$base + $y}}]
            # a bar of a narrower switch drawn on to a pad past its end
            set bar_end [expr {[dict get $layout slot_x $c] + [dict get $cell width] - $rule(met1_space) / 2.0}]
            if {$x + $rule(met2_track) > $bar_end} {
                lassign [dict get $bars $pin] y0 y1
                aca::paint_rect metal1 [expr {$bar_end - $rule(met1_space)}] [expr {$base + $y0}] \
                    [expr {$x + $rule(met2_track)}] [expr {$base + $y1}]
            }
            dict lappend vias $net [list $x via1 [expr {$base + [dict get $pad_y $pin]}]]
        }
    }

    # ROWS
    set row_y [dict create E [lindex $tracks [lindex [dict get $row_risers E] 1]] \
                           O [lindex $tracks [lindex [dict get $row_risers O] 1]]]
    lassign $nwell well0 well1
    for {set r 0} {$r < $rows} {incr r} {
        set base [expr {$r * $pitch}]
        aca::place $strip strip_$r 0 [expr {$base + $strip_y0}]

        # bars joined across the gaps: N1 of E in even rows, N1 of O in odd ones
        set placed [lsort -integer -index 0 [dict get $cells_of_row $r]]
        set joined [expr {$r % 2 ? {1 2} : {0 1}}]
        lassign [dict get $bars B] b0 b1
        lassign [dict get $bars VDD] v0 v1
        foreach left [lrange $placed 0 end-1] right [lrange $placed 1 end] {
            lassign $left c0 x0 w0
            lassign $right c1 x1
            if {[list $c0 $c1] eq $joined} {
                aca::paint_rect metal1 [expr {$x0 + $w0 - $rule(met1_space) / 2.0}] [expr {$base + $b0}] \
                    [expr {$x1 + $rule(met1_space) / 2.0}] [expr {$base + $b1}]
            }
            aca::paint_rect nwell [expr {$x0 + $w0}] [expr {$base + $switch_y + $well0}] \
                $x1 [expr {$base + $switch_y + $well1}]
        }

        # VDD rail across the row to the VDD track
        lassign [lindex $placed 0] - x_first
        aca::paint_rect metal1 [expr {$x_first + $rule(met1_space) / 2.0}] [expr {$base + $v0}] \
            [expr {$width - $rule(met1_space) / 2.0}] [expr {$base + $v1}]
        set x [aca::tree_x $layout 3 [aca::tree_position 3 VDD]]
        aca::route_bar_pad $x {*}[lmap y [dict get $pads VDD] {expr {$base + $y}}]
        dict lappend vias VDD [list $x via1 [expr {$base + [dict get $pad_y VDD]}]]

        # E and O down from met4 to their first-level switches
        foreach {line c} {E 0 O 2} {
            set x [aca::tree_x $layout $c [aca::tree_position $c riser]]
            set y [expr {$base + [dict get $row_y $line]}]
            dict lappend vias $line$r [list $x via2 $y]
            aca::route_met4 $x $y 0
            aca::label_rect $line$r metal4 0 [expr {$y - $rule(via3_area) / 2.0}] \
                $rule(met2_track) [expr {$y + $rule(via3_area) / 2.0}]
        }

        # second-level nodes over to the upper slot, on met3
        set i [expr {$r % 8}]
        if {$i in {2 3 6 7}} {
            set g [expr {$r / 8}]
            set net [expr {$i % 2 ? "N2O" : "N2E"}]_${g}_[expr {$i / 4}]
            set from [aca::tree_x $layout 1 [aca::tree_position 1 [string range $net 0 2]]]
            set to [aca::tree_x $layout 3 [aca::tree_position 3 stub]]
            set y [expr {$base + $jog_y}]
            dict lappend vias $net [list $from via2 $y] [list $to via2 $y]
            aca::route_jog $from $to $y
        }
    }

    # TRACKS
    # Each net's vias on one x are joined by one met2 jumper.
    set lines {}
    foreach c {0 1 2 3} {
        dict for {net i} [dict get [set ::aca::tree_positions] $c] {
            if {[regexp {^N?DL\d$} $net]} {
                lappend lines $net [aca::tree_x $layout $c $i]
            }
        }
    }
    lappend lines VDD [aca::tree_x $layout 3 [aca::tree_position 3 VDD]]
    dict for {net places} $vias {
        set by_x [dict create]
        foreach place $places {
            lassign $place x kind y
            dict lappend by_x [aca::snap $x] [list $kind $y]
        }
        dict for {x ends} $by_x {
            aca::route_jumper $x $ends
        }
    }
    # the two copies of D3's lines joined on met3 in row 0
    foreach net {DL3 NDL3} k {0 1} {
        set from [aca::tree_x $layout 0 [aca::tree_position 0 $net]]
        set to [aca::tree_x $layout 2 [aca::tree_position 2 $net]]
        set y [lindex $tracks $k]
        foreach x [list $from $to] {
            set half [expr {$rule(via2_area) / 2.0}]
            aca::paint_rect via2 $x [expr {$y - $half}] [expr {$x + $rule(via2_area)}] [expr {$y + $half}]
        }
        aca::route_jog $from $to $y
    }

    set labelled {}
    foreach {net x} $lines {
        aca::paint_rect metal2 $x 0 [expr {$x + $rule(met2_track)}] $height
        if {$net ni $labelled} {
            aca::label_rect $net metal2 $x [expr {$height - $rule(met2_track)}] [expr {$x + $rule(met2_track)}] $height
            lappend labelled $net
        }
    }

    # outputs up to the top edge
    foreach net {REF0 REF1} {
        set x [aca::tree_x $layout 3 [aca::tree_position 3 $net]]
        aca::paint_rect metal2 $x [lindex [lsort -real [lmap place [dict get $vias $net] {lindex $place 2}]] 0] \
            [expr {$x + $rule(met2_track)}] $height
        aca::label_rect $net metal2 $x [expr {$height - $rule(met2_track)}] [expr {$x + $rule(met2_track)}] $height
    }
    aca::label_rect VSS metal1 0 $strip_y0 $rule(ring_width) [expr {$strip_y0 + $rule(ptap_height)}]

    resumeall
    aca::save_cell $name
    aca::netlist::write
    dict create cell $name width $width height $height lines $lines \
        cells [lsort -unique [lmap tg [dict values $tgates] {dict get $tg cell}]] \
        ref [dict create REF0 [aca::tree_x $layout 3 [aca::tree_position 3 REF0]] \
                         REF1 [aca::tree_x $layout 3 [aca::tree_position 3 REF1]]]
}

# Which position a switch's pin takes: join for a bar joined to its neighbour's
proc aca::tree_family {c pin net} {
    if {[regexp {^N?DL\d$} $net]} {
        return $net
    }
    switch -glob -- $net {
        E* - O* { return riser }
        N1* { return [expr {$c == 1 ? "join" : "N1"}] }
        N2E* { return [expr {$c == 1 ? "N2E" : "stub"}] }
        N2O* { return [expr {$c == 1 ? "N2O" : "stub"}] }
        GE* { return GE }
        GO* { return GO }
        HE* { return HE }
        HO* { return HO }
        REF0 - REF1 { return $net }
    }
    error "tree: no position for net $net"
}

proc aca::tree_ports {rows} {
    set ports {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend ports E$r O$r
    }
    concat $ports {DL3 DL4 DL5 DL6 DL7 NDL3 NDL4 NDL5 NDL6 NDL7 REF0 REF1 VDD VSS}
}
