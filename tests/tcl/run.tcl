package require tcltest
namespace import ::tcltest::*
configure -verbose {error}

set here [file dirname [file normalize [info script]]]
if {[info exists ::env(ACA_TCLTEST)] && $::env(ACA_TCLTEST) ne ""} {
    set files [lmap name $::env(ACA_TCLTEST) {file join $here $name}]
} else {
    set files [lsort [glob -directory $here *.test]]
}
foreach file $files {
    if {![file isfile $file]} {
        error "no test file $file"
    }
    source $file
}

# tcltest only prints its failures, so the count becomes an error for acatap's catch
set total $::tcltest::numTests(Total)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "tcltest: $total tests, $failed failed"
if {$total == 0} {
    error "no Tcl test ran"
}
if {$failed > 0} {
    error "$failed of $total Tcl tests failed"
}
