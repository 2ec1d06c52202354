# THE DAC
# A string from aca::rstring beside a decoder from aca::decoder with its trees. Each tap
# of the string reaches its array row on the row's met3 track, as in the row cell.
proc aca::dac {args} {
    variable rule
    variable built
    variable switch_tracks
    set opt [aca::options aca::dac {name dac8 string "" decoder ""} $args]
    dict with opt {}
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "aca::dac: -name '$name' is not a cell name of letters, digits and _"
    }
    foreach {option cell command} [list string $string aca::rstring decoder $decoder aca::decoder] {
        if {$cell eq "" || ![info exists built($cell)] || [lsearch -exact [cellname list allcells] $cell] < 0} {
            error "aca::dac: -$option '$cell' names no cell that $command built"
        }
    }
    set s $built($string)
    set d $built($decoder)
    if {![dict exists $d tree]} {
        error "aca::dac: decoder $decoder has no trees; it needs -tree 3 -tree 2"
    }
    if {[dict get $s row] != 8 || [dict get $s units] != 8 * [dict get $d rows]} {
        error "aca::dac: string $string has [dict get $s units] units in rows of [dict get $s row], not 8 for each of the decoder's [dict get $d rows] rows"
    }
    set plan [dict get $d plan]
    set pitch [dict get $d pitch]
    if {abs([dict get $s pitch_y] - $pitch) > 1e-6} {
        error "aca::dac: the string's row pitch [dict get $s pitch_y] um is not the decoder's $pitch um; build the string with -gap [aca::tgate_number [expr {$pitch - [dict get $s height]}]]"
    }
    set units [dict get $s units]
    set dummies [dict get $s dummies]
    set pitch_x [dict get $s pitch_x]
    set w [dict get $s w]
    set head [dict get $s head]
    set height [dict get $s height]

    # PLACEMENT
    # The decoder's rows start where the string's ring ends, so that their p-tap strips
    # run on from the ring, and row r of the string stands in the middle of row r.
    set dx [aca::snap [expr {[dict get $s x_end] + [dict get $s outer]}]]
    set dy [aca::snap [expr {$pitch - ($pitch - $height) / 2.0}]]
    set ports {D0 D1 D2 D3 D4 D5 D6 D7 REF0 REF1 VREFH VREFL VDD VSS}
    aca::netlist::begin $name $ports
    aca::new_cell $name
    aca::place $string XSTR 0 0
    aca::place $decoder XDEC $dx $dy
    set taps {}
    for {set k 0} {$k <= $units} {incr k} {
        lappend taps [expr {$k == 0 ? "VREFL" : $k == $units ? "VREFH" : "T$k"}]
    }
    aca::netlist::add "XSTR [join $taps] VSS $string"
    aca::netlist::add "XDEC [join $taps] D0 D1 D2 D3 D4 D5 D6 D7 REF0 REF1 VDD VSS $decoder"

    # TAPS
    # Each row reaches its nine taps, the end taps over the first and the last unit.
    set reach [expr {$rule(via1_area) / 2.0 + $rule(via1_surround)}]
    set m3_half [expr {$rule(via2_area) / 2.0 + $rule(via2_m3_side)}]
    set pin_x [expr {$dx + [dict get $plan pin_x]}]
    for {set r 0} {$r < $units / 8} {incr r} {
        set row_y [expr {($r + 1) * $pitch}]
        for {set t 0} {$t <= 8} {incr t} {
            set u [expr {min($t, 7)}]
            set place [expr {$t < 8 ? 0.2 : 0.6}]
            set x [aca::snap [expr {[aca::rstring_column $r $u 8 $dummies] * $pitch_x + $place * $w}]]
            set y0 [expr {$t % 2 ? $row_y + $height - $head : $row_y}]
            set track_y [expr {$dy + $r * $pitch + [lindex [dict get $plan tracks] [dict get $switch_tracks T$t]]}]
            set via_y [expr {min(max($track_y, $y0 + $reach), $y0 + $head - $reach)}]
            aca::route_jumper $x [list [list via1 $via_y] [list via2 $track_y]]
            aca::paint_rect metal3 [expr {$x - $rule(via2_m3_side)}] [expr {$track_y - $m3_half}] \
                [expr {$pin_x + $rule(met2_track) + $rule(via2_m3_side)}] [expr {$track_y + $m3_half}]
            set k [expr {8 * $r + $t}]
            if {$t < 8 && $k > 0} {
                aca::label_net T$k metal3 [expr {$x - $rule(via2_m3_side)}] [expr {$track_y - $m3_half}] \
                    [expr {$pin_x + $rule(met2_track) + $rule(via2_m3_side)}] [expr {$track_y + $m3_half}]
            }
        }
    }

    # PORTS
    # The string's ends on their heads, the rest where the decoder brings them
    foreach {net r t} [list VREFL 0 0 VREFH [expr {$units / 8 - 1}] 8] {
        set u [expr {min($t, 7)}]
        set x0 [expr {[aca::rstring_column $r $u 8 $dummies] * $pitch_x}]
        set y0 [expr {($r + 1) * $pitch}]
        aca::paint_rect metal1 $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $head}]
        aca::label_port $net metal1 [list $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $head}]] inout analog
    }
    dict for {net box} [dict get $d pins] {
        lassign $box x0 y0 x1 y1
        set box [list [expr {$dx + $x0}] [expr {$dy + $y0}] [expr {$dx + $x1}] [expr {$dy + $y1}]]
        aca::paint_rect metal2 {*}$box
        switch -glob -- $net {
            D* { aca::label_port $net metal2 $box input signal }
            REF* { aca::label_port $net metal2 $box output analog }
            VDD { aca::label_port $net metal2 $box inout power }
            VSS { aca::label_port $net metal2 $box inout ground }
        }
    }

    aca::save_cell $name
    aca::netlist::write
    aca::decoder_bundle $name [list $string $decoder]
    set built($name) [dict create string $string decoder $decoder dx $dx dy $dy]
    return $name
}

# A port label with its direction and use, for the LEF
proc aca::label_port {text layer box class use} {
    aca::label_rect $text $layer {*}$box
    port class $class
    port use $use
}

# The LEF abstract of a cell: its pins, and one obstruction a layer over the rest
proc aca::write_lef {name} {
    variable build
    set folder [file normalize [file join $build lef]]
    file mkdir $folder
    select clear
    load $name -silent
    if {[cellname list self] ne $name} {
        error "cell $name is not in memory"
    }
    lef write [file join $folder $name.lef] -hide
    if {![file isfile [file join $folder $name.lef]]} {
        error "Magic wrote no LEF for $name"
    }
}
