# layout.test -- the Magic layout generator: the package in Magic, bad input, the five cells.
package require tcltest 2.5
namespace import -force ::tcltest::*
package require coordsize
set cases [file join [file dirname [file normalize [info script]]] cases]
set work [file join [cs::root] build tests layout]
file delete -force $work
file mkdir $work

test layout-1 {package require coordsize works from Magic in batch} -body {
    set script [file join $work version.tcl]
    cs::write_atomic $script [join [list \
        [list lappend auto_path [file join [cs::root] lib]] \
        {puts "VERSION [package require coordsize]"} \
        {quit -noprompt} ""] \n]
    set out [exec magic -dnull -noconsole -rcfile [cs::kit::path magicrc] $script < /dev/null 2>@1]
    lindex [regexp -inline -line {^VERSION (.*)$} $out] 1
} -result 0.1

# bad_run NAME EDIT -- run the layout on comparator.size changed by EDIT (a
# script on the dict d) into a fresh folder; returns the message and whether
# the folder was made.
proc bad_run {name edit} {
    set d [cs::sizing::read [file join $::cases comparator.size]]
    eval $edit
    set size [file join $::work $name.size]
    set text {}
    dict for {k v} $d {append text [list $k $v] \n}
    cs::write_atomic $size $text
    set out [file join $::work $name]
    file delete -force $out
    catch {cs::layout::run $size $out} m
    list $m [file exists $out]
}
test layout-2 {a missing key stops in one line and writes nothing} -body {
    bad_run missing {dict unset d stage3 load}
} -result {{coordsize: sizing dict: stage3 has no key 'load'} 0}
test layout-3 {a negative size stops in one line and writes nothing} -body {
    bad_run negative {dict set d output csp W -2}
} -result {{coordsize: output csp W must be positive: -2} 0}
test layout-4 {the kit nokit stops in one line and writes nothing} -body {
    bad_run nokit {dict set d kit nokit}
} -result {{coordsize: unknown kit 'nokit' (this package knows sky130)} 0}

test layout-grid-1 {a finger width off the 0.01 um grid stops in one line and writes nothing} -body {
    bad_run offgrid {dict set d enable pass W 0.425}
} -result {{coordsize: comparator MPASS W/nf = 0.425 um is off the 0.01 um layout grid by more than 0.5 %} 0}
test layout-grid-2 {rounding to the grid is taken up to 0.5 % and refused past it} -body {
    list [cs::layout::dim W 1.005] [catch {cs::layout::dim W 0.995} m] $m
} -result {1.00 1 {coordsize: W = 0.995 um is off the 0.01 um layout grid by more than 0.5 %}}

# (auto_execok keeps what it found, so its memory of magic is dropped around the change)
test layout-5 {a missing magic stops in one line} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $work nobin]
    unset -nocomplain ::auto_execs(magic)
} -body {
    catch {cs::layout::run [file join $cases comparator.size] [file join $work nomagic]} m
    list $m [file exists [file join $work nomagic]]
} -cleanup {
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs(magic)
} -result {{coordsize: magic is not on PATH} 0}

test layout-6 {a magic that exits non-zero stops the run in one line} -setup {
    set path $::env(PATH)
    set fake [file join $work fakebin]
    file mkdir $fake
    cs::write_atomic [file join $fake magic] "#!/bin/sh\necho 'LAYOUT-ERROR coordsize: broken on purpose'\nexit 3\n"
    file attributes [file join $fake magic] -permissions 0755
    set ::env(PATH) $fake:$path
    unset -nocomplain ::auto_execs(magic)
} -body {
    catch {cs::layout::run [file join $cases comparator.size] [file join $work fakemagic]} m
    list [string map [list [file join $work fakemagic] OUT] $m] [glob -nocomplain -directory [file join $work fakemagic] *.mag]
} -cleanup {
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs(magic)
} -result {{coordsize: magic stopped (exit 3): broken on purpose; see OUT/magic.log} {}}

test layout-7 {the layout of comparator.size writes all five cells} -body {
    set out [file join $work comparator]
    file delete -force $out
    set paths [cs::layout::run [file join $cases comparator.size] $out]
    set found {}
    foreach p $paths {
        if {[file size $p] > 0} {lappend found [file rootname [file tail $p]]}
    }
    set found
} -result {cmp_stage1 cmp_stage2 cmp_stage3 cmp_stage4 comparator}

cleanupTests
