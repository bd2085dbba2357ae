# topology_netlist.tcl -- a sizing's SPICE subcircuits from its topology
# (cs::topology::spice_all), for the benches to run before xschem's netlist
# of the cell exists; -without drops sections of the sizing first (a bias
# without its start-up: -without startup).
#
#   tclsh tools/topology_netlist.tcl -sizing PATH -out PATH ?-without {}?
#   tclsh tools/topology_netlist.tcl -help      this text
#
# Exit status 1 with one line on a sizing that cannot be read or a section
# of -without that the sizing does not have; 2 on a bad option. Relative
# paths are from the current folder. Sourced (by tests), it only defines
# its procs.

set topnet_root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $topnet_root lib]] < 0} {
    lappend auto_path [file join $topnet_root lib]
}
package require coordsize

namespace eval topnet {
    variable script [file normalize [info script]]
}

# topnet::options ARGV -- dict sizing, out, without; stops with one line on
# an unknown option, one without a value, or no -sizing or -out.
proc topnet::options {argv} {
    set o [cs::options topology_netlist [dict create sizing "" out "" without {}] $argv]
    foreach k {sizing out} {
        if {[dict get $o $k] eq ""} {cs::fail "topology_netlist: -$k is required"}
    }
    return $o
}

# topnet::text SIZING WITHOUT -- the netlist text of the sizing dict with
# the sections WITHOUT dropped.
proc topnet::text {sz without} {
    foreach section $without {
        if {![dict exists $sz $section]} {
            cs::fail "topology_netlist: the sizing has no section '$section'"
        }
        dict unset sz $section
    }
    return [cs::topology::spice_all $sz]
}

# topnet::main ARGV -- write the netlist; return the exit status.
proc topnet::main {argv} {
    variable script
    set rc [cs::bench::script_start $script $argv {set o [options $argv]}]
    if {$rc ne ""} {return $rc}
    if {[catch {
        set sz [cs::sizing::read [dict get $o sizing]]
        cs::write_atomic [dict get $o out] [text $sz [dict get $o without]]
    } msg]} {
        puts stderr $msg
        return 1
    }
    puts "topology_netlist: [dict get $o out] from [dict get $o sizing][expr {[llength [dict get $o without]] ? " without [dict get $o without]" : ""}]"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [topnet::main $argv]
}
