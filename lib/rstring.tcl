proc aca::rstring {args} {
    variable rule
    variable res_width
    set opt [aca::options aca::rstring {
        units 256 device res_high_po_5p73 length 2 dummies 2 ring ptap row 8 name "" gap ""
    } $args]
    dict with opt {}
    aca::positive_integer aca::rstring units $units
    aca::positive_integer aca::rstring row $row
    aca::count_integer aca::rstring dummies $dummies
    if {$units % $row} {
        error "aca::rstring: -units $units is not a whole number of rows of $row"
    }
    if {$ring ni {none}} {
        set ring [aca::ring_type $ring]
    }
    if {$gap eq ""} {
        set gap $rule(res_row_gap)
    }
    if {$name eq ""} {
        set name rstring$units
    }
    set suffix [aca::res_suffix $device]
    set model sky130_fd_pr__res_high_po_$suffix
    set unit [aca::leaf::unitres $device $length]

    set w $res_width($suffix)
    set head $rule(xpc_head)
    set height [expr {2 * $head + $length - $rule(res_l_delta)}]
    set pitch_x [expr {$w + $rule(res_space)}]
    set pitch_y [expr {$height + $gap}]
    set rows [expr {$units / $row}]
    set columns [expr {$row + 2 * $dummies}]
    set x_end [expr {($columns - 1) * $pitch_x + $w}]
    set y_end [expr {($rows + 1) * $pitch_y + $height}]

    set ports {}
    for {set k 0} {$k <= $units} {incr k} {
        lappend ports T$k
    }
    lappend ports VSS
    aca::netlist::begin $name $ports
    aca::new_cell $name
    suspendall

    # ACTIVE UNITS
    # Row r runs left to right when r is even and right to left when it is odd, so its
    # end taps meet those of the rows beside it.
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {($r + 1) * $pitch_y}]
        for {set i 0} {$i < $row} {incr i} {
            set k [expr {$r * $row + $i}]
            set column [aca::rstring_column $r $i $row $dummies]
            aca::place $unit R$k [expr {$column * $pitch_x}] $y
            aca::netlist::add "XR$k T$k T[expr {$k + 1}] VSS $model l=$length"
        }

        # taps: even local taps on the bottom heads, odd ones on the top heads
        for {set t 0} {$t <= $row} {incr t} {
            set k [expr {$r * $row + $t}]
            set left [lsort -integer [lmap i [list [expr {$t - 1}] $t] {
                if {$i < 0 || $i >= $row} continue
                aca::rstring_column $r $i $row $dummies
            }]]
            set x0 [expr {[lindex $left 0] * $pitch_x}]
            set x1 [expr {[lindex $left end] * $pitch_x + $w}]
            if {$t % 2 == 0} {
                set y0 $y
            } else {
                set y0 [expr {$y + $height - $head}]
            }
            set y1 [expr {$y0 + $head}]
            aca::paint_rect metal1 $x0 $y0 $x1 $y1
            if {$t < $row || $r == $rows - 1} {
                aca::label_rect T$k metal1 $x0 $y0 $x1 $y1
            }
        }

        # row end tap up to the next row, in met2 over the last unit
        if {$r < $rows - 1} {
            set column [aca::rstring_column $r [expr {$row - 1}] $row $dummies]
            aca::rstring_link [expr {$column * $pitch_x}] $y $w $head $pitch_y
        }
    }

    # DUMMIES
    set d 0
    for {set j 0} {$j < $rows + 2} {incr j} {
        set y [expr {$j * $pitch_y}]
        set dummy_row [expr {$j == 0 || $j == $rows + 1}]
        for {set column 0} {$column < $columns} {incr column} {
            if {!$dummy_row && $column >= $dummies && $column < $dummies + $row} {
                continue
            }
            aca::place $unit D$d [expr {$column * $pitch_x}] $y
            aca::netlist::add "XD$d VSS VSS VSS $model l=$length"
            incr d
        }
    }

    # dummy heads to VSS: met1 over the dummy rows and dummy columns
    set frame [list 0 0 $x_end $height  0 [expr {$y_end - $height}] $x_end $y_end]
    if {$dummies > 0} {
        set inner [expr {($dummies - 1) * $pitch_x + $w}]
        lappend frame 0 0 $inner $y_end  [expr {$x_end - $inner}] 0 $x_end $y_end
    }
    foreach {x0 y0 x1 y1} $frame {
        aca::paint_rect metal1 $x0 $y0 $x1 $y1
    }

    # RING
    if {$ring eq "none"} {
        aca::label_rect VSS metal1 0 0 $w $height
    } else {
        set space $rule(res_to_tap)
        aca::guardring -cell $name -type $ring -space $space -net VSS
        load $name -silent
        foreach {x0 y0 x1 y1} [list \
                -$space 0 0 $y_end  $x_end 0 [expr {$x_end + $space}] $y_end \
                0 -$space $x_end 0  0 $y_end $x_end [expr {$y_end + $space}]] {
            aca::paint_rect metal1 $x0 $y0 $x1 $y1
        }
    }

    resumeall
    aca::save_cell $name
    aca::netlist::write
    variable built
    set outer [expr {$ring eq "none" ? 0 : $rule(res_to_tap) + $rule(ring_width)}]
    set built($name) [dict create units $units row $row rows $rows dummies $dummies \
        w $w head $head height $height pitch_x $pitch_x pitch_y $pitch_y \
        x_end $x_end y_end $y_end outer $outer length $length model $model]
    return $name
}

# The column of unit i of row r, counting dummies from the left
proc aca::rstring_column {r i row dummies} {
    if {$r % 2 == 0} {
        return [expr {$dummies + $i}]
    }
    expr {$dummies + $row - 1 - $i}
}

# met2 from the bottom head of a unit at (x, y) to the bottom head one row up.
# The met1 pad under each via is wider than a narrow unit's head.
proc aca::rstring_link {x y w head pitch_y} {
    variable rule
    set inset [expr {($head - $rule(via1)) / 2.0}]
    set x0 [expr {$x + ($w - $rule(met2_width)) / 2.0}]
    set x1 [expr {$x0 + $rule(met2_width)}]
    set via_x0 [expr {$x0 + $rule(via1_m2_end)}]
    set via_x1 [expr {$x1 - $rule(via1_m2_end)}]
    foreach y_via [list $y [expr {$y + $pitch_y}]] {
        aca::paint_rect metal1 [expr {$via_x0 - $rule(via1_m1_end)}] $y_via \
            [expr {$via_x1 + $rule(via1_m1_end)}] [expr {$y_via + $head}]
        aca::paint_rect via1 $via_x0 [expr {$y_via + $inset}] $via_x1 [expr {$y_via + $head - $inset}]
    }
    aca::paint_rect metal2 $x0 [expr {$y + $inset - $rule(via1_m2_end)}] $x1 \
        [expr {$y + $pitch_y + $head - $inset + $rule(via1_m2_end)}]
}
