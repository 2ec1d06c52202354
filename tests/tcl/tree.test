source [file join [file dirname [info script]] helpers.tcl]

# The full DRC and netgen checks live in the decoder's test file. Run alone, this file
# loads them with the decoder's own cases skipped.
if {[info commands decoder_lvs_cell] eq ""} {
    set tree_skip [configure -skip]
    configure -skip decoder-*
    source [file join [file dirname [info script]] decoder.test]
    configure -skip $tree_skip
}

set tree_stages {array array2 tree3 tree4 tree5 root6 root7}

# the switches that aca::decoder takes without -design
set tree_defaults {
    array  {{4 8 0.35} {4 8 0.35} {4 8 0.35} {4 8 0.35}}
    array2 {{4 8 0.35} {4 8 0.35} {4 8 0.35} {4 8 0.35}}
    tree3  {{5 10 0.35} {5 10 0.35} {5 10 0.35} {5 10 1}}
    tree4  {{5 10 0.35} {5 10 0.35} {5 10 0.35} {5 10 1}}
    tree5  {{5 10 0.35} {5 10 0.35} {5 10 0.35} {5 10 1}}
    root6  {{5 10 1} {5 10 1} {5 10 1} {5 10 1}}
    root7  {{5 10 1} {5 10 1}}
}

# The switches table of blocks/dac8.tcl, read without building the DAC
proc tree_dac8_switches {} {
    set path [file join $aca::root blocks dac8.tcl]
    set command ""
    foreach line [split [decoder_read $path] \n] {
        if {$command ne "" || [string match "set switches *" $line]} {
            append command $line \n
            if {[info complete $command]} {
                return [lindex $command 2]
            }
        }
    }
    error "no switches table in $path"
}

proc tree_build {name {design ""} {length 2}} {
    if {$design eq ""} {
        set design $::tree_defaults
    }
    set design [aca::decoder_design test $design $::tree_stages]
    set plan [aca::decoder_plan test $design lvt [aca::decoder_pitch test {} $length]]
    aca::tree_column test $name $plan 32 $design lvt
}

proc tree_written {tree} {
    set folder [file join $aca::build netlist]
    decoder_join_files [dict get $tree cell]_all.spice \
        [lmap cell [concat [dict get $tree cells] [list [dict get $tree cell]]] {file join $folder $cell.spice}]
}

# TREE COLUMN

test tree-drc "the tree column is DRC clean in Magic's full rules" -body {
    decoder_full_drc [dict get [tree_build tree_drc] cell]
} -result {}

test tree-lvs "netgen matches the tree column to its written netlist" -body {
    set tree [tree_build tree_lvs]
    decoder_lvs_cell tree_lvs [tree_written $tree] tree_lvs
} -result "Circuits match uniquely."

test tree-switches "112 switches in the 3-bit trees and 12 in the 2-bit tree, 40 of them with long p devices" -body {
    set tree [tree_build tree_count]
    set instances [lindex [dict get [decoder_parse [file join $aca::build netlist tree_count.spice]] tree_count] 1]
    set counts [dict create]
    foreach instance $instances {
        lassign $instance name nets model
        regexp {^XL(\d)} $name -> level
        dict incr counts [list [expr {$level <= 3 ? "3-bit" : "2-bit"}] [regsub {.*_lp(\w+)_f\d+$} $model {\1}]]
    }
    lsort -stride 2 -index 0 $counts
} -result {{2-bit 1p00} 12 {3-bit 0p35} 84 {3-bit 1p00} 28}

test tree-width "the tree column stands beside the rows at the row pitch" -body {
    set tree [tree_build tree_size]
    list [dict get $tree width] [dict get $tree height]
} -result {24.640 229.120}

# THE DAC8 TABLE

test tree-dac8-frame "dac8's tree switches share a 1.6/2 um outline, each at its fewest fingers" -body {
    set design [aca::decoder_design test [tree_dac8_switches] $tree_stages]
    set plan [aca::decoder_plan test $design lvt [aca::decoder_pitch test {} 1.5]]
    set height [expr {[dict get $plan pitch] + [lindex [dict get $plan strip] 0]
                      - $aca::rule(tap_to_nwell) - [dict get $plan switch_y]}]
    set cells [aca::decoder_frame test [aca::decoder_specs $design {tree3 tree4 tree5 root6 root7}] \
        lvt $height [dict get $plan pitch]]
    dict map {spec layout} $cells {
        regexp {_f(\d+)(_in\w+)?$} [dict get $layout cell] -> fingers
        list f$fingers [dict get $layout frame]
    }
} -result {{5 0 0.35} {f4 {1.6 2}} {5 10 0.35} {f5 {1.6 2}} {5 10 1} {f5 {1.6 2}} {8 10 1} {f5 {1.6 2}} {16 10 1} {f10 {1.6 2}}}

# fingers and frame of each spec, for specs in the order given
proc tree_frame_of {specs height} {
    set cells [aca::decoder_frame test $specs lvt $height 7.04]
    lsort -stride 2 -index 0 [dict map {spec layout} $cells {
        regexp {_f(\d+)(_in\w+)?$} [dict get $layout cell] -> fingers
        list f$fingers [dict get $layout frame]
    }]
}

test tree-frame-order "the outline and fingers do not hang on the order of the switches" -body {
    set specs {{5 0 0.35} {5 10 1} {16 10 1} {8 10 1}}
    set height [expr {[dict get [aca::leaf::tgate_rows 1.6 2] height]}]
    expr {[tree_frame_of $specs $height] eq [tree_frame_of [lreverse $specs] $height]}
} -result 1

test tree-frame-limit "one grid step under the 1.6/2 um outline's height takes another outline" -body {
    set specs {{5 0 0.35} {5 10 1} {16 10 1} {8 10 1}}
    set height [expr {[dict get [aca::leaf::tgate_rows 1.6 2] height]}]
    set at [tree_frame_of $specs $height]
    set under [tree_frame_of $specs [expr {$height - $aca::rule(grid)}]]
    list [lindex $at 1 1] [expr {[lindex $under 1 1] ne [lindex $at 1 1]}] \
        [expr {[dict get [aca::leaf::tgate_rows {*}[lindex $under 1 1]] height] <= $height - $aca::rule(grid) + 1e-6}]
} -result {{1.6 2} 1 1}

test tree-frame-none "no outline in a height that holds no finger pair refuses" -body {
    aca::decoder_frame test {{16 10 1}} lvt [expr {[dict get [aca::leaf::tgate_rows 0.42 0.42] height] - 0.005}] 7.04
} -returnCodes error -result "test: switches of -wn/-wp 16/10 um do not fit one outline in the 7.04 um row pitch"

test tree-dac8-drc "a tree column of dac8's switches is DRC clean in Magic's full rules" -body {
    decoder_full_drc [dict get [tree_build tree_dac8_drc [tree_dac8_switches] 1.5] cell]
} -result {}

test tree-dac8-lvs "netgen matches a tree column of dac8's switches to its written netlist" -body {
    set tree [tree_build tree_dac8_lvs [tree_dac8_switches] 1.5]
    decoder_lvs_cell tree_dac8_lvs [tree_written $tree] tree_dac8_lvs
} -result "Circuits match uniquely."

# WHOLE DECODER

test tree-decoder "the whole decoder counts 700 switches and its ports are the taps, the code, REF0, REF1 and the supplies" -body {
    set cell [aca::decoder -array 3 -tree 3 -tree 2 -wn 4 -wp 8 -name whole]
    set path [file join $aca::build netlist $cell.spice]
    set ports [lindex [dict get [decoder_parse $path] $cell] 0]
    list [aca::sizing -netlist $path] [llength $ports] [lrange $ports 255 end]
} -result {{resistors 0 switches 700 dummies 0} 269 {T255 T256 D0 D1 D2 D3 D4 D5 D6 D7 REF0 REF1 VDD VSS}}

test tree-decoder-dac8 "the whole decoder of dac8's switches counts 700, the one-device switches among them" -body {
    set cell [aca::decoder -array 3 -tree 3 -tree 2 -design [tree_dac8_switches] -length 1.5 -name whole_dac8]
    aca::sizing -netlist [file join $aca::build netlist $cell.spice]
} -result {resistors 0 switches 700 dummies 0}

foreach {case call message} {
    order {-array 3 -tree 2 -tree 3} "aca::decoder: -tree 2 -tree 3 is not built; only -tree 3 -tree 2, in that order, is"
    one {-array 3 -tree 3} "aca::decoder: -tree 3 is not built; only -tree 3 -tree 2, in that order, is"
    rows {-array 3 -tree 3 -tree 2 -rows 31} "aca::decoder: the trees need all 32 rows, not 31"
    garbled {-array 3 -tree 3 -tree 2 -tree_wn 5um} "aca::decoder: -tree_wn '5um' is not a length in um"
    pairs {-array 3 -tree} "aca::decoder: options come in pairs: -array 3 -tree"
    short {-array 3 -tree 3 -tree 2 -top_lp 0.345} "aca::tgate: -lp 0.345 um is under the kit's minimum length 0.35 um of sky130_fd_pr__pfet_01v8_lvt"
} {
    test tree-refuse-$case "aca::decoder $call is refused" -body {
        aca::decoder {*}$call
    } -returnCodes error -result $message
}

set tree_dac8 [tree_dac8_switches]
foreach {case what design extra message} [list \
    stage "a stage of no decoder" [concat $tree_dac8 [list nokit_stage [dict get $tree_dac8 root7]]] {} \
        "aca::decoder: -design names stage 'nokit_stage' (known: array array2 tree3 tree4 tree5 root6 root7)" \
    missing "no root7" [dict remove $tree_dac8 root7] {} "aca::decoder: -design has no stage root7" \
    entries "three switches in tree4" [dict replace $tree_dac8 tree4 [lrange [dict get $tree_dac8 tree4] 0 2]] {} \
        "aca::decoder: -design gives stage tree4 3 switches, not 4" \
    pair "a switch of two values" [dict replace $tree_dac8 tree3 [lreplace [dict get $tree_dac8 tree3] 1 1 {5 10}]] {} \
        "aca::decoder: -design stage tree3: '5 10' is not wn wp lp" \
    garbled "a garbled width" [dict replace $tree_dac8 root6 [lreplace [dict get $tree_dac8 root6] 2 2 {8um 10 1}]] {} \
        "aca::decoder: -wn '8um' is not a length in um" \
    with-wn "-wn beside it" $tree_dac8 {-wn 4} "aca::decoder: -design gives every switch, so -wn is not taken with it" \
] {
    test tree-design-refuse-$case "aca::decoder -design with $what is refused" -body {
        aca::decoder -array 3 -tree 3 -tree 2 -design $design {*}$extra
    } -returnCodes error -result $message
}

test tree-pitch "a short unit keeps the rows at the pitch of 11 met3 and met4 tracks" -body {
    lmap length {1.89 1.88 1.875 1.4} {aca::decoder_pitch test {} $length}
} -result {7.05 7.04 7.04 7.04}

# THE DAC

test tree-dac-refuse "aca::dac refuses a string or decoder it cannot join" -body {
    aca::rstring -name dac_string64 -units 64 -ring ptap
    aca::rstring -name dac_string_long -units 256 -length 2.5 -ring ptap
    aca::decoder -array 3 -rows 8 -name dac_notree
    set result {}
    foreach call {
        {-string nosuch -decoder dac_notree}
        {-string dac_string64 -decoder nosuch}
        {-string dac_string64 -decoder dac_notree}
        {-string dac_string64 -decoder whole}
        {-string dac_string_long -decoder whole}
        {-name {two words}}
    } {
        catch {aca::dac {*}$call} message
        lappend result $message
    }
    join $result \n
} -result [join {
    "aca::dac: -string 'nosuch' names no cell that aca::rstring built"
    "aca::dac: -decoder 'nosuch' names no cell that aca::decoder built"
    "aca::dac: decoder dac_notree has no trees; it needs -tree 3 -tree 2"
    "aca::dac: string dac_string64 has 64 units in rows of 8, not 8 for each of the decoder's 32 rows"
    "aca::dac: the string's row pitch 7.66 um is not the decoder's 7.16 um; build the string with -gap 0.5"
    "aca::dac: -name 'two words' is not a cell name of letters, digits and _"
} \n]

# BUNDLE

proc tree_netlist {name text} {
    set folder [file join $aca::build netlist]
    file mkdir $folder
    set out [open [file join $folder $name.spice] w]
    puts -nonewline $out $text
    close $out
}

test tree-bundle-once "a subcircuit that two files bring is written once, before the top" -body {
    tree_netlist bundle_leaf ".subckt bundle_leaf A\n.ends bundle_leaf\n"
    tree_netlist bundle_mid ".subckt bundle_leaf A\n.ends bundle_leaf\n.subckt bundle_mid A\nX1 A bundle_leaf\n.ends bundle_mid\n"
    tree_netlist bundle_top ".subckt bundle_top A\nX1 A bundle_mid\n.ends bundle_top\n"
    set path [aca::decoder_bundle bundle_top {bundle_leaf bundle_mid}]
    regexp -all -inline -line {^\.subckt \S+} [decoder_read $path]
} -result {{.subckt bundle_leaf} {.subckt bundle_mid} {.subckt bundle_top}}

test tree-bundle-cut "a file that ends inside a subcircuit fails the bundle" -body {
    tree_netlist bundle_cut ".subckt bundle_cut A\nX1 A bundle_leaf\n"
    tree_netlist bundle_top2 ".subckt bundle_top2 A\n.ends bundle_top2\n"
    aca::decoder_bundle bundle_top2 {bundle_cut}
} -returnCodes error -match glob -result {*bundle_cut.spice ends inside a subcircuit}
