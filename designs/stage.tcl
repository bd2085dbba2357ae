# stage.tcl -- the project's main job: build what exists of the stage.
#
#   tclsh designs/stage.tcl ?views?
#
# For now the stage is its comparator: the sizing dict (the hand calculation
# in tests/cases/comparator.size until cs::size comparator exists) becomes
# xschem schematics and symbols (build/xschem), their SPICE netlists
# (build/netlist) and the Magic layout (build/mag). Each step prints the
# seconds it took.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coordsize

proc timed {what script} {
    set t0 [clock milliseconds]
    uplevel 1 $script
    puts [format "stage: %-40s %6.1f s" $what [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

cd $root
set sizefile tests/cases/comparator.size
if {[catch {
    timed "read sizing $sizefile" {set sz [cs::sizing::read $sizefile]}
    timed "schematics and symbols (build/xschem)" {cs::xschem::write_cells $sz build/xschem}
    timed "netlists (build/netlist)" {
        foreach cell [cs::topology::cells $sz] {cs::xschem::netlist [dict get $cell name]}
    }
    timed "layout (build/mag)" {cs::layout::run $sizefile build/mag}
} msg]} {
    puts stderr $msg
    exit 1
}
