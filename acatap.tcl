namespace eval aca::leaf {}
namespace eval aca {
    variable root [file dirname [file normalize [info script]]]
    variable build build
    if {[info exists ::env(ACA_BUILD)] && $::env(ACA_BUILD) ne ""} {
        set build $::env(ACA_BUILD)
    }
}

proc aca::load_library {} {
    variable root
    foreach folder {lib lib/leaf} {
        foreach file [lsort [glob -nocomplain -directory [file join $root $folder] *.tcl]] {
            uplevel #0 [list source $file]
        }
    }
    if {[llength [info commands ::aca::rstring]] == 0} {
        error "library under $root/lib did not load"
    }
}

# BATCH ENTRY
# Magic exits 0 after an error in a sourced script and after a failed command,
# so the library and every recipe run inside this one catch.
proc aca::batch {recipes} {
    if {[catch {
        aca::load_library
        foreach recipe $recipes {
            if {![file isfile $recipe] || ![file readable $recipe]} {
                error "recipe $recipe not found"
            }
            uplevel #0 [list source $recipe]
        }
    } message]} {
        puts stderr "acatap: error: $message"
        puts stderr $::errorInfo
        exit 1
    }
    exit 0
}

set aca::here [lsearch -glob $argv *acatap.tcl]
set aca::recipes [lrange $argv [expr {$aca::here + 1}] end]
if {[llength $aca::recipes] > 0} {
    aca::batch $aca::recipes
} elseif {[catch aca::load_library message]} {
    puts stderr "acatap: error: $message"
}
