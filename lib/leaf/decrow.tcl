# The same cell serves every row. A literal's pad spans the Dk and NDk tracks, and the
# row puts the via on one of them; the row also draws the vias of the X inputs and of
# the outputs, so the cell holds no met2.
proc aca::leaf::decrow {} {
    variable ::aca::rule
    set name aca_decrow

    set nand3 [aca::leaf::nand3]
    set nand2 [aca::leaf::nand2]
    set nor2 [aca::leaf::nor2]
    set inv [aca::leaf::inv]
    set input_y [dict get $nand2 input_y]
    set output_y [dict get $nand2 output_y]

    # PLACEMENT
    # instance, cell and nets, from the west
    set gates [list select345 $nand3 {L3 L4 L5 N1} nor $nor2 {N1 N2 SEL} select67 $nand2 {L6 L7 N2}]
    foreach line {A NA A0 A1 A2} {
        lappend gates gate$line $nand2 [list $line SEL ${line}GB] inv$line $inv [list ${line}GB ${line}G]
    }
    set x 0
    set base [dict create]
    foreach {instance layout nets} $gates {
        dict set base $instance $x
        set x [expr {$x + [dict get $layout width]}]
    }
    set width $x
    set height [dict get $nand2 height]

    # The pads and the tracks over them, in the cell's um
    set result [dict create cell $name width [aca::snap $width] height [aca::snap $height] \
        input_y $input_y output_y $output_y]
    foreach {instance layout literals} [list select345 $nand3 {3 4 5} select67 $nand2 {6 7}] {
        foreach k $literals gate [dict get $layout gate_x] sd [lrange [dict get $layout sd_x] 1 end] {
            set true [expr {[dict get $base $instance] + $gate}]
            set complement [expr {[dict get $base $instance] + $sd}]
            dict set result literal $k [list [aca::snap $true] [aca::snap $complement]]
        }
    }
    foreach line {A NA A0 A1 A2} {
        set gate_base [dict get $base gate$line]
        set inv_base [dict get $base inv$line]
        dict set result input $line [aca::snap [expr {$gate_base + [lindex [dict get $nand2 gate_x] 0]}]]
        dict set result output ${line}GB [aca::snap [expr {$gate_base + [lindex [dict get $nand2 sd_x] end]}]]
        dict set result output ${line}G [aca::snap [expr {$inv_base + [lindex [dict get $inv sd_x] end]}]]
    }
    foreach pin {VDD VSS} {
        lassign [dict get $nand2 $pin] - y0 - y1
        dict set result $pin [list [aca::snap [expr {$rule(met1_space) / 2.0}]] $y0 \
            [aca::snap [expr {$width - $rule(met1_space) / 2.0}]] $y1]
    }
    dict set result nwell [dict get $nand2 nwell]

    # pin boxes: a literal's on its true track
    set via_half [expr {$rule(via1_area) / 2.0}]
    set pad_half [expr {$via_half + $rule(via1_surround)}]
    set pins [dict create]
    set places {}
    dict for {k tracks} [dict get $result literal] {
        lappend places L$k [lindex $tracks 0] $input_y
    }
    dict for {line x} [dict get $result input] {
        lappend places $line $x $input_y
    }
    dict for {output x} [dict get $result output] {
        lappend places $output $x $output_y
    }
    foreach {pin x y} $places {
        dict set pins $pin [lmap value [list [expr {$x - $via_half}] [expr {$y - $pad_half}] \
            [expr {$x + $via_half}] [expr {$y + $pad_half}]] {aca::snap $value}]
    }
    dict set pins VDD [dict get $result VDD]
    dict set pins VSS [dict get $result VSS]
    dict set result pins $pins

    # A cell drawn before is kept, and only its netlist written again.
    set draw [expr {[lsearch -exact [cellname list allcells] $name] < 0}]
    if {$draw} {
        pushbox
        aca::new_cell $name
    }
    set lines {}
    foreach {instance layout nets} $gates {
        if {$draw} {
            aca::place [dict get $layout cell] $instance [dict get $base $instance] 0
        }
        lappend lines "X$instance [join $nets] VDD VSS [dict get $layout cell]"
    }
    if {$draw} {
        aca::leaf::decrow_wires $result $base $nand3 $nand2 $nor2 $inv
        aca::save_cell $name
        popbox
    }
    set ports {L3 L4 L5 L6 L7 A NA A0 A1 A2 AG AGB NAG NAGB A0G A0GB A1G A1GB A2G A2GB VDD VSS}
    aca::decoder_subckt $name $ports $lines
    return $result
}

# The met1 of the decoder row, in the cell in edit
proc aca::leaf::decrow_wires {result base nand3 nand2 nor2 inv} {
    variable ::aca::rule
    set pad_half [expr {$rule(via1_area) / 2.0 + $rule(via1_surround)}]
    set via_half [expr {$rule(via1_area) / 2.0}]
    set input_y [dict get $result input_y]
    set output_y [dict get $result output_y]
    set lane0 [lindex [dict get $nand2 lane] 0]
    set lane1 [expr {$lane0 + $rule(via1_area)}]

    # literal pads, each across its true and complement tracks
    dict for {k tracks} [dict get $result literal] {
        lassign $tracks true complement
        aca::paint_rect metal1 [expr {$true - $via_half}] [expr {$input_y - $pad_half}] \
            [expr {$complement + $via_half}] [expr {$input_y + $pad_half}]
    }

    # N1 from the NAND3 to the first NOR2 input, N2 back from the NAND2 to the second
    set nor_base [dict get $base nor]
    lassign [dict get $nor2 gate_x] nor_a nor_b
    set nor_a [expr {$nor_base + $nor_a}]
    set nor_b [expr {$nor_base + $nor_b}]
    set n1_from [expr {[dict get $base select345] + [lindex [dict get $nand3 sd_x] end]}]
    set n2_from [expr {[dict get $base select67] + [lindex [dict get $nand2 sd_x] end]}]
    aca::paint_rect metal1 [expr {$n1_from - $via_half}] [expr {$output_y - $pad_half}] \
        [expr {$nor_a + $via_half}] [expr {$output_y + $pad_half}]
    aca::paint_rect metal1 [expr {$nor_b - $via_half}] [expr {$output_y - $pad_half}] \
        [expr {$n2_from + $via_half}] [expr {$output_y + $pad_half}]
    foreach x [list $nor_a $nor_b] {
        aca::paint_rect metal1 [expr {$x - $via_half}] $input_y [expr {$x + $via_half}] $output_y
    }

    # SEL up to a lane over the p devices, and down to each gating NAND2
    set sel_from [expr {$nor_base + [lindex [dict get $nor2 sd_x] 1]}]
    set sel_to [expr {[dict get $base gateA2] + [lindex [dict get $nand2 gate_x] 1]}]
    aca::paint_rect metal1 [expr {$sel_from - $via_half}] $output_y [expr {$sel_from + $via_half}] $lane1
    aca::paint_rect metal1 [expr {$sel_from - $via_half}] $lane0 [expr {$sel_to + $via_half}] $lane1
    foreach line {A NA A0 A1 A2} {
        set x [expr {[dict get $base gate$line] + [lindex [dict get $nand2 gate_x] 1]}]
        aca::paint_rect metal1 [expr {$x - $via_half}] $input_y [expr {$x + $via_half}] $lane1

        # XGB to its inverter
        set from [expr {[dict get $base gate$line] + [lindex [dict get $nand2 sd_x] end]}]
        set to [expr {[dict get $base inv$line] + [lindex [dict get $inv gate_x] 0]}]
        aca::paint_rect metal1 [expr {$from - $via_half}] [expr {$output_y - $pad_half}] \
            [expr {$to + $via_half}] [expr {$output_y + $pad_half}]
        aca::paint_rect metal1 [expr {$to - $via_half}] $input_y [expr {$to + $via_half}] $output_y
    }

    # supply bars across the gaps between the cells
    foreach pin {VDD VSS} {
        aca::paint_rect metal1 {*}[dict get $result $pin]
    }
    dict for {pin box} [dict get $result pins] {
        aca::label_rect $pin metal1 {*}$box
    }
}
