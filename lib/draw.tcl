proc aca::paint_rect {layer x0 y0 x1 y1} {
    lassign [lmap value [list $x0 $y0 $x1 $y1] {aca::snap $value}] x0 y0 x1 y1
    box values 0 0 0 0
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc aca::label_rect {text layer x0 y0 x1 y1} {
    lassign [lmap value [list $x0 $y0 $x1 $y1] {aca::snap $value}] x0 y0 x1 y1
    box values 0 0 0 0
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $text c $layer
    port make
}

# A new, empty cell in the edit window. An existing cell of that name is cleared first.
# Magic refuses a load while the top cell is selected, so the selection is cleared first.
proc aca::new_cell {name} {
    select clear
    load $name -silent
    if {[cellname list self] ne $name} {
        error "could not open cell $name (editing [cellname list self])"
    }
    select top cell
    select area
    delete
    select clear
    box values 0 0 0 0
}

proc aca::place {cell instance x y {transform {}}} {
    set x [aca::snap $x]
    set y [aca::snap $y]
    box values 0 0 0 0
    box position ${x}um ${y}um
    getcell $cell child 0 0 {*}$transform
    identify $instance
}

# Magic renames a cell saved under a path to that path, so the save is made from its folder.
proc aca::save_cell {name} {
    variable build
    set folder [file normalize [file join $build mag]]
    file mkdir $folder
    if {[lsearch -exact [path search] $folder] < 0} {
        path search +$folder
    }
    select clear
    load $name -silent
    if {[cellname list self] ne $name} {
        error "cell $name is not in memory"
    }
    set here [pwd]
    cd $folder
    set failed [catch {save $name} message]
    cd $here
    if {$failed} {
        error "could not save $name: $message"
    }
    if {![file isfile [file join $folder $name.mag]]} {
        error "Magic did not write $name.mag"
    }
}

# The whole hierarchy of a top cell, as GDS
proc aca::write_gds {name} {
    variable build
    file mkdir [file join $build gds]
    select clear
    load $name -silent
    if {[cellname list self] ne $name} {
        error "cell $name is not in memory"
    }
    gds write [file join $build gds $name.gds]
}
