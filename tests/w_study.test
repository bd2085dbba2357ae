# w_study.test -- tools/w_study.tcl's pieces on made-up curves: the two
# ways of taking a width between the tables' (hand values), the last
# crossing of a gm/ID, the statistics (unequal values in either order),
# the kit's W bins as the model library holds them, and a sweep file that
# is missing or short. The study itself (its ngspice runs) is not run here.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
source [file join $root tools w_study.tcl]
set wdir [file join $root build tests w_study]
file delete -force $wdir

test w_study-weights-1 {logw: W 2 between the tables 1 and 4 is half-way in log W; nearest_bin: the table in W's bin (edges 0.42 1 3 5), else the nearest in log W} -body {
    set edges {0.42 1 3 5}
    list [wstudy::weights logw {1 4} $edges 2] [wstudy::weights nearest_bin {1 4} $edges 2] \
        [wstudy::weights nearest_bin {1 4} $edges 2.9] [wstudy::weights nearest_bin {0.5 4} $edges 2.9]
} -result {{1 0.5 4 0.5} {1 1.0} {1 1.0} {4 1.0}}

test w_study-weights-2 {a W outside the set, or an unknown scheme, stops} -body {
    list [catch {wstudy::weights logw {1 4} {0.42 1 3 5} 4.5} m1] $m1 [catch {wstudy::weights near {1 4} {} 2} m2] $m2
} -result {1 {coordsize: w_study: W 4.5 um is outside the widths 1 4} 1 {coordsize: w_study: unknown scheme 'near'}}

test w_study-gmid-1 {the last crossing of gm/ID: a curve that falls through 10 twice gives the second (V_GS 0.75, I_D/W sqrt(4 x 16) = 8 half-way); one that never falls through gives nothing} -body {
    set curve {{0.5 1 20} {0.6 2 9} {0.65 3 11} {0.7 4 12} {0.8 16 8}}
    list [lmap v [wstudy::at_gmid $curve 10] {format %.6g $v}] [wstudy::at_gmid $curve 25]
} -result {{0.75 8} {}}

test w_study-stats-1 {the statistics of signed errors: the worst keeps its sign whichever comes first; the percentiles of the magnitudes; no value stops} -body {
    set a [wstudy::stats {1 -3 2 4}]
    set b [wstudy::stats {4 2 -3 1}]
    set c [wstudy::stats {-4 2 3 1}]
    list [lindex $a end] [lindex $b end] [lindex $c end] [lrange $a 0 0] [format %.4f [lindex $a 1]] [lrange $a 2 5] \
        [catch {wstudy::stats {}} m] $m
} -result {4 4 -4 4 2.7386 {2 4 4 4} 1 {coordsize: w_study: no point to weigh}}

test w_study-bins-1 {the kit's W bins of nfet_01v8 and nfet_01v8_lvt from the model library (the lvt's first bin runs to 1 um)} -body {
    list [wstudy::bins nfet_01v8] [wstudy::bins nfet_01v8_lvt]
} -result {{0.42 0.55 1 3 5 7 1010} {0.42 1 3 5 7 1010}}

test w_study-curves-1 {a missing sweep file, and one of other columns, stop} -body {
    cs::write_atomic [file join $wdir short.txt] " v-sweep a b\n0 1 2\n"
    list [catch {wstudy::curves [file join $wdir none.txt]} m1] [string map [list $wdir/ ""] $m1] \
        [catch {wstudy::curves [file join $wdir short.txt]} m2] [string map [list $wdir/ ""] $m2]
} -result {1 {coordsize: lone sweep 'none.txt' is missing} 1 {coordsize: w_study: 'short.txt' is not a sweep of 8 cases at 31 widths}}

cleanupTests
