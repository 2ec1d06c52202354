source [file join [file dirname [info script]] helpers.tcl]

# The full DRC, netgen and level checks live in the decoder's test file. Run alone, this
# file loads them with the decoder's own cases skipped.
if {[info commands decoder_lvs_cell] eq ""} {
    set predecoder_skip [configure -skip]
    configure -skip decoder-*
    source [file join [file dirname [info script]] decoder.test]
    configure -skip $predecoder_skip
}

set predecoder_lines {
    B 10.12  NB 10.96  S 35.64  NS 36.48  VDD {51.59 105.5}  VSS {52.43 106.34}
    DL3 {59.82 95.0}  NDL3 {60.24 95.84}  DL4 {60.66 96.68}  NDL4 {61.08 97.52}
    DL5 {61.5 98.36}  NDL5 {61.92 99.2}  DL6 {65.70 100.04}  NDL6 {66.12 100.88}
    DL7 {66.54 101.72}  NDL7 {66.96 102.56}  A 68.22  NA 72.42  A0 76.62  A1 80.82  A2 85.02
}

proc predecoder_build {name {width 130} {lines ""}} {
    if {$lines eq ""} {
        set lines $::predecoder_lines
    }
    aca::predecoder -name $name -width $width -lines $lines
}

# The example with one net's first x moved
proc predecoder_moved {net x} {
    set lines $::predecoder_lines
    dict set lines $net [lreplace [dict get $lines $net] 0 0 $x]
    return $lines
}

# Levels of the outputs for D0..D7 = bits, as 0 and 1
proc predecoder_expected {code} {
    lassign [lmap k {0 1 2} {expr {($code >> $k) & 1}}] c b a
    set s [expr {$b ^ $c}]
    set levels [dict create B $b NB [expr {!$b}] S $s NS [expr {!$s}] A $a NA [expr {!$a}] \
        A0 [expr {!$a && !($b && $c)}] A1 [expr {$a ^ ($b && $c)}] A2 [expr {$a && $b && $c}]]
    foreach k {3 4 5 6 7} {
        set bit [expr {($code >> $k) & 1}]
        dict set levels DL$k $bit
        dict set levels NDL$k [expr {!$bit}]
    }
    return $levels
}

# The eight codes of D0..D2, each with D3..D7 at a pattern and then at its complement.
# D3..D7 follow c, b, a, c xor b and b xor a, so that no two of DL3..NDL7 read the same
# over the codes and a driver on the wrong bit shows.
proc predecoder_codes {} {
    set codes {}
    foreach flip {0 0x1f} {
        for {set local 0} {$local < 8} {incr local} {
            lassign [lmap k {0 1 2} {expr {($local >> $k) & 1}}] c b a
            set upper [expr {($c | $b << 1 | $a << 2 | ($c ^ $b) << 3 | ($b ^ $a) << 4) ^ $flip}]
            lappend codes [expr {$local | $upper << 3}]
        }
    }
    return $codes
}

# One copy of the cell, its inputs set to each code in turn before an operating point.
# A copy a code would cost ngspice minutes to expand.
proc predecoder_deck {cell netlist codes} {
    set deck [list "* predecoder function" \
        ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice\" tt" \
        ".include \"$netlist\"" "vdd VDD 0 1.8" "vss VSS 0 0"]
    foreach k {0 1 2 3 4 5 6 7} {
        lappend deck "vd$k D$k 0 0"
    }
    lappend deck "xdut [aca::predecoder_ports] $cell" .control
    set index 0
    foreach code $codes {
        foreach k {0 1 2 3 4 5 6 7} {
            lappend deck "alter vd$k dc = [expr {($code >> $k) & 1 ? 1.8 : 0}]"
        }
        lappend deck op "echo case $index"
        foreach output [dict keys [predecoder_expected $code]] {
            lappend deck "print v([string tolower $output])"
        }
        incr index
    }
    join [concat $deck .endc .end] \n
}

# ngspice's printed values after each "case N" line: N -> node -> volts
proc predecoder_read_cases {text} {
    set cases [dict create]
    set index ""
    set block ""
    foreach line [concat [split $text \n] [list "case end"]] {
        if {[regexp {^case (\S+)$} $line -> next]} {
            if {$index ne ""} {
                dict set cases $index [decoder_read_op $block]
            }
            set index $next
            set block ""
        } else {
            append block $line \n
        }
    }
    return $cases
}

# The outputs that are not at their level
proc predecoder_function_check {codes cases} {
    set wrong {}
    set index 0
    foreach code $codes {
        dict for {output want} [predecoder_expected $code] {
            set node [string tolower $output]
            if {![dict exists $cases $index $node]} {
                lappend wrong "code $code: no value of $output"
            } elseif {[catch {decoder_level [dict get $cases $index $node] 1.8} level] || $level != $want} {
                lappend wrong "code $code: $output at [dict get $cases $index $node] V"
            }
        }
        incr index
    }
    return $wrong
}

# Paint and labels of a saved cell, in um: {layer x0 y0 x1 y1} lists
proc predecoder_mag {cell} {
    set path [file join $aca::build mag $cell.mag]
    if {![file isfile $path]} {
        error "no layout $path"
    }
    set scale 0.005
    set layer ""
    set rects {}
    set labels {}
    foreach line [split [decoder_read $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            if {$layer ne "checkpaint"} {
                lappend rects [list $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {aca::snap [expr {$v * $scale}]}]]
            }
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> label x0 y0 x1 y1 name]} {
            lappend labels [list $name $label {*}[lmap v [list $x0 $y0 $x1 $y1] {aca::snap [expr {$v * $scale}]}]]
        } elseif {[regexp {^rlabel } $line]} {
            error "$path: unread label line '$line'"
        }
    }
    if {[llength $rects] == 0} {
        error "$path holds no paint"
    }
    dict create rects $rects labels $labels
}

# Ports of the cell that are not labelled as they should be: an input on met2 at the
# bottom edge, an output on met2 at the top edge over each x with met2 reaching that
# edge, a supply on met1
proc predecoder_port_check {cell layout lines} {
    set mag [predecoder_mag $cell]
    set height [dict get $layout height]
    set wrong {}
    foreach port [aca::predecoder_ports] {
        set found [lsearch -all -inline -index 0 [dict get $mag labels] $port]
        if {$port in {VDD VSS}} {
            if {[lsearch -index 1 $found metal1] < 0} {
                lappend wrong "$port has no label on metal1"
            }
        } elseif {[dict exists [dict get $layout pins] $port]} {
            lassign [dict get $layout pins $port] x0 y0 x1
            if {[lsearch -exact $found [list $port metal2 $x0 0.000 $x1 0.280]] < 0} {
                lappend wrong "$port has no label on its stub at the bottom edge"
            }
        } else {
            foreach x [dict get $lines $port] {
                set x0 [aca::snap $x]
                set x1 [aca::snap [expr {$x + 0.28}]]
                if {[lsearch -exact $found [list $port metal2 $x0 [aca::snap [expr {$height - 0.28}]] $x1 [aca::snap $height]]] < 0} {
                    lappend wrong "$port has no label on its stub at $x"
                }
                set reaches 0
                foreach rect [dict get $mag rects] {
                    lassign $rect layer r0 - r1 top
                    if {$layer eq "metal2" && $r0 <= $x0 && $r1 >= $x1 && $top == $height} {
                        set reaches 1
                    }
                }
                if {!$reaches} {
                    lappend wrong "the stub of $port at $x does not reach the top edge"
                }
            }
        }
    }
    return $wrong
}

# Paint within the clearance of the top edge other than the lines' own met2
proc predecoder_top_check {cell layout lines} {
    set mag [predecoder_mag $cell]
    set limit [expr {[dict get $layout height] - $aca::rule(top_clearance)}]
    set columns {}
    dict for {net xs} $lines {
        foreach x $xs {
            lappend columns [aca::snap $x]
        }
    }
    set wrong {}
    foreach rect [dict get $mag rects] {
        lassign $rect layer x0 y0 x1 y1
        if {$y1 > $limit + 1e-6 && !($layer eq "metal2" && $x0 in $columns
                                       && abs($x1 - $x0 - 0.28) < 1e-6)} {
            lappend wrong $rect
        }
    }
    return $wrong
}

proc predecoder_bbox {cell} {
    select clear
    load $cell -silent
    select top cell
    set scale [cif scale out]
    set box [lmap value [box values] {aca::snap [expr {$value * $scale}]}]
    select clear
    return $box
}

# BUILD

test predecoder-drc "the predecoder is DRC clean in Magic's full rules, latch-up included" -body {
    decoder_full_drc [dict get [predecoder_build pre_drc] cell]
} -result {}

test predecoder-lvs "netgen matches the extracted predecoder to its written netlist" -body {
    set cell [dict get [predecoder_build pre_lvs] cell]
    decoder_lvs_cell $cell [file join $aca::build netlist $cell.spice] $cell
} -result "Circuits match uniquely."

test predecoder-function "ngspice: every output at its level for each code of D0..D2, with D3..D7 at both levels" -body {
    set cell [dict get [predecoder_build pre_function] cell]
    set netlist [file normalize [file join $aca::build netlist $cell.spice]]
    set codes [predecoder_codes]
    set deck [decoder_write predecoder_function.sp [predecoder_deck $cell $netlist $codes]\n]
    catch {exec ngspice -b $deck 2>@1} text
    list [llength $codes] [predecoder_function_check $codes [predecoder_read_cases [string tolower $text]]]
} -result {16 {}}

test predecoder-ports "every port is labelled on metal, each output on its stub at each x" -body {
    set layout [predecoder_build pre_ports]
    predecoder_port_check [dict get $layout cell] $layout $::predecoder_lines
} -result {}

test predecoder-edges "the cell fills its width and height, the inputs reach y = 0 and only the lines come near the top" -body {
    set layout [predecoder_build pre_edges]
    set cell [dict get $layout cell]
    set bottoms [lsort -unique [lmap {pin box} [dict get $layout pins] {lindex $box 1}]]
    list [expr {[predecoder_bbox $cell] eq [list 0.000 0.000 130.000 [dict get $layout height]]}] \
        [dict keys [dict get $layout pins]] $bottoms [predecoder_top_check $cell $layout $::predecoder_lines]
} -result {1 {D0 D1 D2 D3 D4 D5 D6 D7} 0.000 {}}

# The leaves' common size in cell names, as n1p00_p2p00
proc predecoder_size {} {
    string cat n [aca::tgate_tag $aca::rule(predecoder_wn)] _p [aca::tgate_tag $aca::rule(predecoder_wp)]
}

test predecoder-netlist "the file holds every subcircuit that the cell places, the ports in order and no m=" -body {
    set cell [dict get [predecoder_build pre_netlist] cell]
    set path [file join $aca::build netlist $cell.spice]
    set cells [decoder_parse $path]
    set missing {}
    set types {}
    foreach instance [lindex [dict get $cells $cell] 1] {
        set model [lindex $instance 2]
        dict set types $model 1
        if {![dict exists $cells $model]} {
            lappend missing $model
        }
    }
    list $missing [lindex [dict get $cells $cell] 0] [regexp {\ym=|mult=} [decoder_read $path]] \
        [expr {[lsort [dict keys $types]] eq [lmap type {inv nand2 nand3} {string cat aca_${type}_ [predecoder_size]}]}]
} -result [list {} [aca::predecoder_ports] 0 1]

test predecoder-drivers "each output is driven by as many leaf inverters in parallel as its width in the driver table needs" -body {
    set cell [dict get [predecoder_build pre_drivers] cell]
    set cells [decoder_parse [file join $aca::build netlist $cell.spice]]
    set count [dict create]
    foreach instance [lindex [dict get $cells $cell] 1] {
        lassign $instance name nets model
        set output [lindex $nets end-2]
        if {$output in [aca::predecoder_line_nets]} {
            dict lappend count $output "[lindex $nets 0] $model"
        }
    }
    set wrong {}
    foreach {output input wn} $aca::predecoder_drivers {
        set wanted [lrepeat [expr {round($wn / $aca::rule(predecoder_wn))}] "$input aca_inv_[predecoder_size]"]
        if {![dict exists $count $output] || [dict get $count $output] ne $wanted} {
            lappend wrong $output
        }
    }
    list [lsort [dict keys $count]] $wrong
} -result [list [lsort [lrange [aca::predecoder_line_nets] 0 end-2]] {}]

# The line nets in turn at the least spacing from x = 0.5 um up to last, so that every
# driver stands under other nets' lines and spacers must keep the tracks in order
proc predecoder_interleaved {last} {
    set nets [aca::predecoder_line_nets]
    set lines {}
    for {set i 0} {0.5 + 0.42 * $i <= $last + 1e-6} {incr i} {
        dict lappend lines [lindex $nets [expr {$i % [llength $nets]}]] [aca::snap [expr {0.5 + 0.42 * $i}]]
    }
    return $lines
}

# The width that the row asks for when it does not fit, from its error
proc predecoder_need {name width lines} {
    if {![catch {predecoder_build $name $width $lines} message]} {
        error "the row fits in $width um"
    }
    if {![regexp {the row needs ([0-9.]+) um} $message -> need]} {
        error "no width needed in '$message'"
    }
    return $need
}

test predecoder-dense-need "lines over the drivers move leaves east, so the row needs more than its leaves' width" -body {
    set packed 0
    foreach group [aca::predecoder_groups $::predecoder_lines] {
        foreach leaf [lindex $group 1] {
            set layout [aca::leaf::[lindex $leaf 1] $aca::rule(predecoder_wn) $aca::rule(predecoder_wp)]
            set packed [expr {$packed + [dict get $layout width]}]
        }
    }

    # lines over nine tenths of the packed row, which then cannot fit under them
    set width [aca::snap [expr {0.9 * $packed}]]
    set lines [predecoder_interleaved [expr {$width - 0.28}]]
    expr {[predecoder_need pre_dense_need $width $lines] > $packed + 0.5}
} -result 1

test predecoder-dense-drc "the predecoder under densely packed lines is DRC clean" -body {
    decoder_full_drc [dict get [predecoder_build pre_dense_drc 130 [predecoder_interleaved 129.72]] cell]
} -result {}

test predecoder-dense-lvs "the predecoder under densely packed lines matches its netlist" -body {
    set cell [dict get [predecoder_build pre_dense_lvs 130 [predecoder_interleaved 129.72]] cell]
    decoder_lvs_cell $cell [file join $aca::build netlist $cell.spice] $cell
} -result "Circuits match uniquely."

# LIMITS

test predecoder-spacing-limit "lines 0.42 um apart build DRC clean" -body {
    decoder_full_drc [dict get [predecoder_build pre_spacing 130 [predecoder_moved NB 10.54]] cell]
} -result {}

test predecoder-width-limit "a line ending on the east edge builds DRC clean" -body {
    decoder_full_drc [dict get [predecoder_build pre_east 130 [predecoder_moved A2 129.72]] cell]
} -result {}

test predecoder-west-limit "a line on the west edge builds DRC clean" -body {
    decoder_full_drc [dict get [predecoder_build pre_west 130 [predecoder_moved B 0]] cell]
} -result {}

test predecoder-row-limit "the row builds in exactly the width it needs, and not 5 nm less" -body {
    set lines [predecoder_interleaved 49.72]
    set need [predecoder_need pre_row_need 50 $lines]
    list [expr {[dict get [predecoder_build pre_row_fit $need $lines] width] == $need}] \
        [catch {predecoder_build pre_row_short [aca::snap [expr {$need - 0.005}]] $lines} message] $message
} -match glob -result {1 1 {aca::predecoder: the row needs * um, more than the * um -width}}

test predecoder-need "the width check of the tests fails on a row that fits and on another error" -body {
    list [catch {predecoder_need pre_need_fits 130 $::predecoder_lines} message] $message \
        [catch {predecoder_need pre_need_other 130 [dict remove $::predecoder_lines A]} message] $message
} -result {1 {the row fits in 130 um} 1 {no width needed in 'aca::predecoder: -lines has no x for A'}}

# ERRORS

foreach {case lines message} [list \
    unknown [dict replace $predecoder_lines A3 90] \
        "aca::predecoder: -lines names A3, which is no line of the predecoder (known: [aca::predecoder_line_nets])" \
    missing [dict remove $predecoder_lines NS] "aca::predecoder: -lines has no x for NS" \
    grid [predecoder_moved S 35.642] "aca::predecoder: the line of S at 35.642 um is off the 0.005 um grid" \
    close [predecoder_moved NB 10.53] \
        "aca::predecoder: the lines of B at 10.12 and NB at 10.53 um are 0.41 um apart, under 0.42 um" \
    close-reversed [predecoder_moved B 11.37] \
        "aca::predecoder: the lines of NB at 10.96 and B at 11.37 um are 0.41 um apart, under 0.42 um" \
    same-net [predecoder_moved DL3 94.59] \
        "aca::predecoder: the lines of DL3 at 94.59 and DL3 at 95 um are 0.41 um apart, under 0.42 um" \
    east [predecoder_moved A2 129.725] "aca::predecoder: the line of A2 at 129.725 um does not fit in the 130 um width" \
    west [predecoder_moved B -0.005] "aca::predecoder: the line of B at -0.005 um does not fit in the 130 um width" \
    garbled [predecoder_moved A 68.2um] "aca::predecoder: the line of A at '68.2um' is not an x in um" \
    empty [dict replace $predecoder_lines A {}] "aca::predecoder: -lines gives A no x" \
    twice [concat $predecoder_lines {A 90}] "aca::predecoder: -lines names A twice" \
    odd [concat $predecoder_lines A] "aca::predecoder: -lines must pair each net with its x list" \
] {
    test predecoder-refuse-$case "lines that are $case are refused" -body {
        predecoder_build pre_refuse 130 $lines
    } -returnCodes error -result $message
}

foreach {case call message} {
    option {-name pre_option -width 130 -lines {} -rows 2} "aca::predecoder: unknown option -rows (known: name width lines)"
    no-lines {-name pre_nolines -width 130} "aca::predecoder: -lines is required"
    no-width {-name pre_nowidth -lines {B 1}} "aca::predecoder: -width is required"
    width-garbled {-name pre_wide -width 130um -lines {B 1}} "aca::predecoder: -width '130um' is not a length in um"
    width-grid {-name pre_wide -width 130.002 -lines {B 1}} "aca::predecoder: -width 130.002 um is not a positive length on the 0.005 um grid"
    name {-name {two words} -width 130 -lines {B 1}} "aca::predecoder: -name 'two words' is not a cell name of letters, digits and _"
} {
    test predecoder-refuse-$case "aca::predecoder $call is refused" -body {
        aca::predecoder {*}$call
    } -returnCodes error -result $message
}

# CHECKS OF THE CHECKS

test predecoder-function-check "the function check flags a missing case or output and one at the wrong level" -body {
    set text "case 0\n"
    dict for {output level} [predecoder_expected 5] {
        append text "v([string tolower $output]) = [expr {$level ? 1.8 : 0}]\n"
    }
    set cases [predecoder_read_cases $text]
    list [predecoder_function_check 5 $cases] \
        [llength [predecoder_function_check 5 [predecoder_read_cases "case 0\nv(b) = 0\n"]]] \
        [llength [predecoder_function_check {5 5} $cases]] \
        [predecoder_function_check 5 [dict replace $cases 0 [dict remove [dict get $cases 0] a1]]] \
        [predecoder_function_check 5 [dict replace $cases 0 [dict replace [dict get $cases 0] s 0]]] \
        [predecoder_function_check 5 [dict replace $cases 0 [dict replace [dict get $cases 0] ns 0.9]]]
} -result {{} 18 19 {{code 5: no value of A1}} {{code 5: S at 0 V}} {{code 5: NS at 0.9 V}}}

test predecoder-read-cases "the case reader fails on a garbled value" -body {
    predecoder_read_cases "case 0\nv(b) = 1.8V\n"
} -returnCodes error -result "ngspice printed '1.8V' for b"

test predecoder-expected "the expected levels follow the array's table for codes 3 and 7" -body {
    list [dict filter [predecoder_expected 3] key A* NA S NS] [dict filter [predecoder_expected 7] key A* NA S NS]
} -result {{S 0 NS 1 A 0 NA 1 A0 0 A1 1 A2 0} {S 0 NS 1 A 1 NA 0 A0 0 A1 0 A2 1}}

test predecoder-mag-missing "the layout reader fails without a layout and on an unread label" -body {
    set path [file join $aca::build mag pre_garbled.mag]
    set out [open $path w]
    puts $out "magic\n<< metal2 >>\nrect 0 0 56 56\n<< labels >>\nrlabel metal2 0 0 56 56 D0\n<< end >>"
    close $out
    list [catch {predecoder_mag no_such_cell} message] $message [catch {predecoder_mag pre_garbled} message] $message
} -match glob -result {1 {no layout *no_such_cell.mag} 1 {*: unread label line 'rlabel metal2 0 0 56 56 D0'}}

test predecoder-port-check "the port check flags a stub that stops short of the top edge and a missing label" -body {
    set layout [predecoder_build pre_short_stub]
    set cell [dict get $layout cell]
    set x 72.42
    set height [dict get $layout height]
    select clear
    load $cell -silent
    box values 0 0 0 0
    box ${x}um [expr {$height - 0.1}]um [expr {$x + 0.28}]um ${height}um
    erase metal2
    lassign [dict get $layout pins D0] x0 - x1
    box values 0 0 0 0
    box ${x0}um 0um ${x1}um 0.28um
    erase labels
    aca::save_cell $cell
    predecoder_port_check $cell $layout $::predecoder_lines
} -result {{D0 has no label on its stub at the bottom edge} {NA has no label on its stub at 72.42} {the stub of NA at 72.42 does not reach the top edge}}

test predecoder-top-check "the top check flags met3 within the clearance of the top edge" -body {
    set layout [predecoder_build pre_top_met3]
    set cell [dict get $layout cell]
    set height [dict get $layout height]
    select clear
    load $cell -silent
    aca::paint_rect metal3 20 [expr {$height - 0.345}] 21 [expr {$height - 0.015}]
    aca::save_cell $cell
    set wanted [list metal3 20.000 [aca::snap [expr {$height - 0.345}]] 21.000 [aca::snap [expr {$height - 0.015}]]]
    expr {[predecoder_top_check $cell $layout $::predecoder_lines] eq [list $wanted]}
} -result 1

test predecoder-free-x "a tap takes the nearest free x, on the east or on the west" -body {
    list [aca::predecoder_free_x test VDD 10.0 0 100 9.9 0.42] \
        [aca::predecoder_free_x test VDD 10.0 0 100 10.1 0.42] \
        [catch {aca::predecoder_free_x test VDD 10.0 9.8 10.2 10.0 0.42} message] $message
} -result {10.320 9.680 1 {test: no room on the rail for a VDD tap near 10.0 um}}

test predecoder-tracks "a net's track lies over the tracks of the nets that must lie under it" -body {
    list [aca::predecoder_tracks test {P {0 1} Q {5 6} R {0.5 2}} {P Q}] \
        [aca::predecoder_tracks test {P {0 1} Q {5 6} R {0.5 2}} {Q P}]
} -result {{R 0 Q 0 P 1} {P 0 R 1 Q 1}}

test predecoder-tracks-loop "two nets that must each lie under the other are refused by name" -body {
    aca::predecoder_tracks test {P {0 1} Q {5 6}} {P Q Q P}
} -returnCodes error -result "test: a line of P and a riser of Q stand too close to place either track over the other"

test predecoder-spans "a track is stretched to the kit's least met3 area, and a longer one is not" -body {
    list [aca::predecoder_spans {N 10}] [aca::predecoder_spans {N {10 10.42}}]
} -result {{N {9.775 10.505}} {N {9.975 10.725}}}

test predecoder-clusters "verticals less than a step apart share one via, a step apart they do not" -body {
    aca::predecoder_clusters {20 10.3 10 10.72} 0.42
} -result {{10 10.3} {10.72 10.72} {20 20}}

test predecoder-codes "each code of D0..D2 is run with every bit of D3..D7 at both levels" -body {
    set codes [predecoder_codes]
    set seen {}
    foreach code $codes {
        for {set k 3} {$k < 8} {incr k} {
            dict set seen "[expr {$code & 7}] $k [expr {($code >> $k) & 1}]" 1
        }
    }
    list [llength $codes] [llength [lsort -unique $codes]] [dict size $seen]
} -result {16 16 80}
