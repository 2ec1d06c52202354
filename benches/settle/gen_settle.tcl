array set hold {park_ns 300 from_ns 300 step_ns 300 max_step_ns 2 edge_ns 0.2 delay_ns 1.0}
set targets {}
set around 0

# the decoder study's eleven steps, and the steps through the most tree branches
set eleven {0 255  255 0  0 128  128 0  127 128  63 64  191 192  255 112  255 116  0 140  0 200}
set branches {127 128  63 64  191 192  0 255  255 0}

proc fail {message} {
    puts stderr "gen_settle: $message"
    exit 2
}

proc code {value} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] > 255} {
        fail "'$value' is not a code from 0 to 255"
    }
    scan $value %d
}

# the steps that the committed full-form report names as the slowest at some corner
proc report_slowest {path} {
    if {![file isfile $path]} {
        fail "no full-form report $path"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set steps {}
    foreach line $lines {
        if {![string match slowest,* $line]} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] < 4} {
            fail "$path: '$line' is not 'slowest,corner,from,to,...'"
        }
        lappend steps [code [lindex $fields 2]] [code [lindex $fields 3]]
    }
    if {$steps eq {}} {
        fail "$path names no slowest step"
    }
    return $steps
}

# Each measured step runs park, from, to. The park is the far code 255 - to, so that the
# target's stale row lines and tree nodes share their charge, and "from" is held until it
# has settled. A park equal to "from" is left out, and a code already at the end of the
# chain is not held twice, so the step before serves as the next one's park where it can.
proc schedule {steps} {
    global hold
    set chain {}
    foreach {from to} $steps {
        set park [expr {255 - $to}]
        set needed [expr {$park == $from ? [list [list $from $hold(from_ns)]] \
            : [list [list $park $hold(park_ns)] [list $from $hold(from_ns)]]}]
        foreach entry $needed {
            if {$chain ne {} && [lindex $chain end 0] == [lindex $entry 0]} {
                continue
            }
            lappend chain [list {*}$entry 0]
        }
        if {[lindex $chain end 0] == $to} {
            fail "step $from to $to does not change the code"
        }
        lappend chain [list $to $hold(step_ns) 1]
    }
    return $chain
}

# each bit as a PWL wave of 0 and 1, edges delay_ns after a code's start; B sources give
# it VDD level
proc bit_sources {chain} {
    global hold
    set text ""
    for {set bit 0} {$bit < 8} {incr bit} {
        set time 0.0
        set last [expr {([lindex $chain 0 0] >> $bit) & 1}]
        set points "0 $last"
        foreach entry $chain {
            lassign $entry value length
            set level [expr {($value >> $bit) & 1}]
            if {$level != $last} {
                set start [expr {$time + $hold(delay_ns)}]
                append points " [format %.10g $start]n $last [format %.10g [expr {$start + $hold(edge_ns)}]]n $level"
                set last $level
            }
            set time [expr {$time + $length}]
        }
        append text "vl$bit L$bit 0 pwl($points)\n"
        append text "bd$bit D$bit 0 v = {vdd} * v(L$bit)\n"
    }
    return [list $text $time]
}

set form [lindex $argv 0]
set deck [lindex $argv 1]
if {$form ni {full short steps} || $deck eq "" || ![string match *.sp $deck]} {
    fail "usage: tclsh gen_settle.tcl full|short|steps DECK.sp \[REPORT | STEPS\] \[name=value ...\]"
}
if {$form eq "short"} {
    if {[llength $argv] != 3} {
        fail "the short form takes one REPORT, the committed full-form report"
    }
    set steps $branches
    foreach {from to} [report_slowest [lindex $argv 2]] {
        set known 0
        foreach {a b} $steps {
            if {$a == $from && $b == $to} {
                set known 1
            }
        }
        if {!$known} {
            lappend steps $from $to
        }
    }
    set title "short form: the steps through the most tree branches and each corner's slowest"
} else {
    set settings [lrange $argv 2 end]
    if {$form eq "steps"} {
        set given [lindex $argv 2]
        set settings [lrange $argv 3 end]
        if {$given eq "" || [llength $given] % 2} {
            fail "the steps form takes a list of FROM TO pairs"
        }
    }
    foreach setting $settings {
        if {[regexp {^targets=(.*)$} $setting -> list]} {
            foreach target $list {
                lappend targets [code $target]
            }
            continue
        }
        # around=N adds the N codes on either side of each target
        if {[regexp {^around=(.*)$} $setting -> value]} {
            if {![regexp {^[0-9]$} $value]} {
                fail "around=$value is not a count of codes from 0 to 9"
            }
            set around $value
            continue
        }
        if {![regexp {^(\w+)=([0-9]+(\.[0-9]+)?)$} $setting -> key value] || ![info exists hold($key)]
                || $value <= 0} {
            fail "bad setting '$setting' (known: targets [lsort [array names hold]])"
        }
        set hold($key) $value
    }
    set steps [expr {$form eq "steps" ? [lmap value $given {code $value}] : $eleven}]
    set near {}
    foreach target $targets {
        for {set k -$around} {$k <= $around} {incr k} {
            if {$target + $k >= 0 && $target + $k <= 255} {
                lappend near [expr {$target + $k}]
            }
        }
    }
    foreach target [lsort -integer -unique $near] {
        foreach from {0 255} {
            if {$from != $target} {
                lappend steps $from $target
            }
        }
    }
    if {$form eq "steps"} {
        set title "the steps $given"
    } else {
        set title "full form: the decoder study's eleven steps and the slowest targets [lsort -integer -unique $targets]"
        if {$around > 0} {
            append title ", with the $around codes on either side"
        }
    }
}

set chain [schedule $steps]
lassign [bit_sources $chain] sources stop
set words [lmap word $argv {expr {[string match "* *" $word] ? "\"$word\"" : $word}}]
set command "tclsh benches/settle/gen_settle.tcl [join $words { }]"

set text "* dac8 settle, $title
* Generated by benches/settle/gen_settle.tcl; do not edit. Made with:
* $command
* The code drives D0..D7 from VDD level with [format %g $hold(edge_ns)] ns edges; each
* code's edge starts $hold(delay_ns) ns after its hold begins. measure.dac8_settle reads
* settle.raw against the schedule beside this deck.

xdut D0 D1 D2 D3 D4 D5 D6 D7 REF0 REF1 VREFH VREFL VDD VSS dac8

vdd VDD 0 {vdd}
vss VSS 0 0
vrefh VREFH 0 1.6
vrefl VREFL 0 0.2
cref0 REF0 0 0.5p
cref1 REF1 0 0.5p

$sources
.control
save v(REF0) v(REF1) v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(D6) v(D7)
tran 0.1n [format %.6g $stop]n 0 [format %g $hold(max_step_ns)]n
* the run's cost: Newton iterations and analysis time
rusage totiter time
set filetype = binary
write settle.raw v(REF0) v(REF1) v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(D6) v(D7)
.endc
.end
"
set channel [open $deck w]
puts -nonewline $channel $text
close $channel

set lines "# Generated by benches/settle/gen_settle.tcl with the deck [file tail $deck]; do not edit.\n"
append lines "# code hold_ns measured; each code's edge is [expr {$hold(delay_ns) + $hold(edge_ns) / 2}] ns after its hold begins\n"
foreach entry $chain {
    append lines "[join $entry { }]\n"
}
set channel [open [string range $deck 0 end-3].schedule w]
puts -nonewline $channel $lines
close $channel
