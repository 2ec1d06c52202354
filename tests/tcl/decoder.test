source [file join [file dirname [info script]] helpers.tcl]

# Rule messages of Magic's full DRC with their error counts, as a dict
proc decoder_full_drc {cell} {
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

set decoder_latchup {N-diff distance to P-tap must be < 15.0um (LU.2)}

proc decoder_read {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc decoder_write {name text} {
    set folder [file normalize [file join $aca::build decoder]]
    file mkdir $folder
    set path [file join $folder $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# netgen's final verdict on an extracted and a written netlist
proc decoder_lvs {extracted extracted_cell written written_cell} {
    foreach path [list $extracted $written] {
        if {![file isfile $path]} {
            error "no netlist $path"
        }
    }
    set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    set report [file normalize [file join $aca::build extract ${extracted_cell}_lvs.out]]
    file delete $report
    exec -ignorestderr netgen -batch lvs "$extracted $extracted_cell" "$written $written_cell" $setup $report
    set finals [regexp -all -inline -line {^Final result: (.*)$} [decoder_read $report]]
    if {[llength $finals] != 2} {
        error "netgen gave no single final result for $extracted_cell"
    }
    lindex $finals 1
}

proc decoder_lvs_cell {cell written written_cell} {
    extract_flat $cell
    decoder_lvs [file normalize [file join $aca::build extract ${cell}_flat.spice]] $cell \
        [file normalize $written] $written_cell
}

# A leaf or the decoder row on a p-tap strip that meets its VSS bar, with its pins,
# a dict of name and box, labelled in the wrapper
proc decoder_on_tap {name layout pins} {
    set tap [aca::leaf::ringseg ptap [dict get $layout width] h]
    aca::new_cell $name
    aca::place [dict get $layout cell] leaf 0 0
    aca::place $tap tap 0 -0.7
    dict for {pin box} $pins {
        aca::paint_rect metal1 {*}$box
        aca::label_rect $pin metal1 {*}$box
    }
    aca::save_cell $name
    return $name
}

proc decoder_leaf_pins {layout} {
    dict filter $layout key A B C Y VDD VSS
}

# A netlist's text without the named subcircuit and its comment line
proc decoder_drop_subckt {text cell} {
    set kept {}
    set inside 0
    foreach line [split $text \n] {
        if {$line eq "* $cell, written by acatap"} {
            continue
        }
        if {[regexp "^\\.subckt $cell\\y" $line]} {
            set inside 1
        }
        if {!$inside} {
            lappend kept $line
        }
        if {$inside && [regexp "^\\.ends $cell\\y" $line]} {
            set inside 0
        }
    }
    join $kept \n
}

# The subcircuits of the files, each once, in one file
proc decoder_join_files {name paths} {
    set text ""
    set seen {}
    foreach path $paths {
        set skip 0
        foreach line [split [decoder_read $path] \n] {
            if {[regexp {^\.subckt (\S+)} $line -> cell]} {
                set skip [expr {$cell in $seen}]
                lappend seen $cell
            }
            if {!$skip && ![string match "* written by acatap" $line] && $line ne ""} {
                append text $line \n
            }
        }
    }
    decoder_write $name $text
}

# SPICE NETLISTS
# Subcircuits of a file: name -> {ports instances}, each instance {name nets model}
proc decoder_parse {path} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set lines {}
    foreach raw [split [decoder_read $path] \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set cells [dict create]
    set cell ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set cell [lindex $words 1]
                set ports [lrange $words 2 end]
                set instances {}
            }
            .ends {
                dict set cells $cell [list $ports $instances]
                set cell ""
            }
            x* {
                set names [lmap word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    set word
                }]
                lappend instances [list [lindex $words 0] [lrange $names 0 end-1] [lindex $names end]]
            }
        }
    }
    if {$cell ne ""} {
        error "$path: .subckt $cell has no .ends"
    }
    return $cells
}

# Logic levels of the decoder row's nets from its gates, given the levels of its inputs
proc decoder_logic {cells decrow levels} {
    set gates [lindex [dict get $cells $decrow] 1]
    set pending $gates
    while {[llength $pending]} {
        set left {}
        foreach gate $pending {
            lassign $gate name nets model
            set inputs [lrange $nets 0 end-3]
            set output [lindex $nets end-2]
            if {[lsearch -not -exact [lmap net $inputs {dict exists $levels $net}] 1] >= 0} {
                lappend left $gate
                continue
            }
            set values [lmap net $inputs {dict get $levels $net}]
            switch -glob -- $model {
                aca_inv_* { set value [expr {![lindex $values 0]}] }
                aca_nand2_* - aca_nand3_* { set value [expr {[lsearch -exact $values 0] >= 0}] }
                aca_nor2_* { set value [expr {[lsearch -exact $values 1] < 0}] }
                default { error "$name places $model, which is no logic leaf" }
            }
            dict set levels $output $value
        }
        if {[llength $left] == [llength $pending]} {
            error "the decoder row's gates [lmap gate $left {lindex $gate 0}] have inputs of no level"
        }
        set pending $left
    }
    return $levels
}

# The taps that reach E and O through conducting switches in a row cell, for row code
# D7..D3 = code and local code (a, b, c) = (D2, D1, D0)
proc decoder_reach {cells row code a b c} {
    lassign [dict get $cells $row] ports instances
    set levels [dict create VDD 1 VSS 0]
    foreach k {3 4 5 6 7} {
        set bit [expr {($code >> ($k - 3)) & 1}]
        dict set levels D$k $bit
        dict set levels ND$k [expr {!$bit}]
    }
    set s [expr {$b ^ $c}]
    dict set levels A $a
    dict set levels NA [expr {!$a}]
    dict set levels A0 [expr {!$a && !($b && $c)}]
    dict set levels A1 [expr {$a ^ ($b && $c)}]
    dict set levels A2 [expr {$a && $b && $c}]
    dict set levels B $b
    dict set levels NB [expr {!$b}]
    dict set levels S $s
    dict set levels NS [expr {!$s}]

    # the decoder row, through its instance's nets
    set found 0
    foreach instance $instances {
        lassign $instance name nets model
        if {$model ne "aca_decrow"} {
            continue
        }
        incr found
        set inner [dict create VDD 1 VSS 0]
        foreach port [lindex [dict get $cells $model] 0] net $nets {
            if {[dict exists $levels $net] && $port ni {VDD VSS}} {
                dict set inner $port [dict get $levels $net]
            }
        }
        set inner [decoder_logic $cells $model $inner]
        foreach port [lindex [dict get $cells $model] 0] net $nets {
            if {![dict exists $levels $net]} {
                dict set levels $net [dict get $inner $port]
            }
        }
    }
    if {$found != 1} {
        error "$row places $found decoder rows, not one"
    }

    # switches: on with G high and GB low, off the other way round
    set parent [dict create]
    foreach instance $instances {
        lassign $instance name nets model
        if {![string match aca_tgate* $model]} {
            continue
        }
        lassign $nets net_a net_b gate gate_bar
        foreach net [list $gate $gate_bar] {
            if {![dict exists $levels $net]} {
                error "switch $name has its gate on $net, which has no level"
            }
        }
        set on [dict get $levels $gate]
        if {$on == [dict get $levels $gate_bar]} {
            error "switch $name has both gates at $on"
        }
        if {$on} {
            set parent [decoder_join $parent $net_a $net_b]
        }
    }
    set result {}
    foreach line {E O} {
        set taps {}
        foreach port $ports {
            if {[regexp {^T\d+$} $port] && [decoder_root $parent $port] eq [decoder_root $parent $line]} {
                lappend taps $port
            }
        }
        lappend result $line $taps
    }
    return $result
}

proc decoder_root {parent net} {
    while {[dict exists $parent $net]} {
        set net [dict get $parent $net]
    }
    return $net
}

proc decoder_join {parent a b} {
    set a [decoder_root $parent $a]
    set b [decoder_root $parent $b]
    if {$a ne $b} {
        dict set parent $a $b
    }
    return $parent
}

# The taps that the table puts on E and O for local code 4a + 2b + c
proc decoder_expected {a b c} {
    set code [expr {4 * $a + 2 * $b + $c}]
    set even [expr {$code % 2 ? $code + 1 : $code}]
    set odd [expr {$code % 2 ? $code : $code + 1}]
    list E T$even O T$odd
}

# Every local code with the row selected, then with it not selected (D3 flipped)
proc decoder_walk {cells row code} {
    set result {}
    foreach selected {1 0} {
        set d [expr {$selected ? $code : $code ^ 1}]
        for {set local 0} {$local < 8} {incr local} {
            lassign [list [expr {$local >> 2 & 1}] [expr {$local >> 1 & 1}] [expr {$local & 1}]] a b c
            set reached [decoder_reach $cells $row $d $a $b $c]
            set wanted [expr {$selected ? [decoder_expected $a $b $c] : {E {} O {}}}]
            if {$reached ne $wanted} {
                lappend result "code $d local $local: $reached, not $wanted"
            }
        }
    }
    return $result
}

# ngspice's "v(node) = value" lines as a dict of node -> volts
proc decoder_read_op {text} {
    set values [dict create]
    foreach {-> node value} [regexp -all -inline -line {^v\(([^)]+)\)\s*=\s*(\S+)\s*$} $text] {
        if {![string is double -strict $value]} {
            error "ngspice printed '$value' for $node"
        }
        dict set values $node $value
    }
    return $values
}

# 1 above 90% of the supply, 0 under 10%, an error between
proc decoder_level {volts vdd} {
    if {![string is double -strict $volts] || ![string is double -strict $vdd] || $vdd <= 0} {
        error "no level for '$volts' V on a '$vdd' V supply"
    }
    if {$volts > 0.9 * $vdd} {
        return 1
    }
    if {$volts < 0.1 * $vdd} {
        return 0
    }
    error "$volts V is neither high nor low on a $vdd V supply"
}

# LOGIC LEAVES

foreach type {inv nand2 nand3 nor2} {
    test decoder-leaf-$type-drc "$type: DRC clean on a p-tap; alone, full DRC flags only the latch-up rule" -body {
        set layout [aca::leaf::$type]
        set wrapper [decoder_on_tap on_tap_$type $layout [decoder_leaf_pins $layout]]
        list [dict keys [decoder_full_drc [dict get $layout cell]]] [decoder_full_drc $wrapper]
    } -result [list [list $decoder_latchup] {}]

    test decoder-leaf-$type-lvs "$type: netgen matches the cell on a p-tap to its written netlist" -body {
        set layout [aca::leaf::$type]
        set wrapper [decoder_on_tap lvs_tap_$type $layout [decoder_leaf_pins $layout]]
        decoder_lvs_cell $wrapper [file join $aca::build netlist [dict get $layout cell].spice] [dict get $layout cell]
    } -result "Circuits match uniquely."
}

test decoder-leaf-netlist "the NAND3 netlist: three n devices in series, three p devices in parallel" -body {
    set layout [aca::leaf::nand3]
    decoder_read [file join $aca::build netlist [dict get $layout cell].spice]
} -result {* aca_nand3_n0p42_p0p84, written by acatap
.subckt aca_nand3_n0p42_p0p84 A B C Y VDD VSS
XN0 VSS A n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n2 C Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 VDD A Y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP1 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 VDD C Y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends aca_nand3_n0p42_p0p84
}

test decoder-leaf-sizes "cell sizes of the four leaves at their default widths" -body {
    lmap type {inv nand2 nand3 nor2} {
        set layout [aca::leaf::$type]
        list [dict get $layout width] [dict get $layout height]
    }
} -result {{1.680 3.430} {2.520 3.430} {3.360 3.430} {2.520 3.430}}

test decoder-leaf-minimum "the kit's minimum width is taken, and wider devices make another cell" -body {
    list [dict get [aca::leaf::inv 0.42 0.42] cell] [dict get [aca::leaf::nor2 0.65 1.3] cell]
} -result {aca_inv_n0p42_p0p42 aca_nor2_n0p65_p1p30}

test decoder-leaf-wide-drc "a NOR2 of wider devices is DRC clean on a p-tap" -body {
    set layout [aca::leaf::nor2 0.65 1.3]
    decoder_full_drc [decoder_on_tap on_tap_wide $layout [decoder_leaf_pins $layout]]
} -result {}

foreach {case call message} {
    narrow-n {nand2 0.415 0.84} "nand2: -wn 0.415 um is under the kit's minimum width 0.42 um"
    narrow-p {nor2 0.42 0.415} "nor2: -wp 0.415 um is under the kit's minimum width 0.42 um"
    grid {inv 0.422 0.84} "inv: -wn 0.422 um is off the 0.005 um grid"
    garbled {nand3 0.42 wide} "nand3: -wp 'wide' is not a width in um"
    negative {inv -0.42 0.84} "inv: -wn '-0.42' is not a width in um"
} {
    test decoder-leaf-refuse-$case "aca::leaf::[lindex $call 0] [lrange $call 1 end] is refused" -body {
        aca::leaf::[lindex $call 0] {*}[lrange $call 1 end]
    } -returnCodes error -result $message
}

test decoder-leaf-unknown "a gate that the library does not draw is refused" -body {
    aca::leaf::logic nand4 0.42 0.84
} -returnCodes error -result "unknown logic cell 'nand4' (known: inv, nand2, nand3, nor2)"

# DECODER ROW

test decoder-decrow-drc "the decoder row is DRC clean on a p-tap" -body {
    set layout [aca::leaf::decrow]
    decoder_full_drc [decoder_on_tap on_tap_decrow $layout [dict get $layout pins]]
} -result {}

test decoder-decrow-lvs "netgen matches the decoder row on a p-tap to its written netlist and its leaves" -body {
    set layout [aca::leaf::decrow]
    set cell [decoder_on_tap lvs_tap_decrow $layout [dict get $layout pins]]
    set files [lmap type {inv nand2 nand3 nor2} {
        file join $aca::build netlist [dict get [aca::leaf::$type] cell].spice
    }]
    lappend files [file join $aca::build netlist aca_decrow.spice]
    decoder_lvs_cell $cell [decoder_join_files decrow.spice $files] aca_decrow
} -result "Circuits match uniquely."

test decoder-decrow-size "the decoder row is 29.4 um long and no taller than a logic leaf" -body {
    set layout [aca::leaf::decrow]
    list [dict get $layout width] [dict get $layout height]
} -result {29.400 3.430}

# Cases of the decoder row as row r wires it: {r code literals high}, with the code on
# D7..D3 and the X lines in high at 1.8 V. The row selected with each X line high, all
# low and all high, then with each bit of the code flipped and all X lines high.
proc decoder_function_cases {cells row r} {
    set literals {}
    foreach instance [lindex [dict get $cells $row] 1] {
        if {[lindex $instance 2] eq "aca_decrow"} {
            set literals [lrange [lindex $instance 1] 0 4]
        }
    }
    set cases {}
    foreach high {{} A NA A0 A1 A2 {A NA A0 A1 A2}} {
        lappend cases [list $r $r $literals $high]
    }
    foreach k {0 1 2 3 4} {
        lappend cases [list $r [expr {$r ^ (1 << $k)}] $literals {A NA A0 A1 A2}]
    }
    return $cases
}

# One operating point: each case has its own inputs and its own copy of the decoder row
proc decoder_function_deck {cases netlist} {
    set deck [list "* decoder row function" \
        ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice\" tt" \
        ".include \"$netlist\"" "vdd VDD 0 1.8" "vss VSS 0 0"]
    set printed {}
    set index 0
    foreach case $cases {
        lassign $case r code literals high
        foreach k {3 4 5 6 7} {
            set bit [expr {($code >> ($k - 3)) & 1}]
            lappend deck "vc${index}d$k c${index}_D$k 0 [expr {$bit ? 1.8 : 0}]" \
                "vc${index}nd$k c${index}_ND$k 0 [expr {$bit ? 0 : 1.8}]"
        }
        foreach line {A NA A0 A1 A2} {
            lappend deck "vc${index}[string tolower $line] c${index}_$line 0 [expr {$line in $high ? 1.8 : 0}]"
        }
        set outputs {AG AGB NAG NAGB A0G A0GB A1G A1GB A2G A2GB}
        set nets [lmap net [concat $literals {A NA A0 A1 A2} $outputs] {string cat c${index}_ $net}]
        lappend deck "xc$index $nets VDD VSS aca_decrow"
        foreach output $outputs {
            lappend printed "print v(c${index}_[string tolower $output])"
        }
        incr index
    }
    join [concat $deck .control op $printed .endc .end] \n
}

# The outputs that are not at their level: XG high when the row is selected and X high
proc decoder_function_check {cases values} {
    set wrong {}
    set index 0
    foreach case $cases {
        lassign $case r code literals high
        foreach line {A NA A0 A1 A2} {
            set wanted [expr {$code == $r && $line in $high}]
            foreach output [list ${line}G ${line}GB] want [list $wanted [expr {!$wanted}]] {
                set node c${index}_[string tolower $output]
                if {![dict exists $values $node]} {
                    lappend wrong "case $index: no value of $output"
                } elseif {[catch {decoder_level [dict get $values $node] 1.8} level] || $level != $want} {
                    lappend wrong "case $index (row $r, code $code, high {$high}): $output at [dict get $values $node] V"
                }
            }
        }
        incr index
    }
    return $wrong
}

test decoder-decrow-function "ngspice: the gate lines follow X and the row select, for rows 0 and 21" -body {
    aca::decoder -array 3 -rows 22 -name function22
    set netlist [file normalize [file join $aca::build netlist function22.spice]]
    set cells [decoder_parse $netlist]
    set cases [concat [decoder_function_cases $cells function22_row0 0] \
        [decoder_function_cases $cells function22_row21 21]]
    set deck [decoder_write function.sp [decoder_function_deck $cases $netlist]\n]
    catch {exec ngspice -b $deck 2>@1} text
    list [llength $cases] [decoder_function_check $cases [decoder_read_op [string tolower $text]]]
} -result {24 {}}

# CHECKS OF THE CHECKS

test decoder-level-limits "levels just inside and just past 10% and 90% of the supply" -body {
    list [decoder_level 1.621 1.8] [decoder_level 0.179 1.8] \
        [catch {decoder_level 1.619 1.8}] [catch {decoder_level 0.181 1.8}]
} -result {1 0 1 1}

test decoder-level-garbled "a level of a garbled voltage or supply fails" -body {
    list [catch {decoder_level 1.8V 1.8}] [catch {decoder_level 1.8 {}}] [catch {decoder_level 0 0}]
} -result {1 1 1}

test decoder-read-op "ngspice's printed values are read, and a garbled one fails" -body {
    list [decoder_read_op "v(c0_ag) = 1.800000e+00\nv(c0_agb) = 2.1e-07\nnoise\n"] \
        [catch {decoder_read_op "v(c0_ag) = nan(ind)\n"}]
} -result {{c0_ag 1.800000e+00 c0_agb 2.1e-07} 1}

test decoder-walk-mutant "the walk finds a switch moved to the wrong tap" -body {
    aca::decoder -array 3 -rows 1 -name walk_mutant
    set path [file join $aca::build netlist walk_mutant.spice]
    set wrong [decoder_write walk_mutant.spice \
        [string map {"XT1_3 M3 T3" "XT1_3 M3 T2"} [decoder_read $path]]]
    list [decoder_walk [decoder_parse $path] walk_mutant_row0 0] \
        [llength [decoder_walk [decoder_parse $wrong] walk_mutant_row0 0]]
} -result {{} 2}

test decoder-walk-gates "the walk fails on a switch with both gates on one line" -body {
    aca::decoder -array 3 -rows 1 -name walk_gates
    set wrong [decoder_write walk_gates.spice [string map {"XT2_3 M3 O B NB" "XT2_3 M3 O B B"} \
        [decoder_read [file join $aca::build netlist walk_gates.spice]]]]
    decoder_walk [decoder_parse $wrong] walk_gates_row0 0
} -returnCodes error -result "switch XT2_3 has both gates at 0"

test decoder-walk-missing "the walk fails without a netlist, and without a decoder row" -body {
    aca::decoder -array 3 -rows 1 -name walk_norow
    set wrong [decoder_write walk_norow.spice [regsub -line {^XDEC .*$} \
        [decoder_read [file join $aca::build netlist walk_norow.spice]] ""]]
    list [catch {decoder_parse [file join $aca::build netlist no_such.spice]} message] $message \
        [catch {decoder_walk [decoder_parse $wrong] walk_norow_row0 0} message] $message
} -match glob -result {1 {no netlist *no_such.spice} 1 {walk_norow_row0 places 0 decoder rows, not one}}

test decoder-parse-cut "a netlist that ends inside a subcircuit fails" -body {
    decoder_parse [decoder_write cut.spice ".subckt cut A B\nX1 A B aca_tgate_x\n"]
} -returnCodes error -match glob -result "*.subckt cut has no .ends"

test decoder-function-check "the function check flags a missing output and one just past a level" -body {
    set case [list 0 0 {ND3 ND4 ND5 ND6 ND7} A]
    set values {}
    foreach output {ag agb nag nagb a0g a0gb a1g a1gb a2g a2gb} level {1.8 0 0 1.8 0 1.8 0 1.8 0 1.8} {
        dict set values c0_$output $level
    }
    list [decoder_function_check [list $case] $values] \
        [decoder_function_check [list $case] [dict remove $values c0_a1g]] \
        [decoder_function_check [list $case] [dict replace $values c0_a2g 0.181]] \
        [decoder_function_check [list $case] [dict replace $values c0_a2g 0.179]]
} -result {{} {{case 0: no value of A1G}} {{case 0 (row 0, code 0, high {A}): A2G at 0.181 V}} {}}

test decoder-lvs-missing "the LVS check fails without a netlist" -body {
    decoder_lvs [file join $aca::build extract none_flat.spice] none [file join $aca::build netlist none.spice] none
} -returnCodes error -match glob -result "no netlist *none_flat.spice"

test decoder-lvs-wrong "the LVS check fails on a NOR2 netlist with its p devices in parallel" -body {
    set layout [aca::leaf::nor2]
    set cell [dict get $layout cell]
    set wrapper [decoder_on_tap wrong_tap_nor2 $layout [decoder_leaf_pins $layout]]
    set wrong [decoder_write nor2_parallel.spice [string map {"XP1 p1 B Y" "XP1 VDD B Y"} \
        [decoder_read [file join $aca::build netlist $cell.spice]]]]
    decoder_lvs_cell $wrapper $wrong $cell
} -result "Netlists do not match."

test decoder-full-drc-error "the full DRC check reports a rule that is broken" -body {
    aca::new_cell decoder_narrow_met1
    aca::paint_rect metal1 0 0 1 0.1
    aca::save_cell decoder_narrow_met1
    decoder_full_drc decoder_narrow_met1
} -result {{Metal1 width < 0.14um (met1.1)} 1}

# ROW CELL

test decoder-dacrow-size "the row cell stands at the string's 7.16 um row pitch" -body {
    set cell [aca::dacrow -name dacrow_size]
    select clear
    load $cell -silent
    select top cell
    set scale [cif scale out]
    lassign [box values] x0 y0 x1 y1
    select clear
    list [aca::snap [expr {($x1 - $x0) * $scale}]] [aca::snap [expr {($y1 - $y0) * $scale}]] \
        [aca::decoder_pitch test {}] [aca::decoder_pitch test 1.5]
} -result {133.330 7.160 7.16 7.66}

foreach r {0 1} {
    test decoder-dacrow-$r-drc "row $r: the row cell is DRC clean in Magic's full rules" -body {
        decoder_full_drc [aca::dacrow -row $r -name dacrow_drc$r]
    } -result {}

    test decoder-dacrow-$r-lvs "row $r: netgen matches the row cell to its written netlist" -body {
        set cell [aca::dacrow -row $r -name dacrow_lvs$r]
        decoder_lvs_cell $cell [file join $aca::build netlist $cell.spice] $cell
    } -result "Circuits match uniquely."

    test decoder-dacrow-$r-walk "row $r: each local code puts its two taps on E and O, and none when not selected" -body {
        set cell [aca::dacrow -row $r -name dacrow_walk$r]
        decoder_walk [decoder_parse [file join $aca::build netlist $cell.spice]] $cell $r
    } -result {}
}

test decoder-dacrow-ports "the row cell's ports are labelled on met1 and met2 in the top cell" -body {
    set cell [aca::dacrow -name dacrow_ports]
    set text [decoder_read [file join $aca::build mag $cell.mag]]
    set found {}
    foreach {-> layer name} [regexp -all -inline -line {^rlabel (\S+) .* (\S+)$} $text] {
        lappend found $name $layer
    }
    list [lsort [dict keys $found]] [lsort -unique [dict values $found]] \
        [lsort [lindex [dict get [decoder_parse [file join $aca::build netlist $cell.spice]] $cell] 0]]
} -result [list [lsort {T0 T1 T2 T3 T4 T5 T6 T7 T8 E O B NB S NS D3 D4 D5 D6 D7 ND3 ND4 ND5 ND6 ND7
    A NA A0 A1 A2 VDD VSS}] {metal1 metal2} [lsort {T0 T1 T2 T3 T4 T5 T6 T7 T8 E O B NB S NS D3 D4 D5 D6 D7
    ND3 ND4 ND5 ND6 ND7 A NA A0 A1 A2 VDD VSS}]]

test decoder-dacrow-netlist "the row cell's file holds every subcircuit that it places, and no m=" -body {
    set cell [aca::dacrow -name dacrow_file]
    set path [file join $aca::build netlist $cell.spice]
    set cells [decoder_parse $path]
    set missing {}
    dict for {name body} $cells {
        foreach instance [lindex $body 1] {
            set model [lindex $instance 2]
            if {![dict exists $cells $model] && ![string match sky130_fd_pr__* $model]} {
                lappend missing $model
            }
        }
    }
    list $missing [regexp {\ym=|mult=} [decoder_read $path]] [aca::sizing -netlist $path]
} -result {{} 0 {resistors 8 switches 18 dummies 4}}

# ARRAY STAGE

test decoder-stage-sizing "32 rows count 576 switches and 416 logic gates" -body {
    set cell [aca::decoder -array 3 -rows 32]
    set path [file join $aca::build netlist $cell.spice]
    set counted [aca::sizing -netlist $path]
    set cells [decoder_parse $path]
    set gates 0
    foreach row [lindex [dict get $cells $cell] 1] {
        foreach instance [lindex [dict get $cells [lindex $row 2]] 1] {
            if {[lindex $instance 2] eq "aca_decrow"} {
                foreach gate [lindex [dict get $cells aca_decrow] 1] {
                    if {[regexp {^aca_(inv|nand2|nand3|nor2)_} [lindex $gate 2]]} {
                        incr gates
                    }
                }
            }
        }
    }
    list $cell $counted $gates
} -result {decoder32 {resistors 0 switches 576 dummies 0} 416}

test decoder-stage-drc "the 32-row array stage is DRC clean in Magic's full rules" -body {
    decoder_full_drc [aca::decoder -array 3 -rows 32 -name stage_drc]
} -result {}

test decoder-stage-walk "row 21 of the array stage decodes every local code" -body {
    set cell [aca::decoder -array 3 -rows 32 -name stage_walk]
    decoder_walk [decoder_parse [file join $aca::build netlist $cell.spice]] ${cell}_row21 21
} -result {}

test decoder-stack-drc "32 row cells at the row pitch abut DRC clean" -body {
    set pitch [aca::decoder_pitch test {}]
    set rows {}
    for {set r 0} {$r < 32} {incr r} {
        lappend rows [aca::dacrow -row $r -name stack_row$r]
    }
    aca::new_cell stack32
    for {set r 0} {$r < 32} {incr r} {
        aca::place [lindex $rows $r] ROW$r 0 [expr {$r * $pitch}]
    }
    aca::save_cell stack32
    decoder_full_drc stack32
} -result {}

# Four row cells r = 0..3 at the given pitch, and a netlist of them with the string
# running on from row to row: T8 of one row cell is T0 of the next.
proc decoder_stack4 {name pitch} {
    set files {}
    set top [list ".subckt $name"]
    set rows {}
    for {set r 0} {$r < 4} {incr r} {
        lappend rows [aca::dacrow -row $r -name ${name}_row$r]
    }
    aca::new_cell $name
    for {set r 0} {$r < 4} {incr r} {
        set row [lindex $rows $r]
        lappend files [file join $aca::build netlist $row.spice]
        aca::place $row ROW$r 0 [expr {$r * $pitch}]
        set taps [lmap t {0 1 2 3 4 5 6 7 8} {string cat T [expr {8 * $r + $t}]}]
        lappend top "XROW$r [join $taps] E$r O$r B NB S NS D3 D4 D5 D6 D7 ND3 ND4 ND5 ND6 ND7 A NA A0 A1 A2 VDD VSS $row"
    }
    aca::save_cell $name
    lappend top ".ends $name"
    set rows_file [decoder_join_files ${name}_rows.spice $files]
    decoder_write $name.spice "[decoder_read $rows_file][join $top \n]\n"
}

# netgen's line on the devices and nets of a stack with no ports; its final word is
# only on the missing ports
proc decoder_stack4_match {name written} {
    extract_flat $name
    set extracted [file normalize [file join $aca::build extract ${name}_flat.spice]]
    set ports [lindex [regexp -inline -line "^\\.subckt $name.*\$" [decoder_read $extracted]] 0]
    decoder_lvs $extracted $name [file normalize $written] $name
    set report [decoder_read [file join $aca::build extract ${name}_lvs.out]]
    list $ports [lindex [regexp -inline -line {^Netlists .*$} $report] 0]
}

test decoder-stack-lvs "four row cells at the row pitch match a netlist of four rows" -body {
    set written [decoder_stack4 stack4 [aca::decoder_pitch test {}]]
    decoder_stack4_match stack4 $written
} -result {{.subckt stack4} {Netlists match uniquely with port errors.}}

test decoder-stack-lvs-apart "four row cells half a micron apart do not match it" -body {
    set written [decoder_stack4 apart4 [expr {[aca::decoder_pitch test {}] + 0.5}]]
    decoder_stack4_match apart4 $written
} -result {{.subckt apart4} {Netlists do not match.}}

# ERRORS

foreach {case call message} {
    array-4 {-array 4} "aca::decoder: -array 4 is not built; only -array 3, rows of 8 taps, is"
    array-missing {-rows 2} "aca::decoder: -array is required"
    array-garbled {-array three} "aca::decoder: -array three is not built; only -array 3, rows of 8 taps, is"
    rows-zero {-array 3 -rows 0} "aca::decoder: -rows must be a positive integer, not '0'"
    rows-33 {-array 3 -rows 33} "aca::decoder: -rows 33 is more than the 32 rows that D3..D7 select"
    narrow-n {-array 3 -rows 1 -wn 0.415} "aca::tgate: -wn 0.415 um is under the kit's minimum width 0.42 um of sky130_fd_pr__nfet_01v8_lvt"
    narrow-p {-array 3 -rows 1 -wp 0.415} "aca::tgate: -wp 0.415 um is under the kit's minimum width 0.42 um of sky130_fd_pr__pfet_01v8_lvt"
    short-p {-array 3 -rows 1 -lp 0.345} "aca::tgate: -lp 0.345 um is under the kit's minimum length 0.35 um of sky130_fd_pr__pfet_01v8_lvt"
    grid {-array 3 -rows 1 -wn 1.002} "aca::tgate: -wn 1.002 um is off the 0.005 um grid"
    garbled {-array 3 -rows 1 -wp 2um} "aca::decoder: -wp '2um' is not a length in um"
    row-line {-array 3 -rows 1 -wn 0.445} "aca::decoder: n fingers 0.445 um wide leave no room for the row line over the n devices"
    lanes {-array 3 -rows 1 -wp 0.83} "aca::decoder: p fingers 0.83 um wide leave no room for the two second-switch lines over the p devices"
    tall {-array 3 -rows 1 -wn 0.45 -wp 3.58} "aca::decoder: switches of -wn/-wp 0.45/3.58 um do not fit one outline in the 7.16 um row pitch"
    nokit {-array 3 -rows 1 -vt nokit} "aca::decoder: -vt 'nokit' is not svt or lvt"
    option {-array 3 -width 1} "aca::decoder: unknown option -width (known: array tree rows wn wp lp vt gap length name tree_wn tree_wp tree_lp top_lp design)"
} {
    test decoder-refuse-$case "aca::decoder $call is refused" -body {
        aca::decoder {*}$call
    } -returnCodes error -result $message
}

foreach {case call} {
    row_line {-wn 0.45}
    lanes {-wp 0.835}
    tall {-wn 0.45 -wp 3.575}
} {
    test decoder-limit-$case "aca::decoder $call, just inside the limit, builds DRC clean" -body {
        set cell [aca::decoder -array 3 -rows 1 -name limit_$case {*}$call]
        decoder_full_drc $cell
    } -result {}
}

test decoder-fingers "a switch too tall for the pitch in one finger is drawn in two" -body {
    set cell [aca::decoder -array 3 -rows 2 -name fingers2 -wn 2 -wp 4]
    set text [decoder_read [file join $aca::build netlist $cell.spice]]
    list [regexp -inline {aca_tgate_\w+} $text] [decoder_full_drc $cell] \
        [decoder_walk [decoder_parse [file join $aca::build netlist $cell.spice]] ${cell}_row1 1]
} -result {aca_tgate_lvt_n2p00_p4p00_l0p15_lp0p35_f2 {} {}}

foreach {case call message} {
    row {-row 32} "aca::dacrow: -row 32 is past the 32 rows that D3..D7 select"
    row-garbled {-row -1} "aca::dacrow: -row must be a whole number, not '-1'"
    nokit {-device nokit_res_high_po_5p73} "unknown resistor device 'nokit_res_high_po_5p73' (known: res_high_po_0p35, res_high_po_0p69, res_high_po_1p41, res_high_po_2p85, res_high_po_5p73)"
    name {-name {two words}} "aca::dacrow: -name 'two words' is not a cell name of letters, digits and _"
    gap {-gap 1.002} "aca::dacrow: -gap 1.002 um is off the 0.005 um grid"
} {
    test decoder-dacrow-refuse-$case "aca::dacrow $call is refused" -body {
        aca::dacrow {*}$call
    } -returnCodes error -result $message
}

test decoder-fingers-skip "a finger count off the grid is passed over for the next that fits" -body {
    aca::dacrow -name dacrow_fingers -row 0 -wn 4 -wp 8
    set in [open [file join $aca::build netlist dacrow_fingers.spice]]
    set text [read $in]
    close $in
    list [regexp {aca_tgate_lvt_n4p00_p8p00_l0p15_lp0p35_f(\d)} $text -> fingers] $fingers \
        [llength [regexp -all -inline -line {^XN\d+ \S+ G \S+ VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15$} $text]]
} -result {1 4 4}
