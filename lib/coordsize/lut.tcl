# lut.tcl -- cs::lut: a device's values at a gm/ID, read from cs::char's tables.
#
#   cs::lut DEVICE -corner C -temp T -L L -W W -gmid X ?-vds 0.9? ?-vsb 0? ?-dir build/char?
#   cs::lut DEVICE -corner C -temp T -L L -W W -idw Y ...   (the point at I_D/W = Y uA/um)
#   cs::lut DEVICE -corner C -temp T -L L -W W -vgs V ...   (the point at V_GS = V)
#   cs::lut -help      the options, their defaults and units (option_table)
#
# W is the finger width (um). Returns a dict: device corner l w temp vsb
# vds gm_id, and id_w (uA/um),
# gm_gds, ft (GHz), cgg_w cgd_w cdd_w (fF/um), vgs vth (V), in the table's
# units (PMOS in magnitudes). On one curve of the table (fixed L, temp,
# V_SB, V_DS; V_GS rising) the point is the last one, at the highest V_GS,
# where gm/ID falls through X: the strong-inversion side, where gm/ID falls
# steadily. (pfet_01v8's curves at tt fall in weak inversion, rise again
# past about 0.01 uA/um and fall once more, so X may be crossed three
# times there; the first crossing sits at a few nA/um: docs, gm/ID plot.)
# V_GS and the other values linear between the two points around X, except
# id_w and ft, which are interpolated in their logarithm (both grow about
# exponentially with V_GS below threshold). Between curves (L, temp, V_SB, V_DS not on the table's
# points) the values are linear in each of the four. A value outside the
# table stops with one line, never extrapolates. With -idw in place of
# -gmid the point on a curve is where I_D/W (which rises with V_GS) is Y,
# V_GS and the others interpolated in the logarithm of I_D/W. With -vgs,
# the point at that V_GS: id_w and ft in their logarithm, the others linear
# between the two V_GS points around it.
#
# Across W: cs::char writes a table per finger width (DIR/DEVICE/
# CORNER_wW.tsv). On a table's W that table alone; between two, the point
# is looked up on each at the same gm/ID (or I_D/W) and the values are
# linear in log W between them (id_w and ft in their logarithm), never
# outside the tables' widths. Linear in log W, not the nearest table in the
# kit's W bin: against lone ngspice runs it held tighter (docs/char.md, the
# W study).
#
# Tables are read once per file (again when the file changes) and checked
# whole: header, column names, every row 13 numbers, every curve present
# with the same V_GS points. The checked form is also kept on disk
# (disk_cache: build/lut_cache, one file per table's path, with the
# table's size and mtime), so that another process that reads the same
# unchanged table takes it from there: a parse costs about 0.7 s a table,
# the cached form about 0.07 s, and the size commands, their fault builds
# and the tests read the same tables in many processes.

namespace eval cs::lut {
    # the folder of the checked tables kept on disk ("" for the project's
    # build/lut_cache)
    variable disk_cache ""
    namespace export read_table table_path widths curve_at curve_at_idw curve_at_vgs bracket w_bracket at_width lookup
    # path -> {mtime size table}
    variable cache [dict create]
    # the values interpolated in their logarithm along V_GS
    variable logvalues {id_w ft}
    # the interpolation error across W that cs::lut states: I_D/W at a
    # gm/ID of 6 to 14 1/V between two tables' widths within this many %
    # of a lone ngspice run of the device at that W, at 99 % of the points
    # of the W study (tools/w_study.tcl, docs/char.md: 95 % within 12 %)
    variable lut_w_pct 30
    # the options of cs::lut: name, default, unit, meaning (the defaults
    # of the call and its usage text, cs::lut -help)
    variable option_table [list \
        corner "" {} {process corner of the table (required)} \
        temp "" C {temperature (required)} \
        L "" um {channel length (required)} \
        W "" um {finger width (required), between the tables' widths} \
        gmid "" 1/V {the point at this gm/ID, on the strong-inversion side (this, -idw or -vgs)} \
        idw "" uA/um {the point at this I_D/W (this, -gmid or -vgs)} \
        vgs "" V {the point at this V_GS, within the table's V_GS (this, -gmid or -idw)} \
        vds $cs::char::vds_lut_v V {drain-source voltage} \
        vsb 0 V {source-bulk voltage} \
        dir build/char {} {folder of cs::char's tables, DIR/DEVICE/CORNER.tsv}]
}

# cs::lut::usage -- the usage text of cs::lut.
proc cs::lut::usage {} {
    variable option_table
    return [cs::usage "cs::lut DEVICE -corner C -temp T -L L -W W (-gmid X | -idw Y | -vgs V) ?option value ...?" \
                "a device's values at one point of cs::char's tables, between their points and widths (never outside them): a dict of id_w (uA/um), gm_id (1/V), gm_gds, ft (GHz), cgg_w, cgd_w, cdd_w (fF/um), vgs, vth (V); PMOS in magnitudes" \
                $option_table]
}

# cs::lut DEVICE ?option value ...? -- see above. With -help: prints the
# usage and runs nothing.
proc cs::lut {device args} {
    if {[cs::wants_help [list $device {*}$args]]} {
        puts -nonewline [cs::lut::usage]
        return
    }
    return [cs::lut::lookup $device {*}$args]
}

# cs::lut::table_path DIR DEVICE CORNER W -- where cs::char writes the
# table of finger width W.
proc cs::lut::table_path {dir device corner w} {
    return [file join $dir [cs::char::table_file $device $corner $w]]
}

# cs::lut::widths DIR DEVICE CORNER -- the finger widths (um, rising) of the
# tables of DEVICE at CORNER in DIR, from their file names; stops with one
# line when there is none.
proc cs::lut::widths {dir device corner} {
    set ws {}
    foreach f [glob -nocomplain -directory [file join $dir $device] ${corner}_w*.tsv] {
        if {[regexp {^(.+)_w(\d+(?:p\d+)?)\.tsv$} [file tail $f] -> c w] && $c eq $corner} {
            lappend ws [string map {p .} $w]
        }
    }
    if {![llength $ws]} {
        cs::fail "lut: no table of $device at corner $corner: '[file join $dir $device ${corner}_w*.tsv]' is missing (cs::char $device -corners $corner makes them)"
    }
    return [lsort -real -unique $ws]
}

# cs::lut::column_line -- the table's line of column names (cs::char::columns).
proc cs::lut::column_line {} {
    set names {}
    foreach {name unit} $cs::char::columns {
        lappend names [expr {$unit eq "" ? $name : "$name\[$unit\]"}]
    }
    return [join $names \t]
}

# cs::lut::read_table PATH DEVICE CORNER ?W? -- the table at PATH, checked:
# a dict device, corner, w (the header's finger width, um), axes (l temp
# vsb vds: each its sorted values), vgs (the V_GS points), curves
# ("l,temp,vsb,vds" as cs::char::num writes them -> the rows {vgs id_w
# gm_id gm_gds ft cgg_w cgd_w cdd_w vth} by rising V_GS). With W, the
# header must name that width. Stops with one line naming the file and
# line of the first fault.
proc cs::lut::read_table {path device corner {w ""}} {
    variable cache
    if {![file exists $path]} {
        cs::fail "lut: no table of $device at corner $corner: '$path' is missing (cs::char $device -corners $corner makes it)"
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {[dict exists $cache $path] && [lrange [dict get $cache $path] 0 1] eq $stamp} {
        set table [lindex [dict get $cache $path] 2]
    } else {
        set table [from_disk $path $stamp $device $corner]
        if {$table eq ""} {
            set table [parse_table $path $device $corner]
            to_disk $path $stamp $table
        }
        dict set cache $path [list {*}$stamp $table]
    }
    if {$w ne "" && abs([dict get $table w] - $w) > 1e-9} {
        cs::fail "lut: table '$path' is of W [dict get $table w] um, not $w um"
    }
    return $table
}

# cs::lut::disk_file PATH -- where the checked form of the table at PATH is
# kept: a file of the disk cache named by the md5 of PATH's full name.
proc cs::lut::disk_file {path} {
    variable disk_cache
    package require md5
    set dir [expr {$disk_cache eq "" ? [file join [cs::root] build lut_cache] : $disk_cache}]
    return [file join $dir [string tolower [md5::md5 -hex [file normalize $path]]].dict]
}

# cs::lut::disk_head PATH STAMP -- the first line of the kept form of the
# table at PATH with STAMP ({mtime size}): the form's version, the stamp
# and the full name.
proc cs::lut::disk_head {path stamp} {
    return "cs::lut checked table 1\t[join $stamp \t]\t[file normalize $path]"
}

# cs::lut::from_disk PATH STAMP DEVICE CORNER -- the kept checked form of
# the table at PATH when its first line names this table as it is now
# (STAMP) and it holds a table of DEVICE at CORNER; else "" (no file, an
# older table, a file that is not such a form: the table is parsed again).
proc cs::lut::from_disk {path stamp device corner} {
    set f [disk_file $path]
    if {![file exists $f] || [catch {
        set ch [open $f r]
        try {set text [read $ch]} finally {close $ch}
    }]} {
        return ""
    }
    set nl [string first \n $text]
    if {$nl < 0 || [string range $text 0 $nl-1] ne [disk_head $path $stamp]} {return ""}
    set table [string range $text $nl+1 end]
    if {[catch {
        foreach k {device corner w axes vgs curves} {dict get $table $k}
        dict size [dict get $table curves]
    }] || [dict get $table device] ne $device || [dict get $table corner] ne $corner} {
        return ""
    }
    return $table
}

# cs::lut::to_disk PATH STAMP TABLE -- keep the checked TABLE of PATH on
# disk; a folder that cannot be written keeps nothing (the next process
# parses the table again), it is not an error.
proc cs::lut::to_disk {path stamp table} {
    catch {cs::write_atomic [disk_file $path] "[disk_head $path $stamp]\n$table"}
}

# cs::lut::field_fault PATH N FIELDS NCOL -- the line that names the first
# fault of line N of a table (its fields FIELDS): a field count other than
# NCOL or a field that is not a finite number; "" when there is none.
proc cs::lut::field_fault {path n f ncol} {
    if {[llength $f] != $ncol} {
        return "lut: table '$path' line $n has [llength $f] fields, not $ncol"
    }
    foreach v $f {
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
            return "lut: table '$path' line $n: '$v' is not a number"
        }
    }
    return ""
}

# cs::lut::parse_table PATH DEVICE CORNER -- read_table's dict of the file
# at PATH, read and checked whole.
proc cs::lut::parse_table {path device corner} {
    set text [string trimright [cs::read_text $path table] \n]
    set lines [split $text \n]
    set head [lindex $lines 0]
    if {![regexp {^# cs::char table: device (\S+) .*, corner (\S+);} $head -> hdev hcorner]} {
        cs::fail "lut: table '$path' line 1 is not a cs::char header"
    }
    if {$hdev ne $device || $hcorner ne $corner} {
        cs::fail "lut: table '$path' holds $hdev at corner $hcorner, not $device at $corner"
    }
    if {![regexp {; W ([0-9.]+) um, 1 finger} $head -> hw] || ![string is double -strict $hw]} {
        cs::fail "lut: table '$path' line 1 names no finger width (W ... um, 1 finger)"
    }
    if {[lindex $lines 1] ne [column_line]} {
        cs::fail "lut: table '$path' line 2 is not the column names of cs::char"
    }
    set ncol [expr {[llength $cs::char::columns] / 2}]
    # a NaN or Inf anywhere: found in one pass, then named by its line
    set any_bad [regexp -nocase {nan|inf} [string range $text [string length $head] end]]
    set curves [dict create]
    set prev ""
    set n 2
    foreach line [lrange $lines 2 end] {
        incr n
        set f [split $line \t]
        # one sum of the fields takes any number and stops on anything else
        if {[llength $f] != $ncol || [catch {::tcl::mathop::+ {*}$f}] || ($any_bad && [regexp -nocase {nan|inf} $line])} {
            set why [field_fault $path $n $f $ncol]
            if {$why eq ""} {set why "lut: table '$path' line $n: not $ncol numbers"}
            cs::fail $why
        }
        # the curve's key, made again only where L, temp, V_SB or V_DS change
        set lead [lrange $f 0 3]
        if {$lead ne $prev} {
            set key [join [lmap x $lead {cs::char::num $x}] ,]
            set prev $lead
        }
        dict lappend curves $key [lrange $f 4 end]
    }
    if {![dict size $curves]} {cs::fail "lut: table '$path' has no rows"}
    set axes [dict create]
    foreach name {l temp vsb vds} i {0 1 2 3} {
        dict set axes $name [lsort -real -unique [lmap k [dict keys $curves] {lindex [split $k ,] $i}]]
    }
    set vgs {}
    foreach l [dict get $axes l] {
        foreach t [dict get $axes temp] {
            foreach b [dict get $axes vsb] {
                foreach d [dict get $axes vds] {
                    set key $l,$t,$b,$d
                    if {![dict exists $curves $key]} {
                        cs::fail "lut: table '$path' is incomplete: no curve at L $l um, $t C, V_SB $b V, V_DS $d V"
                    }
                    set rows [lsort -real -index 0 [dict get $curves $key]]
                    set pts [lmap r $rows {lindex $r 0}]
                    if {$vgs eq ""} {set vgs $pts}
                    if {$pts ne $vgs || [llength $pts] < 2} {
                        cs::fail "lut: table '$path' is incomplete: the curve at L $l um, $t C, V_SB $b V, V_DS $d V has other V_GS points"
                    }
                    dict set curves $key $rows
                }
            }
        }
    }
    return [dict create device $device corner $corner w [cs::char::num $hw] axes $axes vgs $vgs curves $curves]
}

# cs::lut::bracket WHAT AXIS X UNIT -- the table points around X on AXIS
# (rising numbers), as {{index weight} ...}: one point of weight 1 when X is
# on the axis (within 1e-9), else the two around it. Stops when X is
# outside the axis.
proc cs::lut::bracket {what axis x unit} {
    set lo [lindex $axis 0]
    set hi [lindex $axis end]
    foreach v $axis i [lsearch -all $axis *] {
        if {abs($x - $v) <= 1e-9} {return [list [list $i 1.0]]}
    }
    if {$x < $lo || $x > $hi} {
        cs::fail "lut: $what $x$unit is outside the table's $lo .. $hi$unit"
    }
    for {set i 0} {$i < [llength $axis] - 1} {incr i} {
        set a [lindex $axis $i]
        set b [lindex $axis $i+1]
        if {$x > $a && $x < $b} {
            set t [expr {($x - $a) / double($b - $a)}]
            return [list [list $i [expr {1.0 - $t}]] [list [expr {$i + 1}] $t]]
        }
    }
    cs::fail "lut: $what $x$unit falls between no two table points"
}

# cs::lut::curve_at ROWS GMID WHERE -- the values of one curve (rows by
# rising V_GS: vgs id_w gm_id gm_gds ft cgg_w cgd_w cdd_w vth) where gm/ID
# falls through GMID for the last time (at the highest V_GS); a dict.
# WHERE names the curve in the message when GMID is above the curve's
# largest gm/ID or below its value at the last V_GS.
proc cs::lut::curve_at {rows gmid where} {
    set names {vgs id_w gm_id gm_gds ft cgg_w cgd_w cdd_w vth}
    set gi [lsearch -exact $names gm_id]
    set peak 0
    foreach r $rows i [lsearch -all $rows *] {
        if {[lindex $r $gi] > [lindex $rows $peak $gi]} {set peak $i}
    }
    set top [lindex $rows $peak $gi]
    set low [lindex $rows end $gi]
    if {$gmid > $top} {
        cs::fail "lut: gm/ID $gmid 1/V is above the largest of the table, [cs::char::num $top] 1/V ($where)"
    }
    if {$gmid < $low} {
        cs::fail "lut: gm/ID $gmid 1/V is below the least of the table, [cs::char::num $low] 1/V at V_GS [cs::char::num [lindex $rows end 0]] V ($where)"
    }
    # the last segment, from the peak on, that falls through GMID (the
    # peak itself when GMID is its value and nothing after it falls)
    set a [lindex $rows $peak]
    set b $a
    set ga [set gb $top]
    for {set j [expr {[llength $rows] - 2}]} {$j >= $peak} {incr j -1} {
        set ra [lindex $rows $j]
        set rb [lindex $rows $j+1]
        if {[lindex $ra $gi] >= $gmid && $gmid >= [lindex $rb $gi] && [lindex $ra $gi] > [lindex $rb $gi]} {
            set a $ra
            set b $rb
            set ga [lindex $a $gi]
            set gb [lindex $b $gi]
            break
        }
    }
    set out [blend_rows $a $b [expr {$ga == $gb ? 0.0 : ($ga - $gmid) / double($ga - $gb)}]]
    dict set out gm_id [expr {double($gmid)}]
    return $out
}

# cs::lut::blend_rows A B T -- the values between two rows A and B of a
# curve ({vgs id_w gm_id gm_gds ft cgg_w cgd_w cdd_w vth}) a fraction T
# of the way from A: id_w and ft in their logarithm (where both are above
# 0), the others linear; a dict.
proc cs::lut::blend_rows {a b t} {
    variable logvalues
    set out [dict create]
    foreach name {vgs id_w gm_id gm_gds ft cgg_w cgd_w cdd_w vth} va $a vb $b {
        if {$name in $logvalues && $va > 0 && $vb > 0} {
            dict set out $name [expr {exp((1.0 - $t) * log($va) + $t * log($vb))}]
        } else {
            dict set out $name [expr {(1.0 - $t) * $va + $t * $vb}]
        }
    }
    return $out
}

# cs::lut::curve_at_idw ROWS IDW WHERE -- the values of one curve (as
# curve_at) where I_D/W is IDW (uA/um): between the two points around it,
# t from the logarithm of I_D/W; id_w and ft in their logarithm, the others
# linear. Stops when IDW is outside the curve's I_D/W.
proc cs::lut::curve_at_idw {rows idw where} {
    set lo [lindex $rows 0 1]
    set hi [lindex $rows end 1]
    if {$idw <= 0 || $idw < $lo || $idw > $hi} {
        cs::fail "lut: I_D/W $idw uA/um is outside the table's [cs::char::num $lo] .. [cs::char::num $hi] uA/um ($where)"
    }
    for {set j 0} {$j < [llength $rows] - 1} {incr j} {
        set a [lindex $rows $j]
        set b [lindex $rows $j+1]
        if {[lindex $a 1] <= $idw && $idw <= [lindex $b 1]} break
    }
    set la [expr {log([lindex $a 1])}]
    set lb [expr {log([lindex $b 1])}]
    return [blend_rows $a $b [expr {$lb == $la ? 0.0 : (log($idw) - $la) / ($lb - $la)}]]
}

# cs::lut::curve_at_vgs ROWS VGS WHERE -- the values of one curve (as
# curve_at) at V_GS = VGS: between the two points around it, id_w and ft in
# their logarithm, the others linear. Stops when VGS is outside the
# curve's V_GS.
proc cs::lut::curve_at_vgs {rows vgs where} {
    set lo [lindex $rows 0 0]
    set hi [lindex $rows end 0]
    if {$vgs < $lo - 1e-9 || $vgs > $hi + 1e-9} {
        cs::fail "lut: V_GS $vgs V is outside the table's [cs::char::num $lo] .. [cs::char::num $hi] V ($where)"
    }
    for {set j 0} {$j < [llength $rows] - 2} {incr j} {
        if {[lindex $rows $j+1 0] >= $vgs} break
    }
    set a [lindex $rows $j]
    set b [lindex $rows $j+1]
    return [blend_rows $a $b [expr {min(1.0, max(0.0, ($vgs - [lindex $a 0]) / double([lindex $b 0] - [lindex $a 0])))}]]
}

# cs::lut::lookup DEVICE ?option value ...? -- the body of cs::lut.
proc cs::lut::lookup {device args} {
    cs::kit::device $device
    variable option_table
    variable logvalues
    set o [cs::options lut [cs::option_defaults $option_table] $args]
    foreach k {corner temp L W} {
        if {[dict get $o $k] eq ""} {cs::fail "lut: -$k is not given"}
    }
    set given [lmap k {gmid idw vgs} {expr {[dict get $o $k] ne "" ? $k : [continue]}}]
    if {[llength $given] != 1} {
        cs::fail "lut: give one of -gmid, -idw and -vgs"
    }
    set by [lindex $given 0]
    foreach k [list temp L W vds vsb $by] {
        cs::bench::check_number "lut: -$k" [dict get $o $k]
    }
    set corner [dict get $o corner]
    if {$corner ni $cs::kit::corners} {
        cs::fail "lut: corner '$corner' is not in the model library (its corners: $cs::kit::corners)"
    }
    set w [dict get $o W]
    if {$w <= 0} {cs::fail "lut: -W $w um is not a width"}
    set dir [dict get $o dir]
    set sum [dict create]
    foreach bw [w_bracket $device $corner [widths $dir $device $corner] $w] {
        lassign $bw tw weight
        set v [at_width [read_table [table_path $dir $device $corner $tw] $device $corner $tw] $o $by]
        dict for {name x} $v {
            if {$name in $logvalues} {
                if {$x <= 0} {cs::fail "lut: $name of $device at $corner, W $tw um is $x, not above 0"}
                set x [expr {log($x)}]
            }
            dict set sum $name [expr {([dict exists $sum $name] ? [dict get $sum $name] : 0.0) + $weight * $x}]
        }
    }
    set out [dict create device $device corner $corner]
    dict set out l [cs::char::num [dict get $o L]]
    dict set out w [cs::char::num $w]
    foreach {name k} {temp temp vsb vsb vds vds} {dict set out $name [cs::char::num [dict get $o $k]]}
    foreach name {gm_id id_w gm_gds ft cgg_w cgd_w cdd_w vgs vth} {
        set x [dict get $sum $name]
        if {$name in $logvalues} {set x [expr {exp($x)}]}
        dict set out $name [cs::char::num $x]
    }
    if {$by eq "gmid"} {dict set out gm_id [cs::char::num [dict get $o gmid]]}
    return $out
}

# cs::lut::w_bracket DEVICE CORNER WIDTHS W -- the tables' widths around
# the finger width W (um) as {{width weight} ...}: the one width when W is
# one of WIDTHS (within 1e-9), else the two around it with weights linear
# in log W. Stops when W is outside WIDTHS.
proc cs::lut::w_bracket {device corner widths w} {
    set lo [lindex $widths 0]
    set hi [lindex $widths end]
    foreach x $widths {
        if {abs($w - $x) <= 1e-9} {return [list [list $x 1.0]]}
    }
    if {$w < $lo || $w > $hi} {
        cs::fail "lut: W of $device at $corner: $w um is outside the tables' widths $lo .. $hi um ([join $widths { }])"
    }
    for {set i 0} {$i < [llength $widths] - 1} {incr i} {
        set a [lindex $widths $i]
        set b [lindex $widths $i+1]
        if {$w > $a && $w < $b} {
            set t [expr {log(double($w) / $a) / log(double($b) / $a)}]
            return [list [list $a [expr {1.0 - $t}]] [list $b $t]]
        }
    }
    cs::fail "lut: W $w um falls between no two of the tables' widths"
}

# cs::lut::at_width TABLE O BY -- the point of one table (read_table's
# dict) for the options O of a call, by gm/ID or I_D/W (BY gmid or idw):
# linear between the table's L, temp, V_SB and V_DS points; a dict of
# vgs id_w gm_id gm_gds ft cgg_w cgd_w cdd_w vth.
proc cs::lut::at_width {table o by} {
    set device [dict get $table device]
    set corner [dict get $table corner]
    set axes [dict get $table axes]
    set wants [dict create l [dict get $o L] temp [dict get $o temp] \
                   vsb [dict get $o vsb] vds [dict get $o vds]]
    set brackets {}
    foreach {name what unit} {l L " um" temp temperature " C" vsb V_SB " V" vds V_DS " V"} {
        lappend brackets [bracket "$what of $device at $corner:" [dict get $axes $name] \
                              [dict get $wants $name] $unit]
    }
    set at [dict get $o $by]
    set sum [dict create]
    foreach bl [lindex $brackets 0] {
        foreach bt [lindex $brackets 1] {
            foreach bb [lindex $brackets 2] {
                foreach bd [lindex $brackets 3] {
                    set key {}
                    set wt 1.0
                    foreach name {l temp vsb vds} b [list $bl $bt $bb $bd] {
                        lappend key [lindex [dict get $axes $name] [lindex $b 0]]
                        set wt [expr {$wt * [lindex $b 1]}]
                    }
                    lassign $key l t vsb vds
                    set where "$device $corner, L $l um, W [dict get $table w] um, $t C, V_SB $vsb V, V_DS $vds V"
                    set rows [dict get $table curves [join $key ,]]
                    set v [switch -- $by {
                        gmid {curve_at $rows $at $where}
                        idw {curve_at_idw $rows $at $where}
                        vgs {curve_at_vgs $rows $at $where}
                    }]
                    dict for {name x} $v {
                        dict set sum $name [expr {([dict exists $sum $name] ? [dict get $sum $name] : 0.0) + $wt * $x}]
                    }
                }
            }
        }
    }
    return $sum
}
