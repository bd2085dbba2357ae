# topology_netlist.test -- tools/topology_netlist.tcl: the bias netlist
# with and without its start-up, a section the sizing lacks, and its
# options. No ngspice run.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
source [file join $root tools topology_netlist.tcl]
set tdir [file join $root build tests topology_netlist]

proc tool {args} {
    set c [catch {exec tclsh [file join $::root tools topology_netlist.tcl] {*}$args 2>@1} m o]
    list [expr {$c ? [lindex [dict get $o -errorcode] 2] : 0}] [lindex [split $m \n] 0]
}

test topology_netlist-1 {the bias with its start-up has MSU, MSP, MSN; -without startup leaves the core alone} -body {
    set a [file join $tdir bias.spice]
    set b [file join $tdir bias_nostartup.spice]
    set r [list [lindex [tool -sizing tests/cases/bias.size -out $a] 0] \
               [lindex [tool -sizing tests/cases/bias.size -out $b -without startup] 0]]
    foreach f [list $a $b] {
        lappend r [lmap l [split [cs::read_text $f netlist] \n] {lindex $l 0}]
    }
    set r
} -result {0 0 {.subckt XM1 XM2 XRB XM3 XM4 XMSU XMSP XMSN .ends {}} {.subckt XM1 XM2 XRB XM3 XM4 .ends {}}}

test topology_netlist-2 {a section the sizing lacks fails with exit 1; no -out, an unknown option exit 2} -body {
    list [tool -sizing tests/cases/bias.size -out [file join $tdir x.spice] -without trim] \
        [tool -sizing tests/cases/bias.size] [tool -sizing tests/cases/bias.size -out x -bogus 1]
} -result {{1 {coordsize: topology_netlist: the sizing has no section 'trim'}} {2 {coordsize: topology_netlist: -out is required}} {2 {coordsize: topology_netlist: unknown option '-bogus'}}}

cleanupTests
