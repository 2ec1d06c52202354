# RC extraction cannot see the p-tap ring around a resistor string, so this check on the
# built layout is its only guard
proc aca::check_guardring {args} {
    variable build
    set opt [aca::options aca::check_guardring {cell "" gds "" netlist "" margin 5 net VSS} $args]
    dict with opt {}
    set me "aca::check_guardring"
    if {![string is double -strict $margin] || $margin <= 0} {
        error "$me: -margin '$margin' must be a positive length in um"
    }

    # SCHEMATIC COUNT
    if {$netlist eq "" || ![file isfile $netlist]} {
        error "$me: no schematic netlist '$netlist'"
    }
    lassign [aca::guardring_resistors $netlist] units dummies
    if {$units == 0} {
        error "$me: $netlist holds no resistor units (XR lines of a kit resistor)"
    }

    # LAYOUT
    if {$gds ne ""} {
        if {![file isfile $gds]} {
            error "$me: no layout $gds"
        }
        gds read $gds
    }
    if {$cell eq "" || [lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$me: no cell '$cell' in the layout"
    }
    select clear
    load $cell -silent
    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    if {$x1 - $x0 <= 1 || $y1 - $y0 <= 1} {
        error "$me: cell $cell is empty"
    }

    # FLAT COPY, SAVED AND READ BACK
    set flat ${cell}_guardring_flat
    if {[lsearch -exact [cellname list allcells] $flat] >= 0} {
        cellname delete $flat
    }
    flatten -dotoplabels $flat
    load $flat -silent
    set folder [file normalize [file join $build check]]
    file mkdir $folder
    file delete [file join $folder $flat.mag] [file join $folder $flat.ext]
    set here [pwd]
    cd $folder
    set failed [catch {save $flat} message]
    cd $here
    if {$failed || ![file isfile [file join $folder $flat.mag]]} {
        error "$me: could not save $flat: $message"
    }
    set tiles [aca::guardring_tiles [file join $folder $flat.mag] \
        {psubdiff psubdiffcont ppolyres xpolycontact}]
    set um [cif scale out]

    # RESISTOR BODIES
    set bodies [aca::guardring_components [aca::guardring_merge [dict get $tiles ppolyres]]]
    set found [llength $bodies]
    if {$found != $units + $dummies} {
        error "$me: $cell has $found resistor bodies; its schematic has $units units and $dummies dummies"
    }
    set resistors [concat [dict get $tiles ppolyres] [dict get $tiles xpolycontact]]
    lassign [aca::guardring_bbox $resistors] rx0 ry0 rx1 ry1
    set grow [expr {round($margin / $um)}]
    set window [list [expr {$rx0 - $grow}] [expr {$ry0 - $grow}] [expr {$rx1 + $grow}] [expr {$ry1 + $grow}]]

    # RING SIDES
    set taps [aca::guardring_merge [concat [dict get $tiles psubdiff] [dict get $tiles psubdiffcont]]]
    set walls {}
    foreach rect $taps {
        set clipped [aca::guardring_clip $rect $window]
        if {$clipped ne ""} {
            lappend walls $clipped
        }
    }
    set missing {}
    foreach side {west east south north} {
        set gap [aca::guardring_side_gap $walls [list $rx0 $ry0 $rx1 $ry1] $side]
        if {$gap ne ""} {
            set axis [expr {$side in {west east} ? "y" : "x"}]
            lappend missing "$side at $axis = [format %.3f [expr {$gap * $um}]] um"
        }
    }
    if {$missing ne {}} {
        error "$me: $cell: no closed ptap ring around the resistors; the ring is open on the [join $missing {, }]"
    }

    # CLOSURE
    set enclosing {}
    foreach component [aca::guardring_components $walls] {
        set reached [aca::guardring_reached $component $window $resistors]
        if {$reached eq ""} {
            lappend enclosing $component
        } else {
            set leak $reached
        }
    }
    if {$enclosing eq {}} {
        lassign [lmap value $leak {expr {$value * $um}}] lx ly
        error "$me: $cell: no closed ptap ring around the resistors; the space outside reaches the resistor at ([format %.3f $lx], [format %.3f $ly]) um"
    }

    # TIE
    # The substrate joins every p-tap, so the contacts of every tap that the ring's own
    # diffusion does not reach are erased before the ring's node is extracted.
    set ring [lindex $enclosing 0]
    set probe [aca::guardring_probe [dict get $tiles psubdiff] $ring]
    set region [aca::guardring_region $taps $ring]
    load $flat -silent
    foreach contact [dict get $tiles psubdiffcont] {
        if {![aca::guardring_inside $contact $region]} {
            lassign $contact x0 y0 x1 y1
            box ${x0}i ${y0}i ${x1}i ${y1}i
            erase psubdiffcont
        }
    }
    lassign $probe px py
    box ${px}i ${py}i [expr {$px + 1}]i [expr {$py + 1}]i
    label GUARDRING_PROBE c psubdiff
    set here [pwd]
    cd $folder
    set failed [catch {extract all} message]
    cd $here
    if {$failed || ![file isfile [file join $folder $flat.ext]]} {
        error "$me: could not extract $flat: $message"
    }
    set names [aca::guardring_node [file join $folder $flat.ext] GUARDRING_PROBE]
    if {$net ni $names} {
        error "$me: $cell: the ptap ring around the resistors is not tied to $net (its node: [join $names {, }])"
    }
    set message "$cell: $found resistors ($units units, $dummies dummies) inside a closed ptap ring of four sides, tied to $net"
    puts "guardring: $message"
    return $message
}

# units and dummies: the XR and XD lines of a kit resistor in a SPICE netlist
proc aca::guardring_resistors {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set units [regexp -all -line -nocase {^XR\d+\s.*\ssky130_fd_pr__res_\S+} $text]
    set dummies [regexp -all -line -nocase {^XD\d+\s.*\ssky130_fd_pr__res_\S+} $text]
    list $units $dummies
}

# {layer {rect ...}} of a saved .mag, in internal units; a file without a section of a
# layer gives an empty list, an unreadable rect line an error
proc aca::guardring_tiles {path layers} {
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        error "aca::check_guardring: $path is not a Magic cell"
    }
    set tiles [dict create]
    foreach layer $layers {
        dict set tiles $layer {}
    }

    # file units to internal units: magscale gives lambda, tech lambda internal units
    set scale 1.0
    lassign [tech lambda] lambda_num lambda_den
    set per_lambda [expr {double($lambda_den) / $lambda_num}]
    set section ""
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^magscale (\d+) (\d+)$} $line -> num den]} {
            set scale [expr {double($num) / $den}]
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        }
        if {$section ni $layers} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            error "aca::check_guardring: $path:$number: '$line' is not a rect of $section"
        }
        set factor [expr {$scale * $per_lambda}]
        dict lappend tiles $section [lmap value [list $x0 $y0 $x1 $y1] {expr {round($value * $factor)}}]
    }
    return $tiles
}

proc aca::guardring_bbox {rects} {
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach rect $rects {
        lassign $rect a0 b0 a1 b1
        set x0 [expr {min($x0, $a0)}]
        set y0 [expr {min($y0, $b0)}]
        set x1 [expr {max($x1, $a1)}]
        set y1 [expr {max($y1, $b1)}]
    }
    list $x0 $y0 $x1 $y1
}

proc aca::guardring_clip {rect window} {
    lassign $rect x0 y0 x1 y1
    lassign $window w0 v0 w1 v1
    set x0 [expr {max($x0, $w0)}]
    set y0 [expr {max($y0, $v0)}]
    set x1 [expr {min($x1, $w1)}]
    set y1 [expr {min($y1, $v1)}]
    if {$x1 <= $x0 || $y1 <= $y0} {
        return ""
    }
    list $x0 $y0 $x1 $y1
}

# Touching intervals of one band merge, then bands of one extent that touch. Both steps
# keep the union, and Magic's tiles of a contact strip come back as one rectangle.
proc aca::guardring_merge {rects} {
    set rows [dict create]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        dict lappend rows "$y0 $y1" [list $x0 $x1]
    }
    set columns [dict create]
    dict for {band intervals} $rows {
        lassign $band y0 y1
        foreach interval [aca::guardring_join $intervals] {
            dict lappend columns $interval [list $y0 $y1]
        }
    }
    set merged {}
    dict for {extent intervals} $columns {
        lassign $extent x0 x1
        foreach interval [aca::guardring_join $intervals] {
            lassign $interval y0 y1
            lappend merged [list $x0 $y0 $x1 $y1]
        }
    }
    return $merged
}

proc aca::guardring_join {intervals} {
    set joined {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval a b
        if {$joined ne {} && $a <= [lindex $joined end 1]} {
            lset joined end 1 [expr {max($b, [lindex $joined end 1])}]
        } else {
            lappend joined [list $a $b]
        }
    }
    return $joined
}

# groups of rectangles that share an edge or overlap; a touch at a corner only does not join
proc aca::guardring_components {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        lappend order [list [lindex $rects $i 0] $i]
    }
    set order [lsort -integer -index 0 $order]
    for {set a 0} {$a < $count} {incr a} {
        set i [lindex $order $a 1]
        lassign [lindex $rects $i] x0 y0 x1 y1
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            set j [lindex $order $b 1]
            lassign [lindex $rects $j] u0 v0 u1 v1
            if {$u0 > $x1} {
                break
            }
            set across [expr {min($x1, $u1) - max($x0, $u0)}]
            set along [expr {min($y1, $v1) - max($y0, $v0)}]
            if {$across >= 0 && $along >= 0 && $across + $along > 0} {
                set root_i [aca::guardring_root parent $i]
                set root_j [aca::guardring_root parent $j]
                set parent($root_i) $root_j
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [aca::guardring_root parent $i] [lindex $rects $i]
    }
    dict values $groups
}

proc aca::guardring_root {arrayName i} {
    upvar $arrayName parent
    while {$parent($i) != $i} {
        set i $parent($i)
    }
    return $i
}

# The first point of a side's span that no p-tap beyond the resistors covers, or "".
# Corners are left to the flood.
proc aca::guardring_side_gap {walls box side} {
    lassign $box x0 y0 x1 y1
    set spans {}
    foreach wall $walls {
        lassign $wall a0 b0 a1 b1
        switch $side {
            west { if {$a1 <= $x0} { lappend spans [list $b0 $b1] } }
            east { if {$a0 >= $x1} { lappend spans [list $b0 $b1] } }
            south { if {$b1 <= $y0} { lappend spans [list $a0 $a1] } }
            north { if {$b0 >= $y1} { lappend spans [list $a0 $a1] } }
        }
    }
    lassign [expr {$side in {west east} ? [list $y0 $y1] : [list $x0 $x1]}] from to
    set reach $from
    foreach span [aca::guardring_join $spans] {
        lassign $span a b
        if {$reach >= $to} {
            break
        }
        if {$a > $reach} {
            return $reach
        }
        set reach [expr {max($reach, $b)}]
    }
    expr {$reach >= $to ? "" : $reach}
}

# A flood of the space from the window's edge, with the given rectangles as walls, on the
# grid of their edges; moves across a corner count, so walls that meet at a point leak.
# Returns a point of the first resistor reached, or "".
proc aca::guardring_reached {walls window resistors} {
    lassign $window w0 v0 w1 v1
    set xs [list $w0 $w1]
    set ys [list $v0 $v1]
    foreach wall $walls {
        lassign $wall x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    foreach wall $walls {
        lassign $wall x0 y0 x1 y1
        for {set i [lsearch -exact -sorted -integer $xs $x0]} {[lindex $xs $i] < $x1} {incr i} {
            for {set j [lsearch -exact -sorted -integer $ys $y0]} {[lindex $ys $j] < $y1} {incr j} {
                set wall_at($i,$j) 1
            }
        }
    }
    set queue {}
    for {set i 0} {$i < $columns} {incr i} {
        foreach j [list 0 [expr {$rows - 1}]] {
            lappend queue [list $i $j]
        }
    }
    for {set j 0} {$j < $rows} {incr j} {
        foreach i [list 0 [expr {$columns - 1}]] {
            lappend queue [list $i $j]
        }
    }
    set head 0
    while {$head < [llength $queue]} {
        lassign [lindex $queue $head] i j
        incr head
        if {[info exists wall_at($i,$j)] || [info exists seen($i,$j)]} {
            continue
        }
        set seen($i,$j) 1
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a >= 0 && $a < $columns && $b >= 0 && $b < $rows && ![info exists seen($a,$b)]} {
                lappend queue [list $a $b]
            }
        }
    }
    foreach resistor $resistors {
        lassign $resistor x0 y0 x1 y1
        set i0 [expr {max(0, [lsearch -bisect -integer $xs $x0])}]
        set j0 [expr {max(0, [lsearch -bisect -integer $ys $y0])}]
        for {set i $i0} {$i < $columns && [lindex $xs $i] < $x1} {incr i} {
            for {set j $j0} {$j < $rows && [lindex $ys $j] < $y1} {incr j} {
                if {[info exists seen($i,$j)]} {
                    return [list $x0 $y0]
                }
            }
        }
    }
    return ""
}

# The rectangles that touch the seeds, directly or through others, found through buckets
# of 20 um
proc aca::guardring_region {rects seeds} {
    set size [expr {round(20 / [cif scale out])}]
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] x0 y0 x1 y1
        for {set bx [expr {$x0 / $size}]} {$bx <= $x1 / $size} {incr bx} {
            for {set by [expr {$y0 / $size}]} {$by <= $y1 / $size} {incr by} {
                lappend bucket($bx,$by) $i
            }
        }
    }
    set queue {}
    for {set i 0} {$i < $count} {incr i} {
        foreach seed $seeds {
            if {[aca::guardring_clip [lindex $rects $i] $seed] ne ""} {
                lappend queue $i
                break
            }
        }
    }
    set head 0
    while {$head < [llength $queue]} {
        set i [lindex $queue $head]
        incr head
        if {[info exists found($i)]} {
            continue
        }
        set found($i) 1
        lassign [lindex $rects $i] x0 y0 x1 y1
        for {set bx [expr {$x0 / $size}]} {$bx <= $x1 / $size} {incr bx} {
            for {set by [expr {$y0 / $size}]} {$by <= $y1 / $size} {incr by} {
                foreach j $bucket($bx,$by) {
                    if {[info exists found($j)]} {
                        continue
                    }
                    lassign [lindex $rects $j] u0 v0 u1 v1
                    set across [expr {min($x1, $u1) - max($x0, $u0)}]
                    set along [expr {min($y1, $v1) - max($y0, $v0)}]
                    if {$across >= 0 && $along >= 0 && $across + $along > 0} {
                        lappend queue $j
                    }
                }
            }
        }
    }
    lmap i [lsort -integer [array names found]] {lindex $rects $i}
}

proc aca::guardring_inside {rect region} {
    lassign $rect x0 y0 x1 y1
    foreach other $region {
        lassign $other a0 b0 a1 b1
        if {$x0 >= $a0 && $y0 >= $b0 && $x1 <= $a1 && $y1 <= $b1} {
            return 1
        }
    }
    return 0
}

# a point of plain p-tap diffusion in the ring, for the probe label
proc aca::guardring_probe {tiles ring} {
    foreach tile $tiles {
        foreach wall $ring {
            set part [aca::guardring_clip $tile $wall]
            if {$part eq ""} {
                continue
            }
            lassign $part x0 y0 x1 y1
            if {$x1 - $x0 >= 2 && $y1 - $y0 >= 2} {
                return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
            }
        }
    }
    error "aca::check_guardring: the ring holds no p-tap diffusion for a probe"
}

# Every name of the node that holds a label: the substrate's or a node's own name, and
# the names that the extractor lists as equivalent
proc aca::guardring_node {path label} {
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set classes {}
    foreach line $lines {
        if {[regexp {^equiv "([^"]+)" "([^"]+)"$} $line -> a b]} {
            set merged [list $a $b]
            set rest {}
            foreach class $classes {
                if {$a in $class || $b in $class} {
                    set merged [lsort -unique [concat $merged $class]]
                } else {
                    lappend rest $class
                }
            }
            set classes [linsert $rest end $merged]
        }
    }
    foreach class $classes {
        if {$label in $class} {
            return [lsearch -all -inline -not -exact $class $label]
        }
    }
    foreach line $lines {
        if {[regexp {^(?:substrate|node) "([^"]+)"} $line -> name] && $name eq $label} {
            return [list $label]
        }
    }
    error "aca::check_guardring: $path holds no node of the label $label"
}
