proc aca::guardring {args} {
    variable rule
    set opt [aca::options aca::guardring {cell "" type ptap space 0.48 net VSS} $args]
    set cell [dict get $opt cell]
    set space [dict get $opt space]
    set type [aca::ring_type [dict get $opt type]]
    if {$cell eq "" || [lsearch -exact [cellname list allcells] $cell] < 0} {
        error "aca::guardring: no cell '$cell' in memory"
    }
    if {![string is double -strict $space] || $space < 0 || ![aca::on_grid $space]} {
        error "aca::guardring: -space '$space' must be a length on the grid"
    }

    load $cell -silent
    select top cell
    set scale [cif scale out]
    set internal [box values]
    select clear

    # Magic gives an empty cell a box of one internal unit
    lassign $internal x0 y0 x1 y1
    if {$x1 - $x0 <= 1 || $y1 - $y0 <= 1} {
        error "aca::guardring: cell $cell is empty"
    }
    lassign [lmap value $internal {aca::snap [expr {$value * $scale}]}] x0 y0 x1 y1
    set width $rule(ring_width)
    set in_x0 [expr {$x0 - $space}]
    set in_y0 [expr {$y0 - $space}]
    set in_x1 [expr {$x1 + $space}]
    set in_y1 [expr {$y1 + $space}]
    set out_x0 [expr {$in_x0 - $width}]
    set out_y0 [expr {$in_y0 - $width}]
    set out_x1 [expr {$in_x1 + $width}]
    set out_y1 [expr {$in_y1 + $width}]

    # segments, drawn inside the cell around what it holds
    set across [expr {$out_x1 - $out_x0}]
    set along [expr {$in_y1 - $in_y0}]
    set horizontal [aca::leaf::ringseg $type $across h]
    set vertical [aca::leaf::ringseg $type $along v]
    load $cell -silent
    aca::place $horizontal ring_s $out_x0 $out_y0
    aca::place $horizontal ring_n $out_x0 $in_y1
    aca::place $vertical ring_w $out_x0 $in_y0
    aca::place $vertical ring_e $in_x1 $in_y0

    aca::label_rect [dict get $opt net] metal1 $out_x0 $out_y0 [expr {$out_x0 + $width}] [expr {$out_y0 + $width}]
    lmap value [list $out_x0 $out_y0 $out_x1 $out_y1] {aca::snap $value}
}
