# DEVICE SIZES
# array: the tap-side switch of each chain, second: its row-line switch (0 takes array's);
# top_array: both in rows top_row and up; tree: the 3-bit trees; top_tree: the 3-bit tree
# of the group holding top_row; root: the 2-bit tree
array set size {
    array_wn 4.0   array_wp 8.0   array_lp 0.35
    second_wn 0   second_wp 0
    top_array_wn 4.0   top_array_wp 8.0   top_array_lp 0.35
    tree_wn 5.0   tree_wp 10.0   tree_lp 0.35
    top_tree_wn 5.0   top_tree_wp 10.0   top_tree_lp 1.0
    root_wn 5.0   root_wp 10.0   root_lp 1.0
    top_row 24
    row_driver_wn 0.5   row_driver_wp 1.0
    shared_driver_wn 4.0   shared_driver_wp 8.0
    bit_driver_wn 2.0   bit_driver_wp 4.0
    tap_ff 4   node_ff 15   shared_wire_ff 200
    fold 1   fingers 4
    segment_ns 500   park_ns 250   from_ns 0
    unit_l 2
}

set out [lindex $argv 0]
if {$out eq ""} {
    puts stderr "usage: tclsh gen_study.tcl OUTDIR \[name=value ...\]"
    exit 2
}
# plain decimals only; device sizes above zero, the second switch's 0 meaning "as the first"
foreach setting [lrange $argv 1 end] {
    if {![regexp {^(\w+)=([0-9]+(\.[0-9]+)?)$} $setting -> key value] || ![info exists size($key)]
            || ([regexp {_(wn|wp|lp)$} $key] && ![string match second_* $key] && $value <= 0)
            || ($key in {top_row fingers} && (![regexp {^[0-9]+$} $value] || $value < 1))} {
        puts stderr "gen_study: bad setting '$setting' (known: [lsort [array names size]])"
        exit 2
    }
    set size($key) [expr {$value + 0.0}]
}
# Wiring capacitance of each tap, chain node, row line, tree node and output, in fF, read
# from the C extraction of dac8 (measure.extracted_caps): to ground, and between two of
# these nodes as drawn. Without the file the model takes the estimates tap_ff and node_ff,
# and no wire on the chain nodes.
array set wire {}
set coupling {}
if {[info exists ::env(STUDY_CAPS)] && $::env(STUDY_CAPS) ne ""} {
    if {[catch {open $::env(STUDY_CAPS)} channel]} {
        puts stderr "gen_study: cannot read the capacitance file $::env(STUDY_CAPS)"
        exit 2
    }
    set number 0
    foreach line [split [read $channel] "\n"] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[regexp {^(\w+) ([0-9]+(\.[0-9]+)?)$} $line -> node value]} {
            set wire($node) $value
        } elseif {[regexp {^(\w+) (\w+) ([0-9]+(\.[0-9]+)?)$} $line -> node other value]} {
            lappend coupling $node $other $value
        } else {
            puts stderr "gen_study: $::env(STUDY_CAPS):$number: '$line' is not 'node fF' or 'node node fF'"
            exit 2
        }
    }
    close $channel
    if {[array size wire] == 0} {
        puts stderr "gen_study: $::env(STUDY_CAPS) holds no capacitance"
        exit 2
    }
}

# The second decoder design: each switch's devices by stage and group, from a table that
# STUDY_DESIGN names. A line is "stage group wn wp lp" in um: array (the tap-side switch of
# each chain), array2 (its row-line switch), tree3, tree4 and tree5 (the 3-bit tree's
# levels, bit 3 first), each for groups 0 to 3 (rows 8g to 8g + 7); root6, the 2-bit tree's
# first level, by the group whose output it passes; root7, its last level, 0 for the lower
# half of the string and 1 for the upper. A width of 0 leaves that device out; a switch
# keeps at least one. Without a table every switch takes the sizes above.
set design_stages {array 4 array2 4 tree3 4 tree4 4 tree5 4 root6 4 root7 2}
array set design {}
if {[info exists ::env(STUDY_DESIGN)] && $::env(STUDY_DESIGN) ne ""} {
    if {[catch {open $::env(STUDY_DESIGN)} channel]} {
        puts stderr "gen_study: cannot read the design table $::env(STUDY_DESIGN)"
        exit 2
    }
    set number 0
    set decimal {([0-9]+(\.[0-9]+)?)}
    foreach line [split [read $channel] "\n"] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set where "gen_study: $::env(STUDY_DESIGN):$number: '$line'"
        if {![regexp "^(\\w+) +(\\d) +$decimal +$decimal +$decimal\$" $line -> stage group wn - wp - lp -]} {
            puts stderr "$where is not 'stage group wn wp lp'"
            exit 2
        }
        if {![dict exists $design_stages $stage] || $group >= [dict get $design_stages $stage]} {
            puts stderr "$where names no switch (stages: [dict keys $design_stages])"
            exit 2
        }
        if {$wn == 0 && $wp == 0} {
            puts stderr "$where has no device"
            exit 2
        }
        if {$lp < 0.35 && $wp > 0} {
            puts stderr "$where has a p-device shorter than 0.35 um"
            exit 2
        }
        if {[info exists design($stage,$group)]} {
            puts stderr "$where gives $stage $group twice"
            exit 2
        }
        set design($stage,$group) [list [expr {$wn + 0.0}] [expr {$wp + 0.0}] [expr {$lp + 0.0}]]
    }
    close $channel
    dict for {stage count} $design_stages {
        for {set group 0} {$group < $count} {incr group} {
            if {![info exists design($stage,$group)]} {
                puts stderr "gen_study: $::env(STUDY_DESIGN) has no line for $stage $group"
                exit 2
            }
        }
    }
}

# wn wp lp of a switch: the design table's, else the sizes' (a row at or above top_row takes
# top_array, a tree that holds it top_tree)
proc switch_size {stage group {row -1}} {
    global design size
    if {[array size design] > 0} {
        return $design($stage,$group)
    }
    switch -glob $stage {
        array* {
            set kind [expr {$row >= $size(top_row) ? "top_array" : "array"}]
            set wn $size(${kind}_wn)
            set wp $size(${kind}_wp)
            if {$stage eq "array2"} {
                if {$size(second_wn) > 0} {set wn $size(second_wn)}
                if {$size(second_wp) > 0} {set wp $size(second_wp)}
            }
            return [list $wn $wp $size(${kind}_lp)]
        }
        tree* {
            set kind [expr {8 * $group + 7 >= $size(top_row) ? "top_tree" : "tree"}]
            return [list $size(${kind}_wn) $size(${kind}_wp) $size(${kind}_lp)]
        }
        default {
            return [list $size(root_wn) $size(root_wp) $size(root_lp)]
        }
    }
}

# the wire on a node: the extracted value where a file is read, else the estimate
proc wire_cap {node estimate_ff} {
    global wire
    if {[array size wire] == 0} {
        if {$estimate_ff > 0} {
            return "cw_$node $node 0 ${estimate_ff}f\n"
        }
        return ""
    }
    if {![info exists wire($node)]} {
        puts stderr "gen_study: the capacitance file has no value for $node"
        exit 2
    }
    return "cw_$node $node 0 $wire($node)f\n"
}

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "gen_study: PDK_ROOT is not set"
    exit 2
}
file mkdir $out

# CORNERS
# name fet res/cap vdd temp; the first five are the locked corners, the rest the crossings.
# ss at 1.98 V and -40 C is where a p-device passing the top of the string is weakest.
set corners {
    tt           tt  nom   1.80  27
    ss_lv        ss  high  1.62 -40
    ss_hv        ss  high  1.98  85
    ff_lv        ff  low   1.62  85
    ff_hv        ff  low   1.98 -40
    ss_1v62_85c  ss  high  1.62  85
    tt_1v62_85c  tt  nom   1.62  85
    ff_1v98_85c  ff  low   1.98  85
    ss_lv_reslow ss  low   1.62 -40
    ff_lv_reshigh ff high  1.62  85
    ss_1v98_m40c ss  high  1.98 -40
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc corner_library {corners} {
    set kit $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set text "* fet corners crossed with res and cap corners\n"
    foreach {name fet rc vdd temp} $corners {
        set rescap [dict get {nom res_typical__cap_typical high res_high__cap_high low res_low__cap_low} $rc]
        set parameters [dict get {nom nom high high low low} $rc]
        append text ".lib $name\n"
        append text ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
        foreach file [list continuous/parameters_fet_$fet.spice continuous/parameters_res_$parameters.spice \
                continuous/parameters_cap_$parameters.spice continuous/models_global.spice \
                continuous/models_fet.spice continuous/models_resistors.spice \
                continuous/models_capacitors.spice corners/$fet.spice rescap/$rescap.spice] {
            append text ".include $kit/$file\n"
        }
        append text ".endl $name\n"
    }
    return $text
}

# DAC MODEL
# Source and drain 0.29 um long, as a contacted diffusion is drawn; without them the
# model leaves out half of a switch's junction capacitance. A folded switch is two fingers
# with terminal a on the shared middle diffusion, which halves that side's junction.
proc diffusion {w side} {
    set length 0.29
    set area [expr {$w * $length}]
    set perimeter [expr {2 * ($w + $length)}]
    if {$side eq "half"} {
        set area [expr {$area / 2}]
        set perimeter [expr {$perimeter / 2}]
    }
    format "%.4g %.4g" $area $perimeter
}

# Each device is drawn as size(fingers) parallel fingers, as the layout draws it: the kit
# picks its model bin by the finger's width, and at ff_lv four 2 um fingers leak about twice
# as much as one 8 um device. The diffusion of the whole device is shared among them. The
# fingers are one instance of the kit's device with m= their count: ngspice multiplies the
# instance, and a p-device of four 2 um fingers read the same current on and off and the
# same 1.243 ns edge both ways (2026-12-24), with a quarter of the devices to solve.
# A width of 0 leaves that device out: the switch is then an n-only or a p-only switch.
proc tgate {name a b gate gate_bar wn wp lp {fold none}} {
    global size
    set fingers [expr {int($size(fingers))}]
    set multiplier [expr {$fingers > 1 ? " m=$fingers" : ""}]
    set text ""
    foreach device {n p} w [list $wn $wp] gate_net [list $gate $gate_bar] {
        if {$w == 0} {
            continue
        }
        lassign [diffusion $w [expr {$fold eq "a" ? "half" : "full"}]] area_a perimeter_a
        lassign [diffusion $w [expr {$fold eq "b" ? "half" : "full"}]] area_b perimeter_b
        set w [format %.4g [expr {$w / $fingers}]]
        set junctions [format "ad=%.4g pd=%.4g as=%.4g ps=%.4g" [expr {$area_a / $fingers}] \
            [expr {$perimeter_a / $fingers}] [expr {$area_b / $fingers}] [expr {$perimeter_b / $fingers}]]
        if {$device eq "n"} {
            append text "xn$name $a $gate_net $b 0 sky130_fd_pr__nfet_01v8_lvt w=$w l=0.15 $junctions$multiplier\n"
        } else {
            append text "xp$name $a $gate_net $b vdd sky130_fd_pr__pfet_01v8_lvt w=$w l=$lp $junctions$multiplier\n"
        }
    }
    return $text
}

# inverter from a logic node to a gate line, with the line's wire
proc driver {name in out wn wp wire_ff} {
    set text "xdn$name $out $in 0 0 sky130_fd_pr__nfet_01v8 w=$wn l=0.15\n"
    append text "xdp$name $out $in vdd vdd sky130_fd_pr__pfet_01v8 w=$wp l=0.15\n"
    if {$wire_ff > 0} {
        append text "cw$name $out 0 ${wire_ff}f\n"
    }
    return $text
}

# Gate lines as logic of the code bits d0..d7, written in expr syntax so that the same
# text gives the transient model's behavioural sources and the dc decks' levels.
# Each entry: line, logic, driver size prefix, wire.
proc gate_lines {} {
    global size
    set a {$d2}
    set b {$d1}
    set c {$d0}
    set s "($b+$c-2*$b*$c)"
    set lines [list \
        b $b shared_driver $size(shared_wire_ff) \
        nb "(1-$b)" shared_driver $size(shared_wire_ff) \
        s $s shared_driver $size(shared_wire_ff) \
        ns "(1-$s)" shared_driver $size(shared_wire_ff)]
    foreach index {3 4 5 6 7} {
        lappend lines g$index "\$d$index" bit_driver $size(node_ff)
        lappend lines gn$index "(1-\$d$index)" bit_driver $size(node_ff)
    }
    set first [dict create \
        a  $a \
        na "(1-$a)" \
        a0 "(1-$a)*(1-$b*$c)" \
        a1 "($a+$b*$c-2*$a*$b*$c)" \
        a2 "$a*$b*$c"]
    for {set r 0} {$r < 32} {incr r} {
        set select 1
        foreach index {3 4 5 6 7} {
            if {($r >> ($index - 3)) & 1} {
                append select "*\$d$index"
            } else {
                append select "*(1-\$d$index)"
            }
        }
        dict for {line expression} $first {
            lappend lines gn${line}_$r "$expression*$select" row_driver 0
            lappend lines gp${line}_$r "(1-$expression*$select)" row_driver 0
        }
    }
    return $lines
}

proc line_level {expression code} {
    for {set index 0} {$index < 8} {incr index} {
        set d$index [expr {($code >> $index) & 1}]
    }
    expr $expression
}

# the string's unit length in um, as the kit's model takes it
proc unit_length {} {
    format %g $::size(unit_l)
}

# String, switches, trees and wiring. The gate lines are nets named as in gate_lines.
proc dac_core {} {
    global size
    set text "vlow vrefl t0 0\nvhigh t256 vrefh 0\n"

    # string and tap wiring
    for {set k 0} {$k < 256} {incr k} {
        append text "xr$k t$k t[expr {$k + 1}] 0 sky130_fd_pr__res_high_po_5p73 l=[unit_length]\n"
    }
    for {set k 1} {$k < 256} {incr k} {
        append text [wire_cap t$k $size(tap_ff)]
    }

    # ARRAY STAGE
    for {set r 0} {$r < 32} {incr r} {
        lassign [switch_size array [expr {$r / 8}] $r] wn wp lp
        lassign [switch_size array2 [expr {$r / 8}] $r] wn2 wp2 lp2
        set fold_first [expr {$size(fold) ? "a" : "none"}]
        set fold_second [expr {$size(fold) ? "b" : "none"}]
        set base [expr {8 * $r}]
        foreach {local line second} {1 na nb 3 na b 5 a nb 7 a b} {
            set second_bar [dict get {b nb nb b} $second]
            append text [tgate ${r}_${local}a t[expr {$base + $local}] m${r}_$local gn${line}_$r gp${line}_$r $wn $wp $lp $fold_first]
            append text [tgate ${r}_${local}b m${r}_$local o$r $second $second_bar $wn2 $wp2 $lp2 $fold_second]
        }
        foreach {local line second} {0 a0 ns 2 a0 s 4 a1 ns 6 a1 s 8 a2 ns} {
            set second_bar [dict get {s ns ns s} $second]
            append text [tgate ${r}_${local}a t[expr {$base + $local}] m${r}_$local gn${line}_$r gp${line}_$r $wn $wp $lp $fold_first]
            append text [tgate ${r}_${local}b m${r}_$local e$r $second $second_bar $wn2 $wp2 $lp2 $fold_second]
        }
        for {set local 0} {$local <= 8} {incr local} {
            append text [wire_cap m${r}_$local 0]
        }
        append text [wire_cap e$r $size(node_ff)][wire_cap o$r $size(node_ff)]
    }

    # TREES
    foreach kind {e o} output {ref0 ref1} {
        set groups {}
        for {set g 0} {$g < 4} {incr g} {
            set nodes {}
            for {set i 0} {$i < 8} {incr i} {
                lappend nodes $kind[expr {8 * $g + $i}]
            }
            set sizes {}
            foreach index {3 4 5} inputs {8 4 2} {
                lappend sizes [lrepeat $inputs [switch_size tree$index $g]]
            }
            lappend groups [tree text $nodes {3 4 5} ${kind}g$g $sizes]
        }
        set sizes [list [list [switch_size root6 0] [switch_size root6 1] [switch_size root6 2] [switch_size root6 3]] \
            [list [switch_size root7 0] [switch_size root7 1]]]
        set top [tree text $groups {6 7} ${kind}root $sizes]
        append text "v$output $top $output 0\n"
        append text [wire_cap $output $size(node_ff)]
    }
    foreach {node other value} $::coupling {
        append text "cc_${node}_$other $node $other ${value}f\n"
    }
    return $text
}

# Real drivers on every gate line. Each driver's input is a source: a PWL wave of the
# line's logic over the schedule, or for power-up a tie to VDD or ground.
proc drivers {mode {steps {}} {vdd 0}} {
    global size
    set text ""
    foreach {line expression kind wire} [gate_lines] {
        switch $mode {
            pwl {
                set time 0.0
                set last [expr {1 - [line_level $expression [lindex $steps 0]]}]
                set points "0 [expr {$last * $vdd}]"
                foreach {code length measured} $steps {
                    set value [expr {1 - [line_level $expression $code]}]
                    if {$value != $last} {
                        append points " [expr {$time + 1.0}]n [expr {$last * $vdd}] [expr {$time + 1.2}]n [expr {$value * $vdd}]"
                        set last $value
                    }
                    set time [expr {$time + $length}]
                }
                append text "vl$line l$line 0 pwl($points)\n"
            }
            tie {
                if {[line_level $expression [lindex $steps 0]]} {
                    append text "vl$line l$line 0 0\n"
                } else {
                    append text "vl$line l$line vdd 0\n"
                }
            }
        }
        append text [driver $line l$line $line $size(${kind}_wn) $size(${kind}_wp) $wire]
    }
    return $text
}

# binary tree of switches, one level a bit; returns its output node. sizes holds a list a
# level with one {wn wp lp} an input of that level, in the order of the nodes.
proc tree {textName nodes bits prefix sizes} {
    upvar $textName text
    global size
    foreach index $bits level $sizes {
        set next {}
        foreach {low high} $nodes {low_size high_size} $level {
            set pair [llength $next]
            set node ${prefix}_${pair}_$index
            lassign $low_size wn wp lp
            append text [tgate ${prefix}_${index}_${pair}l $low $node gn$index g$index $wn $wp $lp]
            lassign $high_size wn wp lp
            append text [tgate ${prefix}_${index}_${pair}h $high $node g$index gn$index $wn $wp $lp]
            if {$index != [lindex $bits end] || [llength $bits] != 2} {
                append text [wire_cap $node $size(node_ff)]
            }
            lappend next $node
        }
        set nodes $next
    }
    return [lindex $nodes 0]
}

# BENCHES
set lsb [expr {1.4 / 256}]
set transitions {0 255  255 0  0 128  128 0  127 128  63 64  191 192  255 112  255 116  0 140  0 200}
if {[info exists ::env(STUDY_TRANSITIONS)] && $::env(STUDY_TRANSITIONS) ne ""} {
    set transitions $::env(STUDY_TRANSITIONS)
}
set dc_codes {0 1 126 127 128 129 191 192 254 255}
if {[info exists ::env(STUDY_DC_CODES)] && $::env(STUDY_DC_CODES) ne ""} {
    set dc_codes $::env(STUDY_DC_CODES)
}

proc header {title corner vdd temp} {
    return "* $title\n.lib corners.lib $corner\n.param vsup=$vdd\n.temp $temp\n.options rshunt=1e12\n\nvdd vdd 0 {vsup}\nvrefl vrefl 0 0.2\nvrefh vrefh 0 1.6\ncl0 ref0 0 0.5p\ncl1 ref1 0 0.5p\n"
}

# park far away, hold the start code, then step to the target, which is measured
proc schedule {transitions} {
    global size
    set steps {}
    foreach {from to} $transitions {
        set park [expr {255 - $to}]
        if {$park != $from} {
            lappend steps $park $size(park_ns) 0
        }
        # the start code's hold, from_ns where it is set, else a segment
        set hold [expr {$size(from_ns) > 0 ? $size(from_ns) : $size(segment_ns)}]
        lappend steps $from $hold 0 $to $size(segment_ns) 1
    }
    return $steps
}

proc settle_deck {corner vdd temp steps} {
    set text [header "dac8 study: settling at $corner" $corner $vdd $temp]
    set edge_ns 0.2
    for {set index 0} {$index < 8} {incr index} {
        set time 0.0
        set last [expr {([lindex $steps 0] >> $index) & 1}]
        set points "0 [expr {$last * $vdd}]"
        foreach {code length measured} $steps {
            set value [expr {($code >> $index) & 1}]
            if {$value != $last} {
                append points " [expr {$time + 1.0}]n [expr {$last * $vdd}] [expr {$time + 1.0 + $edge_ns}]n [expr {$value * $vdd}]"
                set last $value
            }
            set time [expr {$time + $length}]
        }
        append text "vd$index d$index 0 pwl($points)\n"
    }
    append text [drivers pwl $steps $vdd]
    append text [dac_core]

    # only the written vectors are kept: all of them take gigabytes over the chain
    append text ".save v(ref0) v(ref1) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)\n"
    append text "\n.control\ntran 0.5n [expr {$time}]n\nset filetype = binary\nwrite settle_$corner.raw v(ref0) v(ref1) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)\n.endc\n.end\n"
    return $text
}

# A static CMOS driver sits at a rail, so the dc decks set each gate line to its level
# directly. The decoder's node count makes ngspice's operating point fail to converge
# with the drivers in, and fall back to a transient start each time.
proc dc_deck {corner vdd temp codes} {
    global size
    set text "* dac8 study: dc readings at $corner\n.lib corners.lib $corner\n.param vsup=$vdd\n.temp $temp\n.options rshunt=1e12\n\n"
    append text "vdd vdd 0 {vsup}\nvrefl vrefl 0 0.2\nvrefh vrefh 0 1.6\ncl0 ref0 0 0.5p\ncl1 ref1 0 0.5p\n"
    set lines [gate_lines]
    foreach {line expression kind wire} $lines {
        append text "vg$line $line 0 dc 0\n"
    }
    append text [dac_core]
    append text "\n.control\n"
    foreach code $codes {
        foreach {line expression kind wire} $lines {
            append text "alter vg$line dc = [expr {[line_level $expression $code] * $vdd}]\n"
        }
        set even [expr {$code + ($code & 1)}]
        set odd [expr {$code | 1}]
        append text "op\necho \"code $code ref0 \$&v(ref0) ref1 \$&v(ref1) even \$&v(t$even) odd \$&v(t$odd)\"\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# VREFH up before VDD: VDD floats with 10 kohm to ground until the supply switch closes
proc powerup_deck {corner vdd temp} {
    set text "* dac8 study: VREFH before VDD at $corner\n.lib corners.lib $corner\n.param vsup=$vdd\n.temp $temp\n.options rshunt=1e12\n\n"
    append text "vrefl vrefl 0 pwl(0 0 1u 0.2)\nvrefh vrefh 0 pwl(0 0 1u 1.6)\ncl0 ref0 0 0.5p\ncl1 ref1 0 0.5p\n"
    append text "vsupply supply 0 pwl(0 0 5u 0 6u {vsup})\nssupply supply vdd close 0 switch\n.model switch sw vt=0.5 vh=0.1 ron=1 roff=1e12\n"
    append text "vclose close 0 pwl(0 0 4.9u 0 4.91u 1)\nrfloat vdd 0 10k\n"
    append text [drivers tie {255 1000 0}]
    append text [dac_core]
    append text "\n.control\ntran 10n 8u\n"
    append text "meas tran current_before avg i(vrefh) from=3u to=4.8u\nmeas tran current_peak min i(vrefh) from=1u to=4.9u\n"
    append text "meas tran vdd_before avg v(vdd) from=3u to=4.8u\nmeas tran current_after avg i(vrefh) from=7u to=8u\n"
    append text "let before = -current_before * 1e6\nlet peak = -current_peak * 1e6\nlet after = -current_after * 1e6\n"
    append text "echo \"powerup vrefh_ua_before \$&before vrefh_ua_peak \$&peak vdd_before \$&vdd_before vrefh_ua_after \$&after\"\n.endc\n.end\n"
    return $text
}

# off p-switch with its source at 1.6 V and VDD at 1.62 V
proc leak_deck {corner vdd temp} {
    global size
    set text "* dac8 study: off p-switch leakage at $corner\n.lib corners.lib $corner\n.temp $temp\n\nvsource source 0 1.6\nvdrain drain 0 0.9\nvgate gate 0 $vdd\n"
    set cases {}
    foreach stage {array top_array tree top_tree root} {
        lappend cases $stage $size(${stage}_wp) $size(${stage}_lp)
    }
    lappend cases lvt_l0p35_w8 8 0.35 lvt_l1_w8 8 1.0
    set measures ""
    foreach {name wp lp} $cases {
        append text "v$name drain d$name 0\nxp$name d$name gate source gate sky130_fd_pr__pfet_01v8_lvt w=$wp l=$lp\n"
        append measures "echo \"leak $name w=$wp l=$lp \$&i(v$name)\"\n"
    }
    append text "\n.control\nop\n$measures.endc\n.end\n"
    return $text
}

# The string alone at ss_lv, its tap 128 joined to both loads through one resistor in place
# of the decoder: the floor that no switch sizing can beat. With no tap capacitance it is a
# plain RC, which the hand calculation checks.
proc floor_deck {tap_ff switch_ohm} {
    set text "* dac8 study: string floor, $tap_ff fF a tap, $switch_ohm ohm\n.lib corners.lib ss_lv\n.temp -40\n\n"
    append text "vrefl t0 0 0.2\nvrefh t256 0 1.6\n"
    for {set k 0} {$k < 256} {incr k} {
        append text "xr$k t$k t[expr {$k + 1}] 0 sky130_fd_pr__res_high_po_5p73 l=2\n"
        if {$k > 0 && $tap_ff > 0} {
            append text "ct$k t$k 0 ${tap_ff}f\n"
        }
    }
    append text "rswitch t128 ref $switch_ohm\ncload ref 0 1p\n.ic v(ref)=0.2\n"
    append text "\n.control\ntran 0.2n 600n uic\nlet final = v(ref)\[length(v(ref)) - 1\]\n"
    append text "meas tran settle when v(ref)=\{final - 1.4/512\} cross=last\n"
    append text "let settle_ns = settle * 1e9\n"
    append text "echo \"floor tap_ff $tap_ff switch_ohm $switch_ohm settle_ns \$&settle_ns final \$&final\"\n.endc\n.end\n"
    return $text
}

# The string alone at unit_l, twice: once whole, for its current, and once with unit 100
# (T100 to T101) at half the unit length, as the planted fault half_length_unit draws it, for
# the DNL of that step against the string's mean step. The specification's DNL limit is
# 0.25 LSB, so the fault is caught while the reading stays past it.
proc halfunit_deck {corner vdd temp} {
    set length [unit_length]
    set text "* dac8 study: string current and half_length_unit at $corner, unit $length um\n.lib corners.lib $corner\n.temp $temp\n\n"
    append text "vlow t0 0 0.2\nvhigh t256 0 1.6\nvflow f0 0 0.2\nvfhigh f256 0 1.6\n"
    for {set k 0} {$k < 256} {incr k} {
        append text "xr$k t$k t[expr {$k + 1}] 0 sky130_fd_pr__res_high_po_5p73 l=$length\n"
        set unit [expr {$k == 100 ? [format %g [expr {$::size(unit_l) / 2.0}]] : $length}]
        append text "xf$k f$k f[expr {$k + 1}] 0 sky130_fd_pr__res_high_po_5p73 l=$unit\n"
    }
    append text "\n.control\nop\n"
    append text "let string_ua = -i(vhigh) * 1e6\n"
    append text "let dnl = (v(f101) - v(f100)) / ((v(f256) - v(f0)) / 256) - 1\n"
    append text "echo \"halfunit unit_um $length string_ua \$&string_ua dnl_lsb \$&dnl\"\n.endc\n.end\n"
    return $text
}

# On-resistance of one switch of each stage with both terminals at a voltage swept over
# the string, 1 mV across it, gates fully on; and of one string unit. measure.settle_targets
# sums them along each code's path to pick the slowest targets of the settle bench.
proc ron_deck {corner vdd temp} {
    global size
    set text "* dac8 study: switch and unit resistance at $corner\n.lib corners.lib $corner\n.temp $temp\n\n"
    append text "vdd vdd 0 $vdd\nvsweep a 0 0.9\nvon on 0 $vdd\nvoff off 0 0\n"
    set probes {}
    set cases {}
    if {[array size ::design] > 0} {
        # one switch of each stage and group of the design table
        dict for {stage count} $::design_stages {
            for {set group 0} {$group < $count} {incr group} {
                lappend cases ${stage}_$group $::design($stage,$group)
            }
        }
    } else {
        foreach stage {array top_array tree top_tree root} {
            lappend cases $stage [list $size(${stage}_wn) $size(${stage}_wp) $size(${stage}_lp)]
        }
    }
    foreach {stage sizes} $cases {
        lassign $sizes wn wp lp
        append text "e$stage b$stage 0 a 0 1\nv$stage b$stage c$stage 0.001\n"
        append text [tgate $stage a c$stage on off $wn $wp $lp]
        lappend probes i(v$stage)
    }
    append text "eunit bunit 0 a 0 1\nvunit bunit cunit 0.001\nxunit a cunit 0 sky130_fd_pr__res_high_po_5p73 l=$size(unit_l)\n"
    lappend probes i(vunit)
    append text "\n.control\nset wr_singlescale\nset wr_vecnames\ndc vsweep 0.2 1.6 [expr {1.4 / 256}]\n"
    append text "wrdata ron_$corner.txt [join $probes { }]\n.endc\n.end\n"
    return $text
}

write_file [file join $out corners.lib] [corner_library $corners]
foreach {tap_ff switch_ohm} {0 100  4 100  4 10000  12 100  12 10000} {
    write_file [file join $out floor_${tap_ff}f_${switch_ohm}.sp] [floor_deck $tap_ff $switch_ohm]
}
set steps [schedule $transitions]
set schedule_text "# code length_ns measured\n"
foreach {code length measured} $steps {
    append schedule_text "$code $length $measured\n"
}
write_file [file join $out schedule.txt] $schedule_text
foreach {name fet rc vdd temp} $corners {
    write_file [file join $out settle_$name.sp] [settle_deck $name $vdd $temp $steps]
    write_file [file join $out dc_$name.sp] [dc_deck $name $vdd $temp $dc_codes]
    write_file [file join $out leak_$name.sp] [leak_deck $name $vdd $temp]
    write_file [file join $out ron_$name.sp] [ron_deck $name $vdd $temp]
    write_file [file join $out halfunit_$name.sp] [halfunit_deck $name $vdd $temp]
}
write_file [file join $out powerup_tt.sp] [powerup_deck tt 1.80 27]
write_file [file join $out powerup_ff_1v98_85c.sp] [powerup_deck ff_1v98_85c 1.98 85]
