# char.test -- cs::char (lib/coordsize/char.tcl): its conditions table, bad
# calls (nothing written), ngspice missing or failing (the tables before
# stay), the wrdata blocks, and one small run (nfet_01v8 at L 0.3 um and
# pfet_01v8 at L 0.3 and 1 um in one process (-Lfor), tt, W 0.42, 2 and
# 10 um, 27 and 125 C) held against lone
# ngspice runs of the same devices in another bias: operating points within
# 1 % at gm/ID 14 on each table's W, the capacitances against AC currents,
# and a W between two tables' within the stated interpolation error of
# cs::lut (lib/coordsize/lut.tcl; docs/char.md, the W study). The same call
# run again, and split one process per L, gives the same bytes.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize

set cdir [file join [cs::root] build tests char]
file delete -force $cdir
set small {nfet_01v8 pfet_01v8 -L 0.3 -Lfor {pfet_01v8 {0.3 1}} -W {0.42 2 10} -corners tt -temps {27 125}}

# error_of SCRIPT -- the message SCRIPT stops with ("" when it does not).
proc error_of {script} {
    if {[catch {uplevel 1 $script} m]} {return $m}
    return ""
}
# tables_in DIR -- the table files under DIR, relative to it.
proc tables_in {dir} {
    lsort [lmap f [glob -nocomplain -directory $dir */*.tsv] {
        string range $f [string length $dir/] end
    }]
}
# within A B PCT -- 1 if A is within PCT % of B.
proc within {a b pct} {
    expr {abs($a - $b) <= abs($b) * $pct / 100.0}
}

# lone_deck TEMP INSTANCES -- a deck of lone devices at tt and TEMP, each
# with its own sources: INSTANCES a list of {name dev L W vd vg vs vb}. It
# prints, for each NAME, the operating point (op_NAME_id, _gm, _gds, _cgt:
# cgg + cgdo + cgso + cgbo) and three AC currents at 1 MHz (ac_NAME_cdd:
# Im of the current into the drain per volt on the drain, / 2 pi f;
# ac_NAME_cgd: Im of the current out of the gate then; ac_NAME_cgg: Im of
# the current into the gate per volt on the gate), all in magnitudes.
proc lone_deck {temp instances} {
    set d "* lone devices\n.lib \"[cs::kit::path models]\" tt\n.temp $temp\n"
    foreach inst $instances {
        lassign $inst name dev l w vd vg vs vb
        set k [cs::kit::device $dev]
        set j [cs::kit::mos_junctions $dev $w $l 1]
        foreach {s v} [list d $vd g $vg s $vs b $vb] {append d "v${s}_$name ${s}_$name 0 dc $v ac 0\n"}
        append d "x$name d_$name g_$name s_$name b_$name [dict get $k model] W=$w L=$l nf=1" \
            " ad=[dict get $j ad] as=[dict get $j as] pd=[dict get $j pd] ps=[dict get $j ps]\n"
    }
    append d ".control\nset num_threads=1\nop\n"
    foreach inst $instances {
        lassign $inst name dev
        set m "@m.x$name.[cs::kit::mos_inner [dict get [cs::kit::device $dev] model]]"
        append d "let op_${name}_id = abs($m\[id\])\nlet op_${name}_gm = abs($m\[gm\])\n" \
            "let op_${name}_gds = abs($m\[gds\])\n" \
            "let op_${name}_cgt = $m\[cgg\] + $m\[cgdo\] + $m\[cgso\] + $m\[cgbo\]\n" \
            "print op_${name}_id op_${name}_gm op_${name}_gds op_${name}_cgt\n" \
            "alter @vd_$name\[acmag\] = 1\n"
    }
    append d "ac lin 1 1e6 1e6\n"
    foreach inst $instances {
        lassign $inst name
        append d "let ac_${name}_cdd = abs(imag(i(vd_$name))) / (2 * pi * 1e6)\n" \
            "let ac_${name}_cgd = abs(imag(i(vg_$name))) / (2 * pi * 1e6)\n" \
            "print ac_${name}_cdd ac_${name}_cgd\n" \
            "alter @vd_$name\[acmag\] = 0\nalter @vg_$name\[acmag\] = 1\n"
    }
    append d "ac lin 1 1e6 1e6\n"
    foreach inst $instances {
        lassign $inst name
        append d "let ac_${name}_cgg = abs(imag(i(vg_$name))) / (2 * pi * 1e6)\nprint ac_${name}_cgg\n"
    }
    append d "quit 0\n.endc\n.end\n"
    return $d
}
# lone_run NAME TEMP INSTANCES -- the printed values of lone_deck's run.
proc lone_run {name temp instances} {
    set job [dict create dir [file join $::cdir lone_$name] deck [lone_deck $temp $instances]]
    set job [lindex [cs::ngspice::run_all [list $job] 1 300] 0]
    set p [cs::ngspice::exit_problem $job void]
    if {$p ne ""} {error "lone run $name: $p"}
    return [cs::ngspice::values [dict get $job out]]
}
# table_row DIR DEV L TEMP VSB VDS VGS -- the table's row on that point
# (a dict of its values) in the table of W 2, from cs::lut::read_table.
proc table_row {dir dev l temp vsb vds vgs} {
    set t [cs::lut::read_table [cs::lut::table_path $dir $dev tt 2] $dev tt 2]
    set key [join [lmap v [list $l $temp $vsb $vds] {cs::char::num $v}] ,]
    foreach r [dict get $t curves $key] {
        if {abs([lindex $r 0] - $vgs) < 1e-6} {
            return [dict create {*}[join [lmap n {vgs id_w gm_id gm_gds ft cgg_w cgd_w cdd_w vth} v $r {list $n $v}]]]
        }
    }
    error "no row at V_GS $vgs"
}

# ---- the table of conditions ----

test char-conditions-1 {every condition of the char bench has a value and a source from the specification, the plan or the bench} -body {
    set bad {}
    foreach {name value unit source} $cs::char::conditions {
        if {$value eq "" || ![regexp {^(specification|plan|bench)\y} $source]} {lappend bad $name}
    }
    list $bad [expr {[llength $cs::char::conditions] % 4}] [cs::char::condition vds_lut_v] \
        [error_of {cs::char::condition vgs}]
} -result {{} 0 0.9 {coordsize: no char condition 'vgs'}}

test char-conditions-2 {V_DS of cs::lut's default is a point of the V_DS sweep; the sweep counts} -body {
    set k [expr {($cs::char::vds_lut_v - $cs::char::vds_start_v) / $cs::char::vds_step_v}]
    list [expr {abs($k - round($k)) < 1e-9}] [cs::char::sweep_counts]
} -result {1 {73 12}}

# ---- bad calls ----

test char-options-1 {bad calls stop in one line before ngspice runs and write nothing} -body {
    set out [file join $cdir bad]
    set r {}
    foreach args {
        {nfet_99 -out @}
        {res_xhigh_po_0p35 -out @}
        {nfet_01v8 -kit nokit -out @}
        {nfet_01v8 -L {0.14 0.3} -out @}
        {pfet_01v8_lvt -L {0.3} -out @}
        {nfet_03v3_nvt -L {0.95} -out @}
        {nfet_01v8 -corners {tt xx} -out @}
        {nfet_01v8 -temps {27 hot} -out @}
        {nfet_01v8 -vsb {-0.1} -out @}
        {nfet_01v8 -j 0 -out @}
        {nfet_01v8 -split W -out @}
        {nfet_01v8 -W {0.41 2} -out @}
        {nfet_01v8 -W {2 28.01} -out @}
        {nfet_01v8 -W 2.005 -out @}
        {nfet_01v8 -W {} -out @}
        {nfet_01v8 -Lfor {pfet_01v8 0.3} -out @}
        {nfet_01v8 pfet_01v8_lvt -Lfor {pfet_01v8_lvt 0.3} -out @}
        {nfet_01v8 -Lfor {nfet_01v8} -out @}
        {nfet_01v8 -Lfor {nfet_01v8 {}} -out @}
        {nfet_01v8 pfet_01v8_lvt -L 0.15 -out @}
        {nfet_01v8 nfet_01v8 -out @}
        {-L 0.3 -out @}
        {nfet_01v8 -L}
    } {
        lappend r [error_of {cs::char {*}[string map [list @ $out] $args]}]
    }
    lappend r [file exists $out]
    join $r \n
} -result {coordsize: unknown device 'nfet_99' for kit sky130
coordsize: char: device 'res_xhigh_po_0p35' is not a MOS
coordsize: unknown kit 'nokit' (this package knows sky130)
coordsize: char: L 0.14 um is below the minimum 0.15 um of nfet_01v8
coordsize: char: L 0.3 um is below the minimum 0.35 um of pfet_01v8_lvt
coordsize: char: L 0.95 um is above the maximum 0.9 um of nfet_03v3_nvt
coordsize: char: corner 'xx' is not in the model library (its corners: tt ss ff sf fs)
coordsize: char: temperature is not a number: 'hot'
coordsize: char: V_SB -0.1 V is outside 0 .. 1.8 V
coordsize: char: -j must be a positive integer: '0'
coordsize: char: -split is one of corner temp L, not 'W'
coordsize: char: W 0.41 um is below the minimum 0.42 um of nfet_01v8
coordsize: char: W 28.01 um is above the maximum 28 um of a finger of nfet_01v8
coordsize: char: W 2.005 um is not a positive width on the 0.01 um grid
coordsize: char: -W is empty or not a list
coordsize: char: -Lfor names pfet_01v8, not a device of the call
coordsize: char: L 0.3 um is below the minimum 0.35 um of pfet_01v8_lvt
coordsize: char: -Lfor is not pairs of a device and its L list
coordsize: char: -Lfor gives nfet_01v8 no L list
coordsize: char: L 0.15 um is below the minimum 0.35 um of pfet_01v8_lvt
coordsize: char: a device is given twice: nfet_01v8 nfet_01v8
coordsize: char: no device given
coordsize: char: option '-L' has no value
0}

test char-out-1 {an -out that is a file, under a file, in a folder that cannot be written (/proc, the kernel's) or empty stops in one line before any ngspice run; nothing is made} -body {
    set f [file join $cdir afile.txt]
    cs::write_atomic $f "not a folder\n"
    set r {}
    foreach out [list $f [file join $f sub] /proc /proc/coordsize_out ""] {
        lassign [testutil::counting {cs::char nfet_01v8 -L 0.3 -corners tt -temps 27 -out $out}] m jobs
        lappend r "[string map [list $cdir/ ""] $m] / $jobs"
    }
    lappend r [string trim [cs::read_text $f file]] [glob -nocomplain -directory $cdir .coordsize_probe* *.tsv */*.tsv]
    join $r \n
} -match glob -result {coordsize: char: -out 'afile.txt' is a file, not a folder / 0
coordsize: char: -out 'afile.txt/sub' is under 'afile.txt', a file, not a folder / 0
coordsize: char: -out '/proc' cannot be written: * / 0
coordsize: char: -out '/proc/coordsize_out' cannot be made: its folder '/proc' cannot be written: * / 0
coordsize: char: -out is empty / 0
not a folder
}

test char-help-1 {cs::char -help prints its usage and runs nothing (no ngspice run, no folder), with devices and options before it too; the usage names every option with its default and unit, -help and the kit's MOS; the README's call names every option} -body {
    set r {}
    foreach call [list {cs::char -help} [list cs::char nfet_01v8 -L 0.3 -out [file join $cdir help] -help]] {
        lassign [testutil::stdout_of {testutil::counting $call}] code counts text
        lappend r $code $counts [expr {$text eq [cs::char::usage]}]
    }
    set u [cs::char::usage]
    foreach {name value unit meaning} $cs::char::option_table {
        set d [expr {$value eq "" ? "(none)" : [list $value]}]
        if {![string match "*  -$name *[string trim "$d $unit"] *" $u]} {lappend r "-$name"}
    }
    lappend r [string match "*  -help *" $u] [string match "*nfet_01v8, nfet_01v8_lvt*pfet_01v8_lvt*" $u] \
        [testutil::options_missing [testutil::readme_call "cs::char DEVICE"] $cs::char::option_table] \
        [file exists [file join $cdir help]]
} -result {0 {{} 0 0 0} 1 0 {{} 0 0 0} 1 1 1 {} 0}

test char-options-2 {every corner of the kit's list is a section of the model library} -body {
    set lib [cs::read_text [cs::kit::path models] library]
    lmap c $cs::kit::corners {regexp -line "^\\.lib $c\\s*$" $lib}
} -result {1 1 1 1 1}

# ---- ngspice missing or failing ----

test char-ngspice-1 {no ngspice, or an ngspice that fails, stops in one line and leaves the tables as they were} -setup {
    set out [file join $cdir keep]
    cs::write_atomic [file join $out nfet_01v8 tt_w2.tsv] "old table\n"
    set program $cs::ngspice::program
} -body {
    set r {}
    foreach prog [list [file join $cdir nobin ngspice] false] {
        set cs::ngspice::program $prog
        set m [error_of {cs::char nfet_01v8 -L 0.3 -corners {tt ss} -temps 27 -out $out}]
        lappend r [llength [split $m \n]] [string map [list $out/ ""] $m]
    }
    lappend r [cs::read_text [file join $out nfet_01v8 tt_w2.tsv] table] [tables_in $out] \
        [file exists [file join $out .new]]
} -cleanup {
    set cs::ngspice::program $program
} -match glob -result {1 {coordsize: char: ss: cannot start */nobin/ngspice: * (logs in .run/ss)} 1 {coordsize: char: ss: ngspice exit code 1 (logs in .run/ss)} {old table
} nfet_01v8/tt_w2.tsv 0}

# ---- the wrdata blocks ----

# wrdata ROWS -- the text of a wrdata file of cs::char's columns, "% .5e "
# fields, header first.
proc wrdata {rows} {
    set t " [join [lmap n $cs::char::written {format %-12s $n}] { }]\n"
    foreach row $rows {
        foreach v $row {append t [format "% .5e " $v]}
        append t \n
    }
    return $t
}
set rowa {0.15 0.5 1.5 14 80 6.5 2.1 0.24 0.7 0.66}
set rowb {0.15 0.525 2.25 13.5 78 7 2.15 0.24 0.71 0.66}

test char-block-1 {a wrdata block becomes tab-separated rows that start with L, temp and V_SB} -body {
    set f [file join $cdir block ok.txt]
    cs::write_atomic $f [wrdata [list $rowa $rowb]]
    cs::char::block_text $f "0.3\t27\t0" 2 1
} -result "0.3\t27\t0\t1.50000e-01\t5.00000e-01\t1.50000e+00\t1.40000e+01\t8.00000e+01\t6.50000e+00\t2.10000e+00\t2.40000e-01\t7.00000e-01\t6.60000e-01
0.3\t27\t0\t1.50000e-01\t5.25000e-01\t2.25000e+00\t1.35000e+01\t7.80000e+01\t7.00000e+00\t2.15000e+00\t2.40000e-01\t7.10000e-01\t6.60000e-01
"

test char-block-2 {a missing file, another header, a row short, a NaN or a field too few stop in one line} -body {
    set dir [file join $cdir block]
    cs::write_atomic $dir/header.txt [string map {cb_ft cb_fmax} [wrdata [list $rowa $rowb]]]
    cs::write_atomic $dir/short.txt [wrdata [list $rowa]]
    cs::write_atomic $dir/nan.txt [string map {8.00000e+01 nan} [wrdata [list $rowa $rowb]]]
    cs::write_atomic $dir/fields.txt [wrdata [list [lrange $rowa 0 end-1] $rowb]]
    set r {}
    foreach f {missing header short nan fields} {
        lappend r [string map [list $dir/ ""] [error_of {cs::char::block_text $dir/$f.txt x 2 1}]]
    }
    join $r \n
} -result {coordsize: ngspice output 'missing.txt' is missing
coordsize: ngspice output 'header.txt': line 1 is not the header of cb_vds cb_vgs cb_id_w cb_gm_id cb_gm_gds cb_ft cb_cgg_w cb_cgd_w cb_cdd_w cb_vth
coordsize: ngspice output 'short.txt': 1 rows, not 2 x 1
coordsize: ngspice output 'nan.txt': a field is not a finite number
coordsize: ngspice output 'fields.txt' line 2 is not 10 numbers}

# ---- one small run, held against lone devices ----

set run [cs::char {*}$small -out [file join $cdir a] -j [testutil::jobs]]

test char-run-1 {the small run: one process, one table per device and W, a header naming device, corner, its L (pfet_01v8 its -Lfor list), temps, V_SB, sweeps, its W and the call's widths, and ngspice; one row per point} -body {
    set t [cs::read_text [file join $cdir a nfet_01v8 tt_w0p42.tsv] table]
    set lines [split [string trimright $t \n] \n]
    set p [split [string trimright [cs::read_text [file join $cdir a pfet_01v8 tt_w10.tsv] table] \n] \n]
    list [dict get $run processes] [tables_in [file join $cdir a]] [lindex $lines 0] \
        [expr {[lindex $lines 1] eq "l\[um\]\ttemp\[C\]\tvsb\[V\]\tvds\[V\]\tvgs\[V\]\tid_w\[uA/um\]\tgm_id\[1/V\]\tgm_gds\tft\[GHz\]\tcgg_w\[fF/um\]\tcgd_w\[fF/um\]\tcdd_w\[fF/um\]\tvth\[V\]"}] \
        [expr {[llength $lines] - 2}] [expr {1 * 2 * 7 * 12 * 73}] [lindex $p 0] [expr {[llength $p] - 2}]
} -match glob -result {1 {nfet_01v8/tt_w0p42.tsv nfet_01v8/tt_w10.tsv nfet_01v8/tt_w2.tsv pfet_01v8/tt_w0p42.tsv pfet_01v8/tt_w10.tsv pfet_01v8/tt_w2.tsv} {# cs::char table: device nfet_01v8 (model sky130_fd_pr__nfet_01v8, sky130A), corner tt; L 0.3 um; temp 27 125 C; V_SB 0 0.2 0.4 0.6 0.8 1 1.2 V; V_DS 0.15 to 1.8 V step 0.15; V_GS 0 to 1.8 V step 0.025; W 0.42 um, 1 finger, junctions as drawn (widths 0.42 2 10 um); nmos; ngspice-4*} 1 12264 12264 {# cs::char table: device pfet_01v8 (*), corner tt; L 0.3 1 um; *; W 10 um, 1 finger, junctions as drawn (widths 0.42 2 10 um); pmos in magnitudes; ngspice-4*} 24528}

# The lone devices: at gm/ID 14 (L 0.3, V_DS 0.9) from cs::lut, the NMOS
# with its source at 0 (27 C) and at V_SB 0.4 with the source at 0.4 V and
# the bulk at 0 (125 C); the PMOS with source and bulk at 1.8 V. And on a
# table point (V_GS 0.75 V NMOS, 1.0 V PMOS) for the AC currents.
set lut_n [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 14 -dir [file join $cdir a]]
set lut_p [cs::lut pfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 14 -dir [file join $cdir a]]
set lut_h [cs::lut nfet_01v8 -corner tt -temp 125 -L 0.3 -W 2 -gmid 14 -vsb 0.4 -dir [file join $cdir a]]
set vgn [dict get $lut_n vgs]
set vgp [dict get $lut_p vgs]
set vgh [dict get $lut_h vgs]
# Across W: nfet_01v8 at L 0.3 and pfet_01v8 at L 1, gm/ID 14, on each
# table's W (0.42, 2, 10 um), and between two tables' widths (W 1 and 5);
# each lone device at the V_GS that cs::lut gives at its W.
set wpoints {}
foreach {tag dev l} {n nfet_01v8 0.3 p pfet_01v8 1} {
    foreach w {0.42 2 10 1 5} {
        set q [cs::lut $dev -corner tt -temp 27 -L $l -W $w -gmid 14 -dir [file join $cdir a]]
        dict set wpoints ${tag}w[string map {. p} $w] [list $dev $l $w $q]
    }
}
set winst {}
dict for {name pt} $wpoints {
    lassign $pt dev l w q
    set vg [dict get $q vgs]
    lappend winst [expr {$dev eq "pfet_01v8" ? [list $name $dev $l $w 0.9 [expr {1.8 - $vg}] 1.8 1.8] : [list $name $dev $l $w 0.9 $vg 0 0]}]
}
set lone27 [lone_run t27 27 [concat [list \
    [list n nfet_01v8 0.3 2 0.9 $vgn 0 0] \
    [list p pfet_01v8 0.3 2 0.9 [expr {1.8 - $vgp}] 1.8 1.8] \
    [list na nfet_01v8 0.3 2 0.9 0.75 0 0] \
    [list pa pfet_01v8 0.3 2 0.9 0.8 1.8 1.8]] $winst]]
set lone125 [lone_run t125 125 [list [list h nfet_01v8 0.3 2 1.3 [expr {0.4 + $vgh}] 0.4 0]]]

# lone_sweep NAME INSTANCES -- I_D/W (uA/um) of lone devices where their
# gm/ID falls through 14 1/V for the last time (the strong-inversion side,
# as cs::lut takes it), from one DC sweep of V_GS (0 to 1.8 V, 5 mV) at
# |V_DS| 0.9 V, tt 27 C: INSTANCES a list of {name dev L W}; a dict name ->
# I_D/W, in the logarithm between the two sweep points around gm/ID 14.
proc lone_sweep {name instances} {
    set d "* lone devices swept\n.lib \"[cs::kit::path models]\" tt\n.temp 27\n"
    append d "vg g 0 0\nvd d 0 0.9\negp gp 0 g 0 -1\nedp dp 0 d 0 -1\n"
    set vecs {}
    foreach inst $instances {
        lassign $inst n dev l w
        set k [cs::kit::device $dev]
        set j [cs::kit::mos_junctions $dev $w $l 1]
        set nodes [expr {[dict get $k type] eq "pmos" ? "dp gp 0 0" : "d g 0 0"}]
        append d "x$n $nodes [dict get $k model] W=$w L=$l nf=1" \
            " ad=[dict get $j ad] as=[dict get $j as] pd=[dict get $j pd] ps=[dict get $j ps]\n"
        set m "@m.x$n.[cs::kit::mos_inner [dict get $k model]]"
        lappend vecs "abs($m\[id\])" "abs($m\[gm\])"
        append d "* save $m\n"
    }
    append d ".control\nset num_threads=1\n"
    foreach inst $instances {
        lassign $inst n dev
        set m "@m.x$n.[cs::kit::mos_inner [dict get [cs::kit::device $dev] model]]"
        append d "save $m\[id\] $m\[gm\]\n"
    }
    append d "dc vg 0 1.8 0.005\nset wr_singlescale\noption numdgt=7\nwrdata sweep.txt [join $vecs { }]\nquit 0\n.endc\n.end\n"
    set job [dict create dir [file join $::cdir lone_$name] deck $d]
    set job [lindex [cs::ngspice::run_all [list $job] 1 300] 0]
    set p [cs::ngspice::exit_problem $job void]
    if {$p ne ""} {error "lone sweep $name: $p"}
    set rows [lmap line [split [string trim [cs::read_text [file join [dict get $job dir] sweep.txt] sweep]] \n] {set line}]
    set out [dict create]
    foreach inst $instances i [lsearch -all $instances *] {
        lassign $inst n dev l w
        set found ""
        set prev ""
        foreach row $rows {
            set id [lindex $row [expr {1 + 2 * $i}]]
            set gm [lindex $row [expr {2 + 2 * $i}]]
            if {$id <= 0} {set prev ""; continue}
            set g [expr {$gm / $id}]
            if {$prev ne "" && [lindex $prev 0] >= 14 && $g < 14} {
                set t [expr {([lindex $prev 0] - 14) / ([lindex $prev 0] - $g)}]
                set found [expr {exp((1 - $t) * log([lindex $prev 1]) + $t * log($id)) / $w * 1e6}]
            }
            set prev [list $g $id]
        }
        if {$found eq ""} {error "lone sweep $name: $n never falls through gm/ID 14"}
        dict set out $n $found
    }
    return $out
}
set wsweep [lone_sweep between [list {nw1 nfet_01v8 0.3 1} {nw5 nfet_01v8 0.3 5} {pw1 pfet_01v8 1 1} {pw5 pfet_01v8 1 5}]]

# lone_figures VALS NAME ?W? -- {gm_id id_w gm_gds ft} of a lone device
# of finger width W (default 2 um).
proc lone_figures {vals name {w 2}} {
    set id [dict get $vals op_${name}_id]
    set gm [dict get $vals op_${name}_gm]
    list [expr {$gm / $id}] [expr {$id / $w * 1e6}] [expr {$gm / [dict get $vals op_${name}_gds]}] \
        [expr {$gm / (2 * 3.14159265 * [dict get $vals op_${name}_cgt]) / 1e9}]
}
# held LUT LONE -- for gm_id, id_w, gm_gds, ft: "name table lone" where
# the two differ by more than 1 %.
proc held {lut lone} {
    set bad {}
    foreach n {gm_id id_w gm_gds ft} v $lone {
        if {![within [dict get $lut $n] $v 1]} {lappend bad "$n [dict get $lut $n] $v"}
    }
    return $bad
}

test char-op-1 {nfet_01v8, tt, 27 C, L 0.3, gm/ID 14: the table's point within 1 % of a lone .op of the device at its V_GS} -body {
    list [held $lut_n [lone_figures $lone27 n]] [expr {[dict get $lut_n vgs] > 0.6 && [dict get $lut_n vgs] < 0.9}]
} -result {{} 1}

test char-op-2 {pfet_01v8 the same, the lone device with source and bulk at 1.8 V (the table's magnitudes have the right sense)} -body {
    list [held $lut_p [lone_figures $lone27 p]] [expr {[dict get $lut_p vgs] > 0.7 && [dict get $lut_p vgs] < 1.2}]
} -result {{} 1}

test char-op-3 {nfet_01v8 at 125 C and V_SB 0.4 V: the lone device with its source at 0.4 V, .temp 125; V_th above the 27 C, V_SB 0 value} -body {
    list [held $lut_h [lone_figures $lone125 h]] [expr {[dict get $lut_h vth] > [dict get $lut_n vth] - 0.1}]
} -result {{} 1}

test char-w-1 {nfet_01v8 L 0.3 and pfet_01v8 L 1, gm/ID 14, tt 27 C: on each table's W (0.42, 2 and 10 um per finger) the table's point within 1 % of a lone .op of the device at that W} -body {
    set bad {}
    foreach tag {n p} {
        foreach w {0.42 2 10} {
            set name ${tag}w[string map {. p} $w]
            lassign [dict get $wpoints $name] dev l w q
            set h [held $q [lone_figures $lone27 $name $w]]
            if {[llength $h]} {lappend bad "$name: $h"}
        }
    }
    set bad
} -result {}

test char-w-2 {the tables' W matter: at gm/ID 14 nfet_01v8 L 0.3's I_D/W differs by more than 5 % between W 0.42 and 10 um (the kit's W bins), in the tables as in the lone runs} -body {
    set lut [lmap w {0.42 10} {dict get [lindex [dict get $wpoints nw[string map {. p} $w]] 3] id_w}]
    set lone [lmap w {0.42 10} {lindex [lone_figures $lone27 nw[string map {. p} $w] $w] 1}]
    list [expr {abs([lindex $lut 1] / [lindex $lut 0] - 1) > 0.05}] [expr {abs([lindex $lone 1] / [lindex $lone 0] - 1) > 0.05}]
} -result {1 1}

test char-w-3 {between two tables' widths (W 1 um between 0.42 and 2, W 5 um between 2 and 10): I_D/W at gm/ID 14 within cs::lut's stated interpolation error (lut_w_pct) of a lone sweep of the device at that W} -body {
    set bad {}
    foreach name {nw1 nw5 pw1 pw5} {
        set lut [dict get [lindex [dict get $wpoints $name] 3] id_w]
        if {![within $lut [dict get $wsweep $name] $cs::lut::lut_w_pct]} {lappend bad "$name $lut [dict get $wsweep $name]"}
    }
    set bad
} -result {}

test char-w-3b {the lone sweep agrees with the table on a table's W: nfet_01v8 L 0.3 at W 2, gm/ID 14, I_D/W within 1 % (so char-w-3's gap is the interpolation's, not the sweep's)} -body {
    set sw [lone_sweep on_table [list {nw2 nfet_01v8 0.3 2}]]
    within [dict get [lindex [dict get $wpoints nw2] 3] id_w] [dict get $sw nw2] 1
} -result 1

test char-w-4 {a W outside the tables' widths is refused in one line} -body {
    list [catch {cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 0.41 -gmid 14 -dir [file join $cdir a]} m1] $m1 \
        [catch {cs::lut pfet_01v8 -corner tt -temp 27 -L 1 -W 10.01 -gmid 14 -dir [file join $cdir a]} m2] $m2
} -result {1 {coordsize: lut: W of nfet_01v8 at tt: 0.41 um is outside the tables' widths 0.42 .. 10 um (0.42 2 10)} 1 {coordsize: lut: W of pfet_01v8 at tt: 10.01 um is outside the tables' widths 0.42 .. 10 um (0.42 2 10)}}

test char-ac-1 {nfet_01v8 on a table point (V_GS 0.75, V_DS 0.9): C_gg, C_gd and C_dd per um within 1 % of the AC currents of the lone device} -body {
    set row [table_row [file join $cdir a] nfet_01v8 0.3 27 0 0.9 0.75]
    set r {}
    foreach {col ac} {cgg_w cgg cgd_w cgd cdd_w cdd} {
        set lone [expr {[dict get $lone27 ac_na_$ac] / 2 * 1e15}]
        if {![within [dict get $row $col] $lone 1]} {lappend r "$col [dict get $row $col] $lone"}
    }
    set r
} -result {}

test char-ac-2 {pfet_01v8 on a table point (|V_GS| 1.0, |V_DS| 0.9): the same} -body {
    set row [table_row [file join $cdir a] pfet_01v8 0.3 27 0 0.9 1.0]
    set r {}
    foreach {col ac} {cgg_w cgg cgd_w cgd cdd_w cdd} {
        set lone [expr {[dict get $lone27 ac_pa_$ac] / 2 * 1e15}]
        if {![within [dict get $row $col] $lone 1]} {lappend r "$col [dict get $row $col] $lone"}
    }
    set r
} -result {}

test char-stable-1 {the same call again gives the same bytes; and a smaller call (one L, one W) split one process per temperature and L gives the bytes of its one process} -body {
    cs::char {*}$small -out [file join $cdir b] -j [testutil::jobs]
    set tiny {nfet_01v8 pfet_01v8 -L 0.3 -W 2 -corners tt -temps {27 125}}
    cs::char {*}$tiny -out [file join $cdir t1] -j [testutil::jobs]
    set l [cs::char {*}$tiny -out [file join $cdir t2] -split L -j [testutil::jobs]]
    set same {}
    foreach t [tables_in [file join $cdir a]] {
        lappend same [expr {[cs::read_text [file join $cdir a $t] table] eq [cs::read_text [file join $cdir b $t] table]}]
    }
    foreach t [tables_in [file join $cdir t1]] {
        lappend same [expr {[cs::read_text [file join $cdir t1 $t] table] eq [cs::read_text [file join $cdir t2 $t] table]}]
    }
    list [dict get $l processes] $same
} -result {2 {1 1 1 1 1 1 1 1}}

cleanupTests
