proc drc_count {cell} {
    select clear
    load $cell -silent
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    select clear
    if {$count eq ""} {
        return 0
    }
    return $count
}

# Flat SPICE text of a cell, extracted into the build folder
proc extract_flat {cell} {
    set folder [file normalize [file join $aca::build extract]]
    file mkdir $folder
    select clear
    load $cell -silent
    set here [pwd]
    cd $folder
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o ${cell}_flat.spice
    cd $here
    set in [open [file join $folder ${cell}_flat.spice]]
    set text [read $in]
    close $in
    return $text
}

proc count_matches {pattern text} {
    llength [regexp -all -inline -line -- $pattern $text]
}
