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

# A net's name on a shape of the top cell, not a port, so that a probe reaches the net by name
proc aca::label_net {text layer x0 y0 x1 y1} {
    lassign [lmap value [list $x0 $y0 $x1 $y1] {aca::snap $value}] x0 y0 x1 y1
    box values 0 0 0 0
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $text c $layer
}

# A new, empty cell in the edit window. An existing cell of that name is cleared first.
# Magic refuses a load while the top cell is selected, so the selection is cleared first.
# A cell not yet in memory is created there, since a load would read a .mag of an earlier
# build, and that file's uses name the folders of the build that wrote it.
proc aca::new_cell {name} {
    select clear
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        cellname create $name
    }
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

# n-tap strip of a leaf's n-well: diffusion from x0 to x1 between y0 and y1, contacts
# between c0 and c1, up to met1
proc aca::paint_nwell_tap {x0 x1 y0 y1 c0 c1} {
    variable rule
    set tap_x0 [expr {$x0 + $rule(diff_cont_end)}]
    set tap_x1 [expr {$x1 - $rule(diff_cont_end)}]
    aca::paint_rect nsd $x0 $y0 $x1 $y1
    aca::paint_rect locali [expr {$tap_x0 - $rule(li_cont_end)}] $c0 [expr {$tap_x1 + $rule(li_cont_end)}] $c1
    aca::paint_rect nsc $tap_x0 $c0 $tap_x1 $c1
    aca::paint_rect mcon $tap_x0 $c0 $tap_x1 $c1
}

# met1 pins of a leaf, painted and labelled as ports
proc aca::paint_pins {pins} {
    dict for {pin box} $pins {
        aca::paint_rect metal1 {*}$box
    }
    dict for {pin box} $pins {
        aca::label_rect $pin metal1 {*}$box
    }
}
