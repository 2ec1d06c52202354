source [file join [file dirname [info script]] helpers.tcl]
source [file join $aca::root checks guardring.tcl]

# A string of one row of 8 units with one dummy each side and its ring. Each case works on
# a flat copy of it, so that the ring's paint can be cut.
aca::rstring -name gr8 -units 8 -row 8 -dummies 1 -ring ptap
set gr8_netlist [file join $aca::build netlist gr8.spice]
set gr8_box $aca::built(gr8)

proc ring_case {name edits} {
    select clear
    load gr8 -silent
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    flatten -dotoplabels $name
    load $name -silent
    foreach {action layers x0 y0 x1 y1} $edits {
        box values 0 0 0 0
        box ${x0}um ${y0}um ${x1}um ${y1}um
        foreach layer $layers {
            $action $layer
        }
    }
    return $name
}

proc check {cell args} {
    aca::check_guardring -cell $cell -netlist $::gr8_netlist {*}$args
}

# ring edges in um: outer at -1.28 and x_end + 1.28, inner at -0.48 and x_end + 0.48
set x_end [dict get $gr8_box x_end]
set y_end [dict get $gr8_box y_end]
set middle [expr {$x_end / 2}]

test guardring-check-built "the string as built passes" -body {
    check [ring_case gr8_whole {}]
} -result "gr8_whole: 30 resistors (8 units, 22 dummies) inside a closed ptap ring of four sides, tied to VSS"

test guardring-check-segment "a ring with its north segment removed fails" -body {
    aca::rstring -name gr8_three -units 8 -row 8 -dummies 1 -ring ptap
    load gr8_three -silent
    select clear
    select cell ring_n
    delete
    select clear
    check gr8_three
} -returnCodes error -match glob -result "*no closed ptap ring around the resistors; the ring is open on the north*"

test guardring-check-gap "a cut across the north segment fails" -body {
    check [ring_case gr8_gap [list erase {psubdiff psubdiffcont} \
        [expr {$middle - 1}] [expr {$y_end + 0.4}] [expr {$middle + 1}] [expr {$y_end + 1.4}]]]
} -returnCodes error -match glob -result "*the ring is open on the north at *"

test guardring-check-corner "segments that meet only at a corner point fail" -body {
    check [ring_case gr8_corner {erase {psubdiff psubdiffcont} -1.28 -1.28 -0.48 -0.48}]
} -returnCodes error -match glob -result "*the space outside reaches the resistor at*"

test guardring-check-contacts "a ring with no contacts is not tied to VSS" -body {
    check [ring_case gr8_loose [list erase psubdiffcont -2 -2 [expr {$x_end + 2}] [expr {$y_end + 2}]]]
} -returnCodes error -match glob -result "*the ptap ring around the resistors is not tied to VSS*"

# The far tap ties the substrate to VSS. The ring must still fail, since the substrate is
# no tie of the ring.
test guardring-check-substrate "a ring tied only through the substrate to a far tap fails" -body {
    set far [expr {$x_end + 12}]
    check [ring_case gr8_far [list \
        erase psubdiffcont -2 -2 [expr {$x_end + 2}] [expr {$y_end + 2}] \
        paint psubdiff $far 0 [expr {$far + 2}] 0.8 \
        paint psubdiffcont [expr {$far + 0.9}] 0.3 [expr {$far + 1.07}] 0.47 \
        paint locali [expr {$far + 0.8}] 0.2 [expr {$far + 1.2}] 0.6]]
    box values 0 0 0 0
    box [expr {$far + 0.8}]um 0.2um [expr {$far + 1.2}]um 0.6um
    label VSS c locali
    check gr8_far
} -returnCodes error -match glob -result "*not tied to VSS*"

test guardring-check-other-net "a ring tied to another net fails" -body {
    check [ring_case gr8_other {}] -net VDD
} -returnCodes error -match glob -result "*not tied to VDD (its node: VSS)*"

# The window reaches 5 um past the resistors unless told otherwise; a ring whose inner
# edge is 4 um out is inside a window of 4.05 um and outside one of 3.95 um.
test guardring-check-window "a ring just inside the window passes, just outside fails" -body {
    aca::rstring -name gr8_far_ring -units 8 -row 8 -dummies 1 -ring none
    aca::guardring -cell gr8_far_ring -type ptap -space 4.0 -net VSS
    list [string match "*closed ptap ring*" [check gr8_far_ring -margin 4.05]] \
        [catch {check gr8_far_ring -margin 3.95} message] [string match "*open on the west*" $message]
} -result {1 1 1}

test guardring-check-no-ring "a string without a ring fails" -body {
    aca::rstring -name gr8_bare -units 8 -row 8 -dummies 1 -ring none
    check gr8_bare
} -returnCodes error -match glob -result "*no closed ptap ring around the resistors; the ring is open on the west at *, east at *, south at *, north at *"

test guardring-check-count "a schematic with one dummy more than the layout fails" -body {
    set in [open $gr8_netlist]
    set text [read $in]
    close $in
    set path [file join $aca::build netlist gr8_extra.spice]
    set out [open $path w]
    puts $out [string map [list ".ends" "XD99 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=2\n.ends"] $text]
    close $out
    aca::check_guardring -cell [ring_case gr8_count {}] -netlist $path
} -returnCodes error -match glob -result "*gr8_count has 30 resistor bodies; its schematic has 8 units and 23 dummies"

test guardring-check-no-units "a schematic without resistor units fails" -body {
    set path [file join $aca::build netlist gr8_none.spice]
    set out [open $path w]
    puts $out ".subckt gr8 T0 VSS\n.ends"
    close $out
    aca::check_guardring -cell gr8 -netlist $path
} -returnCodes error -match glob -result "*holds no resistor units*"

test guardring-check-empty "an empty cell fails" -body {
    aca::new_cell gr_empty
    check gr_empty
} -returnCodes error -match glob -result "*cell gr_empty is empty"

test guardring-check-missing-cell "a cell that is not in the layout fails" -body {
    check gr_no_such_cell
} -returnCodes error -match glob -result "*no cell 'gr_no_such_cell' in the layout"

test guardring-check-missing-layout "a missing layout file fails" -body {
    check gr8 -gds [file join $aca::build gds no_such_layout.gds]
} -returnCodes error -match glob -result "*no layout *no_such_layout.gds"

test guardring-check-garbled-layout "a layout file that is not GDS fails" -body {
    check gr_not_read -gds [file join $here .. cases guardring_not_gds.txt]
} -returnCodes error -match glob -result "*no cell 'gr_not_read' in the layout"

test guardring-check-missing-netlist "a missing schematic netlist fails" -body {
    aca::check_guardring -cell gr8 -netlist [file join $aca::build netlist no_such.spice]
} -returnCodes error -match glob -result "*no schematic netlist*"

test guardring-check-margin "a margin that is not a positive length fails" -body {
    check gr8 -margin 0
} -returnCodes error -match glob -result "*-margin '0' must be a positive length in um"

test guardring-tiles-garbled "a garbled rect line of a saved cell fails" -body {
    aca::guardring_tiles [file join $here .. cases guardring_garbled.mag] {psubdiff}
} -returnCodes error -match glob -result "*guardring_garbled.mag:5: 'rect 0 0 10' is not a rect of psubdiff"

test guardring-tiles-not-magic "a file that is not a Magic cell fails" -body {
    aca::guardring_tiles [file join $here .. cases function_count.spice] {psubdiff}
} -returnCodes error -match glob -result "*is not a Magic cell"

test guardring-node-missing "an extraction without the probe label fails" -body {
    set path [file join $aca::build check no_probe.ext]
    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out "substrate \"VSS\" 0 0 0 0 m1\nequiv \"VSS\" \"A\""
    close $out
    aca::guardring_node $path GUARDRING_PROBE
} -returnCodes error -match glob -result "*holds no node of the label GUARDRING_PROBE"

test guardring-node-classes "names listed as equivalent in either order join one node" -body {
    set path [file join $aca::build check classes.ext]
    set out [open $path w]
    puts $out "equiv \"A\" \"P\"\nequiv \"B\" \"C\"\nequiv \"VSS\" \"A\"\nequiv \"C\" \"D\""
    close $out
    list [lsort [aca::guardring_node $path P]] [lsort [aca::guardring_node $path D]]
} -result {{A VSS} {B C}}

test guardring-side-gap "a side covered in two touching pieces is closed, with a gap it is open" -body {
    set box {0 0 100 100}
    list [aca::guardring_side_gap {{0 -20 60 -10} {60 -20 120 -10}} $box south] \
        [aca::guardring_side_gap {{60 -20 120 -10} {0 -20 50 -10}} $box south] \
        [aca::guardring_side_gap {{0 -20 50 -10} {60 -20 120 -10}} $box south]
} -result {{} 50 50}
