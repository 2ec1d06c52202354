source [file join [file dirname [info script]] helpers.tcl]

# UNIT RESISTOR

foreach {suffix width} {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73} {
    test unitres-$suffix "unit of res_high_po_$suffix is DRC clean and extracts at l = 2" -body {
        set cell [aca::leaf::unitres res_high_po_$suffix 2]
        set spice [extract_flat $cell]
        list [drc_count $cell] \
            [count_matches "sky130_fd_pr__res_high_po_$suffix l=2\$" $spice]
    } -result {0 1}
}

test unitres-length "l = 1 and l = 7.5 extract as drawn" -body {
    set short [extract_flat [aca::leaf::unitres res_high_po_0p35 1]]
    set long [extract_flat [aca::leaf::unitres res_high_po_5p73 7.5]]
    list [count_matches {res_high_po_0p35 l=1$} $short] [count_matches {res_high_po_5p73 l=7.5$} $long]
} -result {1 1}

test unitres-full-name "the kit's full device name is taken too" -body {
    aca::leaf::unitres sky130_fd_pr__res_high_po_1p41 2
} -result aca_rhpo_1p41_l2p00

test unitres-nokit "a device of another kit is refused" -body {
    aca::leaf::unitres nokit_res_high_po_5p73 2
} -returnCodes error -match glob -result "unknown resistor device*"

test unitres-width "a width that the kit does not model is refused" -body {
    aca::leaf::unitres res_high_po_1p00 2
} -returnCodes error -match glob -result "unknown resistor device*"

test unitres-short "a length just under the kit's minimum is refused" -body {
    aca::leaf::unitres res_high_po_5p73 0.495
} -returnCodes error -match glob -result "*at least 0.5*"

test unitres-minimum "the kit's minimum length is taken" -body {
    aca::leaf::unitres res_high_po_5p73 0.5
} -result aca_rhpo_5p73_l0p50

test unitres-grid "a length off the 5 nm grid is refused" -body {
    aca::leaf::unitres res_high_po_5p73 2.002
} -returnCodes error -match glob -result "*off the 0.005 um grid*"

test unitres-garbled "a length that is not a number is refused" -body {
    aca::leaf::unitres res_high_po_5p73 2um
} -returnCodes error -match glob -result "*must be a number*"

# GUARD RING

test ringseg-spellings "-type pdiff and -type ptap draw the same segment" -body {
    list [aca::leaf::ringseg pdiff 10 h] [aca::leaf::ringseg ptap 10 h]
} -result {aca_ring_ptap_h_10p00 aca_ring_ptap_h_10p00}

test ringseg-drc "horizontal and vertical segments are DRC clean" -body {
    list [drc_count [aca::leaf::ringseg ptap 10 h]] [drc_count [aca::leaf::ringseg ptap 10 v]]
} -result {0 0}

test ringseg-type "an n-well ring is not a ptap ring" -body {
    aca::leaf::ringseg nwell 10 h
} -returnCodes error -match glob -result "unknown guard-ring type*"

test ringseg-orient "a diagonal segment is refused" -body {
    aca::leaf::ringseg ptap 10 d
} -returnCodes error -match glob -result "*must be h or v*"

test guardring-missing "a ring around a cell that does not exist fails" -body {
    aca::guardring -cell no_such_cell -type ptap
} -returnCodes error -match glob -result "*no cell 'no_such_cell'*"

test guardring-empty "a ring around an empty cell fails" -body {
    aca::new_cell empty_for_ring
    aca::save_cell empty_for_ring
    aca::guardring -cell empty_for_ring -type ptap
} -returnCodes error -match glob -result "*is empty"

test guardring-box "the ring lies -space outside the cell and is ring_width wide" -body {
    aca::new_cell boxed
    aca::paint_rect metal1 0 0 10 4
    aca::save_cell boxed
    set ring [aca::guardring -cell boxed -type ptap -space 0.5]
    list $ring [drc_count boxed]
} -result {{-1.300 -1.300 11.300 5.300} 0}

# STRING

test rstring-small "a 16-unit string is DRC clean and extracts as drawn" -body {
    aca::rstring -name rs16 -units 16 -device res_high_po_5p73 -length 2 -dummies 2 -ring ptap
    set spice [extract_flat rs16]
    list [drc_count rs16] \
        [count_matches {sky130_fd_pr__res_high_po_5p73 l=2$} $spice] \
        [count_matches {^X\S* T\d+ T\d+ } $spice] \
        [regexp {\.subckt rs16 ([^\n]*)} $spice -> ports; llength $ports]
} -result {0 48 16 18}

test rstring-user-call "the 0.35 um string builds as called, with 256 resistors and 257 taps" -body {
    set cell [aca::rstring -units 256 -device res_high_po_0p35 -dummies 2 -ring pdiff]
    set in [open [file join $aca::build netlist $cell.spice]]
    set netlist [read $in]
    close $in
    set taps {}
    foreach {-> a b} [regexp -all -inline -line {^XR\d+ (T\d+) (T\d+) VSS sky130_fd_pr__res_high_po_0p35 } $netlist] {
        lappend taps $a $b
    }
    set spice [extract_flat $cell]
    list $cell \
        [count_matches {^XR\d+ T\d+ T\d+ VSS sky130_fd_pr__res_high_po_0p35 l=2$} $netlist] \
        [llength [lsort -unique $taps]] \
        [count_matches {sky130_fd_pr__res_high_po_0p35 l=2$} $spice] \
        [count_matches {^X\S* T\d+ T\d+ } $spice] \
        [drc_count $cell]
} -result {rstring256 256 257 408 256 0}

test rstring-rows "units that do not fill whole rows are refused" -body {
    aca::rstring -name bad -units 12 -row 8
} -returnCodes error -match glob -result "*not a whole number of rows*"

test rstring-units "zero and fractional unit counts are refused" -body {
    list [catch {aca::rstring -name bad -units 0}] [catch {aca::rstring -name bad -units 2.5}]
} -result {1 1}

test rstring-dummies "a negative dummy count is refused" -body {
    aca::rstring -name bad -units 8 -dummies -1
} -returnCodes error -match glob -result "*-dummies must be a whole number*"

test rstring-option "an unknown option is refused" -body {
    aca::rstring -name bad -unit 8
} -returnCodes error -match glob -result "*unknown option -unit*"

test rstring-pairs "an option without its value is refused" -body {
    aca::rstring -name bad -units
} -returnCodes error -match glob -result "*options come in pairs*"

test rstring-ring "an unknown ring type is refused" -body {
    aca::rstring -name bad -units 8 -ring nwell
} -returnCodes error -match glob -result "unknown guard-ring type*"

test rstring-octal "a count with a leading zero, in hex or with a space is refused" -body {
    list [catch {aca::rstring -name bad -units 010}] [catch {aca::rstring -name bad -units 0x10}] \
        [catch {aca::rstring -name bad -units " 16"}] [catch {aca::rstring -name bad -units 8 -dummies 02}]
} -result {1 1 1 1}

test unitres-tag "lengths 5 nm apart make different cells" -body {
    list [aca::leaf::unitres res_high_po_5p73 2.005] [aca::leaf::unitres res_high_po_5p73 2]
} -result {aca_rhpo_5p73_l2p005 aca_rhpo_5p73_l2p00}
