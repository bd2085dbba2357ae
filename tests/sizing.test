# sizing.test -- the sizing dict (cs::sizing) and its checks.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize

set cases [file join [file dirname [file normalize [info script]]] cases]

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

cleanupTests
