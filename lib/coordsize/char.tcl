# char.tcl -- cs::char: gm/ID and intrinsic-gain tables of MOS devices from ngspice.
#
#   cs::char DEVICE ... ?-L {0.15 0.3 0.5 1.0}? ?-Lfor {DEVICE {L ...} ...}? ?-W {0.42 1 10}?
#       ?-corners {tt ss ff sf fs}? ?-temps {-40 27 125}?
#       ?-vsb {0 0.2 0.4 0.6 0.8 1.0 1.2}? ?-kit sky130? ?-j 2? ?-out build/char?
#       ?-split corner|temp|L?
#   cs::char -help      the options, their defaults and units (option_table)
#
# One ngspice process per corner loads the kit's combined model library
# once (.lib ... CORNER) and holds one instance of every DEVICE at every L
# (its own list where -Lfor names it, so that devices of other L ranges
# share the process) and every finger width W (one finger, with the junctions that the kit's
# Magic generator draws); for each temperature (`option temp`) and V_SB (the bulk source
# altered) it runs one nested DC sweep of V_GS and V_DS, computes each
# instance's table columns from its operating-point values as ngspice
# vectors (cs::char::columns_control) and writes them (wrdata, 6
# significant digits). Tcl then puts the blocks together, one table per
# device, corner and W, OUT/DEVICE/CORNER_wW.tsv (table_file: W as num
# writes it, its point a p, tt_w0p42.tsv): a header line that names the W
# and the call's widths, the column names, and a row per (L, temp, V_SB,
# V_DS, V_GS). A table per W, not a W column, so that cs::lut reads only
# the one or two widths around the W it is asked for (a table of the main
# job's L list is about 10 MB, read in about a second). PMOS have their source
# at 0 and gate, drain and bulk at minus the NMOS's voltages, so that their
# tables hold magnitudes.
#
# -split temp runs one process per corner and temperature (as lookup-table
# generators such as mosplot do), -split L one per corner, temperature and
# L (as simpler scripts do); the tables are the same, byte for byte
# (tests/char.test; make bench-char times the three).
#
# Every table is made in OUT/.new and moved in only when all corners ran
# and parsed, so a failure leaves OUT's tables as they were.

namespace eval cs::char {
    namespace export run options condition deck jobs columns_control block_text table_text header table_file
    # name  value  unit  source
    variable conditions {
        L_um {0.15 0.3 0.5 1.0} um
            {plan: the cs::char call of the architecture's command list}
        corners {tt ss ff sf fs} {}
            {specification: the process corners of the corners list}
        temps {-40 27 125} C
            {specification: the temperatures of the corners list}
        vsb_v {0 0.2 0.4 0.6 0.8 1.0 1.2} V
            {plan, design review R7: the comparator's input pair has its source 0.2 to 0.7 V above the substrate; cs::size comparator: the later stages' pairs, fed from the loads' common mode, up to about 1.1 V (docs/comparator.md)}
        w_um {0.42 1 10} um
            {bench: the finger widths, one finger each: the kit's models are binned in W (combined/continuous/models_fet.spice: bins from 0.42, 0.55, 1, 3, 5 and 7 um for every MOS of the tables, at every L), and the size commands draw fingers from the kit's least 0.42 um to cs::size's finger_max_um of 10 um; the two ends and 1 um, the bin edge next to the widths the comparator's pairs of stages 2 to 4 and its clamps are drawn with (1 to 1.1 um); three widths for the issue's budget of 3 CPU minutes more in CI (five cost about twice that: docs/performance.md); cs::lut is linear in log W between them (docs/char.md, the W study, where {0.42 2 10} was weighed too)}
        vgs_step_v 0.025 V
            {bench: V_GS from 0 to vdd; cs::lut interpolates between these points (tests/char.test holds a point within 1 % of a lone .op)}
        vds_start_v 0.15 V
            {bench: V_DS from 0.15 V to vdd}
        vds_step_v 0.15 V
            {bench: so that vds_lut is a point of the table}
        vds_lut_v 0.9 V
            {bench: cs::lut's V_DS when none is given, half of vdd}
        timeout_s 1800 s
            {bench: a corner's process is killed after this long (one corner of four devices runs in under a minute)}
    }
    cs::conditions_vars ::cs::char $conditions
    # the table's columns after the bias (L, temp, V_SB, V_DS, V_GS): name,
    # unit; PMOS in magnitudes
    variable columns {
        l um temp C vsb V vds V vgs V
        id_w uA/um gm_id 1/V gm_gds {} ft GHz
        cgg_w fF/um cgd_w fF/um cdd_w fF/um vth V
    }
    # the ngspice operating-point values of each instance that the deck saves
    variable raw {id gm gds cgg cgd cdd cgdo cgso cgbo capbd vth}
    # the vectors each instance's wrdata file holds, the plot's scale (V_DS)
    # first: the table's columns from vds on
    variable written {cb_vds cb_vgs cb_id_w cb_gm_id cb_gm_gds cb_ft cb_cgg_w cb_cgd_w cb_cdd_w cb_vth}
    # the split modes of run
    variable splits {corner temp L}
    # the options of cs::char: name, default, unit, meaning (the defaults
    # of the call and its usage text, cs::char -help)
    variable option_table [list \
        L $L_um um {channel lengths, each within the device's L range} \
        Lfor {} um {for the devices it names, their own channel lengths in place of -L: DEVICE {L ...} ...} \
        W $w_um um {finger widths (one finger each), each within the device's W range and on the grid} \
        corners $corners {} {process corners of the model library} \
        temps $temps C {temperatures} \
        vsb $vsb_v V {source-bulk voltages, 0 to vdd} \
        kit sky130 {} {the kit} \
        j 2 {} {ngspice runs at once, one thread each} \
        out build/char {} {folder of the tables, OUT/DEVICE/CORNER.tsv} \
        split corner {} {one ngspice process per corner; temp: per corner and temperature; L: per corner, temperature and L}]
}

# cs::char::usage -- the usage text of cs::char.
proc cs::char::usage {} {
    variable option_table
    set devs [lmap d [dict keys $cs::kit::devices] {
        expr {[dict get $cs::kit::devices $d class] eq "mos" ? $d : [continue]}
    }]
    return [cs::usage "cs::char DEVICE ... ?option value ...?" \
                "gm/ID tables of each DEVICE from ngspice, one per device and corner: I_D/W (uA/um), gm/ID (1/V), gm/gds, f_T (GHz), C_gg/W, C_gd/W, C_dd/W (fF/um), V_th (V) against L, temperature, V_SB, V_DS and V_GS" \
                $option_table "  DEVICE     a MOS of the kit: [join $devs {, }]"]
}

# cs::char DEVICE ... ?option value ...? -- make the tables; see above.
# With -help: prints the usage and runs nothing.
proc cs::char {args} {
    if {[cs::wants_help $args]} {
        puts -nonewline [cs::char::usage]
        return
    }
    return [cs::char::run {*}$args]
}

# cs::char::condition NAME -- the value of the char bench's condition NAME.
proc cs::char::condition {name} {
    variable conditions
    return [cs::bench::table_value $conditions $name "char condition"]
}

# cs::char::options ARGS -- the devices and options of a cs::char call,
# checked whole: a dict devices, L (every L of the call), ls_of (device ->
# its Ls: -Lfor's, else -L), W, corners, temps, vsb, kit, j, out
# (normalised), split. Stops with one line on the first bad value: an -out
# that is a file, under one, or in a folder that cannot be written too.
proc cs::char::options {argv} {
    variable splits
    variable option_table
    set devices {}
    while {[llength $argv] && [string index [lindex $argv 0] 0] ne "-"} {
        set argv [lassign $argv dev]
        lappend devices $dev
    }
    set o [cs::options char [cs::option_defaults $option_table] $argv]
    cs::kit::check [dict get $o kit]
    if {![llength $devices]} {cs::fail "char: no device given"}
    if {[llength [lsort -unique $devices]] != [llength $devices]} {
        cs::fail "char: a device is given twice: $devices"
    }
    foreach dev $devices {
        set d [cs::kit::device $dev]
        if {[dict get $d class] ne "mos"} {cs::fail "char: device '$dev' is not a MOS"}
    }
    foreach key {L W corners temps vsb} {
        if {![string is list [dict get $o $key]] || ![llength [dict get $o $key]]} {
            cs::fail "char: -$key is empty or not a list"
        }
    }
    set lfor [dict get $o Lfor]
    if {![string is list $lfor] || [llength $lfor] % 2} {cs::fail "char: -Lfor is not pairs of a device and its L list"}
    foreach {dev ls} $lfor {
        if {$dev ni $devices} {cs::fail "char: -Lfor names $dev, not a device of the call"}
        if {![string is list $ls] || ![llength $ls]} {cs::fail "char: -Lfor gives $dev no L list"}
        check_sizes L length $ls [list $dev] lmin lmax ""
    }
    check_sizes L length [dict get $o L] [lmap d $devices {expr {[dict exists $lfor $d] ? [continue] : $d}}] lmin lmax ""
    check_sizes W width [dict get $o W] $devices wmin wmax "a finger of "
    foreach c [dict get $o corners] {
        if {$c ni $cs::kit::corners} {
            cs::fail "char: corner '$c' is not in the model library (its corners: $cs::kit::corners)"
        }
    }
    foreach t [dict get $o temps] {cs::bench::check_number "char: temperature" $t}
    foreach v [dict get $o vsb] {
        cs::bench::check_number "char: V_SB" $v
        if {$v < 0 || $v > $cs::bench::vdd} {cs::fail "char: V_SB $v V is outside 0 .. $cs::bench::vdd V"}
    }
    if {![string is integer -strict [dict get $o j]] || [dict get $o j] < 1} {
        cs::fail "char: -j must be a positive integer: '[dict get $o j]'"
    }
    if {[dict get $o split] ni $splits} {
        cs::fail "char: -split is one of $splits, not '[dict get $o split]'"
    }
    # the tables' folder last, so that a bad call leaves nothing made
    dict set o out [cs::out_folder char -out [dict get $o out]]
    # the axes in numeric order, each value once, as the tables hold them
    foreach key {L W temps vsb} {
        dict set o $key [lsort -real -unique [lmap v [dict get $o $key] {expr {double($v)}}]]
    }
    set ls_of [dict create]
    foreach dev $devices {
        set ls [expr {[dict exists $lfor $dev] ? [dict get $lfor $dev] : [dict get $o L]}]
        dict set ls_of $dev [lsort -real -unique [lmap v $ls {expr {double($v)}}]]
    }
    dict set o ls_of $ls_of
    dict set o L [lsort -real -unique [concat {*}[dict values $ls_of]]]
    dict set o corners [lsort -unique [dict get $o corners]]
    dict set o devices $devices
    return $o
}

# cs::char::check_sizes WHAT NOUN VALUES DEVICES MINKEY MAXKEY OF -- stop
# with one line unless each of VALUES (um; WHAT names them, L or W, and
# NOUN what they are) is a positive number on the kit's grid within every
# device's MINKEY .. MAXKEY (OF: what the maximum is of, before the
# device's name).
proc cs::char::check_sizes {what noun values devices minkey maxkey of} {
    foreach v $values {
        cs::bench::check_number "char: $what" $v
        if {$v <= 0 || ![cs::kit::on_grid $v]} {cs::fail "char: $what $v um is not a positive $noun on the [cs::kit::grid] um grid"}
        foreach dev $devices {
            set d [cs::kit::device $dev]
            if {$v < [dict get $d $minkey]} {
                cs::fail "char: $what $v um is below the minimum [dict get $d $minkey] um of $dev"
            }
            if {$v > [dict get $d $maxkey]} {
                cs::fail "char: $what $v um is above the maximum [dict get $d $maxkey] um of $of$dev"
            }
        }
    }
}

# cs::char::num X -- a number as the tables and decks write it.
proc cs::char::num {x} {
    return [format %.6g $x]
}

# cs::char::instance DEV L W -- the instance name of DEV at L and finger
# width W in a deck.
proc cs::char::instance {dev l w} {
    return x[string map {. p - m} "${dev}_[num $l]_w[num $w]"]
}

# cs::char::table_file DEV CORNER W -- the table's path under the tables'
# folder: DEV/CORNER_wW.tsv, W as num writes it with p for its point.
proc cs::char::table_file {dev corner w} {
    return [file join $dev ${corner}_w[string map {. p} [num $w]].tsv]
}

# cs::char::probe DEV L W PARAM -- the ngspice vector of an instance's
# operating-point value PARAM.
proc cs::char::probe {dev l w param} {
    set model [dict get [cs::kit::device $dev] model]
    return "@m.[instance $dev $l $w].[cs::kit::mos_inner $model]\[$param\]"
}

# cs::char::sweep_counts -- {number of V_GS points, number of V_DS points}
# of the nested DC sweep.
proc cs::char::sweep_counts {} {
    variable vgs_step_v
    variable vds_start_v
    variable vds_step_v
    set vdd $cs::bench::vdd
    set ng [expr {int(round($vdd / $vgs_step_v)) + 1}]
    set nd [expr {int(round(($vdd - $vds_start_v) / $vds_step_v)) + 1}]
    return [list $ng $nd]
}

# cs::char::deck LS_OF WS CORNER TEMPS VSBS -- the ngspice deck of one
# process: every device of LS_OF (device -> its Ls) at each of its Ls and
# every finger width of WS, the corner's models loaded once, one DC sweep
# per temperature and V_SB, each instance's values written to
# raw_T_B_INSTANCE.txt (T, B the indices into TEMPS and VSBS).
proc cs::char::deck {ls_of ws corner temps vsbs} {
    set devices [dict keys $ls_of]
    set all [lsort -real -unique [concat {*}[dict values $ls_of]]]
    variable vgs_step_v
    variable vds_start_v
    variable vds_step_v
    variable raw
    variable written
    set vdd $cs::bench::vdd
    set d "* cs::char: [join $devices { }] at L [join [lmap l $all {num $l}] { }] um, W [join [lmap w $ws {num $w}] { }] um, corner $corner\n"
    append d ".lib \"[cs::kit::path models]\" $corner\n"
    append d "vg g 0 0\nvd d 0 0\nvb b 0 0\n"
    append d "* PMOS: gate, drain and bulk at minus the NMOS's voltages\n"
    append d "egp gp 0 g 0 -1\nedp dp 0 d 0 -1\nebp bp 0 b 0 -1\n"
    foreach dev $devices {
        set k [cs::kit::device $dev]
        set nodes [expr {[dict get $k type] eq "pmos" ? "dp gp 0 bp" : "d g 0 b"}]
        foreach l [dict get $ls_of $dev] {
            foreach w $ws {
                set j [cs::kit::mos_junctions $dev $w $l 1]
                append d "[instance $dev $l $w] $nodes [dict get $k model] W=[num $w] L=[num $l] nf=1" \
                    " ad=[dict get $j ad] as=[dict get $j as] pd=[dict get $j pd] ps=[dict get $j ps]\n"
            }
        }
    }
    append d ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=5\n"
    append d "save v(d) v(g)\n"
    foreach dev $devices {
        foreach l [dict get $ls_of $dev] {
            foreach w $ws {
                append d "save [join [lmap p $raw {probe $dev $l $w $p}] { }]\n"
            }
        }
    }
    set dc "dc vg 0 [num $vdd] [num $vgs_step_v] vd [num $vds_start_v] [num $vdd] [num $vds_step_v]"
    foreach t $temps ti [lsearch -all $temps *] {
        foreach vsb $vsbs bi [lsearch -all $vsbs *] {
            append d "option temp=[num $t]\nalter vb dc=[num [expr {-$vsb}]]\n$dc\n"
            append d "let cb_vds = v(d)\nlet cb_vgs = v(g)\nsetscale cb_vds\n"
            foreach dev $devices {
                foreach l [dict get $ls_of $dev] {
                    foreach w $ws {
                        append d [columns_control $dev $l $w]
                        append d "wrdata raw_${ti}_${bi}_[instance $dev $l $w].txt [join [lrange $written 1 end] { }]\n"
                        # let go of this instance's vectors: ngspice looks
                        # each name up in the plot, so a plot that keeps
                        # every instance's makes the lets cost grow as the
                        # square of the instances
                        append d "unlet [join [concat cb_cgt [lrange $written 2 end]] { }]\n"
                    }
                }
            }
            append d "destroy all\n"
        }
    }
    append d "quit 0\n.endc\n.end\n"
    return $d
}

# cs::char::jobs O RUNDIR -- the runner's jobs of a checked call O: one per
# corner (split corner), per corner and temperature (temp), or per corner,
# temperature and L (L), each in its own folder of RUNDIR with its corner,
# temps and ls_of (each device at those of its Ls that the job holds; a
# device with none is left out of it).
proc cs::char::jobs {o rundir} {
    set out {}
    foreach c [dict get $o corners] {
        switch -- [dict get $o split] {
            corner {set groups [list [list [dict get $o temps] [dict get $o L]]]}
            temp {set groups [lmap t [dict get $o temps] {list [list $t] [dict get $o L]}]}
            L {
                set groups {}
                foreach t [dict get $o temps] {
                    foreach l [dict get $o L] {lappend groups [list [list $t] [list $l]]}
                }
            }
        }
        foreach g $groups {
            lassign $g ts ls
            set name $c
            if {[dict get $o split] ne "corner"} {append name _t[num [lindex $ts 0]]}
            if {[dict get $o split] eq "L"} {append name _L[num [lindex $ls 0]]}
            set ls_of [dict create]
            dict for {dev mine} [dict get $o ls_of] {
                set here [lmap l $mine {expr {$l in $ls ? $l : [continue]}}]
                if {[llength $here]} {dict set ls_of $dev $here}
            }
            lappend out [dict create dir [file join $rundir $name] corner $c temps $ts ls_of $ls_of \
                             deck [deck $ls_of [dict get $o W] $c $ts [dict get $o vsb]]]
        }
    }
    return $out
}

# cs::char::columns_control DEV L W -- the control code that computes the
# table's columns of the instance of DEV at L and finger width W from its
# operating-point values, after a sweep, in magnitudes:
#   id_w   |id| / W (uA/um)          gm_id  |gm| / |id|      gm_gds |gm| / |gds|
#   ft     |gm| / (2 pi C_gg) (GHz)  cgg_w  C_gg / W         cgd_w  C_gd / W
#   cdd_w  C_dd / W (fF/um)          vth    |vth|
# C_gg = cgg + cgdo + cgso + cgbo (the gate's whole capacitance), C_gd =
# cgdo - cgd (ngspice's cgd is dQg/dVd), C_dd = cdd + cgdo + capbd (the
# drain's own: intrinsic, overlap, junction); these are what an AC current
# into the gate or the drain gives (tests/char.test, char-ac-1 and -2).
proc cs::char::columns_control {dev l w} {
    foreach p {id gm gds cgg cgd cdd cgdo cgso cgbo capbd vth} {set $p [probe $dev $l $w $p]}
    return [string map [list @W@ [num $w] @ID@ $id @GM@ $gm @GDS@ $gds @CGG@ $cgg @CGD@ $cgd \
        @CDD@ $cdd @CGDO@ $cgdo @CGSO@ $cgso @CGBO@ $cgbo @CAPBD@ $capbd @VTH@ $vth] {let cb_cgt = @CGG@ + @CGDO@ + @CGSO@ + @CGBO@
let cb_id_w = abs(@ID@) / @W@ * 1e6
let cb_gm_id = abs(@GM@) / abs(@ID@)
let cb_gm_gds = abs(@GM@) / abs(@GDS@)
let cb_ft = abs(@GM@) / (2 * pi * cb_cgt) / 1e9
let cb_cgg_w = cb_cgt / @W@ * 1e15
let cb_cgd_w = (@CGDO@ - @CGD@) / @W@ * 1e15
let cb_cdd_w = (@CDD@ + @CGDO@ + @CAPBD@) / @W@ * 1e15
let cb_vth = abs(@VTH@)
}]
}

# cs::char::block_text PATH LEAD NG ND -- the table's rows of one wrdata
# file of a sweep of NG V_GS by ND V_DS points (V_DS outer, V_GS inner,
# as the nested sweep runs): each row LEAD (the L, temp and V_SB fields,
# tab-separated) and the file's fields, tab-separated. Stops with one line
# on a missing file, a header that is not the columns written, a row count
# that is not NG x ND, a field that is not finite, or a first row of
# another field count.
proc cs::char::block_text {path lead ng nd} {
    variable written
    set text [cs::read_text $path "ngspice output"]
    set nl [string first \n $text]
    if {$nl < 0 || [regexp -all -inline {\S+} [string range $text 0 $nl-1]] ne $written} {
        cs::fail "ngspice output '$path': line 1 is not the header of [join $written { }]"
    }
    set body [string range $text $nl+1 end]
    # the rows counted by split (a regexp count of the newlines took a fifth
    # of this proc's time)
    set rows [expr {[llength [split $body \n]] - 1}]
    if {$rows != $ng * $nd || [string index $body end] ne "\n"} {
        cs::fail "ngspice output '$path': $rows rows, not $ng x $nd"
    }
    if {[regexp -nocase {nan|inf} $body]} {
        cs::fail "ngspice output '$path': a field is not a finite number"
    }
    set first [string range $body 0 [string first \n $body]]
    if {[llength $first] != [llength $written] || [catch {::tcl::mathop::+ {*}$first}]} {
        cs::fail "ngspice output '$path' line 2 is not [llength $written] numbers"
    }
    # wrdata writes each field as "% .5e " (a sign place, a trailing space)
    set body [string map [list " \n " "\n$lead\t" " \n-" "\n$lead\t-" " \n" "\n" "  " "\t" " -" "\t-"] $body]
    set body "$lead\t[string trimleft $body { }]"
    return $body
}

# cs::char::header DEV CORNER W O VERSION -- the table's first line:
# device, model and kit, corner, L list, temperatures, V_SB, sweeps, its
# finger width W and the call's widths, and the ngspice version; then the
# line of column names.
proc cs::char::header {dev corner w o version} {
    variable vgs_step_v
    variable vds_start_v
    variable vds_step_v
    variable columns
    set vdd $cs::bench::vdd
    set k [cs::kit::device $dev]
    set h "# cs::char table: device $dev (model [dict get $k model], $cs::kit::variant), corner $corner;"
    append h " L [join [lmap l [dict get $o ls_of $dev] {num $l}] { }] um; temp [join [lmap t [dict get $o temps] {num $t}] { }] C;"
    append h " V_SB [join [lmap v [dict get $o vsb] {num $v}] { }] V;"
    append h " V_DS [num $vds_start_v] to [num $vdd] V step [num $vds_step_v];"
    append h " V_GS 0 to [num $vdd] V step [num $vgs_step_v];"
    append h " W [num $w] um, 1 finger, junctions as drawn (widths [join [lmap x [dict get $o W] {num $x}] { }] um);"
    append h " [dict get $k type]"
    append h [expr {[dict get $k type] eq "pmos" ? " in magnitudes" : ""}]
    append h "; ngspice-$version\n"
    set names {}
    foreach {name unit} $columns {
        lappend names [expr {$unit eq "" ? $name : "$name\[$unit\]"}]
    }
    append h [join $names \t] \n
    return $h
}

# cs::char::table_text DEV CORNER W O VERSION BLOCKS -- the table of DEV
# at CORNER and finger width W: its header, then a row per (L, temp, V_SB,
# V_DS, V_GS) in that order (V_DS and V_GS in the sweep's order, each
# rising). BLOCKS: dict "L,T,VSB" (as num writes them) -> that block's rows
# (cs::char::block_text).
proc cs::char::table_text {dev corner w o version blocks} {
    set text [header $dev $corner $w $o $version]
    foreach l [dict get $o ls_of $dev] {
        foreach t [dict get $o temps] {
            foreach vsb [dict get $o vsb] {
                set key [num $l],[num $t],[num $vsb]
                if {![dict exists $blocks $key]} {
                    cs::fail "char: no sweep of $dev at L [num $l] um, W [num $w] um, [num $t] C, V_SB [num $vsb] V, corner $corner"
                }
                append text [dict get $blocks $key]
            }
        }
    }
    return $text
}

# cs::char::version JOB -- the ngspice version that JOB's log names.
proc cs::char::version {job} {
    foreach key {out err} {
        if {[dict exists $job $key] && [regexp {ngspice-(\d[\w.+-]*)} [dict get $job $key] -> v]} {
            return $v
        }
    }
    cs::fail "char: [file tail [dict get $job dir]]: the ngspice log names no version"
}

# cs::char::run DEVICE ... ?option value ...? -- make the tables (see the
# file's header). Returns a dict: tables (their paths), processes (ngspice
# runs), seconds (wall), process_seconds (the runs' seconds summed).
proc cs::char::run {args} {
    variable timeout_s
    set o [options $args]
    set t0 [clock milliseconds]
    set out [file normalize [dict get $o out]]
    set rundir [file join $out .run]
    set newdir [file join $out .new]
    file delete -force $rundir $newdir
    set jobs [cs::ngspice::run_all [jobs $o $rundir] [dict get $o j] $timeout_s]
    if {[catch {parse_and_place $o $jobs $out $newdir} r opts]} {
        file delete -force $newdir
        return -options $opts $r
    }
    file delete -force $rundir
    dict set r seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    return $r
}

# cs::char::parse_and_place O JOBS OUT NEWDIR -- read the finished JOBS of
# call O, write every table in NEWDIR and then move them into OUT; stops on
# the first job that failed or left bad output. Returns the dict of run.
proc cs::char::parse_and_place {o jobs out newdir} {
    lassign [sweep_counts] ng nd
    set psec 0.0
    set version ""
    # a corner's tables are written once its jobs are read, and its blocks
    # let go, so that only one corner's rows are held at a time
    set by_corner [dict create]
    foreach job $jobs {dict lappend by_corner [dict get $job corner] $job}
    set made {}
    dict for {c cjobs} $by_corner {
        # blocks(DEV,W): dict "L,T,VSB" -> the rows of that block
        array unset blocks
        array set blocks {}
        foreach job $cjobs {
            set where [file tail [dict get $job dir]]
            set problem [cs::ngspice::exit_problem $job void]
            if {$problem eq ""} {
                set why [cs::ngspice::first_error $job void]
                if {$why ne ""} {set problem "ngspice: $why"}
            }
            if {$problem ne ""} {
                cs::fail "char: $where: $problem (logs in [dict get $job dir])"
            }
            set v [version $job]
            if {$version ne "" && $v ne $version} {cs::fail "char: $where ran ngspice-$v, another ngspice-$version"}
            set version $v
            set psec [expr {$psec + [dict get $job seconds]}]
            foreach t [dict get $job temps] ti [lsearch -all [dict get $job temps] *] {
                foreach vsb [dict get $o vsb] bi [lsearch -all [dict get $o vsb] *] {
                    dict for {dev ls} [dict get $job ls_of] {
                        foreach l $ls {
                            foreach w [dict get $o W] {
                                set f [file join [dict get $job dir] raw_${ti}_${bi}_[instance $dev $l $w].txt]
                                set lead [join [list [num $l] [num $t] [num $vsb]] \t]
                                dict set blocks($dev,[num $w]) [num $l],[num $t],[num $vsb] [block_text $f $lead $ng $nd]
                            }
                        }
                    }
                }
            }
        }
        foreach dev [dict get $o devices] {
            foreach w [dict get $o W] {
                set path [file join $newdir [table_file $dev $c $w]]
                cs::write_atomic $path [table_text $dev $c $w $o $version $blocks($dev,[num $w])]
                lappend made [list $path [file join $out [table_file $dev $c $w]]]
            }
        }
    }
    set tables {}
    foreach m $made {
        lassign $m from to
        file mkdir [file dirname $to]
        file rename -force $from $to
        lappend tables $to
    }
    file delete -force $newdir
    return [dict create tables $tables processes [llength $jobs] process_seconds $psec]
}
