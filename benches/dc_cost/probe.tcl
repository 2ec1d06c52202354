# usage: tclsh probe.tcl RUN_DECK OUTDIR [name=value ...]
# RUN_DECK is a run.sp of the dc bench that signoff sim wrote, with its cells.spice beside it.
array set setting {
    codes 16
    order binary
    repeat 1
    options klu
    netlist plain
}

set run_deck [lindex $argv 0]
set out [lindex $argv 1]
if {$run_deck eq "" || $out eq ""} {
    puts stderr "usage: tclsh probe.tcl RUN_DECK OUTDIR \[name=value ...\]"
    exit 2
}
foreach item [lrange $argv 2 end] {
    if {![regexp {^(\w+)=(.*)$} $item -> key value] || ![info exists setting($key)]} {
        puts stderr "probe: bad setting '$item' (known: [lsort [array names setting]])"
        exit 2
    }
    set setting($key) $value
}
if {![regexp {^[0-9]+$} $setting(codes)] || $setting(codes) < 1 || $setting(codes) > 256
        || ![regexp {^[1-9][0-9]*$} $setting(repeat)]} {
    puts stderr "probe: codes must be 1 to 256 and repeat a whole number above 0"
    exit 2
}
if {$setting(order) ni {binary gray} || $setting(netlist) ni {plain parks merged}} {
    puts stderr "probe: order is binary or gray, netlist plain, parks or merged"
    exit 2
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# HEADER
# the run deck's lines up to its cells, which is the corner that signoff wrote
# with the solver options taken out of its .option line, which keeps the seed and rshunt
set header {}
set found 0
foreach line [split [read_file $run_deck] \n] {
    if {[string trim $line] eq ".include cells.spice"} {
        set found 1
        break
    }
    if {[regexp -nocase {^\.options?\s} $line]} {
        set line ".option [lsearch -all -inline -regexp [lrange $line 1 end] {^(seed|rshunt)=}]"
    }
    lappend header $line
}
if {!$found} {
    puts stderr "probe: $run_deck has no '.include cells.spice' line"
    exit 1
}
set cells [file join [file dirname $run_deck] cells.spice]
if {![file isfile $cells]} {
    puts stderr "probe: no $cells beside the run deck"
    exit 1
}

# NETLIST
# parks: an inverter from each row's select and a standard-Vt nfet from each chain node and
# row line to VSS, on while the row is not selected. merged: the array switches' fingers
# joined in pairs, each pair one device of twice the width.
set lines [split [string trimright [read_file $cells] \n] \n]
set ends [lsearch -regexp $lines {^\.ends}]
if {$ends < 0} {
    puts stderr "probe: $cells holds no .ends"
    exit 1
}
set added {}
if {$setting(netlist) eq "parks"} {
    for {set r 0} {$r < 32} {incr r} {
        set park xdec_xrow${r}_park
        set select xdec_xrow${r}_xdec_sel
        lappend added "Xparkn$r $park $select VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
        lappend added "Xparkp$r $park $select VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15"
        set nodes [list xdec_e$r xdec_o$r]
        for {set t 0} {$t <= 8} {incr t} {
            lappend nodes xdec_xrow${r}_m$t
        }
        foreach node $nodes {
            lappend added "Xpark_$node $node $park VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
        }
    }
} elseif {$setting(netlist) eq "merged"} {
    set groups [dict create]
    set index 0
    foreach line $lines {
        if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)} $line -> d g s b model]
                && [regexp {xdec_xrow\d+_m\d} "$d $s"]} {
            dict lappend groups [list [lsort [list $d $s]] $g $b $model] $index
        }
        incr index
    }
    set dropped {}
    dict for {key members} $groups {
        for {set k 0} {$k + 1 < [llength $members]} {incr k 2} {
            set first [lindex $members $k]
            lappend dropped $first [lindex $members [expr {$k + 1}]]
            set words [regexp -all -inline {\S+} [lindex $lines $first]]
            set device [lrange $words 0 5]
            foreach word [lrange $words 6 end] {
                lassign [split $word =] name value
                if {$name in {w ad as pd ps}} {
                    set value [expr {2 * $value}]
                }
                lappend device $name=$value
            }
            lappend added [join $device]
        }
    }
    foreach index [lsort -integer -decreasing $dropped] {
        set lines [lreplace $lines $index $index]
    }
    set ends [lsearch -regexp $lines {^\.ends}]
}
file mkdir $out
write_file [file join $out cells.spice] [join [concat [lrange $lines 0 [expr {$ends - 1}]] $added \
    [lrange $lines $ends end]] \n]\n

# DECK
# bit i of code k is floor(k / 2^i) mod 2, and its Gray code XORs the next bit in
set code "floor((v(CODE) + 0.5) / $setting(repeat))"
# options come with commas between them, so that make passes them as one word
set deck [concat $header [list ".option [string map {, " "} $setting(options)]" ".include cells.spice"]]
lappend deck "xdut D0 D1 D2 D3 D4 D5 D6 D7 REF0 REF1 VREFH VREFL VDD VSS dac8" \
    "vdd VDD 0 {vdd}" "vss VSS 0 0" "vrefh VREFH 0 1.6" "vrefl VREFL 0 0.2" \
    "cref0 REF0 0 0.5p" "cref1 REF1 0 0.5p" "vcode CODE 0 0"
for {set i 0} {$i < 8} {incr i} {
    set bit "(floor(($code + 0.5) / [expr {1 << $i}]) - 2 * floor(($code + 0.5) / [expr {2 << $i}]))"
    if {$setting(order) eq "gray"} {
        set next "(floor(($code + 0.5) / [expr {2 << $i}]) - 2 * floor(($code + 0.5) / [expr {4 << $i}]))"
        lappend deck "bd$i D$i 0 v = {vdd} * abs($bit - $next)"
    } else {
        lappend deck "bd$i D$i 0 v = {vdd} * $bit"
    }
}
set last [expr {$setting(codes) * $setting(repeat) - 1}]
lappend deck ".control" "save v(CODE) v(REF0) v(REF1)" "rusage all" "dc vcode 0 $last 1" \
    "rusage all" "print v(REF0) v(REF1) > readings.txt" ".endc" ".end"
write_file [file join $out probe.sp] [join $deck \n]\n
