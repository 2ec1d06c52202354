# via1 on a met2 track whose left edge is x, centred at y
proc aca::route_via1 {x y} {
    variable rule
    set inset [expr {($rule(met2_track) - $rule(via1_area)) / 2.0}]
    set half [expr {$rule(via1_area) / 2.0}]
    aca::paint_rect via1 [expr {$x + $inset}] [expr {$y - $half}] \
        [expr {$x + $inset + $rule(via1_area)}] [expr {$y + $half}]
}

# met1 under a via1 on a bar: the via's width and 0.03 um on each side
proc aca::route_bar_pad {x y0 y1} {
    variable rule
    set inset [expr {($rule(met2_track) - $rule(via1_area)) / 2.0}]
    aca::paint_rect metal1 [expr {$x + $inset - $rule(via1_surround)}] $y0 \
        [expr {$x + $inset + $rule(via1_area) + $rule(via1_surround)}] $y1
}

# A met2 jumper on track x through its vias: each end is {via1 y} or {via2 y}
proc aca::route_jumper {x ends} {
    variable rule
    set low ""
    set high ""
    foreach end $ends {
        lassign $end kind y
        if {$kind eq "via1"} {
            aca::route_via1 $x $y
            set reach [expr {$rule(via1_area) / 2.0 + $rule(via1_surround)}]
        } else {
            set half [expr {$rule(via2_area) / 2.0}]
            aca::paint_rect via2 $x [expr {$y - $half}] [expr {$x + $rule(via2_area)}] [expr {$y + $half}]
            set reach [expr {$half + $rule(via2_m2_end)}]
        }
        if {$low eq "" || $y - $reach < $low} {
            set low [expr {$y - $reach}]
        }
        if {$high eq "" || $y + $reach > $high} {
            set high [expr {$y + $reach}]
        }
    }
    aca::paint_rect metal2 $x $low [expr {$x + $rule(met2_track)}] $high
}

# A met3 track k from x0 to x1, the ends reaching over the vias at those track edges
proc aca::route_track {plan k x0 x1} {
    variable rule
    set y [lindex [dict get $plan tracks] $k]
    set half [expr {$rule(via2_area) / 2.0 + $rule(via2_m3_side)}]
    set from [expr {min($x0, $x1) - $rule(via2_m3_side)}]
    set to [expr {max($x0, $x1) + $rule(met2_track) + $rule(via2_m3_side)}]
    aca::paint_rect metal3 $from [expr {$y - $half}] $to [expr {$y + $half}]
}

# From a via2 on a met2 track whose left edge is x, at y: a met3 pad, a via3 beside the
# via2 and a met4 line to x_end. Magic keeps one contact a point on met3, so the two vias
# stand side by side.
proc aca::route_met4 {x y x_end} {
    variable rule
    set via3_x [expr {$x + $rule(via3_shift)}]
    set via3_x1 [expr {$via3_x + $rule(via3_area)}]
    set half [expr {$rule(via3_area) / 2.0}]
    set m3_half [expr {$rule(via2_area) / 2.0 + $rule(via2_m3_side)}]
    aca::paint_rect metal3 [expr {$x - $rule(via2_m3_side)}] [expr {$y - $m3_half}] \
        [expr {$via3_x1 + $rule(via3_m3_end)}] [expr {$y + $m3_half}]
    aca::paint_rect via3 $via3_x [expr {$y - $half}] $via3_x1 [expr {$y + $half}]
    aca::paint_rect metal4 [expr {min($x_end, $via3_x - $rule(via3_m4_side))}] [expr {$y - $half - $rule(via3_m4_side)}] \
        [expr {max($x_end, $via3_x1 + $rule(via3_m4_side))}] [expr {$y + $half + $rule(via3_m4_side)}]
}

# met3 from the via2 on track from to the via2 on track to, at y
proc aca::route_jog {from to y} {
    variable rule
    set half [expr {$rule(via2_area) / 2.0 + $rule(via2_m3_side)}]
    aca::paint_rect metal3 [expr {min($from, $to) - $rule(via2_m3_side)}] [expr {$y - $half}] \
        [expr {max($from, $to) + $rule(met2_track) + $rule(via2_m3_side)}] [expr {$y + $half}]
}

proc aca::route_label_lines {plan x0} {
    variable rule
    set pitch [dict get $plan pitch]
    set y0 [expr {$pitch / 2.0 - $rule(met2_track) / 2.0}]
    dict for {name x} [dict get $plan lines] {
        aca::label_rect $name metal2 [expr {$x0 + $x}] $y0 [expr {$x0 + $x + $rule(met2_track)}] \
            [expr {$y0 + $rule(met2_track)}]
    }
}

# Labels of the stack's ports on metal painted in the stack itself: the taps, and with
# lines the row lines and the vertical lines too
proc aca::route_label_stack {plan rows lines} {
    variable rule
    variable switch_tracks
    set pitch [dict get $plan pitch]
    set pin_x [dict get $plan pin_x]
    set half [expr {$rule(via2_area) / 2.0}]
    for {set r 0} {$r < $rows} {incr r} {
        set base [expr {$r * $pitch}]
        set last [expr {$r == $rows - 1 ? 8 : 7}]
        for {set t 0} {$t <= $last} {incr t} {
            set y [expr {$base + [lindex [dict get $plan tracks] [dict get $switch_tracks T$t]]}]
            set box [list $pin_x [expr {$y - $half}] [expr {$pin_x + $rule(met2_track)}] [expr {$y + $half}]]
            aca::paint_rect metal2 {*}$box
            aca::label_rect T[expr {8 * $r + $t}] metal2 {*}$box
        }
        if {!$lines} {
            continue
        }
        foreach {net lane} {E row O row} {
            lassign [dict get $plan lane $lane] y0 y1
            set spec [expr {$net eq "O" ? {0 1} : {8 1}}]
            set x [aca::decoder_track_x $plan {*}$spec]
            set box [list $x [expr {$base + $y0}] [expr {$x + $rule(met2_track)}] [expr {$base + $y1}]]
            aca::paint_rect metal1 {*}$box
            aca::label_rect $net$r metal1 {*}$box
        }
    }
    if {$lines} {
        aca::route_label_lines $plan 0
    }
}
