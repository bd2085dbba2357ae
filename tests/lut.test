# lut.test -- cs::lut (lib/coordsize/lut.tcl) on the hand-made tables of
# tests/cases/lut: points on and between the table's points against hand
# values, the peak of gm/ID at either place, every value outside the table,
# and tables that are missing, garbled, truncated or incomplete.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize

set cases [file join [cs::root] tests cases lut]
set ldir [file join [cs::root] build tests lut]
file delete -force $ldir

# pick DICT KEYS -- the values of KEYS in the dict DICT.
proc pick {d keys} {
    lmap k $keys {dict get $d $k}
}
# bad NAME EDIT -- a copy of the nfet_01v8 tt table of W 2 in build/tests/lut/NAME
# with its lines passed through the command prefix EDIT (lines -> lines);
# returns that folder.
proc bad {name edit} {
    set dir [file join $::ldir $name]
    set lines [split [string trimright [cs::read_text [file join $::cases nfet_01v8 tt_w2.tsv] table] \n] \n]
    cs::write_atomic [file join $dir nfet_01v8 tt_w2.tsv] [join [{*}$edit $lines] \n]\n
    return $dir
}
# error_of SCRIPT -- the message SCRIPT stops with ("" when it does not).
proc error_of {script} {
    if {[catch {uplevel 1 $script} m]} {return $m}
    return ""
}

test lut-1 {on a table point the row's values come back as they are} -body {
    pick [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 16 -vds 0.45 -dir $cases] \
        {vgs id_w gm_id gm_gds ft cgg_w cgd_w cdd_w vth}
} -result {0.6 4 16 40 2 1.2 0.2 0.6 0.6}

test lut-2 {between two V_GS points: V_GS and the others linear, id_w and ft in their logarithm (hand: 0.65 V, sqrt(4 x 10), 35, sqrt(2 x 4))} -body {
    pick [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 14 -vds 0.45 -dir $cases] \
        {vgs id_w gm_gds ft cgg_w cdd_w}
} -result {0.65 6.32456 35 2.82843 1.3 0.65}

test lut-3 {between two V_DS curves: the mean of each curve's values at the gm/ID (hand: 0.675 V, (6.32456 + 12) / 2, 37.5)} -body {
    pick [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 14 -vds 0.675 -dir $cases] \
        {vgs id_w gm_gds}
} -result {0.675 9.16228 37.5}

test lut-4 {between two L: the mean of L 0.3 (0.65 V, 6.32456, 35) and L 0.5 (0.75 V, sqrt(5 x 10), 50)} -body {
    pick [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.4 -W 2 -gmid 14 -vds 0.45 -dir $cases] \
        {l vgs id_w gm_gds}
} -result {0.4 0.7 6.69781 42.5}

test lut-5 {a quarter of the way: V_DS 0.5625 weighs the 0.45 V curve 3/4 (hand: 0.6625 V, 35 x 3/4 + 40 / 4)} -body {
    pick [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 14 -vds 0.5625 -dir $cases] {vgs gm_gds}
} -result {0.6625 36.25}

test lut-6 {the peak of gm/ID at the second point (tt) and at the third (ss): the point is found after it, where gm/ID falls} -body {
    list [pick [cs::lut nfet_01v8_lvt -corner tt -temp 27 -L 0.3 -W 2 -gmid 19 -dir $cases] {vgs id_w}] \
        [pick [cs::lut nfet_01v8_lvt -corner tt -temp 27 -L 0.3 -W 2 -gmid 18.5 -dir $cases] {vgs}] \
        [pick [cs::lut nfet_01v8_lvt -corner ss -temp 27 -L 0.3 -W 2 -gmid 19 -dir $cases] {vgs}] \
        [pick [cs::lut nfet_01v8_lvt -corner ss -temp 27 -L 0.3 -W 2 -gmid 17 -dir $cases] {vgs}]
} -result {{0.625 2.37841} 0.6375 0.7125 0.7375}

test lut-6b {a falling part that rises again (pfet_01v8's curves at tt do: the gm/ID plot of docs): the last crossing, at the highest V_GS (ff: 20 16 17 12; gm/ID 16.5 between 0.7 and 0.8 V, not between 0.5 and 0.6 V; 18 only between 0.5 and 0.6 V)} -body {
    list [pick [cs::lut nfet_01v8_lvt -corner ff -temp 27 -L 0.3 -W 2 -gmid 16.5 -dir $cases] {vgs gm_gds}] \
        [pick [cs::lut nfet_01v8_lvt -corner ff -temp 27 -L 0.3 -W 2 -gmid 18 -dir $cases] {vgs gm_gds}]
} -result {{0.71 29} {0.55 45}}

test lut-idw-1 {by I_D/W: on a point, and between two (sqrt(4 x 10) uA/um: half-way in log, 0.65 V, gm/ID 14, 35)} -body {
    list [pick [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -idw 4 -vds 0.45 -dir $cases] {vgs gm_id}] \
        [pick [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -idw [expr {sqrt(40)}] -vds 0.45 -dir $cases] {vgs gm_id gm_gds id_w}]
} -result {{0.6 16} {0.65 14 35 6.32456}}

test lut-idw-2 {I_D/W just outside the curve, both -gmid and -idw, or neither, stop} -body {
    list [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -idw 20.01 -vds 0.45 -dir $cases}] \
        [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -idw 0.99 -vds 0.45 -dir $cases}] \
        [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -idw 4 -gmid 14 -dir $cases}] \
        [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -dir $cases}]
} -result {{coordsize: lut: I_D/W 20.01 uA/um is outside the table's 1 .. 20 uA/um (nfet_01v8 tt, L 0.3 um, W 2 um, 27 C, V_SB 0 V, V_DS 0.45 V)} {coordsize: lut: I_D/W 0.99 uA/um is outside the table's 1 .. 20 uA/um (nfet_01v8 tt, L 0.3 um, W 2 um, 27 C, V_SB 0 V, V_DS 0.45 V)} {coordsize: lut: give one of -gmid, -idw and -vgs} {coordsize: lut: give one of -gmid, -idw and -vgs}}

test lut-7 {just above the peak and just below the least gm/ID stop, in both tables of the peak} -body {
    list [error_of {cs::lut nfet_01v8_lvt -corner tt -temp 27 -L 0.3 -W 2 -gmid 20.01 -dir $cases}] \
        [error_of {cs::lut nfet_01v8_lvt -corner ss -temp 27 -L 0.3 -W 2 -gmid 20.01 -dir $cases}] \
        [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 7.99 -vds 0.45 -dir $cases}]
} -result {{coordsize: lut: gm/ID 20.01 1/V is above the largest of the table, 20 1/V (nfet_01v8_lvt tt, L 0.3 um, W 2 um, 27 C, V_SB 0 V, V_DS 0.9 V)} {coordsize: lut: gm/ID 20.01 1/V is above the largest of the table, 20 1/V (nfet_01v8_lvt ss, L 0.3 um, W 2 um, 27 C, V_SB 0 V, V_DS 0.9 V)} {coordsize: lut: gm/ID 7.99 1/V is below the least of the table, 8 1/V at V_GS 0.8 V (nfet_01v8 tt, L 0.3 um, W 2 um, 27 C, V_SB 0 V, V_DS 0.45 V)}}

test lut-8 {L, temperature, V_SB and V_DS just outside the table stop, never extrapolate} -body {
    set r {}
    foreach opt {{-L 0.29} {-L 0.51} {-temp 27.5} {-vsb 0.01} {-vds 0.44} {-vds 0.91}} {
        set o [dict create -corner tt -temp 27 -L 0.3 -W 2 -gmid 14 -vds 0.45 -dir $cases]
        dict set o {*}$opt
        lappend r [error_of {cs::lut nfet_01v8 {*}$o}]
    }
    join $r \n
} -result {coordsize: lut: L of nfet_01v8 at tt: 0.29 um is outside the table's 0.3 .. 0.5 um
coordsize: lut: L of nfet_01v8 at tt: 0.51 um is outside the table's 0.3 .. 0.5 um
coordsize: lut: temperature of nfet_01v8 at tt: 27.5 C is outside the table's 27 .. 27 C
coordsize: lut: V_SB of nfet_01v8 at tt: 0.01 V is outside the table's 0 .. 0 V
coordsize: lut: V_DS of nfet_01v8 at tt: 0.44 V is outside the table's 0.45 .. 0.9 V
coordsize: lut: V_DS of nfet_01v8 at tt: 0.91 V is outside the table's 0.45 .. 0.9 V}

test lut-9 {bad calls stop in one line: unknown device, no gm/ID, a word for a number, an unknown corner, two of -gmid, -idw and -vgs, an unknown option, no -W} -body {
    join [list [error_of {cs::lut nfet_99 -corner tt -temp 27 -L 0.3 -W 2 -gmid 14 -dir $cases}] \
              [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -dir $cases}] \
              [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid x -dir $cases}] \
              [error_of {cs::lut nfet_01v8 -corner xx -temp 27 -L 0.3 -W 2 -gmid 14 -dir $cases}] \
              [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 14 -vgs 1 -dir $cases}] \
              [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 14 -vth 1 -dir $cases}] \
              [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -gmid 14 -dir $cases}]] \n
} -result {coordsize: unknown device 'nfet_99' for kit sky130
coordsize: lut: give one of -gmid, -idw and -vgs
coordsize: lut: -gmid is not a number: 'x'
coordsize: lut: corner 'xx' is not in the model library (its corners: tt ss ff sf fs)
coordsize: lut: give one of -gmid, -idw and -vgs
coordsize: lut: unknown option '-vth'
coordsize: lut: -W is not given}

test lut-help-1 {cs::lut -help prints its usage and reads no table, with a device and options before it too; the usage names every option with its default and unit, and -help; the README's call names every option} -body {
    set r {}
    foreach call [list {cs::lut -help} [list cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 14 -dir $cases -help]] {
        lassign [testutil::stdout_of {testutil::counting $call}] code counts text
        lappend r $code $counts [expr {$text eq [cs::lut::usage]}]
    }
    set u [cs::lut::usage]
    foreach {name value unit meaning} $cs::lut::option_table {
        set d [expr {$value eq "" ? "(none)" : [list $value]}]
        if {![string match "*  -$name *[string trim "$d $unit"] *" $u]} {lappend r "-$name"}
    }
    lappend r [string match "*  -help *" $u] \
        [testutil::options_missing [testutil::readme_call "cs::lut DEVICE"] $cs::lut::option_table]
} -result {0 {{} 0 0 0} 1 0 {{} 0 0 0} 1 1 {}}

test lut-10 {a missing table stops and names what makes it} -body {
    error_of {cs::lut nfet_01v8 -corner ss -temp 27 -L 0.3 -W 2 -gmid 14 -dir $cases}
} -match glob -result {coordsize: lut: no table of nfet_01v8 at corner ss: '*/tests/cases/lut/nfet_01v8/ss_w*.tsv' is missing (cs::char nfet_01v8 -corners ss makes them)}

test lut-11 {a garbled field, a truncated line, NaN, a missing curve, another header or another device stop with the file and line} -body {
    set r {}
    foreach {name edit} {
        garbled {apply {{l} {lset l 4 [string map {0.6 0.6x} [lindex $l 4]]; set l}}}
        truncated {apply {{l} {lset l end [join [lrange [split [lindex $l end] \t] 0 6] \t]; set l}}}
        nan {apply {{l} {lset l 4 [string map {"\t12\t" "\tnan\t"} [lindex $l 4]]; set l}}}
        nocurve {apply {{l} {lrange $l 0 end-4}}}
        header {apply {{l} {lset l 0 "# a table"; set l}}}
        columns {apply {{l} {lset l 1 [string map {gm_gds gds} [lindex $l 1]]; set l}}}
        device {apply {{l} {lset l 0 [string map {"device nfet_01v8 " "device pfet_01v8 "} [lindex $l 0]]; set l}}}
        empty {apply {{l} {lrange $l 0 1}}}
    } {
        set dir [bad $name $edit]
        lappend r [string map [list $dir/ ""] [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 14 -vds 0.45 -dir $dir}]]
    }
    join $r \n
} -result {coordsize: lut: table 'nfet_01v8/tt_w2.tsv' line 5: '0.6x' is not a number
coordsize: lut: table 'nfet_01v8/tt_w2.tsv' line 18 has 7 fields, not 13
coordsize: lut: table 'nfet_01v8/tt_w2.tsv' line 5: 'nan' is not a number
coordsize: lut: table 'nfet_01v8/tt_w2.tsv' is incomplete: no curve at L 0.5 um, 27 C, V_SB 0 V, V_DS 0.9 V
coordsize: lut: table 'nfet_01v8/tt_w2.tsv' line 1 is not a cs::char header
coordsize: lut: table 'nfet_01v8/tt_w2.tsv' line 2 is not the column names of cs::char
coordsize: lut: table 'nfet_01v8/tt_w2.tsv' holds pfet_01v8 at corner tt, not nfet_01v8 at tt
coordsize: lut: table 'nfet_01v8/tt_w2.tsv' has no rows}

test lut-12 {a curve with fewer V_GS points than the others stops} -body {
    set dir [bad short {apply {{l} {lreplace $l 5 5}}}]
    string map [list $dir/ ""] [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 14 -vds 0.45 -dir $dir}]
} -result {coordsize: lut: table 'nfet_01v8/tt_w2.tsv' is incomplete: the curve at L 0.3 um, 27 C, V_SB 0 V, V_DS 0.9 V has other V_GS points}

test lut-13 {a table that changes on disk is read again} -body {
    set dir [bad changing {apply {{l} {set l}}}]
    set a [dict get [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 16 -vds 0.45 -dir $dir] id_w]
    after 1100
    bad changing {apply {{l} {lset l 3 [string map {"\t4\t16\t" "\t5\t16\t"} [lindex $l 3]]; set l}}}
    set b [dict get [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 16 -vds 0.45 -dir $dir] id_w]
    list $a $b
} -result {4 5}

# ---- across the finger width (tables nfet_01v8/tt_w2.tsv and tt_w8.tsv: the
# W 8 table is the W 2 one with I_D/W x 4 and gm/gds + 10)

test lut-w-1 {on a table's W that table alone; at W 4, half-way in log W between 2 and 8: V_GS and gm/gds the mean, I_D/W the geometric mean (hand: 0.6 V, sqrt(4 x 16) = 8, (40 + 50) / 2)} -body {
    list [pick [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 8 -gmid 16 -vds 0.45 -dir $cases] {w vgs id_w gm_gds}] \
        [pick [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 4 -gmid 16 -vds 0.45 -dir $cases] {w vgs id_w gm_gds}]
} -result {{8 0.6 16 50} {4 0.6 8 45}}

test lut-w-2 {a quarter of the way in log W (W 2 x 4^0.25 = 2.828): I_D/W 4^0.75 x 16^0.25 = 5.657, gm/gds 42.5; by I_D/W = 5.657 each table at that I_D/W: V_GS 0.6 + 0.1 ln(1.4142) / ln(2.5) = 0.63782 at W 2, 0.5 + 0.1 ln(1.4142) / ln(4) = 0.525 at W 8, weighed 3/4 and 1/4: 0.60962} -body {
    set w [expr {2 * pow(4, 0.25)}]
    list [pick [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W $w -gmid 16 -vds 0.45 -dir $cases] {id_w gm_gds}] \
        [pick [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W $w -idw 5.65685 -vds 0.45 -dir $cases] {vgs}]
} -result {{5.65685 42.5} 0.609618}

test lut-w-3 {a W just outside the tables' widths, or one that is not a width, stops in one line; a table whose header names another W than its file stops} -body {
    set dir [bad wrong_w {apply {{l} {lset l 0 [string map {"; W 2 um," "; W 3 um,"} [lindex $l 0]]; set l}}}]
    join [list [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 1.99 -gmid 16 -vds 0.45 -dir $cases}] \
              [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 8.01 -gmid 16 -vds 0.45 -dir $cases}] \
              [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 0 -gmid 16 -vds 0.45 -dir $cases}] \
              [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W wide -gmid 16 -vds 0.45 -dir $cases}] \
              [string map [list $dir/ ""] [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 16 -vds 0.45 -dir $dir}]]] \n
} -result {coordsize: lut: W of nfet_01v8 at tt: 1.99 um is outside the tables' widths 2 .. 8 um (2 8)
coordsize: lut: W of nfet_01v8 at tt: 8.01 um is outside the tables' widths 2 .. 8 um (2 8)
coordsize: lut: -W 0 um is not a width
coordsize: lut: -W is not a number: 'wide'
coordsize: lut: table 'nfet_01v8/tt_w2.tsv' is of W 3 um, not 2 um}

test lut-w-4 {a table whose header names no finger width stops} -body {
    set dir [bad no_w {apply {{l} {lset l 0 [string map {"; W 2 um, 1 finger," ";"} [lindex $l 0]]; set l}}}]
    string map [list $dir/ ""] [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 16 -vds 0.45 -dir $dir}]
} -result {coordsize: lut: table 'nfet_01v8/tt_w2.tsv' line 1 names no finger width (W ... um, 1 finger)}

test lut-vgs-1 {by V_GS: on a point the row, between two points V_GS linear, I_D/W in its logarithm (hand: 0.65 V gives sqrt(4 x 10) and gm/gds 35)} -body {
    list [pick [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -vgs 0.6 -vds 0.45 -dir $cases] {id_w gm_id gm_gds}] \
        [pick [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -vgs 0.65 -vds 0.45 -dir $cases] {id_w gm_id gm_gds}]
} -result {{4 16 40} {6.32456 14 35}}

test lut-vgs-2 {a V_GS just outside the table's stops} -body {
    list [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -vgs 0.49 -vds 0.45 -dir $cases}] \
        [error_of {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -vgs 0.81 -vds 0.45 -dir $cases}]
} -result {{coordsize: lut: V_GS 0.49 V is outside the table's 0.5 .. 0.8 V (nfet_01v8 tt, L 0.3 um, W 2 um, 27 C, V_SB 0 V, V_DS 0.45 V)} {coordsize: lut: V_GS 0.81 V is outside the table's 0.5 .. 0.8 V (nfet_01v8 tt, L 0.3 um, W 2 um, 27 C, V_SB 0 V, V_DS 0.45 V)}}

# ---- the checked tables kept on disk

# parses SCRIPT -- {result number-of-parses}: SCRIPT's result and how many
# tables cs::lut parsed (not taken from memory or from disk) while it ran.
proc parses {script} {
    rename cs::lut::parse_table cs::lut::parse_table_counted
    set ::nparse 0
    proc cs::lut::parse_table {args} {incr ::nparse; cs::lut::parse_table_counted {*}$args}
    try {
        set r [uplevel 1 $script]
    } finally {
        rename cs::lut::parse_table {}
        rename cs::lut::parse_table_counted cs::lut::parse_table
    }
    list $r $::nparse
}
set cs::lut::disk_cache [file join $ldir diskcache]

test lut-disk-1 {a table read once is kept on disk; another process (here: the memory emptied) takes it from there, parsing nothing, with the same values} -body {
    set dir [bad disk1 {apply {{l} {set l}}}]
    set path [cs::lut::table_path $dir nfet_01v8 tt 2]
    lassign [parses {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 14 -vds 0.45 -dir $dir}] a n1
    set cs::lut::cache [dict create]
    lassign [parses {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 14 -vds 0.45 -dir $dir}] b n2
    list $n1 [file exists [cs::lut::disk_file $path]] $n2 [expr {$a eq $b}]
} -result {1 1 0 1}

test lut-disk-2 {a table changed on disk is parsed again, its kept form of the old table not taken} -body {
    set dir [bad disk2 {apply {{l} {set l}}}]
    cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 16 -vds 0.45 -dir $dir
    after 1100
    bad disk2 {apply {{l} {lset l 3 [string map {"\t4\t16\t" "\t5\t16\t"} [lindex $l 3]]; set l}}}
    set cs::lut::cache [dict create]
    lassign [parses {dict get [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 16 -vds 0.45 -dir $dir] id_w}] v n
    list $v $n
} -result {5 1}

test lut-disk-3 {a kept form that is cut short, or of another device, is not taken: the table is parsed again} -body {
    set dir [bad disk3 {apply {{l} {set l}}}]
    set path [cs::lut::table_path $dir nfet_01v8 tt 2]
    cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 16 -vds 0.45 -dir $dir
    set f [cs::lut::disk_file $path]
    set text [cs::read_text $f kept]
    cs::write_atomic $f [string range $text 0 end-200]
    set cs::lut::cache [dict create]
    lassign [parses {dict get [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 16 -vds 0.45 -dir $dir] id_w}] v1 n1
    cs::write_atomic $f [string map {"device nfet_01v8" "device pfet_01v8"} [cs::read_text $f kept]]
    set cs::lut::cache [dict create]
    lassign [parses {dict get [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 16 -vds 0.45 -dir $dir] id_w}] v2 n2
    list $v1 $n1 $v2 $n2
} -result {4 1 4 1}

test lut-disk-4 {a disk cache that cannot be written (a file where its folder would be) keeps nothing and is no error} -body {
    set dir [bad disk4 {apply {{l} {set l}}}]
    set keep $cs::lut::disk_cache
    set cs::lut::disk_cache [file join $ldir afile]
    cs::write_atomic $cs::lut::disk_cache "not a folder\n"
    set cs::lut::cache [dict create]
    try {
        lassign [parses {dict get [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 16 -vds 0.45 -dir $dir] id_w}] v n
    } finally {
        set cs::lut::disk_cache $keep
    }
    list $v $n [cs::read_text [file join $ldir afile] f]
} -result {4 1 {not a folder
}}

cleanupTests
