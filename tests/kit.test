# kit.test -- the kit names and the sizing dict's checks.
package require tcltest 2.5
namespace import -force ::tcltest::*
package require coordsize
set cases [file join [file dirname [file normalize [info script]]] cases]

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

test sizing-1 {the hand-calculated comparator dict reads} -body {
    dict get [cs::sizing::read [file join $cases comparator.size]] pinmap
} -result {inp INP inn INN}

# one bad dict per case: each stops with one line naming the fault
proc bad_dict {edit} {
    set d [cs::sizing::read [file join $::cases comparator.size]]
    uplevel 1 [list set d $d]
    uplevel 1 $edit
    catch {cs::sizing::validate [uplevel 1 {set d}]} m
    return $m
}
test sizing-2 {a missing key is refused} -body {
    bad_dict {dict unset d stage2 tail}
} -result {coordsize: sizing dict: stage2 has no key 'tail'}
test sizing-3 {a negative size is refused} -body {
    bad_dict {dict set d stage1 pair W -4}
} -result {coordsize: stage1 pair W must be positive: -4}
test sizing-4 {the kit nokit is refused} -body {
    bad_dict {dict set d kit nokit}
} -result {coordsize: unknown kit 'nokit' (this package knows sky130)}
test sizing-5 {a width just under the device minimum is refused} -body {
    bad_dict {dict set d enable pass W 0.41}
} -result {coordsize: enable pass W/nf = 0.41 is below the nfet_01v8 minimum 0.42}
test sizing-6 {a pin map that is not a permutation of INP INN is refused} -body {
    bad_dict {dict set d pinmap {inp INP inn INP}}
} -result {coordsize: sizing dict: pinmap must send INP and INN to inp and inn, not 'INP' 'INP'}
test sizing-7 {a garbled number is refused} -body {
    bad_dict {dict set d stage3 load sq 1O}
} -result {coordsize: stage3 load sq is not a number: '1O'}

test package-1 {package require coordsize works from a fresh tclsh} -body {
    set lib [file join [file dirname [file dirname [file normalize [info script]]]] lib]
    exec tclsh << "lappend auto_path [list $lib]; puts \[package require coordsize\]"
} -result 0.1

cleanupTests
