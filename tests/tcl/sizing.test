set sizing_cases [file join [file dirname [file dirname [file normalize [info script]]]] cases]

proc sizing_write {name text} {
    set folder [file join $aca::build sizing]
    file mkdir $folder
    set path [file join $folder $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# One row of the array stage: odd taps through a or /a then b or /b onto O,
# even taps through A0, A1 or A2 of the row then s or /s onto E.
proc sizing_row_lines {r {base 0} {tgate aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1}} {
    set lines {}
    foreach {tap first second line} {
        1 {AB A} {BB B} O  3 {AB A} {B BB} O  5 {A AB} {BB B} O  7 {A AB} {B BB} O
        0 {A0 A0B} {SB S} E  2 {A0 A0B} {S SB} E  4 {A1 A1B} {SB S} E  6 {A1 A1B} {S SB} E
        8 {A2 A2B} {SB S} E
    } {
        set k [expr {$base + $tap}]
        set gates [lmap gate $first {string cat $gate _$r}]
        lappend lines "XA${r}_$tap T$k m${r}_$tap [join $gates] VDD VSS $tgate"
        lappend lines "XB${r}_$tap m${r}_$tap $line$r $second VDD VSS $tgate"
    }
    for {set i 0} {$i < 8} {incr i} {
        set k [expr {$base + $i}]
        lappend lines "XR$k T$k T[expr {$k + 1}] VSS sky130_fd_pr__res_high_po_5p73 l=2"
    }
    return $lines
}

proc sizing_numbers {first count} {
    set numbers {}
    for {set i $first} {$i < $first + $count} {incr i} {
        lappend numbers $i
    }
    return $numbers
}

proc sizing_dummies {first count} {
    lmap d [sizing_numbers $first $count] {
        string cat XD$d " VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=2"
    }
}

# FORMULAS

test sizing-array-3 "the 3-bit array decoder takes 18 switches on 8 units" -body {
    aca::sizing -array 3
} -result {resistors 8 switches 18}

test sizing-tree-3 "the 3-bit tree decoder takes 14 switches on 8 units" -body {
    aca::sizing -tree 3
} -result {resistors 8 switches 14}

# formula value 6; by hand 5 (T1, T3 one switch each on b or /b; T0, T2, T4 one each on a predecoded b + c line), a known disagreement
test sizing-array-2 "the 2-bit array decoder, formula value" -body {
    aca::sizing -array 2
} -result {resistors 4 switches 6}

# formula value 50; by hand 51 (8 odd taps x 3 on D3..D1; 9 even taps x 3 on a one-hot top line, the D2 line and s), a known disagreement
test sizing-array-4 "the 4-bit array decoder, formula value" -body {
    aca::sizing -array 4
} -result {resistors 16 switches 50}

# by hand 6: odd tree over T1, T3 takes 2, even tree over T0, T2 takes 2, +2 is the branch that adds the top tap T4 to the even tree
test sizing-tree-2 "the 2-bit tree decoder" -body {
    aca::sizing -tree 2
} -result {resistors 4 switches 6}

# by hand 30: trees of 8 + 4 + 2 over T1..T15 and over T0..T14, +2 is the branch that adds the top tap T16 to the even tree
test sizing-tree-4 "the 4-bit tree decoder" -body {
    aca::sizing -tree 4
} -result {resistors 16 switches 30}

# by hand 2 for both: T1 is wired to the odd output and T0 or T2 goes to the even one on /D0 or D0
test sizing-least "M = 1, the two-unit decoder, is counted" -body {
    list [aca::sizing -array 1] [aca::sizing -tree 1]
} -result {{resistors 2 switches 2} {resistors 2 switches 2}}

test sizing-most "M = 16 is counted" -body {
    list [aca::sizing -array 16] [aca::sizing -tree 16]
} -result {{resistors 65536 switches 983042} {resistors 65536 switches 131070}}

test sizing-zero "M = 0 is refused" -body {
    aca::sizing -array 0
} -returnCodes error -result "aca::sizing: -array M must be a whole number from 1 to 16, not '0'"

test sizing-past-most "M = 17 is refused" -body {
    aca::sizing -tree 17
} -returnCodes error -result "aca::sizing: -tree M must be a whole number from 1 to 16, not '17'"

test sizing-negative "a negative M is refused" -body {
    aca::sizing -tree -3
} -returnCodes error -match glob -result "*whole number from 1 to 16, not '-3'"

test sizing-fraction "M = 2.5 is refused" -body {
    aca::sizing -array 2.5
} -returnCodes error -match glob -result "*whole number from 1 to 16, not '2.5'"

test sizing-empty-value "an empty M is refused" -body {
    aca::sizing -array ""
} -returnCodes error -match glob -result "*whole number from 1 to 16, not ''"

test sizing-text "M = three is refused" -body {
    aca::sizing -tree three
} -returnCodes error -match glob -result "*whole number from 1 to 16, not 'three'"

test sizing-spellings "padded, signed, octal and hex spellings of 3 are refused" -body {
    lmap value {" 3" +3 03 0x3} {catch {aca::sizing -array $value}}
} -result {1 1 1 1}

# OPTIONS

test sizing-no-option "a call without an option is refused" -body {
    aca::sizing
} -returnCodes error -match glob -result "*give exactly one of*"

test sizing-two-options "-array and -tree together are refused" -body {
    aca::sizing -array 3 -tree 3
} -returnCodes error -match glob -result "*give exactly one of*"

test sizing-unknown "an unknown option is refused" -body {
    aca::sizing -bits 3
} -returnCodes error -match glob -result "*unknown option -bits*"

test sizing-report-value "-report with a value or beside another option is refused" -body {
    list [catch {aca::sizing -report 1}] [catch {aca::sizing -array 3 -report}]
} -result {1 1}

test sizing-report "the report prints the three formulas for M = 2, 3 and 4" -body {
    aca::sizing -report
} -result {} -output [join {
    {resistors  2^M               M=2 4    M=3 8    M=4 16}
    {array      2(M-1)2^(M-1)+2   M=2 6    M=3 18   M=4 50}
    {tree       2(2^M-2)+2        M=2 6    M=3 14   M=4 30}
} \n]\n

# NETLIST COUNT

test sizing-netlist-row "a row netlist with continuation lines counts 18 switches, 8 units and 4 dummies" -body {
    aca::sizing -netlist [file join $sizing_cases sizing_row.spice]
} -result {resistors 8 switches 18 dummies 4}

test sizing-netlist-no-switch "a string without switches counts 0 switches" -body {
    aca::sizing -netlist [file join $sizing_cases sizing_noswitch.spice]
} -result {resistors 8 switches 0 dummies 4}

test sizing-netlist-missing "a missing netlist fails" -body {
    aca::sizing -netlist [file join $sizing_cases sizing_missing.spice]
} -returnCodes error -match glob -result "*sizing_missing.spice' not found"

test sizing-netlist-empty "an empty netlist fails" -body {
    aca::sizing -netlist [file join $sizing_cases sizing_empty.spice]
} -returnCodes error -match glob -result "*sizing_empty.spice is empty"

test sizing-netlist-no-subckt "instance lines without a .subckt fail" -body {
    aca::sizing -netlist [file join $sizing_cases sizing_nosubckt.spice]
} -returnCodes error -match glob -result "*has no .subckt"

test sizing-netlist-cut-off "a netlist that ends inside an instance line fails" -body {
    aca::sizing -netlist [file join $sizing_cases sizing_cutoff.spice]
} -returnCodes error -match glob -result "*line 15: instance XT2_2 is cut off*"

test sizing-netlist-two-nets "an instance with two nets is counted" -body {
    aca::sizing -netlist [sizing_write two_nets.spice [join {
        ".subckt two_nets A B"
        "X1 A B aca_tgate_x"
        ".ends"
    } \n]]
} -result {resistors 0 switches 1 dummies 0}

test sizing-netlist-one-net "an instance with one net fails" -body {
    aca::sizing -netlist [sizing_write one_net.spice [join {
        ".subckt one_net A B"
        "X1 A aca_tgate_x"
        ".ends"
    } \n]]
} -returnCodes error -match glob -result "*line 2: instance X1 is cut off*"

test sizing-netlist-dummy "a unit with one end on VSS counts, one with both ends on vss is a dummy" -body {
    aca::sizing -netlist [sizing_write dummy.spice [join {
        ".SUBCKT dummy T0 VSS"
        "XR0 T0 VSS VSS sky130_fd_pr__res_high_po_5p73 l = 2"
        "XR1 VSS T0 VSS SKY130_FD_PR__RES_HIGH_PO_5P73 l=2"
        "XD0 vss vss vss sky130_fd_pr__res_high_po_5p73 l=2"
        ".ENDS"
    } \n]]
} -result {resistors 2 switches 0 dummies 1}

test sizing-netlist-leading-continuation "a continuation line with no line before it fails" -body {
    aca::sizing -netlist [sizing_write leading.spice "+ T0 T1\n.subckt leading T0 T1\n.ends\n"]
} -returnCodes error -match glob -result "*line 1: continuation with no line before it"

test sizing-netlist-no-ends "a .subckt without .ends fails" -body {
    aca::sizing -netlist [sizing_write no_ends.spice ".subckt no_ends A B\nX1 A B aca_tgate_x\n"]
} -returnCodes error -match glob -result "*.subckt no_ends has no .ends"

test sizing-netlist-unknown-cell "a cell placed from another file fails" -body {
    aca::sizing -netlist [sizing_write unknown.spice [join {
        ".subckt top T0 T8 E O"
        "XROW0 T0 T8 E O aca_array_row"
        ".ends"
    } \n]]
} -returnCodes error -match glob -result "*places aca_array_row, which is not defined in the file"

test sizing-netlist-two-tops "a file with two top cells fails" -body {
    aca::sizing -netlist [sizing_write two_tops.spice [join {
        ".subckt first A B" "X1 A B aca_tgate_x" ".ends"
        ".subckt second A B" "X1 A B aca_tgate_x" ".ends"
    } \n]]
} -returnCodes error -match glob -result "*has 2 top cells (first, second), not one"

test sizing-netlist-deck "instances outside any .subckt are the top cell" -body {
    aca::sizing -netlist [sizing_write deck.spice [join {
        ".subckt pair A B C"
        "X1 A B aca_tgate_x"
        "X2 B C aca_tgate_x"
        ".ends"
        "XP0 T0 T1 T2 pair"
        "XP1 T2 T3 T4 pair"
        ".end"
        "X9 T4 T5 aca_tgate_x"
    } \n]]
} -result {resistors 0 switches 4 dummies 0}

test sizing-netlist-loop "a cell that places itself fails" -body {
    aca::sizing -netlist [sizing_write loop.spice [join {
        ".subckt top A B" "X1 A B row" ".ends"
        ".subckt row A B" "X1 A B aca_tgate_x" "X2 A B row" ".ends"
    } \n]]
} -returnCodes error -match glob -result "*cell row places itself"

# The as-built array stage: 32 rows of 18 switches and 8 units, and the
# string's 152 dummies (34 rows of 12 places less the 256 units).
test sizing-netlist-32-rows "a flat 32-row array stage counts 576 switches, 256 units and 152 dummies" -body {
    set lines [list ".subckt array32"]
    for {set k 0} {$k < 256} {incr k 16} {
        lappend lines "+ [lmap t [sizing_numbers $k 16] {string cat T $t}]"
    }
    lappend lines "+ T256 VDD VSS"
    for {set r 0} {$r < 32} {incr r} {
        lappend lines {*}[sizing_row_lines $r [expr {8 * $r}]]
    }
    lappend lines {*}[sizing_dummies 0 152] ".ends array32"
    set path [sizing_write array32.spice [join $lines \n]\n]
    list [llength $lines] [aca::sizing -netlist $path]
} -result {1003 {resistors 256 switches 576 dummies 152}}

# The same stage as 32 instances of a row cell, with the row cell written
# before the top cell and after it.
test sizing-netlist-hierarchy "a row cell placed 32 times counts the same in both orders" -body {
    set row [list ".subckt row32 T0 T1 T2 T3 T4 T5 T6 T7 T8 E0 O0 A_0 AB_0 A0_0 A0B_0"]
    lset row 0 "[lindex $row 0] A1_0 A1B_0 A2_0 A2B_0 B BB S SB VDD VSS"
    lappend row {*}[sizing_row_lines 0] {*}[sizing_dummies 0 4] ".ends row32"
    set top [list ".subckt array32h VDD VSS"]
    for {set r 0} {$r < 32} {incr r} {
        set taps [lmap t [sizing_numbers [expr {8 * $r}] 9] {string cat T $t}]
        set gates [lmap gate {A AB A0 A0B A1 A1B A2 A2B} {string cat $gate _$r}]
        lappend top "XROW$r $taps E$r O$r $gates B BB S SB VDD VSS row32"
    }
    lappend top {*}[sizing_dummies 4 24] ".ends array32h"
    list [aca::sizing -netlist [sizing_write row_first.spice [join [concat $row $top] \n]]] \
        [aca::sizing -netlist [sizing_write top_first.spice [join [concat $top $row] \n]]]
} -result {{resistors 256 switches 576 dummies 152} {resistors 256 switches 576 dummies 152}}

# A switch of one device is still a switch: the second decoder design leaves out the device
# that cannot conduct over a switch's range (n only in the lowest group), and the counts stay
# those of the paper's formulas, 18 a row and 14 a 3-bit tree.
test sizing-netlist-one-device-row "a row of n-only switches counts 18 switches" -body {
    set lines [list ".subckt row_n T0 T1 T2 T3 T4 T5 T6 T7 T8 E0 O0 VDD VSS"]
    lappend lines {*}[sizing_row_lines 0 0 aca_tgate_lvt_n1p00_p0p00_l0p15_lp0p35_f4] {*}[sizing_dummies 0 4] ".ends row_n"
    aca::sizing -netlist [sizing_write row_n.spice [join $lines \n]]
} -result {resistors 8 switches 18 dummies 4}

test sizing-netlist-one-device-tree "a 3-bit tree decoder of n-only, p-only and full switches counts 14" -body {
    set n aca_tgate_lvt_n1p25_p0p00_l0p15_lp0p35_f4
    set p aca_tgate_lvt_n0p00_p2p50_l0p15_lp1p00_f4
    set full aca_tgate_lvt_n1p25_p2p50_l0p15_lp1p00_f4
    aca::sizing -netlist [sizing_write tree_one_device.spice [join [list \
        ".subckt tree_one_device T0 T1 T2 T3 T4 T5 T6 T7 T8 REF0 REF1 D0 D0B D1 D1B D2 D2B VDD VSS" \
        "XO0 T1 o0 D1B D1 VDD VSS $n" "XO1 T3 o0 D1 D1B VDD VSS $n" \
        "XO2 T5 o1 D1B D1 VDD VSS $p" "XO3 T7 o1 D1 D1B VDD VSS $p" \
        "XO4 o0 REF1 D2B D2 VDD VSS $full" "XO5 o1 REF1 D2 D2B VDD VSS $full" \
        "XE0 T0 e0 D1B D1 VDD VSS $n" "XE1 T2 e0 D1 D1B VDD VSS $n" \
        "XE2 T4 e1 D1B D1 VDD VSS $p" "XE3 T6 e1 D1 D1B VDD VSS $p" \
        "XE4 e0 e2 D2B D2 VDD VSS $full" "XE5 e1 e2 D2 D2B VDD VSS $full" \
        "XE6 e2 REF0 D0B D0 VDD VSS $full" "XE7 T8 REF0 D0 D0B VDD VSS $n" \
        ".ends"] \n]]
} -result {resistors 0 switches 14 dummies 0}
