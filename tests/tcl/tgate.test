source [file join [file dirname [info script]] helpers.tcl]

# Rule messages of Magic's full DRC with their error counts, as a dict
proc tgate_full_drc {cell} {
    set style [drc list style]
    drc style drc(full)
    set failed [catch {
        select clear
        load $cell -silent
        select top cell
        box grow c 2um
        drc check
        drc catchup
        list [drc listall why] [drc list count total]
    } found options]
    drc style $style
    select clear
    if {$failed} {
        return -options $options $found
    }
    lassign $found why count
    if {$why eq "" && $count ne "" && $count > 0} {
        error "Magic counts $count DRC errors in $cell but names none"
    }
    set result {}
    foreach {message boxes} $why {
        dict incr result $message [llength $boxes]
    }
    return $result
}

set tgate_latchup {N-diff distance to P-tap must be < 15.0um (LU.2)}

# The cells beside a p-tap strip, as the parent row will give them
proc tgate_row {name cells} {
    set x 0
    set layouts {}
    foreach cell $cells {
        lappend layouts [aca::tgate {*}$cell]
    }
    aca::new_cell $name
    for {set k 0} {$k < [llength $layouts]} {incr k} {
        set layout [lindex $layouts $k]
        aca::place [dict get $layout cell] tg$k $x 0
        set x [expr {$x + [dict get $layout width]}]
    }
    set tap [aca::leaf::ringseg ptap $x h]
    load $name -silent
    aca::place $tap tap 0 -1.0
    aca::save_cell $name
    return $name
}

# netgen's final verdict on an extracted and a written netlist of one cell
proc tgate_lvs_result {cell extracted written} {
    foreach path [list $extracted $written] {
        if {![file isfile $path]} {
            error "no netlist $path"
        }
    }
    set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    set report [file normalize [file join $aca::build extract ${cell}_lvs.out]]
    file delete $report
    exec -ignorestderr netgen -batch lvs "$extracted $cell" "$written $cell" $setup $report
    set in [open $report]
    set text [read $in]
    close $in
    set finals [regexp -all -inline -line {^Final result: (.*)$} $text]
    if {[llength $finals] != 2} {
        error "netgen gave no single final result for $cell"
    }
    set verdict [lindex $finals 1]
    if {[string match "*Property errors were found*" $text]} {
        append verdict " Property errors were found."
    }
    return $verdict
}

proc tgate_lvs {cell} {
    extract_flat $cell
    tgate_lvs_result $cell [file normalize [file join $aca::build extract ${cell}_flat.spice]] \
        [file normalize [file join $aca::build netlist $cell.spice]]
}

# Bounding box size of a cell in um
proc tgate_size {cell} {
    select clear
    load $cell -silent
    select top cell
    set scale [cif scale out]
    lassign [box values] x0 y0 x1 y1
    select clear
    list [aca::snap [expr {($x1 - $x0) * $scale}]] [aca::snap [expr {($y1 - $y0) * $scale}]]
}

proc tgate_read {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# FOUR SWITCHES

foreach {case call n p} {
    svt {-wn 1.0 -wp 2.0 -l 0.15}
        {1 sky130_fd_pr__nfet_01v8 1 0.15} {1 sky130_fd_pr__pfet_01v8 2 0.15}
    lvt {-vt lvt -wn 1.0 -wp 2.0 -lp 0.35}
        {1 sky130_fd_pr__nfet_01v8_lvt 1 0.15} {1 sky130_fd_pr__pfet_01v8_lvt 2 0.35}
    lvt-long {-vt lvt -lp 1.0 -wn 1 -wp 6}
        {1 sky130_fd_pr__nfet_01v8_lvt 1 0.15} {1 sky130_fd_pr__pfet_01v8_lvt 6 1}
    lvt-fingers {-vt lvt -fingers 4 -wn 4 -wp 8}
        {4 sky130_fd_pr__nfet_01v8_lvt 1 0.15} {4 sky130_fd_pr__pfet_01v8_lvt 2 0.35}
} {
    test tgate-$case-drc "$case: DRC clean beside a p-tap; alone, full DRC flags only the latch-up rule" -body {
        set cell [dict get [aca::tgate {*}$call] cell]
        set row [tgate_row row_$case [list $call]]
        list [dict keys [tgate_full_drc $cell]] [tgate_full_drc $row]
    } -result [list [list $tgate_latchup] {}]

    test tgate-$case-devices "$case: the flat extraction holds exactly the drawn devices" -body {
        set spice [extract_flat [dict get [aca::tgate {*}$call] cell]]
        set counts {}
        foreach device [list $n $p] {
            lassign $device fingers model w l
            lappend counts [count_matches "^X\\S+ \\S+ \\S+ \\S+ \\S+ $model .* w=$w l=$l\$" $spice]
        }
        lappend counts [count_matches {^X} $spice]
    } -result [list [lindex $n 0] [lindex $p 0] [expr {[lindex $n 0] + [lindex $p 0]}]]

    test tgate-$case-lvs "$case: netgen matches the extraction to the written netlist" -body {
        tgate_lvs [dict get [aca::tgate {*}$call] cell]
    } -result "Circuits match uniquely."
}

test tgate-sizes "cell sizes of the four switches, as returned and as Magic sees them" -body {
    lmap call {
        {-wn 1.0 -wp 2.0 -l 0.15}
        {-vt lvt -wn 1.0 -wp 2.0 -lp 0.35}
        {-vt lvt -lp 1.0 -wn 1 -wp 6}
        {-vt lvt -fingers 4 -wn 4 -wp 8}
    } {
        set layout [aca::tgate {*}$call]
        set magic [tgate_size [dict get $layout cell]]
        list [dict get $layout width] [dict get $layout height] {*}$magic
    }
} -result {{1.040 5.005 1.040 5.005} {1.240 5.005 1.240 5.005} {1.890 9.005 1.890 9.005} {3.130 5.005 3.130 5.005}}

# ABUTMENT

foreach {case call} {
    svt {-wn 1.0 -wp 2.0 -l 0.15}
    lvt {-vt lvt -wn 1.0 -wp 2.0 -lp 0.35}
    lvt-fingers {-vt lvt -fingers 4 -wn 4 -wp 8}
} {
    test tgate-abut-$case "two $case cells abutted at the cell width are DRC clean" -body {
        set row [tgate_row abut_$case [list $call $call]]
        list [drc_count $row] [tgate_full_drc $row]
    } -result {0 {}}
}

test tgate-abut-mixed "an svt and an lvt cell abutted are DRC clean in both orders" -body {
    set svt {-wn 1.0 -wp 2.0 -l 0.15}
    set lvt {-vt lvt -wn 1.0 -wp 2.0 -lp 0.35}
    list [tgate_full_drc [tgate_row abut_svt_lvt [list $svt $lvt]]] \
        [tgate_full_drc [tgate_row abut_lvt_svt [list $lvt $svt]]]
} -result {{} {}}

# RETURNED DICT

test tgate-dict "the dict holds the cell, five met1 pins inside the cell, the frame, width and height" -body {
    set layout [aca::tgate -vt lvt -wn 1.0 -wp 2.0]
    set width [dict get $layout width]
    set height [dict get $layout height]
    set checks {}
    foreach pin {A B G GB VDD} {
        lassign [dict get $layout $pin] x0 y0 x1 y1
        lappend checks [expr {min($x1 - $x0, $y1 - $y0) >= $aca::rule(met1_min)
            && $x0 >= 0 && $y0 >= 0 && $x1 <= $width && $y1 <= $height}]
    }
    list [lsort [dict keys $layout]] $checks
} -result {{A B G GB VDD cell frame height width} {1 1 1 1 1}}

test tgate-pins "each pin box is labelled on met1 with its own name" -body {
    set layout [aca::tgate -wn 1.0 -wp 2.0 -l 0.15]
    load [dict get $layout cell] -silent
    set found {}
    foreach pin {A B G GB VDD} {
        lassign [dict get $layout $pin] x0 y0 x1 y1
        box values 0 0 0 0
        box ${x0}um ${y0}um ${x1}um ${y1}um
        select clear
        select area label
        lappend found [lsort [lmap label [lindex [what -list] 1] {lindex $label 0}]]
        select clear
    }
    return $found
} -result {A B G GB VDD}

test tgate-name-lvt "the default name carries every parameter, and low-Vt lp defaults to 0.35" -body {
    dict get [aca::tgate -vt lvt -wn 1.0 -wp 2.0 -l 0.15] cell
} -result aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1

test tgate-name-svt "for standard Vt lp defaults to l" -body {
    dict get [aca::tgate -wn 1.0 -wp 2.0 -l 0.18] cell
} -result aca_tgate_svt_n1p00_p2p00_l0p18_lp0p18_f1

test tgate-name-fine "a length that needs the third decimal keeps it in the name" -body {
    list [dict get [aca::tgate -wn 0.425 -wp 0.43] cell] [dict get [aca::tgate -wn 0.43 -wp 0.43] cell]
} -result {aca_tgate_svt_n0p425_p0p43_l0p15_lp0p15_f1 aca_tgate_svt_n0p43_p0p43_l0p15_lp0p15_f1}

test tgate-name-given "-name names the cell" -body {
    dict get [aca::tgate -wn 1 -wp 2 -name tg_given] cell
} -result tg_given

# LENGTHS IN BOTH ORDERS

foreach {case l lp} {longer-n 0.5 0.15 longer-p 0.15 0.5} {
    test tgate-$case "l = $l and lp = $lp: DRC clean and extracted as drawn" -body {
        set cell [dict get [aca::tgate -wn 1 -wp 2 -l $l -lp $lp] cell]
        set spice [extract_flat $cell]
        list [dict keys [tgate_full_drc $cell]] \
            [count_matches "sky130_fd_pr__nfet_01v8 .* w=1 l=$l\$" $spice] \
            [count_matches "sky130_fd_pr__pfet_01v8 .* w=2 l=$lp\$" $spice] \
            [tgate_lvs $cell]
    } -result [list [list $tgate_latchup] 1 1 "Circuits match uniquely."]
}

# KIT MINIMUMS

test tgate-minimum "the kit's minimum width and length are taken and extract as the kit's devices" -body {
    set cells [list \
        [dict get [aca::tgate -wn 0.42 -wp 0.42 -l 0.15 -name tg_min_svt] cell] \
        [dict get [aca::tgate -vt lvt -wn 0.42 -wp 0.42 -lp 0.35 -name tg_min_lvt] cell]]
    set result {}
    foreach cell $cells suffix {{} _lvt} lp {0.15 0.35} {
        set spice [extract_flat $cell]
        lappend result [dict keys [tgate_full_drc $cell]] \
            [count_matches "sky130_fd_pr__nfet_01v8$suffix .* w=0.42 l=0.15\$" $spice] \
            [count_matches "sky130_fd_pr__pfet_01v8$suffix .* w=0.42 l=$lp\$" $spice]
    }
    return $result
} -result [list [list $tgate_latchup] 1 1 [list $tgate_latchup] 1 1]

test tgate-minimum-fingers "0.42 um a finger is taken and extracts as eight devices" -body {
    set cell [dict get [aca::tgate -wn 1.68 -wp 1.68 -fingers 4 -name tg_min_fingers] cell]
    set spice [extract_flat $cell]
    list [dict keys [tgate_full_drc $cell]] [count_matches {w=0.42 l=0.15$} $spice] [count_matches {^X} $spice]
} -result [list [list $tgate_latchup] 8 8]

test tgate-narrow-n "an n-device just under 0.42 um is refused" -body {
    aca::tgate -wn 0.415 -wp 2
} -returnCodes error -match glob \
    -result "aca::tgate: -wn 0.415 um is under the kit's minimum width 0.42 um of sky130_fd_pr__nfet_01v8"

test tgate-narrow-n-lvt "a low-Vt n-device just under 0.42 um is refused" -body {
    aca::tgate -vt lvt -wn 0.415 -wp 2
} -returnCodes error -match glob -result "*minimum width 0.42 um of sky130_fd_pr__nfet_01v8_lvt"

test tgate-narrow-p "a p-device just under 0.42 um is refused" -body {
    aca::tgate -vt lvt -wn 1 -wp 0.415
} -returnCodes error -match glob -result "*-wp 0.415 um is under*of sky130_fd_pr__pfet_01v8_lvt"

test tgate-narrow-p-svt "a standard-Vt p-device just under 0.42 um is refused" -body {
    aca::tgate -wn 1 -wp 0.415
} -returnCodes error -match glob -result "*-wp 0.415 um is under*of sky130_fd_pr__pfet_01v8"

test tgate-narrow-finger "fingers under 0.42 um are refused" -body {
    aca::tgate -wn 1.6 -wp 8 -fingers 4
} -returnCodes error -match glob \
    -result "*-wn 1.6 um in 4 fingers gives 0.4 um a finger, which is under the kit's minimum width 0.42 um*"

test tgate-short-n "l just under 0.15 um is refused" -body {
    aca::tgate -wn 1 -wp 2 -l 0.145
} -returnCodes error -match glob -result "*-l 0.145 um is under the kit's minimum length 0.15 um of sky130_fd_pr__nfet_01v8"

test tgate-short-p "a standard-Vt lp just under 0.15 um is refused" -body {
    aca::tgate -wn 1 -wp 2 -l 0.15 -lp 0.145
} -returnCodes error -match glob -result "*-lp 0.145 um is under*0.15 um of sky130_fd_pr__pfet_01v8"

test tgate-short-p-lvt "a low-Vt lp just under 0.35 um is refused" -body {
    aca::tgate -vt lvt -wn 1 -wp 2 -lp 0.345
} -returnCodes error -match glob -result "*-lp 0.345 um is under the kit's minimum length 0.35 um of sky130_fd_pr__pfet_01v8_lvt"

test tgate-short-lvt-l "a low-Vt l under 0.15 um is refused before lp is looked at" -body {
    aca::tgate -vt lvt -wn 1 -wp 2 -l 0.1
} -returnCodes error -match glob -result "*-l 0.1 um is under*sky130_fd_pr__nfet_01v8_lvt"

# GRID AND GARBLE

test tgate-finger-grid "fingers off the 5 nm grid are refused" -body {
    aca::tgate -wn 1.0 -wp 3.0 -fingers 3
} -returnCodes error -match glob -result "*-wn 1.0 um in 3 fingers gives 0.333 um a finger, which is off the 0.005 um grid"

test tgate-length-grid "a length off the 5 nm grid is refused" -body {
    aca::tgate -wn 1 -wp 2 -l 0.152
} -returnCodes error -match glob -result "*-l 0.152 um is off the 0.005 um grid"

test tgate-width-grid "a width off the 5 nm grid is refused" -body {
    aca::tgate -wn 1 -wp 2.001
} -returnCodes error -match glob -result "*-wp 2.001 um is off the 0.005 um grid"

foreach {case call message} {
    word {-wn abc -wp 2} "*-wn 'abc' is not a length in um"
    unit {-wn 1 -wp 2 -l 0.15um} "*-l '0.15um' is not a length in um"
    negative {-wn -1 -wp 2} "*-wn '-1' is not a length in um"
    exponent {-wn 1 -wp 2e0} "*-wp '2e0' is not a length in um"
    empty-lp {-wn 1 -wp 2 -lp { }} "*-lp ' ' is not a length in um"
    fingers-zero {-wn 1 -wp 2 -fingers 0} "*-fingers must be a positive integer, not '0'"
    fingers-half {-wn 1 -wp 2 -fingers 1.5} "*-fingers must be a positive integer, not '1.5'"
    vt {-wn 1 -wp 2 -vt nokit} "aca::tgate: -vt 'nokit' is not svt or lvt"
    option {-wn 1 -wp 2 -w 1} "*unknown option -w *"
    pairs {-wn 1 -wp} "*options come in pairs*"
    missing {-wp 2} "aca::tgate: -wn is required"
    name {-wn 1 -wp 2 -name {two words}} "*-name 'two words' is not a cell name*"
    name-path {-wn 1 -wp 2 -name ../tg} "*-name '../tg' is not a cell name*"
} {
    test tgate-refuse-$case "aca::tgate $call is refused" -body {
        aca::tgate {*}$call
    } -returnCodes error -match glob -result $message
}

# ONE-DEVICE SWITCHES

foreach {case call instances} {
    n-only {-vt lvt -wn 4 -wp 0 -fingers 4} {XN0 XN1 XN2 XN3}
    p-only {-vt lvt -wn 0 -wp 8 -fingers 4} {XP0 XP1 XP2 XP3}
    n-only-framed {-vt lvt -wn 4 -wp 0 -fingers 4 -frame {1.6 2}} {XN0 XN1 XN2 XN3}
    p-only-framed {-vt lvt -wn 0 -wp 8 -fingers 4 -frame {2 2}} {XP0 XP1 XP2 XP3}
} {
    test tgate-$case-drc "$case: DRC clean beside a p-tap" -body {
        tgate_full_drc [tgate_row row_[string map {- _} $case] [list $call]]
    } -result {}

    test tgate-$case-lvs "$case: netgen matches the extraction to the written netlist" -body {
        tgate_lvs [dict get [aca::tgate {*}$call] cell]
    } -result "Circuits match uniquely."

    test tgate-$case-netlist "$case: the netlist holds the lines of that device only" -body {
        set cell [dict get [aca::tgate {*}$call] cell]
        regexp -all -inline -line {^X\S+} [tgate_read [file join $aca::build netlist $cell.spice]]
    } -result $instances
}

test tgate-refuse-no-device "-wn 0 -wp 0 is refused" -body {
    aca::tgate -wn 0 -wp 0
} -returnCodes error -result "aca::tgate: -wn and -wp are both 0, which leaves no device"

# FRAME

foreach {case call message} {
    one {-wn 1 -wp 2 -frame 1} "aca::tgate: -frame '1' is not an n and a p finger width"
    own {-vt lvt -wn 4 -wp 8 -fingers 4 -frame {1 1.995}}
        "aca::tgate: -frame p width 1.995 um is under the cell's own finger width 2 um"
    kit {-wn 0 -wp 2 -frame {0.415 2}} "aca::tgate: -frame n width 0.415 um is under the kit's minimum width 0.42 um"
    garbled {-wn 1 -wp 2 -frame {1 2um}} "aca::tgate: -frame '2um' is not a length in um"
} {
    test tgate-frame-refuse-$case "aca::tgate $call is refused" -body {
        aca::tgate {*}$call
    } -returnCodes error -result $message
}

test tgate-frame-own "a frame just at the cell's own finger width builds the unframed cell" -body {
    set layout [aca::tgate -vt lvt -wn 4 -wp 8 -fingers 4 -frame {1 2}]
    list [dict get $layout cell] [dict get $layout frame]
} -result {aca_tgate_lvt_n4p00_p8p00_l0p15_lp0p35_f4 {1 2}}

test tgate-frame-pins "a 4/8 cell framed at 2/2 um has the pin bars of the 8/8 cell, not its own" -body {
    set framed [aca::tgate -vt lvt -wn 4 -wp 8 -fingers 4 -frame {2 2}]
    set wide [aca::tgate -vt lvt -wn 8 -wp 8 -fingers 4]
    set own [aca::tgate -vt lvt -wn 4 -wp 8 -fingers 4]
    set spans {}
    foreach layout [list $framed $wide $own] {
        lappend spans [lmap pin {G A B GB VDD} {
            lassign [dict get $layout $pin] - y0 - y1
            list $y0 $y1
        }]
    }
    lassign $spans framed_spans wide_spans own_spans
    list [dict get $framed cell] [dict get $framed frame] \
        [expr {$framed_spans eq $wide_spans}] [expr {$framed_spans eq $own_spans}] \
        [expr {[dict get $framed height] == [dict get $wide height]}]
} -result {aca_tgate_lvt_n4p00_p8p00_l0p15_lp0p35_f4_in2p00x2p00 {2 2} 1 0 1}

# NETLIST

test tgate-netlist "one line a device, ports A B G GB VDD VSS" -body {
    set cell [dict get [aca::tgate -vt lvt -wn 1 -wp 2] cell]
    tgate_read [file join $aca::build netlist $cell.spice]
} -result {* aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1, written by acatap
.subckt aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1 A B G GB VDD VSS
XN0 A G B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XP0 A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
.ends aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1
}

test tgate-netlist-fingers "fingers alternate A and B and repeat the instance, never m=" -body {
    set cell [dict get [aca::tgate -vt lvt -wn 4 -wp 8 -fingers 4] cell]
    set text [tgate_read [file join $aca::build netlist $cell.spice]]
    list [regexp -all -inline -line {^X\S+ \S+ \S+ \S+} $text] \
        [count_matches {w=1 l=0.15$} $text] [count_matches {w=2 l=0.35$} $text] \
        [regexp {\ym=|mult=} $text]
} -result {{{XN0 A G B} {XN1 B G A} {XN2 A G B} {XN3 B G A} {XP0 A GB B} {XP1 B GB A} {XP2 A GB B} {XP3 B GB A}} 4 4 0}

test tgate-netlist-parent "a parent's open netlist is left as it was" -body {
    aca::netlist::begin tg_parent {IN OUT}
    aca::netlist::add "R1 IN OUT 1k"
    aca::tgate -wn 1 -wp 2 -name tg_child
    set child [tgate_read [file join $aca::build netlist tg_child.spice]]
    set parent [tgate_read [aca::netlist::write]]
    list [count_matches {^\.subckt tg_child A B G GB VDD VSS$} $child] \
        [count_matches {^X} $child] $parent
} -result {1 2 {* tg_parent, written by acatap
.subckt tg_parent IN OUT
R1 IN OUT 1k
.ends tg_parent
}}

# CHECKS OF THE CHECKS

test tgate-lvs-wrong-width "the LVS check fails on a netlist with another p width" -body {
    set cell [dict get [aca::tgate -wn 1 -wp 2 -name tg_lvs_wrong] cell]
    extract_flat $cell
    set wrong [file join [file normalize $aca::build] netlist tg_lvs_wrong_w.spice]
    set out [open $wrong w]
    puts -nonewline $out [string map {w=2 w=2.5} \
        [tgate_read [file join $aca::build netlist $cell.spice]]]
    close $out
    tgate_lvs_result $cell [file normalize [file join $aca::build extract ${cell}_flat.spice]] $wrong
} -result "Circuits match uniquely. Property errors were found."

test tgate-lvs-wrong-net "the LVS check fails on a netlist with the p-device body on VSS" -body {
    set cell [dict get [aca::tgate -wn 1 -wp 2 -name tg_lvs_net] cell]
    extract_flat $cell
    set wrong [file join [file normalize $aca::build] netlist tg_lvs_net_body.spice]
    set out [open $wrong w]
    puts -nonewline $out [string map {"B VDD" "B VSS"} \
        [tgate_read [file join $aca::build netlist $cell.spice]]]
    close $out
    tgate_lvs_result $cell [file normalize [file join $aca::build extract ${cell}_flat.spice]] $wrong
} -result "Netlists do not match."

test tgate-lvs-missing "the LVS check fails without a netlist" -body {
    tgate_lvs_result tg_none [file join $aca::build extract tg_none_flat.spice] \
        [file join $aca::build netlist tg_none.spice]
} -returnCodes error -match glob -result "no netlist *"

test tgate-full-drc-error "the full DRC check reports a rule that is broken" -body {
    aca::new_cell tg_narrow_met1
    aca::paint_rect metal1 0 0 1 0.1
    aca::save_cell tg_narrow_met1
    tgate_full_drc tg_narrow_met1
} -result {{Metal1 width < 0.14um (met1.1)} 1}

test tgate-whole-widths "whole-number widths split into fingers keep their total" -body {
    list [catch {aca::tgate -vt lvt -wn 4 -wp 8 -fingers 3} message] $message \
        [tgate_read [file join $aca::build netlist [dict get [aca::tgate -vt lvt -wn 4 -wp 8 -fingers 2] cell].spice]]
} -match glob -result {1 {*off the 0.005 um grid*} *w=2 l=0.15*w=4 l=0.35*}
