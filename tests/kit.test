# kit.test -- the kit names (cs::kit).
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize

test kit-1 {the kit is sky130 and nokit is refused in one line} -body {
    list [cs::kit::check sky130] [catch {cs::kit::check nokit} m] $m
} -result {sky130 1 {coordsize: unknown kit 'nokit' (this package knows sky130)}}

test kit-2 {an unknown device is refused} -body {
    catch {cs::kit::device nfet_99} m; set m
} -result {coordsize: unknown device 'nfet_99' for kit sky130}

test kit-3 {model library, magicrc and xschemrc exist under PDK_ROOT} -body {
    list [file exists [cs::kit::path models]] [file exists [cs::kit::path magicrc]] [file exists [cs::kit::path xschemrc]]
} -result {1 1 1}

test kit-4 {resistor length is squares times the drawn width} -body {
    cs::kit::res_length res_xhigh_po_0p35 10
} -result 3.50

test package-1 {package require coordsize works from a fresh tclsh} -body {
    set lib [file join [file dirname [file dirname [file normalize [info script]]]] lib]
    exec tclsh << "lappend auto_path [list $lib]; puts \[package require coordsize\]"
} -result 0.1

cleanupTests
