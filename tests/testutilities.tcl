# testutilities.tcl -- what every tests/*.test sources first, so that each
# file runs alone (tclsh tests/NAME.test) as well as under tests/all.tcl:
# tcltest, the package from this project's lib/, and the job count.
#
#   source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
#   testsNeed coordsize

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::testutil {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
if {[lsearch -exact $auto_path [file join $::testutil::root lib]] < 0} {
    set auto_path [linsert $auto_path 0 [file join $::testutil::root lib]]
}

# testsNeed PACKAGE -- load PACKAGE (this project's coordsize from lib/).
proc testsNeed {pkg} {
    uplevel #0 [list package require $pkg]
}

# testutil::jobs -- how many ngspice runs a test may start at once:
# COORDSIZE_J (make check sets it from J), else 2.
proc ::testutil::jobs {} {
    if {[info exists ::env(COORDSIZE_J)]} {
        set j $::env(COORDSIZE_J)
        if {![string is integer -strict $j] || $j < 1} {
            error "COORDSIZE_J must be a positive integer: '$j'"
        }
        return $j
    }
    return 2
}
