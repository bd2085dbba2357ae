# kit.test -- the kit names (cs::kit): devices, files, grid, maxima, Magic procs.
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

test kit-5 {the grid is 0.01 um, strict to 1e-9 um} -body {
    list [cs::kit::grid] [cs::kit::on_grid 0.42] [cs::kit::on_grid [expr {0.84 / 2}]] \
        [cs::kit::on_grid 0.425] [cs::kit::on_grid 1.001] [cs::kit::on_grid [expr {0.42 + 1e-10}]]
} -result {0.01 1 1 0 0 1}

test kit-6 {every MOS and poly resistor has its maxima, on the grid and above its minima} -body {
    set bad {}
    dict for {dev kd} $cs::kit::devices {
        switch -- [dict get $kd class] {
            mos {set need {wmin lmin wmax lmax nfmax mmax}}
            res {set need {w lmin sqmax mmax}}
            default continue
        }
        foreach k $need {if {![dict exists $kd $k]} {lappend bad "$dev $k"}}
        if {[dict get $kd class] eq "mos"} {
            if {[dict get $kd wmax] <= [dict get $kd wmin] || [dict get $kd lmax] <= [dict get $kd lmin]
                || ![cs::kit::on_grid [dict get $kd wmax]] || ![cs::kit::on_grid [dict get $kd lmax]]} {
                lappend bad "$dev bounds"
            }
        } elseif {![cs::kit::on_grid [expr {[dict get $kd sqmax] * [dict get $kd w]}]]} {
            lappend bad "$dev sqmax"
        }
    }
    set bad
} -result {}

test kit-7 {the Magic generator procs: draw, defaults and check; another kind is refused} -body {
    list [cs::kit::magic_generator sky130_fd_pr__nfet_01v8 check] \
        [catch {cs::kit::magic_generator sky130_fd_pr__nfet_01v8 clamp} m] $m
} -result {::sky130::sky130_fd_pr__nfet_01v8_check 1 {coordsize: unknown Magic generator proc 'clamp' (draw, defaults or check)}}

test kit-res-skew {the resistor skews: a res_xhigh_po_0p69 of 10 um reads lower with the low file than with the corner's own, higher with the high one (one ngspice run each, tt 27 C); another skew is refused} -body {
    set jobs {}
    foreach res {nom low high} {
        set deck "* res skew $res\n[cs::bench::models tt 27 $res]v1 a 0 0.1\n"
        append deck "x1 a 0 0 sky130_fd_pr__res_xhigh_po_0p69 L=10 m=1\n.control\nset num_threads=1\nop\n"
        append deck "let r_ohm = 0.1 / abs(i(v1))\nprint r_ohm\nquit 0\n.endc\n.end\n"
        lappend jobs [dict create dir [file join [cs::root] build tests kit res_$res] deck $deck figures r_ohm]
    }
    set r [lmap j [cs::ngspice::run_all $jobs [testutil::jobs] 300] {
        dict get [cs::ngspice::result $j -measures void] values r_ohm
    }]
    lassign $r nom low high
    list [expr {$low < 0.95 * $nom}] [expr {$high > 1.05 * $nom}] [expr {$nom > 25e3 && $nom < 35e3}] \
        [catch {cs::kit::res_skew mid} m] $m
} -result {1 1 1 1 {coordsize: unknown resistor skew 'mid' (low or high)}}

test package-1 {package require coordsize works from a fresh tclsh} -body {
    set lib [file join [file dirname [file dirname [file normalize [info script]]]] lib]
    exec tclsh << "lappend auto_path [list $lib]; puts \[package require coordsize\]"
} -result 0.1

cleanupTests
