# plot_char.test -- tools/plot_char.tcl's picking of the curves (one per L
# at a temperature, V_SB and V_DS) from the hand-written table
# tests/cases/char_small.tsv, whose gm_gds is 10 x the curve's number plus
# the V_GS index; its data files and options. gnuplot is not run here.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
source [file join $root tools plot_char.tcl]
set small [cs::lut::read_table [file join $root tests cases char_small.tsv] nfet_01v8 tt]

test plot_char-curves-1 {at 27 C, V_SB 0, V_DS 0.9 V: curve 2 at L 0.15 um and curve 6 at L 0.5 um, by rising V_GS} -body {
    plotchar::curves $small 27 0 0.9
} -result {0.15 {{0.4 0.2 21 21} {0.6 20 13 22} {0.8 200 6 23}} 0.5 {{0.4 0 23 61} {0.6 6 15 62} {0.8 60 7 63}}}

test plot_char-curves-2 {at 125 C, V_DS 0.45 V: curves 3 and 7} -body {
    lmap {l rows} [plotchar::curves $small 125.0 0.0 0.45] {list $l [lmap r $rows {lindex $r 3}]}
} -result {{0.15 {31 32 33}} {0.5 {71 72 73}}}

test plot_char-curves-3 {a temperature, V_SB or V_DS that is not a point of the table, or not a number, fails} -body {
    list [catch {plotchar::curves $small 27 0 0.6} m1] $m1 \
        [catch {plotchar::curves $small -40 0 0.9}] [catch {plotchar::curves $small 27 0.2 0.9}] \
        [catch {plotchar::curves $small 27 0 abc}]
} -result {1 {coordsize: plot_char: the table of nfet_01v8 at tt has no vds 0.6 V (its points: 0.45 0.9)} 1 1 1}

test plot_char-data-1 {a data file: two comment lines, id_w gm_id gm_gds vgs, the row with id_w 0 left out} -body {
    set rows [lindex [plotchar::curves $small 27 0 0.9] 3]
    lrange [split [plotchar::data_text nfet_01v8 0.5 $rows small.tsv] \n] 1 end
} -result [list "# id_w\[uA/um\]\tgm_id\[1/V\]\tgm_gds\tvgs\[V\]" "6\t15\t62\t0.6" "60\t7\t63\t0.8" ""]

test plot_char-table-1 {a missing table and a garbled one fail with one line} -body {
    set bad [file join $root build tests plot_char garbled.tsv]
    cs::write_atomic $bad "[join [lrange [split [cs::read_text [file join $root tests cases char_small.tsv] t] \n] 0 2] \n]\n0.15\t27\tx\n"
    list [catch {cs::lut::read_table [file join $root build tests plot_char none.tsv] nfet_01v8 tt} m1] \
        [llength [split $m1 \n]] [catch {cs::lut::read_table $bad nfet_01v8 tt} m2] [string map [list $root/ ""] $m2]
} -result {1 1 1 {coordsize: lut: table 'build/tests/plot_char/garbled.tsv' line 4 has 3 fields, not 13}}

test plot_char-options-1 {defaults; an unknown option, -make 2, -j 0 fail; a bad option exits 2} -body {
    set o [plotchar::options {}]
    list [string equal [dict get $o png] [file join $root docs char_tt27.png]] [dict get $o make] \
        [catch {plotchar::options {-corner ss}}] [catch {plotchar::options {-make 2}}] \
        [catch {plotchar::options {-j 0}}] [plotchar::main {-dir}]
} -result {1 0 1 1 1 2} -errorOutput "coordsize: plot_char: option '-dir' has no value\n"

cleanupTests
