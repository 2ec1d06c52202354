# Errors of Magic's full DRC in a cell. The style is put back afterwards, because
# extraction finds no devices while drc(full) is in force.
proc drc_count {cell} {
    set style [drc list style]
    drc style drc(full)
    set failed [catch {
        select clear
        load $cell -silent
        select top cell
        drc check
        drc catchup
        list [drc list count total] [drc listall why]
    } found options]
    drc style $style
    select clear
    if {$failed} {
        return -options $options $found
    }
    lassign $found count why
    if {$count eq "" && $why eq ""} {
        return 0
    }
    if {![string is integer -strict $count]} {
        error "Magic gave no DRC count for $cell: '$count'"
    }
    return $count
}

# Flat SPICE text of a cell, extracted into the build folder. Magic extracts no device
# from a cell that has been through a full DRC check, so a fresh flat copy is extracted.
proc extract_flat {cell} {
    set folder [file normalize [file join $aca::build extract]]
    file mkdir $folder
    select clear
    load $cell -silent
    set copy ${cell}_flat
    if {[lsearch -exact [cellname list allcells] $copy] >= 0} {
        cellname delete $copy
    }
    flatten $copy
    select clear
    load $copy -silent
    set here [pwd]
    cd $folder
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o $copy.spice
    cd $here
    set path [file join $folder $copy.spice]
    set in [open $path]
    set text [string map [list $copy $cell] [read $in]]
    close $in
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $text
}

proc count_matches {pattern text} {
    llength [regexp -all -inline -line -- $pattern $text]
}
