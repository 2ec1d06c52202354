namespace eval aca {
    # Slot by slot from the west: first (1) or second (2) switch, and the local tap it
    # serves. The two switches of a tap stand side by side with their A bars joined, and
    # switches with equal gates stand side by side with their gate bars joined. The tap
    # and the row line sit on the B strips, which are the inner ones of a folded switch,
    # so that they carry the smaller share of its junction.
    variable switch_slots {
        2 1   1 1   1 3   2 3   2 7   1 7   1 5   2 5   2 0
        1 0   1 2   2 2   2 6   1 6   1 4   2 4   2 8   1 8
    }

    # local tap: row line, first-switch line, second-switch line (n-gate)
    variable switch_table {
        0 {E A0 NS}   1 {O NA NB}   2 {E A0 S}   3 {O NA B}   4 {E A1 NS}
        5 {O A NB}    6 {E A1 S}    7 {O A B}    8 {E A2 NS}
    }

    # met3 track of each tap and of each gate line of the first switches. A tap runs
    # from the west to its first switch and a gate line from the decoder row to its
    # group, so most tracks carry one of each.
    variable switch_tracks {
        T0 0 T1 1 T2 2 T3 3 T4 4 T5 5 T6 6 T7 7 T8 8
        A1G 0 AG 1 A1GB 2 AGB 3 A2G 4 A0G 5 A2GB 6 A0GB 7 NAG 9 NAGB 10
    }
    variable switch_track_count 11

    # slot and met3 track where each row line rises to met4: the slot's met2 tracks and
    # that met3 track are free there
    variable row_risers {O {4 3} E {12 2}}
}

proc aca::decoder_subckt {cell ports lines} {
    aca::netlist::write_cell $cell $ports $lines
}

# The subcircuits that a top cell places go into its own file before it, so that
# the file stands alone for netgen, ngspice and aca::sizing. A file that is itself a
# bundle brings its subcircuits along, and each subcircuit is written once.
proc aca::decoder_bundle {top cells} {
    variable build
    set folder [file join $build netlist]
    set text ""
    set written {}
    foreach cell [concat $cells [list $top]] {
        set in [open [file join $folder $cell.spice]]
        set lines [split [string trimright [read $in] \n] \n]
        close $in
        set block {}
        foreach line $lines {
            lappend block $line
            if {[regexp {^\.ends\s+(\S+)} $line -> name]} {
                if {$name ni $written} {
                    append text [join $block \n] \n
                    lappend written $name
                }
                set block {}
            }
        }
        if {[string trim [join $block]] ne ""} {
            error "[file join $folder $cell.spice] ends inside a subcircuit"
        }
    }
    set out [open [file join $folder $top.spice] w]
    puts -nonewline $out $text
    close $out
    return [file join $folder $top.spice]
}

# Lower and upper edge of a layer's paint in a cell, in um
proc aca::decoder_layer_span {cell layer} {
    select clear
    load $cell -silent
    select top cell
    set scale [cif scale out]
    select clear
    select area $layer
    lassign [select bbox] - y0 - y1
    select clear
    list [aca::snap [expr {$y0 * $scale}]] [aca::snap [expr {$y1 * $scale}]]
}

proc aca::decoder_length {command option value} {
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $value]} {
        error "$command: -$option '$value' is not a length in um"
    }
}

# ROW PITCH
# The array stage follows the string: a unit of length l is 2 * xpc_head + l - res_l_delta
# tall, and the rows stand -gap apart. A row must also hold its met3 tracks, so a short
# unit leaves a wider gap.
proc aca::decoder_pitch {command gap {length 2}} {
    variable rule
    if {$gap eq ""} {
        set gap $rule(res_row_gap)
    }
    aca::decoder_length $command gap $gap
    if {![aca::on_grid $gap]} {
        error "$command: -gap $gap um is off the $rule(grid) um grid"
    }
    variable switch_track_count
    # The row lines rise to met4 on neighbouring tracks, so the track pitch holds met4 too.
    set track_pitch [expr {max($rule(via2_area) + 2 * $rule(via2_m3_side) + $rule(met3_space),
                               $rule(via3_area) + 2 * $rule(via3_m4_side) + $rule(met4_space))}]
    set tracks [expr {$switch_track_count * $track_pitch}]
    aca::tgate_number [aca::snap [expr {max(2 * $rule(xpc_head) + $length - $rule(res_l_delta) + $gap, $tracks)}]]
}

# SWITCH CELLS
# The switches of one column share one outline, so that their bars and pins line up: the
# frame holds the widest n and p finger of them all. Each switch takes the fewest fingers
# that fit the frame, and the frame is the one that costs the fewest fingers in all, the
# lower of two frames of equal cost. specs are {wn wp lp} triples.
proc aca::decoder_frame {command specs vt height pitch} {
    variable rule
    set margin [dict get [aca::leaf::tgate_rows 0 0] height]
    set choices [dict create]
    set spans_n [list $rule(fet_w_min)]
    set spans_p [list $rule(fet_w_min)]
    foreach spec $specs {
        lassign $spec wn wp lp
        set options {}
        for {set fingers 1} {$fingers <= 16} {incr fingers} {
            set finger_wn [expr {double($wn) / $fingers}]
            set finger_wp [expr {double($wp) / $fingers}]
            set usable 1
            foreach width [list $finger_wn $finger_wp] total [list $wn $wp] {
                if {$total > 0 && (![aca::on_grid $width] || $width < $rule(fet_w_min) - 1e-6)} {
                    set usable 0
                }
            }
            if {$usable} {
                lappend options [list $fingers $finger_wn $finger_wp]
                lappend spans_n $finger_wn
                lappend spans_p $finger_wp
            }
        }
        if {$options eq ""} {
            # one finger goes to aca::tgate, whose own checks name what is wrong
            aca::tgate -vt $vt -wn $wn -wp $wp -l $rule(fet_l_min) -lp $lp
            error "$command: a switch of -wn $wn and -wp $wp um has no finger count on the grid"
        }
        dict set choices $spec $options
    }

    set best ""
    foreach span_n [lsort -real -unique $spans_n] {
        foreach span_p [lsort -real -unique $spans_p] {
            if {$span_n < $rule(fet_w_min) - 1e-6 || $span_p < $rule(fet_w_min) - 1e-6
                    || $margin + $span_n + $span_p > $height + 1e-6} {
                continue
            }
            set cost 0
            set picked [dict create]
            foreach spec $specs {
                set fit ""
                foreach option [dict get $choices $spec] {
                    lassign $option fingers finger_wn finger_wp
                    if {$finger_wn <= $span_n + 1e-6 && $finger_wp <= $span_p + 1e-6} {
                        set fit $fingers
                        break
                    }
                }
                if {$fit eq ""} {
                    set cost ""
                    break
                }
                dict set picked $spec $fit
                incr cost $fit
            }
            if {$cost eq ""} {
                continue
            }
            set size [expr {$span_n + $span_p}]
            if {$best eq "" || $cost < [lindex $best 0] || ($cost == [lindex $best 0] && $size < [lindex $best 1] - 1e-6)} {
                set best [list $cost $size [list $span_n $span_p] $picked]
            }
        }
    }
    if {$best eq ""} {
        set sizes [join [lmap spec $specs {format "%s/%s" {*}[lrange $spec 0 1]}] ", "]
        error "$command: switches of -wn/-wp $sizes um do not fit one outline in the $pitch um row pitch"
    }
    lassign $best - - frame picked
    set frame [lmap span $frame {aca::tgate_number $span}]
    set cells [dict create]
    foreach spec $specs {
        lassign $spec wn wp lp
        dict set cells $spec [aca::tgate -vt $vt -wn $wn -wp $wp -l $rule(fet_l_min) -lp $lp \
            -fingers [dict get $picked $spec] -frame $frame]
    }
    return $cells
}

# A design: for each stage, the {wn wp lp} of its switches in each group of eight rows
# (root7: in each half). A width of 0 leaves that device out.
proc aca::decoder_design {command design stages} {
    set counts {array 4 array2 4 tree3 4 tree4 4 tree5 4 root6 4 root7 2}
    if {[llength $design] % 2} {
        error "$command: -design is not a list of stages and their switches"
    }
    set result [dict create]
    foreach {stage specs} $design {
        if {![dict exists $counts $stage] || $stage ni $stages} {
            error "$command: -design names stage '$stage' (known: $stages)"
        }
        if {[dict exists $result $stage]} {
            error "$command: -design gives stage $stage twice"
        }
        if {[llength $specs] != [dict get $counts $stage]} {
            error "$command: -design gives stage $stage [llength $specs] switches, not [dict get $counts $stage]"
        }
        set normal {}
        foreach spec $specs {
            if {[llength $spec] != 3} {
                error "$command: -design stage $stage: '$spec' is not wn wp lp"
            }
            foreach value $spec option {wn wp lp} {
                aca::decoder_length $command $option $value
            }
            lappend normal [lmap value $spec {aca::tgate_number $value}]
        }
        dict set result $stage $normal
    }
    foreach stage $stages {
        if {![dict exists $result $stage]} {
            error "$command: -design has no stage $stage"
        }
    }
    return $result
}

# The distinct switches of some stages of a design, in order of first use
proc aca::decoder_specs {design stages} {
    set specs {}
    foreach stage $stages {
        foreach spec [dict get $design $stage] {
            if {$spec ni $specs} {
                lappend specs $spec
            }
        }
    }
    return $specs
}

# PLAN
# Everything that the rows share: the switch cell, the decoder row, the slots, tracks,
# lanes and the x of every vertical line, in the row's um.
proc aca::decoder_plan {command design vt pitch} {
    variable rule
    variable switch_slots
    variable switch_track_count
    if {$vt ni {svt lvt}} {
        error "$command: -vt '$vt' is not svt or lvt"
    }
    set plan [dict create pitch $pitch design $design]

    # ROWS
    # The strip's p+ implant grows past its tap, so the strip stands that far inside the row.
    set strip_y0 $rule(tap_implant)
    set strip_y1 [expr {$strip_y0 + $rule(ptap_height)}]
    set switch_y [expr {$strip_y1 + $rule(ptap_to_fet)}]
    set top [expr {$pitch + $strip_y0 - $rule(tap_to_nwell)}]

    # one outline for the switches of every row; the first one's pins stand for all
    set tgates [aca::decoder_frame $command [aca::decoder_specs $design {array array2}] $vt \
        [expr {$top - $switch_y}] $pitch]
    dict set plan tgates $tgates
    set tgate [lindex [dict values $tgates] 0]
    dict set plan tgate $tgate
    set width [tcl::mathfunc::max {*}[lmap tg [dict values $tgates] {dict get $tg width}]]

    # pads under the vias on the switch's bars: a bar grows away from its neighbour
    set via $rule(via1_area)
    lassign [dict get $tgate G] - - - g1
    lassign [dict get $tgate A] - - - a1
    lassign [dict get $tgate B] - b0 - b1
    lassign [dict get $tgate GB] - - - gb1
    lassign [dict get $tgate VDD] - v0
    foreach {pin y0 y1} [list G [expr {$g1 - $via}] $g1  A [expr {$a1 - $via}] $a1 \
                             B $b0 [expr {$b0 + $via}] \
                             GB [expr {$gb1 - $via}] $gb1  VDD $v0 [expr {$v0 + $via}]] {
        dict set plan pad $pin [list [expr {$switch_y + $y0}] [expr {$switch_y + $y1}]]
    }

    # lanes: the row line over the n devices, two second-switch lines over the p devices
    set n_band0 [expr {$g1 + $rule(met1_space)}]
    set n_band1 [expr {$a1 - $via - $rule(met1_space)}]
    set p_band0 [expr {max($b1, $b0 + $via) + $rule(met1_space)}]
    set p_band1 [expr {$gb1 - $via - $rule(met1_space)}]
    if {$n_band1 - $n_band0 < $via - 1e-6} {
        error "$command: n fingers [lindex [dict get $tgate frame] 0] um wide leave no room for the row line over the n devices"
    }
    if {$p_band1 - $p_band0 < 2 * $via + $rule(met1_space) - 1e-6} {
        error "$command: p fingers [lindex [dict get $tgate frame] 1] um wide leave no room for the two second-switch lines over the p devices"
    }
    set n_lane [aca::snap [expr {$switch_y + ($n_band0 + $n_band1 - $via) / 2.0}]]
    dict set plan lane row [list $n_lane [expr {$n_lane + $via}]]
    dict set plan lane low [list [expr {$switch_y + $p_band0}] [expr {$switch_y + $p_band0 + $via}]]
    dict set plan lane high [list [expr {$switch_y + $p_band1 - $via}] [expr {$switch_y + $p_band1}]]

    # met3 tracks, spread over the pitch
    set track_width [expr {$rule(via2_area) + 2 * $rule(via2_m3_side)}]
    set track_pitch [expr {floor($pitch / $switch_track_count / $rule(grid) + 1e-6) * $rule(grid)}]
    set margin [expr {($pitch - ($switch_track_count - 1) * $track_pitch - $track_width) / 2.0}]
    set met4_width [expr {$rule(via3_area) + 2 * $rule(via3_m4_side)}]
    if {$track_pitch < $track_width + $rule(met3_space) - 1e-6 || $track_pitch < $met4_width + $rule(met4_space) - 1e-6
            || 2 * $margin < $rule(met3_space) - 1e-6} {
        error "$command: the $pitch um row pitch holds no $switch_track_count met3 tracks"
    }
    set tracks {}
    for {set k 0} {$k < $switch_track_count} {incr k} {
        lappend tracks [aca::snap [expr {$margin + $track_width / 2.0 + $k * $track_pitch}]]
    }
    dict set plan tracks $tracks

    # COLUMNS
    # Three met2 tracks over each slot; a via pad reaches 0.03 um past its track.
    set slot [expr {$width + $rule(slot_gap)}]
    set step [expr {$rule(met2_track) + $rule(met2_space)}]
    set offset $rule(slot_gap)
    set last_pad [expr {$offset + 2 * $step + $rule(met2_track) + $rule(via1_surround) - ($rule(met2_track) - $via) / 2.0}]
    if {$last_pad > $slot + $rule(met1_space) / 2.0 - $rule(met1_space) + 1e-6} {
        error "$command: the switch cell is $width um wide, too narrow for three met2 tracks"
    }
    set pin_x [expr {$rule(met1_space) / 2.0}]
    set switch_x [expr {$pin_x + $rule(met2_track) + $rule(met2_space)}]
    set slots [expr {[llength $switch_slots] / 2}]
    dict set plan slot $slot
    dict set plan switch_x $switch_x
    dict set plan pin_x $pin_x
    dict set plan switch_y $switch_y
    dict set plan strip [list $strip_y0 $strip_y1]
    dict set plan track_x [list $offset [expr {$offset + $step}] [expr {$offset + 2 * $step}]]
    dict set plan nwell [aca::decoder_layer_span [dict get $tgate cell] nwell]

    # decoder row, an n-well space past the last switch
    set decrow [aca::leaf::decrow]
    dict set plan decrow $decrow
    set switch_end [expr {$switch_x + ($slots - 1) * $slot + $width}]
    set strap_x [expr {$switch_end + $rule(met1_space)}]
    set decoder_x [aca::snap [expr {max($switch_end + $rule(nwell_space), $strap_x + $via + $rule(met1_space))}]]
    set decoder_y [aca::snap [expr {$strip_y1 - [lindex [dict get $decrow VSS] 1] - $rule(met1_space) / 2.0}]]
    dict set plan strap_x $strap_x
    dict set plan decoder [list $decoder_x $decoder_y]
    dict set plan width [aca::snap [expr {$decoder_x + [dict get $decrow width]}]]

    # Cells are made before any row is drawn: making one leaves it in edit.
    dict set plan strip_cell [aca::leaf::ringseg ptap [dict get $plan width] h]

    # VERTICAL LINES
    set lines [dict create]
    foreach {name slot_index track} {B 3 0 NB 3 2 S 11 0 NS 11 2 VDD 16 0 VSS 16 2} {
        dict set lines $name [aca::decoder_track_x $plan $slot_index $track]
    }
    dict for {k tracks} [dict get $decrow literal] {
        lassign $tracks true complement
        dict set lines D$k [expr {$decoder_x + $true - $rule(met2_track) / 2.0}]
        dict set lines ND$k [expr {$decoder_x + $complement - $rule(met2_track) / 2.0}]
    }
    dict for {name x} [dict get $decrow input] {
        dict set lines $name [expr {$decoder_x + $x - $rule(met2_track) / 2.0}]
    }
    dict set plan lines $lines
    return $plan
}

# Left edge of met2 track 0, 1 or 2 over a slot
proc aca::decoder_track_x {plan slot_index track} {
    expr {[dict get $plan switch_x] + $slot_index * [dict get $plan slot]
          + [lindex [dict get $plan track_x] $track]}
}

# PRIMITIVES

# ONE ROW
# Draws the switches, the decoder row, the strip, lanes, tracks and vertical lines of
# row r into the cell in edit, from x0. Returns the netlist lines of what it places and
# the boxes of the lanes. With pins, the tap pins on the west edge are labelled T0..T8.
proc aca::decoder_draw_row {plan r x0 pins} {
    variable rule
    variable switch_slots
    variable switch_table
    variable switch_tracks
    set pitch [dict get $plan pitch]
    set tgate [dict get $plan tgate]
    set group [expr {$r / 8}]
    foreach kind {1 2} stage {array array2} {
        set spec [lindex [dict get $plan design $stage] $group]
        set cell_of($kind) [dict get $plan tgates $spec]
    }
    set slot [dict get $plan slot]
    set decrow [dict get $plan decrow]
    lassign [dict get $plan decoder] decoder_x decoder_y
    set decoder_x [expr {$x0 + $decoder_x}]
    set via $rule(via1_area)
    set tracks [dict get $plan tracks]
    set lines {}
    set result [dict create]

    # p-tap strip, the only substrate tie
    aca::place [dict get $plan strip_cell] strip_$r $x0 [lindex [dict get $plan strip] 0]

    # SWITCHES
    set pads [dict get $plan pad]
    set switch_y [dict get $plan switch_y]
    set slot_x {}
    set slot_width {}
    set index 0
    foreach {kind tap} $switch_slots {
        set x [expr {$x0 + [dict get $plan switch_x] + $index * $slot}]
        set cell [dict get $cell_of($kind) cell]
        lappend slot_x $x
        lappend slot_width [dict get $cell_of($kind) width]
        aca::place $cell XT${kind}_$tap $x $switch_y
        lassign [dict get $switch_table $tap] row_line first second
        if {$kind == 1} {
            lappend lines "XT1_$tap M$tap T$tap ${first}G ${first}GB VDD VSS $cell"
        } else {
            lappend lines "XT2_$tap M$tap $row_line $second [aca::decoder_complement $second] VDD VSS $cell"
        }
        incr index
    }

    # bars joined across the gaps: the chain nodes on A, the row lines on B
    set joins {
        A {0 2 4 6 8 10 12 14 16}
        G {1 3 5 9 11 13 15}
        GB {1 3 5 9 11 13 15}
        B {3 11 15}
    }
    dict for {pin lefts} $joins {
        lassign [dict get $tgate $pin] - y0 - y1
        foreach left $lefts {
            aca::paint_rect metal1 [expr {[lindex $slot_x $left] + [lindex $slot_width $left] - $rule(met1_space) / 2.0}] \
                [expr {$switch_y + $y0}] [expr {[lindex $slot_x [expr {$left + 1}]] + $rule(met1_space) / 2.0}] \
                [expr {$switch_y + $y1}]
        }
    }

    # n-wells joined across the gaps
    lassign [dict get $plan nwell] well0 well1
    for {set i 0} {$i < [llength $slot_x] - 1} {incr i} {
        aca::paint_rect nwell [expr {[lindex $slot_x $i] + [lindex $slot_width $i]}] [expr {$switch_y + $well0}] \
            [lindex $slot_x [expr {$i + 1}]] [expr {$switch_y + $well1}]
    }

    # VDD rail and strap to the decoder row
    lassign [dict get $tgate VDD] - v0 - v1
    set strap_x [expr {$x0 + [dict get $plan strap_x]}]
    lassign [dict get $decrow VDD] - d0 - d1
    aca::paint_rect metal1 [expr {[lindex $slot_x 0] + $rule(met1_space) / 2.0}] [expr {$switch_y + $v0}] \
        [expr {$strap_x + $via}] [expr {$switch_y + $v1}]
    aca::paint_rect metal1 $strap_x [expr {$decoder_y + $d0}] [expr {$strap_x + $via}] [expr {$switch_y + $v1}]
    aca::paint_rect metal1 $strap_x [expr {$decoder_y + $d0}] [expr {$decoder_x + $rule(met1_space)}] [expr {$decoder_y + $d1}]

    # LANES
    # Each lane holds the vias listed for it, as {slot track}.
    set lane_vias {
        O {row {0 1} {3 1} {7 1}}
        NB {low {0 0} {3 2} {7 0}}
        B {high {0 2} {3 0} {7 2}}
        E {row {8 1} {11 1} {15 1}}
        NS {low {8 0} {11 2} {15 0}}
        S {high {8 2} {11 0} {15 2}}
    }
    set lane_boxes [dict create]
    dict for {net spec} $lane_vias {
        set places [lassign $spec lane]
        lassign [dict get $plan lane $lane] y0 y1
        set xs [lmap place $places {aca::decoder_track_x $plan {*}$place}]
        set inset [expr {($rule(met2_track) - $via) / 2.0}]
        set box [list [expr {$x0 + [tcl::mathfunc::min {*}$xs] + $inset - $rule(via1_surround)}] $y0 \
                      [expr {$x0 + [tcl::mathfunc::max {*}$xs] + $inset + $via + $rule(via1_surround)}] $y1]
        aca::paint_rect metal1 {*}$box
        dict set lane_boxes $net $box
    }

    # JUMPERS ON THE SWITCHES
    set lane_y [dict create]
    foreach lane {row low high} {
        lassign [dict get $plan lane $lane] y0 y1
        dict set lane_y $lane [expr {($y0 + $y1) / 2.0}]
    }
    set pad_y [dict create]
    dict for {pin span} $pads {
        lassign $span y0 y1
        dict set pad_y $pin [expr {($y0 + $y1) / 2.0}]
    }
    # lone second switches to their lanes
    foreach {index g_lane gb_lane} {0 low high 7 low high 8 low high 15 low high} {
        foreach {track pin lane} [list 0 G $g_lane 1 B row 2 GB $gb_lane] {
            set x [expr {$x0 + [aca::decoder_track_x $plan $index $track]}]
            aca::route_bar_pad $x {*}[dict get $pads $pin]
            aca::route_jumper $x [list [list via1 [dict get $pad_y $pin]] [list via1 [dict get $lane_y $lane]]]
        }
    }
    # second switches under the vertical lines
    foreach {index g_lane gb_lane} {3 high low 11 high low} {
        foreach {track pin lane} [list 0 G $g_lane 2 GB $gb_lane] {
            set x [expr {$x0 + [aca::decoder_track_x $plan $index $track]}]
            aca::route_bar_pad $x {*}[dict get $pads $pin]
            aca::route_via1 $x [dict get $pad_y $pin]
            aca::route_via1 $x [dict get $lane_y $lane]
        }
        set x [expr {$x0 + [aca::decoder_track_x $plan $index 1]}]
        aca::route_bar_pad $x {*}[dict get $pads B]
        aca::route_jumper $x [list [list via1 [dict get $pad_y B]] [list via1 [dict get $lane_y row]]]
    }
    # ROW LINES TO MET4
    variable row_risers
    foreach {net spec} $row_risers {
        lassign $spec index k
        set x [expr {$x0 + [aca::decoder_track_x $plan $index 0]}]
        set y [lindex $tracks $k]
        aca::route_jumper $x [list [list via1 [dict get $lane_y row]] [list via2 $y]]
        aca::route_met4 $x $y [expr {$x0 + [dict get $plan width]}]
    }

    # supplies
    set x [expr {$x0 + [aca::decoder_track_x $plan 16 0]}]
    aca::route_bar_pad $x {*}[dict get $pads VDD]
    aca::route_via1 $x [dict get $pad_y VDD]
    set strip_y [expr {([lindex [dict get $plan strip] 0] + [lindex [dict get $plan strip] 1]) / 2.0}]
    aca::route_via1 [expr {$x0 + [aca::decoder_track_x $plan 16 2]}] $strip_y

    # first switches: taps, then the groups' gate lines
    set track_x_of [dict create]
    set index 0
    foreach {kind tap} $switch_slots {
        if {$kind == 1} {
            set x [expr {$x0 + [aca::decoder_track_x $plan $index 1]}]
            set k [dict get $switch_tracks T$tap]
            aca::route_bar_pad $x {*}[dict get $pads B]
            aca::route_jumper $x [list [list via1 [dict get $pad_y B]] [list via2 [lindex $tracks $k]]]
            dict set track_x_of T$tap $x
        }
        incr index
    }
    foreach {index group} {1 NA 5 A 9 A0 13 A1 17 A2} {
        foreach {track pin net} [list 0 G ${group}G 2 GB ${group}GB] {
            set x [expr {$x0 + [aca::decoder_track_x $plan $index $track]}]
            set k [dict get $switch_tracks $net]
            aca::route_bar_pad $x {*}[dict get $pads $pin]
            aca::route_jumper $x [list [list via1 [dict get $pad_y $pin]] [list via2 [lindex $tracks $k]]]
            dict set track_x_of $net $x
        }
    }

    # DECODER ROW
    aca::place [dict get $decrow cell] XDEC $decoder_x $decoder_y
    set input_y [expr {$decoder_y + [dict get $decrow input_y]}]
    set output_y [expr {$decoder_y + [dict get $decrow output_y]}]
    set literals {}
    foreach k {3 4 5 6 7} {
        set line [expr {($r >> ($k - 3)) & 1 ? "D$k" : "ND$k"}]
        lappend literals $line
        aca::route_via1 [expr {$x0 + [dict get $plan lines $line]}] $input_y
    }
    foreach line {A NA A0 A1 A2} {
        aca::route_via1 [expr {$x0 + [dict get $plan lines $line]}] $input_y
    }
    dict for {net x} [dict get $decrow output] {
        set x [expr {$decoder_x + $x - $rule(met2_track) / 2.0}]
        set k [dict get $switch_tracks $net]
        aca::route_jumper $x [list [list via1 $output_y] [list via2 [lindex $tracks $k]]]
        aca::route_track $plan $k [dict get $track_x_of $net] $x
    }
    lappend lines "XDEC [join $literals] A NA A0 A1 A2 AG AGB NAG NAGB A0G A0GB A1G A1GB A2G A2GB VDD VSS [dict get $decrow cell]"

    # TAPS
    # The pins of T0 and T8 reach the row's edges, so that T8 of a row meets T0 of the next.
    set pin_x [expr {$x0 + [dict get $plan pin_x]}]
    for {set tap 0} {$tap <= 8} {incr tap} {
        set k [dict get $switch_tracks T$tap]
        set y [lindex $tracks $k]
        set half [expr {$rule(via2_area) / 2.0}]
        aca::paint_rect via2 $pin_x [expr {$y - $half}] [expr {$pin_x + $rule(via2_area)}] [expr {$y + $half}]
        set y0 [expr {$y - $half - $rule(via2_m2_end)}]
        set y1 [expr {$y + $half + $rule(via2_m2_end)}]
        if {$tap == 0} {
            set y0 0
        } elseif {$tap == 8} {
            set y1 $pitch
        }
        aca::paint_rect metal2 $pin_x $y0 [expr {$pin_x + $rule(met2_track)}] $y1
        aca::route_track $plan $k $pin_x [dict get $track_x_of T$tap]
        if {$pins} {
            aca::label_rect T$tap metal2 $pin_x [expr {$y - $half}] [expr {$pin_x + $rule(met2_track)}] [expr {$y + $half}]
        }
    }

    # VERTICAL LINES
    dict for {name x} [dict get $plan lines] {
        aca::paint_rect metal2 [expr {$x0 + $x}] 0 [expr {$x0 + $x + $rule(met2_track)}] $pitch
    }
    dict set result lines $lines
    dict set result lanes $lane_boxes
    return $result
}

proc aca::decoder_complement {line} {
    if {[string index $line 0] eq "N"} {
        return [string range $line 1 end]
    }
    return N$line
}

proc aca::decoder_row_ports {} {
    list T0 T1 T2 T3 T4 T5 T6 T7 T8 E O B NB S NS D3 D4 D5 D6 D7 ND3 ND4 ND5 ND6 ND7 \
        A NA A0 A1 A2 VDD VSS
}

# THE DECODER
# The array stage alone, or with -tree 3 -tree 2 the whole decoder of dac8: the array
# rows, the trees east of them and the predecoder row below.
proc aca::decoder {args} {
    variable built
    # -tree comes once for each tree stage, in order from the string side
    set trees {}
    set rest {}
    if {[llength $args] % 2 == 0} {
        foreach {key value} $args {
            if {$key eq "-tree"} {
                lappend trees $value
            } else {
                lappend rest $key $value
            }
        }
    } else {
        set rest $args
    }
    set opt [aca::options aca::decoder {
        array "" tree {} rows 32 wn 1.0 wp 2.0 lp 0.35 vt lvt gap "" length 2 name ""
        tree_wn 5 tree_wp 10 tree_lp 0.35 top_lp 1 design ""
    } $rest]
    dict with opt {}
    foreach {key value} $rest {
        if {$design ne "" && $key in {-wn -wp -lp -tree_wn -tree_wp -tree_lp -top_lp}} {
            error "aca::decoder: -design gives every switch, so $key is not taken with it"
        }
    }
    if {$array eq ""} {
        error "aca::decoder: -array is required"
    }
    if {$array ne "3"} {
        error "aca::decoder: -array $array is not built; only -array 3, rows of 8 taps, is"
    }
    if {$trees ni {{} {3 2}}} {
        error "aca::decoder: -tree [join $trees { -tree }] is not built; only -tree 3 -tree 2, in that order, is"
    }
    aca::positive_integer aca::decoder rows $rows
    if {$rows > 32} {
        error "aca::decoder: -rows $rows is more than the 32 rows that D3..D7 select"
    }
    if {$trees ne {} && $rows != 32} {
        error "aca::decoder: the trees need all 32 rows, not $rows"
    }
    if {$name eq ""} {
        set name decoder$rows
    } elseif {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "aca::decoder: -name '$name' is not a cell name of letters, digits and _"
    }
    foreach option {length wn wp lp tree_wn tree_wp tree_lp top_lp} {
        aca::decoder_length aca::decoder $option [set $option]
    }

    # SWITCHES
    # Without -design, the array's switches are -wn/-wp/-lp and the trees' -tree_wn/-tree_wp,
    # with p length -top_lp in the top group and the 2-bit tree.
    set stages [expr {$trees eq {} ? {array array2} : {array array2 tree3 tree4 tree5 root6 root7}}]
    if {$design eq ""} {
        set cell [list $wn $wp $lp]
        set inner [list $tree_wn $tree_wp $tree_lp]
        set outer [list $tree_wn $tree_wp $top_lp]
        set design [list array [lrepeat 4 $cell] array2 [lrepeat 4 $cell]]
        if {$trees ne {}} {
            foreach stage {tree3 tree4 tree5} {
                lappend design $stage [list $inner $inner $inner $outer]
            }
            lappend design root6 [lrepeat 4 $outer] root7 [lrepeat 2 $outer]
        }
    }
    set design [aca::decoder_design aca::decoder $design $stages]
    set pitch [aca::decoder_pitch aca::decoder $gap $length]
    set plan [aca::decoder_plan aca::decoder $design $vt $pitch]
    set tgates [lsort -unique [lmap tg [dict values [dict get $plan tgates]] {dict get $tg cell}]]
    set decrow [dict get [dict get $plan decrow] cell]
    set leaves [lsort -unique [lmap type {inv nand2 nand3 nor2} {dict get [aca::leaf::$type] cell}]]

    # ROW CELLS
    set row_cells {}
    for {set r 0} {$r < $rows} {incr r} {
        set row ${name}_row$r
        aca::new_cell $row
        set drawn [aca::decoder_draw_row $plan $r 0 1]
        dict for {net box} [dict get $drawn lanes] {
            if {$net in {E O}} {
                aca::label_rect $net metal1 {*}$box
            }
        }
        aca::route_label_lines $plan 0
        aca::save_cell $row
        aca::decoder_subckt $row [aca::decoder_row_ports] [dict get $drawn lines]
        lappend row_cells $row
    }
    set taps {}
    for {set k 0} {$k <= 8 * $rows} {incr k} {
        lappend taps T$k
    }
    set layout [dict create plan $plan rows $rows pitch $pitch x0 0 y0 0 \
        width [dict get $plan width] height [expr {$rows * $pitch}] length $length]

    if {$trees eq {}} {
        # STACK
        set ports $taps
        for {set r 0} {$r < $rows} {incr r} {
            lappend ports E$r O$r
        }
        lappend ports B NB S NS D3 D4 D5 D6 D7 ND3 ND4 ND5 ND6 ND7 A NA A0 A1 A2 VDD VSS
        aca::netlist::begin $name $ports
        aca::new_cell $name
        for {set r 0} {$r < $rows} {incr r} {
            aca::place [lindex $row_cells $r] ROW$r 0 [expr {$r * $pitch}]
            set row_taps [lmap t {0 1 2 3 4 5 6 7 8} {string cat T [expr {8 * $r + $t}]}]
            aca::netlist::add "XROW$r [join $row_taps] E$r O$r B NB S NS D3 D4 D5 D6 D7 ND3 ND4 ND5 ND6 ND7 A NA A0 A1 A2 VDD VSS [lindex $row_cells $r]"
        }
        aca::route_label_stack $plan $rows 1
        aca::save_cell $name
        aca::netlist::write
        aca::decoder_bundle $name [concat $tgates $leaves [list $decrow] $row_cells]
        set built($name) $layout
        return $name
    }

    # TREES
    set tree [aca::tree_column aca::decoder ${name}_tree $plan $rows $design $vt]
    set tree_x [dict get $plan width]

    # PREDECODER
    # Every vertical line of the rows and the trees comes down into its channel.
    set lines [dict create]
    foreach net {B NB S NS A NA A0 A1 A2 VDD VSS} {
        dict lappend lines $net [dict get $plan lines $net]
    }
    foreach k {3 4 5 6 7} {
        dict lappend lines DL$k [dict get $plan lines D$k]
        dict lappend lines NDL$k [dict get $plan lines ND$k]
    }
    foreach {net x} [dict get $tree lines] {
        dict lappend lines $net [aca::snap [expr {$tree_x + $x}]]
    }
    set width [aca::snap [expr {$tree_x + [dict get $tree width]}]]
    set pre [aca::predecoder -name ${name}_pre -width $width -lines $lines]
    set pre_height [dict get $pre height]

    # WHOLE DECODER
    set bits {DL3 DL4 DL5 DL6 DL7 NDL3 NDL4 NDL5 NDL6 NDL7}
    set ports [concat $taps {D0 D1 D2 D3 D4 D5 D6 D7 REF0 REF1 VDD VSS}]
    aca::netlist::begin $name $ports
    aca::new_cell $name
    set row_lines {}
    for {set r 0} {$r < $rows} {incr r} {
        aca::place [lindex $row_cells $r] ROW$r 0 [expr {$r * $pitch}]
        set row_taps [lmap t {0 1 2 3 4 5 6 7 8} {string cat T [expr {8 * $r + $t}]}]
        aca::netlist::add "XROW$r [join $row_taps] E$r O$r B NB S NS [join $bits] A NA A0 A1 A2 VDD VSS [lindex $row_cells $r]"
        lappend row_lines E$r O$r
    }
    aca::place [dict get $tree cell] TREE $tree_x 0
    aca::netlist::add "XTREE [join $row_lines] [join $bits] REF0 REF1 VDD VSS [dict get $tree cell]"
    aca::place [dict get $pre cell] PRE 0 [expr {-$pre_height}]
    aca::netlist::add "XPRE D0 D1 D2 D3 D4 D5 D6 D7 B NB S NS A NA A0 A1 A2 [join $bits] VDD VSS [dict get $pre cell]"

    # ports on metal of the decoder cell itself
    variable rule
    aca::route_label_stack $plan $rows 0
    dict for {pin box} [dict get $pre pins] {
        lassign $box x0 y0 x1 y1
        set box [list $x0 [expr {$y0 - $pre_height}] $x1 [expr {$y1 - $pre_height}]]
        aca::paint_rect metal2 {*}$box
        aca::label_rect $pin metal2 {*}$box
        dict set layout pins $pin $box
    }
    set top [expr {$rows * $pitch}]
    foreach net {REF0 REF1} {
        set x [expr {$tree_x + [dict get $tree ref $net]}]
        set box [list $x [expr {$top - $rule(met2_track)}] [expr {$x + $rule(met2_track)}] $top]
        aca::paint_rect metal2 {*}$box
        aca::label_rect $net metal2 {*}$box
        dict set layout pins $net $box
    }
    foreach net {VDD VSS} {
        set x [dict get $plan lines $net]
        set box [list $x [expr {$top - $rule(met2_track)}] [expr {$x + $rule(met2_track)}] $top]
        aca::paint_rect metal2 {*}$box
        aca::label_rect $net metal2 {*}$box
        dict set layout pins $net $box
    }
    aca::save_cell $name
    aca::netlist::write
    aca::decoder_bundle $name [concat $tgates $leaves [list $decrow] $row_cells \
        [dict get $tree cells] [list [dict get $tree cell] [dict get $pre cell]]]
    dict set layout width $width
    dict set layout y0 [expr {-$pre_height}]
    dict set layout tree $tree
    set built($name) [dict merge $layout [dict create pre $pre]]
    return $name
}

# THE ROW CELL
# One row of dac8: a string row of 8 units with its dummies, drawn as aca::rstring draws
# row -row, beside that row of the array stage.
proc aca::dacrow {args} {
    variable rule
    variable res_width
    variable switch_tracks
    set opt [aca::options aca::dacrow {
        row 0 name dacrow wn 1.0 wp 2.0 lp 0.35 vt lvt gap "" device res_high_po_5p73 length 2
    } $args]
    dict with opt {}
    aca::count_integer aca::dacrow row $row
    if {$row > 31} {
        error "aca::dacrow: -row $row is past the 32 rows that D3..D7 select"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "aca::dacrow: -name '$name' is not a cell name of letters, digits and _"
    }
    set suffix [aca::res_suffix $device]
    set model sky130_fd_pr__res_high_po_$suffix
    set unit [aca::leaf::unitres $device $length]
    set pitch [aca::decoder_pitch aca::dacrow $gap $length]
    foreach option {wn wp lp} {
        aca::decoder_length aca::dacrow $option [set $option]
    }
    set cell [lmap value [list $wn $wp $lp] {aca::tgate_number $value}]
    set plan [aca::decoder_plan aca::dacrow [list array [lrepeat 4 $cell] array2 [lrepeat 4 $cell]] $vt $pitch]
    set tgate [dict get [dict get $plan tgate] cell]
    set decrow [dict get [dict get $plan decrow] cell]
    set leaves [lsort -unique [lmap type {inv nand2 nand3 nor2} {dict get [aca::leaf::$type] cell}]]

    set units 8
    set dummies 2
    set w $res_width($suffix)
    set head $rule(xpc_head)
    set height [expr {2 * $head + $length - $rule(res_l_delta)}]
    set pitch_x [expr {$w + $rule(res_space)}]
    set columns [expr {$units + 2 * $dummies}]
    set x_end [expr {($columns - 1) * $pitch_x + $w}]
    set y [aca::snap [expr {($pitch - $height) / 2.0}]]
    set stage_x [aca::snap [expr {$x_end + $rule(string_to_tap)}]]
    set strip_y0 [lindex [dict get $plan strip] 0]

    aca::netlist::begin $name [aca::decoder_row_ports]
    aca::new_cell $name

    # STRING ROW
    set d 0
    for {set column 0} {$column < $columns} {incr column} {
        set i [expr {$row % 2 ? $dummies + $units - 1 - $column : $column - $dummies}]
        if {$i < 0 || $i >= $units} {
            aca::place $unit D$d [expr {$column * $pitch_x}] $y
            aca::netlist::add "XD$d VSS VSS VSS $model l=$length"
            incr d
        } else {
            aca::place $unit R$i [expr {$column * $pitch_x}] $y
            aca::netlist::add "XR$i T$i T[expr {$i + 1}] VSS $model l=$length"
        }
    }

    # taps: even local taps on the bottom heads, odd ones on the top heads
    for {set t 0} {$t <= $units} {incr t} {
        set used [lsort -integer [lmap i [list [expr {$t - 1}] $t] {
            if {$i < 0 || $i >= $units} continue
            aca::rstring_column $row $i $units $dummies
        }]]
        set x0 [expr {[lindex $used 0] * $pitch_x}]
        set x1 [expr {[lindex $used end] * $pitch_x + $w}]
        set y0 [expr {$t % 2 ? $y + $height - $head : $y}]
        aca::paint_rect metal1 $x0 $y0 $x1 [expr {$y0 + $head}]
        aca::label_rect T$t metal1 $x0 $y0 $x1 [expr {$y0 + $head}]

        # up to the tap's met3 track, over unit t or, for the last tap, unit 7
        set u [expr {min($t, $units - 1)}]
        set place [expr {$t < $units ? 0.2 : 0.6}]
        set x [aca::snap [expr {[aca::rstring_column $row $u $units $dummies] * $pitch_x + $place * $w}]]
        set k [dict get $switch_tracks T$t]
        set track_y [lindex [dict get $plan tracks] $k]
        set reach [expr {$rule(via1_area) / 2.0 + $rule(via1_surround)}]
        set via_y [expr {min(max($track_y, $y0 + $reach), $y0 + $head - $reach)}]
        aca::route_jumper $x [list [list via1 $via_y] [list via2 $track_y]]
        aca::route_track $plan $k $x [expr {$stage_x + [dict get $plan pin_x]}]
    }

    # dummy heads and the strap under the row to the p-tap strip, all VSS
    set inner [expr {($dummies - 1) * $pitch_x + $w}]
    foreach {x0 x1} [list 0 $inner [expr {$x_end - $inner}] $x_end] {
        aca::paint_rect metal1 $x0 $strip_y0 $x1 [expr {$y + $height}]
    }
    aca::paint_rect metal1 0 $strip_y0 [expr {$stage_x + [dict get $plan pin_x]}] [expr {$y - $rule(met1_space)}]

    # ARRAY STAGE
    set drawn [aca::decoder_draw_row $plan $row $stage_x 0]
    foreach line [dict get $drawn lines] {
        aca::netlist::add $line
    }
    dict for {net box} [dict get $drawn lanes] {
        if {$net in {E O}} {
            aca::label_rect $net metal1 {*}$box
        }
    }
    aca::route_label_lines $plan $stage_x
    aca::save_cell $name
    aca::netlist::write
    aca::decoder_bundle $name [concat [list $tgate] $leaves [list $decrow]]
    return $name
}
