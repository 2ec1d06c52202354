namespace eval aca {
    # Gates between the bit buffers and the output drivers: output, leaf and inputs.
    # NDk is the inverted bit k and BDk the bit buffered again.
    variable predecoder_logic {
        NAND_BC   nand2 {BD1 BD0}
        NAND_NBNC nand2 {ND1 ND0}
        XNOR_BC   nand2 {NAND_BC NAND_NBNC}
        NAND_BNC  nand2 {BD1 ND0}
        NAND_NBC  nand2 {ND1 BD0}
        XOR_BC    nand2 {NAND_BNC NAND_NBC}
        NAND_ABC  nand3 {BD2 BD1 BD0}
        A_OR_BC   nand2 {ND2 NAND_BC}
        XNOR_ABC  nand2 {NAND_ABC A_OR_BC}
    }

    # Each output, the net that its final inverters invert and their total n width in um.
    # S and NS come from mirrored NAND pairs, so both are four stages from a bit through
    # NDk and five through BDk. A line and its complement taken from one bit differ by
    # one inversion, so B, A and DLk are two stages deep and NB, NA and NDLk three.
    # The widths give every line an edge under 2 ns at every locked corner into the gates
    # and extracted wiring that it drives in dac8 (make edges).
    variable predecoder_drivers {
        B ND1 6.0   NB BD1 6.0   S XNOR_BC 8.0   NS XOR_BC 8.0
        A ND2 2.0   NA BD2 2.0   A0 A_OR_BC 2.0   A1 XNOR_ABC 2.0   A2 NAND_ABC 2.0
        DL3 ND3 4.0   DL4 ND4 4.0   DL5 ND5 2.0   DL6 ND6 2.0   DL7 ND7 2.0
        NDL3 BD3 4.0  NDL4 BD4 4.0  NDL5 BD5 2.0  NDL6 BD6 2.0  NDL7 BD7 2.0
    }
}

proc aca::predecoder_ports {} {
    list D0 D1 D2 D3 D4 D5 D6 D7 B NB S NS A NA A0 A1 A2 DL3 DL4 DL5 DL6 DL7 \
        NDL3 NDL4 NDL5 NDL6 NDL7 VDD VSS
}

# The nets that leave through the top edge
proc aca::predecoder_line_nets {} {
    lrange [aca::predecoder_ports] 8 end
}

proc aca::predecoder {args} {
    variable rule
    set opt [aca::options aca::predecoder {name predecoder width "" lines ""} $args]
    dict with opt {}
    set command aca::predecoder
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$command: -name '$name' is not a cell name of letters, digits and _"
    }
    if {$width eq ""} {
        error "$command: -width is required"
    }
    aca::decoder_length $command width $width
    if {![aca::on_grid $width] || $width <= 0} {
        error "$command: -width $width um is not a positive length on the $rule(grid) um grid"
    }
    if {$lines eq ""} {
        error "$command: -lines is required"
    }
    set plan [aca::predecoder_plan $command $width [aca::predecoder_lines $command $lines $width]]

    aca::netlist::begin $name [aca::predecoder_ports]
    pushbox
    aca::new_cell $name
    suspendall
    aca::predecoder_draw_row $plan
    set pins [aca::predecoder_draw_channel $plan]
    aca::predecoder_label $plan $pins
    resumeall
    aca::save_cell $name
    popbox
    aca::netlist::write
    aca::decoder_bundle $name [dict get $plan cells]
    dict create cell $name width [aca::snap $width] height [dict get $plan height] \
        pins [dict map {net box} $pins {lmap value $box {aca::snap $value}}]
}

# PLAN
# The leaves' places, the risers, taps and lines of every net, and the channel's tracks
proc aca::predecoder_plan {command width lines} {
    variable rule
    set plan [dict create width $width lines $lines]

    # LEAVES
    # Cells are made before the row is drawn, because making one leaves it in edit.
    set layouts [dict create]
    foreach type {inv nand2 nand3} {
        dict set layouts $type [aca::leaf::$type $rule(predecoder_wn) $rule(predecoder_wp)]
    }
    dict set plan layouts $layouts
    dict set plan strip_cell [aca::leaf::ringseg ptap $width h]
    set inv [dict get $layouts inv]

    # ROWS
    # The strip's p+ implant grows past its tap, so the strip stands that far inside the cell.
    set strip_y0 $rule(tap_implant)
    set strip_y1 [expr {$strip_y0 + $rule(ptap_height)}]
    set leaf_y [aca::snap [expr {$strip_y1 - [lindex [dict get $inv VSS] 1] - $rule(met1_space) / 2.0}]]
    dict set plan strip [list $strip_y0 $strip_y1]
    dict set plan leaf_y $leaf_y

    # PLACEMENT
    set placement [aca::predecoder_place [aca::predecoder_groups $lines] $layouts $lines 0 $leaf_y]
    set row_x1 [dict get $placement end]
    if {$row_x1 > $width + 1e-6} {
        error "$command: the row needs [aca::snap $row_x1] um, more than the $width um -width"
    }
    dict set plan leaves [dict get $placement leaves]
    dict set plan cells [lsort -unique [lmap leaf [dict get $placement leaves] {
        dict get [dict get $layouts [lindex $leaf 1]] cell
    }]]
    set edge [expr {$rule(met1_space) / 2.0}]
    foreach pin {VDD VSS} {
        lassign [dict get $inv $pin] - y0 - y1
        dict set plan bar $pin [list $edge [expr {$leaf_y + $y0}] [expr {$row_x1 - $edge}] [expr {$leaf_y + $y1}]]
    }
    dict set plan risers [aca::predecoder_taps $command $plan [dict get $placement risers] [dict get $placement below]]

    # CHANNEL
    set step [expr {$rule(met2_track) + $rule(met2_space)}]
    set verticals [dict create]
    foreach riser [dict get $plan risers] {
        lassign $riser net x
        dict lappend verticals $net $x
    }
    dict for {net xs} $lines {
        dict lappend verticals $net {*}$xs
    }
    set spans [aca::predecoder_spans $verticals]
    set track_of [aca::predecoder_tracks $command $spans [aca::predecoder_below_sets $lines [dict get $plan risers] $step]]
    set track_width [expr {$rule(via2_area) + 2 * $rule(via2_m3_side)}]
    set track_pitch [expr {$track_width + $rule(met3_space)}]
    set row_top [expr {$leaf_y + [dict get $inv height]}]
    set track_y [dict create]
    dict for {net k} $track_of {
        dict set track_y $net [aca::snap [expr {$row_top + $track_width / 2.0 + $k * $track_pitch}]]
    }
    set pad_half [expr {$rule(via2_area) / 2.0 + $rule(via2_m2_end)}]
    set top [tcl::mathfunc::max {*}[dict values $track_y]]
    dict set plan height [aca::predecoder_ceil [expr {$top + $pad_half + $rule(top_clearance)}]]
    dict set plan verticals $verticals
    dict set plan spans $spans
    dict set plan track_y $track_y
    return $plan
}

# SUPPLY TAPS
# A tap on the rail for each supply line, at the nearest x that no riser comes near, nor
# a line whose track must already lie under the supply's. Returns the risers with the
# taps added.
proc aca::predecoder_taps {command plan risers below} {
    variable rule
    set step [expr {$rule(met2_track) + $rule(met2_space)}]
    set lines [dict get $plan lines]
    lassign [dict get $plan bar VDD] bar_x0 bar_y0 bar_x1
    set pad_reach [expr {$rule(via1_surround) - ($rule(met2_track) - $rule(via1_area)) / 2.0}]
    set pad_pitch [expr {$rule(via1_area) + 2 * $rule(via1_surround) + $rule(met1_space)}]
    set strip_y [expr {([lindex [dict get $plan strip] 0] + [lindex [dict get $plan strip] 1]) / 2.0}]
    foreach {net low high y foot} [list \
            VDD [expr {$bar_x0 + $pad_reach}] [expr {$bar_x1 - $rule(met2_track) - $pad_reach}] \
                [expr {$bar_y0 + $rule(via1_area) / 2.0}] vdd \
            VSS 0 [expr {[dict get $plan width] - $rule(met2_track)}] $strip_y vss] {
        foreach target [dict get $lines $net] {
            set blocked [lmap riser $risers {lindex $riser 1}]
            dict for {other xs} $lines {
                if {$other ne $net && [aca::predecoder_is_below $below $other $net]} {
                    lappend blocked {*}$xs
                }
            }
            set x [aca::predecoder_free_x $command $net $target $low $high $blocked $step]

            # A tap whose pad would crowd the pad of one already on the rail is left out,
            # because the track joins the supply's lines to that one.
            set crowded 0
            foreach riser $risers {
                lassign $riser other other_x
                if {$other eq $net && abs($other_x - $x) < $pad_pitch - 1e-6} {
                    set crowded 1
                }
            }
            if {$crowded} {
                continue
            }
            lappend risers [list $net $x $y $foot]
            foreach other [aca::predecoder_lines_near $lines $net $x $step] {
                dict lappend below $other $net
            }
        }
    }
    return $risers
}

# DRAWING
# The strip, the leaves with their netlist lines, the n-wells across spacers and the rails
proc aca::predecoder_draw_row {plan} {
    variable rule
    set leaf_y [dict get $plan leaf_y]
    aca::place [dict get $plan strip_cell] strip 0 [lindex [dict get $plan strip] 0]
    set previous ""
    foreach leaf [dict get $plan leaves] {
        lassign $leaf instance type inputs output x
        set layout [dict get $plan layouts $type]
        aca::predecoder_leaf $layout $instance $x $leaf_y [concat $inputs [list $output]]

        # n-wells joined across a spacer
        if {$previous ne "" && $x > $previous + 1e-6} {
            lassign [dict get $layout nwell] well0 well1
            aca::paint_rect nwell $previous [expr {$leaf_y + $well0}] $x [expr {$leaf_y + $well1}]
        }
        set previous [expr {$x + [dict get $layout width]}]
    }

    # supply bars across the gaps between the leaves
    foreach pin {VDD VSS} {
        aca::paint_rect metal1 {*}[dict get $plan bar $pin]
    }
}

# One leaf at x, y with its nets in its port order before VDD and VSS
proc aca::predecoder_leaf {layout instance x y nets} {
    aca::place [dict get $layout cell] $instance $x $y
    aca::netlist::add "X$instance [join $nets] VDD VSS [dict get $layout cell]"
}

# Risers, lines, tracks and vias. Returns the boxes of the input stubs.
proc aca::predecoder_draw_channel {plan} {
    variable rule
    set step [expr {$rule(met2_track) + $rule(met2_space)}]
    set track_y [dict get $plan track_y]
    set height [dict get $plan height]

    # risers from the pins, the rails and the input stubs
    set reach [expr {$rule(via1_area) / 2.0 + $rule(via1_surround)}]
    set pins [dict create]
    foreach riser [dict get $plan risers] {
        lassign $riser net x y foot
        set top [dict get $track_y $net]
        set bottom [expr {$y - $reach}]
        switch -exact -- $foot {
            stub {
                set bottom 0
                dict set pins $net [list $x 0 [expr {$x + $rule(met2_track)}] $top]
            }
            vdd {
                set bar_y0 [lindex [dict get $plan bar VDD] 1]
                aca::route_bar_pad $x $bar_y0 [expr {$bar_y0 + $rule(via1_area)}]
                aca::route_via1 $x $y
            }
            default {
                aca::route_via1 $x $y
            }
        }
        aca::paint_rect metal2 $x $bottom [expr {$x + $rule(met2_track)}] $top
    }

    # lines down from the top edge
    dict for {net xs} [dict get $plan lines] {
        foreach x $xs {
            aca::paint_rect metal2 $x [dict get $track_y $net] [expr {$x + $rule(met2_track)}] $height
        }
    }

    # tracks, and one via over each group of a net's verticals
    set track_half [expr {$rule(via2_area) / 2.0 + $rule(via2_m3_side)}]
    set pad_half [expr {$rule(via2_area) / 2.0 + $rule(via2_m2_end)}]
    set via_half [expr {$rule(via2_area) / 2.0}]
    dict for {net span} [dict get $plan spans] {
        set y [dict get $track_y $net]
        aca::paint_rect metal3 [lindex $span 0] [expr {$y - $track_half}] [lindex $span 1] [expr {$y + $track_half}]
        foreach group [aca::predecoder_clusters [dict get $plan verticals $net] $step] {
            lassign $group x0 x1
            set x1 [expr {$x1 + $rule(met2_track)}]
            aca::paint_rect metal2 $x0 [expr {$y - $pad_half}] $x1 [expr {$y + $pad_half}]
            aca::paint_rect via2 $x0 [expr {$y - $via_half}] $x1 [expr {$y + $via_half}]
        }
    }
    return $pins
}

# PORTS
# Labelled in port order: the inputs on their stubs at the bottom edge, the outputs on
# their lines at the top edge, the supplies on their rails
proc aca::predecoder_label {plan pins} {
    variable rule
    set height [dict get $plan height]
    set top_pin [expr {$height - $rule(met2_track)}]
    foreach net [aca::predecoder_ports] {
        if {[dict exists $pins $net]} {
            lassign [dict get $pins $net] x
            aca::label_rect $net metal2 $x 0 [expr {$x + $rule(met2_track)}] $rule(met2_track)
        } elseif {$net in {VDD VSS}} {
            aca::label_rect $net metal1 {*}[dict get $plan bar $net]
        } else {
            foreach x [dict get $plan lines $net] {
                aca::label_rect $net metal2 $x $top_pin [expr {$x + $rule(met2_track)}] $height
            }
        }
    }
}

# The lines as net -> sorted x list, every x checked
proc aca::predecoder_lines {command lines width} {
    variable rule
    if {[catch {llength $lines} count] || $count % 2} {
        error "$command: -lines must pair each net with its x list"
    }
    set known [aca::predecoder_line_nets]
    set result [dict create]
    foreach {net xs} $lines {
        if {$net ni $known} {
            error "$command: -lines names $net, which is no line of the predecoder (known: $known)"
        }
        if {[dict exists $result $net]} {
            error "$command: -lines names $net twice"
        }
        if {[llength $xs] == 0} {
            error "$command: -lines gives $net no x"
        }
        set checked {}
        foreach x $xs {
            if {![string is double -strict $x]} {
                error "$command: the line of $net at '$x' is not an x in um"
            }
            if {![aca::on_grid $x]} {
                error "$command: the line of $net at $x um is off the $rule(grid) um grid"
            }
            if {$x < -1e-6 || $x + $rule(met2_track) > $width + 1e-6} {
                error "$command: the line of $net at $x um does not fit in the $width um width"
            }
            lappend checked [aca::tgate_number [aca::snap $x]]
        }
        dict set result $net [lsort -real $checked]
    }
    foreach net $known {
        if {![dict exists $result $net]} {
            error "$command: -lines has no x for $net"
        }
    }

    # every pair of neighbours at least a met2 track and space apart
    set all {}
    dict for {net xs} $result {
        foreach x $xs {
            lappend all [list $x $net]
        }
    }
    set all [lsort -real -index 0 $all]
    set step [expr {$rule(met2_track) + $rule(met2_space)}]
    foreach left [lrange $all 0 end-1] right [lrange $all 1 end] {
        lassign $left x0 net0
        lassign $right x1 net1
        if {$x1 - $x0 < $step - 1e-6} {
            error "$command: the lines of $net0 at $x0 and $net1 at $x1 um are [aca::tgate_number [expr {$x1 - $x0}]] um apart, under [aca::tgate_number $step] um"
        }
    }
    return $result
}

# Groups of leaves, each with the mean x of its outputs' lines: the bit buffers and
# gates of D0..D2, each output's drivers, and each of D3..D7 with its drivers.
proc aca::predecoder_groups {lines} {
    variable predecoder_logic
    set core {}
    foreach k {0 1 2} {
        lappend core [list ND$k inv D$k ND$k] [list BD$k inv ND$k BD$k]
    }
    foreach {output type inputs} $predecoder_logic {
        lappend core [list $output $type $inputs $output]
    }
    set outputs {B NB S NS A NA A0 A1 A2}
    set groups [list [list [aca::predecoder_target $lines $outputs] $core]]
    foreach output $outputs {
        lappend groups [list [aca::predecoder_target $lines $output] [aca::predecoder_drivers $output]]
    }
    foreach k {3 4 5 6 7} {
        set leaves [concat [aca::predecoder_drivers DL$k] \
            [list [list ND$k inv D$k ND$k] [list BD$k inv ND$k BD$k]] [aca::predecoder_drivers NDL$k]]
        lappend groups [list [aca::predecoder_target $lines [list DL$k NDL$k]] $leaves]
    }
    return $groups
}

proc aca::predecoder_target {lines nets} {
    set xs {}
    foreach net $nets {
        lappend xs {*}[dict get $lines $net]
    }
    expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}
}

# The parallel inverters of one output
proc aca::predecoder_drivers {output} {
    variable rule
    variable predecoder_drivers
    foreach {net input wn} $predecoder_drivers {
        if {$net eq $output} {
            set count [expr {round($wn / $rule(predecoder_wn))}]
            if {abs($count * $rule(predecoder_wn) - $wn) > 1e-6} {
                error "aca::predecoder: the $wn um driver of $output is no whole number of $rule(predecoder_wn) um inverters"
            }
            set leaves {}
            for {set i 0} {$i < $count} {incr i} {
                lappend leaves [list ${output}_$i inv $input $output]
            }
            return $leaves
        }
    }
    error "aca::predecoder: no driver of $output"
}

# Leaves from the west at x0, groups by their target. An output driver is moved east when
# its output riser would stand under another net's line whose track must already lie
# below the driver's, because neither track could then be placed over the other. It is
# also kept from under the supply lines, so that no line lies under a supply's track and
# every free column of the row can take a supply tap.
proc aca::predecoder_place {groups layouts lines x0 leaf_y} {
    variable rule
    set step [expr {$rule(met2_track) + $rule(met2_space)}]
    set half [expr {$rule(met2_track) / 2.0}]
    set below [dict create]
    set leaves {}
    set risers {}
    set x $x0
    foreach group [lsort -real -index 0 $groups] {
        foreach leaf [lindex $group 1] {
            lassign $leaf instance type inputs output
            set layout [dict get $layouts $type]
            lassign [dict get $layout Y] y0 - y1
            set offset [expr {($y0 + $y1) / 2.0 - $half}]
            set clear [dict exists $lines $output]
            while {$clear} {
                set riser [expr {$x + $offset}]
                set shift 0
                foreach net [aca::predecoder_lines_near $lines $output $riser $step] {
                    if {$net in {VDD VSS} || [aca::predecoder_is_below $below $net $output]} {
                        foreach line [dict get $lines $net] {
                            if {abs($line - $riser) < $step - 1e-6} {
                                set shift [expr {max($shift, $line + $step - $riser)}]
                            }
                        }
                    }
                }
                if {$shift == 0} {
                    break
                }
                set x [aca::snap [expr {$x + $shift}]]
            }
            if {$clear} {
                foreach net [aca::predecoder_lines_near $lines $output [expr {$x + $offset}] $step] {
                    dict lappend below $net $output
                }
            }
            lappend leaves [list $instance $type $inputs $output $x]
            foreach input $inputs gate [dict get $layout gate_x] {
                lappend risers [list $input [aca::snap [expr {$x + $gate - $half}]] \
                    [expr {$leaf_y + [dict get $layout input_y]}] pin]
            }
            lappend risers [list $output [aca::snap [expr {$x + $offset}]] \
                [expr {$leaf_y + [dict get $layout output_y]}] pin]

            # An input pin comes up from the bottom edge over its inverter's first S/D
            # column, which every leaf ties to the rails and keeps clear of met1 pads.
            if {[regexp {^D[0-7]$} $inputs]} {
                lappend risers [list $inputs [aca::snap [expr {$x + [lindex [dict get $layout sd_x] 0] - $half}]] 0 stub]
            }
            set x [expr {$x + [dict get $layout width]}]
        }
    }
    dict create leaves $leaves risers $risers below $below end [aca::snap $x]
}

# The nets other than net with a line less than a step from x
proc aca::predecoder_lines_near {lines net x step} {
    set near {}
    dict for {other xs} $lines {
        if {$other eq $net} {
            continue
        }
        foreach line $xs {
            if {abs($line - $x) < $step - 1e-6} {
                lappend near $other
                break
            }
        }
    }
    return $near
}

# Whether net lower must lie under net upper, where below holds for each net the nets
# that must lie under it
proc aca::predecoder_is_below {below lower upper} {
    set seen {}
    set pending [list $upper]
    while {[llength $pending]} {
        set pending [lassign $pending net]
        if {$net eq $lower} {
            return 1
        }
        if {$net in $seen || ![dict exists $below $net]} {
            continue
        }
        lappend seen $net
        lappend pending {*}[dict get $below $net]
    }
    return 0
}

# For each net with lines, the nets whose risers come near one of its lines
proc aca::predecoder_below_sets {lines risers step} {
    set below [dict create]
    dict for {net xs} $lines {
        dict set below $net {}
        foreach line $xs {
            foreach riser $risers {
                lassign $riser other x
                if {$other ne $net && abs($line - $x) < $step - 1e-6 && $other ni [dict get $below $net]} {
                    dict lappend below $net $other
                }
            }
        }
    }
    return $below
}

# The left edge nearest to target in low..high that stands a step clear of every
# blocked left edge
proc aca::predecoder_free_x {command net target low high blocked step} {
    set candidates [list [expr {min(max($target, $low), $high)}]]
    foreach x $blocked {
        lappend candidates [expr {$x - $step}] [expr {$x + $step}]
    }
    set best ""
    foreach x $candidates {
        if {$x < $low - 1e-6 || $x > $high + 1e-6} {
            continue
        }
        set free 1
        foreach other $blocked {
            if {abs($x - $other) < $step - 1e-6} {
                set free 0
                break
            }
        }
        if {$free && ($best eq "" || abs($x - $target) < abs($best - $target) - 1e-6)} {
            set best $x
        }
    }
    if {$best eq ""} {
        error "$command: no room on the rail for a $net tap near $target um"
    }
    aca::snap $best
}

# A net's met3 span over its verticals, stretched to the kit's minimum area
proc aca::predecoder_spans {verticals} {
    variable rule
    set track_width [expr {$rule(via2_area) + 2 * $rule(via2_m3_side)}]
    set shortest [aca::predecoder_ceil [expr {$rule(met3_area) / $track_width}]]
    set spans [dict create]
    dict for {net xs} $verticals {
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - $rule(via2_m3_side)}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $rule(met2_track) + $rule(via2_m3_side)}]
        set short [expr {$shortest - ($x1 - $x0)}]
        if {$short > 1e-6} {
            set grow [aca::predecoder_ceil [expr {$short / 2.0}]]
            set x0 [expr {$x0 - $grow}]
            set x1 [expr {$x1 + $grow}]
        }
        dict set spans $net [list [aca::snap $x0] [aca::snap $x1]]
    }
    return $spans
}

# Groups of left edges less than a step apart, each as {first last}
proc aca::predecoder_clusters {xs step} {
    set groups {}
    foreach x [lsort -real -unique $xs] {
        if {[llength $groups] && $x - [lindex $groups end 1] < $step - 1e-6} {
            lset groups end 1 $x
        } else {
            lappend groups [list $x $x]
        }
    }
    return $groups
}

# Left-edge track assignment from the bottom. A net takes the lowest track that its span
# fits in once every net that must lie under it has a track.
proc aca::predecoder_tracks {command spans below} {
    variable rule
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net {*}$span}]]
    set track_of [dict create]
    set k 0
    while {[dict size $track_of] < [dict size $spans]} {
        set taken {}
        set end ""
        foreach item $order {
            lassign $item net x0 x1
            if {[dict exists $track_of $net] || ($end ne "" && $x0 - $end < $rule(met3_space) - 1e-6)} {
                continue
            }
            set ready 1
            if {[dict exists $below $net]} {
                foreach lower [dict get $below $net] {
                    if {![dict exists $track_of $lower]} {
                        set ready 0
                        break
                    }
                }
            }
            if {$ready} {
                lappend taken $net
                set end $x1
            }
        }
        if {[llength $taken] == 0} {
            foreach item $order {
                set net [lindex $item 0]
                if {![dict exists $track_of $net] && [dict exists $below $net]} {
                    foreach lower [dict get $below $net] {
                        if {![dict exists $track_of $lower]} {
                            error "$command: a line of $net and a riser of $lower stand too close to place either track over the other"
                        }
                    }
                }
            }
            error "$command: no net could take track $k"
        }
        foreach net $taken {
            dict set track_of $net $k
        }
        incr k
    }
    return $track_of
}

# A length rounded up to the grid
proc aca::predecoder_ceil {value} {
    variable rule
    aca::snap [expr {ceil($value / $rule(grid) - 1e-6) * $rule(grid)}]
}
