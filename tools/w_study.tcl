# w_study.tcl -- how well the gm/ID tables' widths stand for the widths
# between them (docs/char.md, the W study): lone ngspice sweeps of single
# fingers at many widths, and two ways of taking a width between the
# tables' ones, each weighed against them:
#   logw         the two tables around W, linear in log W (I_D/W in its
#                logarithm), as cs::lut does;
#   nearest_bin  the table in the kit's W bin of W nearest to it in log W
#                (the nearest table in log W when no table is in that bin).
# At each corner and temperature of cs::char's defaults, one deck holds
# every case (device and L below) at every width of -widths, one DC sweep
# of V_GS (0 to 1.8 V, 10 mV) at |V_DS| 0.9 V, V_SB 0; a curve's point at
# a gm/ID is the last crossing (the strong-inversion side), as cs::lut's.
# For each set of table widths, scheme and width between the set's own
# (not on it), at gm/ID 6, 8, 10, 12 and 14 1/V: the error of the scheme's
# I_D/W against the lone curve's (%), and of its V_GS (mV). Prints, per set
# and scheme, the count, rms, 50th, 90th, 95th and 99th percentiles and the
# worst of each, and where the worst was.
#
#   tclsh tools/w_study.tcl ?-sets {{0.42 1 10} {0.42 2 10}}? ?-out build/w_study? ?-j 2?
#   tclsh tools/w_study.tcl -help      this text
#
# The kit's W bins are read from the model library (continuous/
# models_fet.spice beside cs::kit::path models: each model family's
# wmin .. wmax). Exit status 1 on a run that fails, a missing output, a
# model family without bins; 2 on a bad option. Not part of make test.
# Sourced (by tests), it only defines its procs.

set wstudy_root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $wstudy_root lib]] < 0} {
    lappend auto_path [file join $wstudy_root lib]
}
package require coordsize

namespace eval wstudy {
    variable script [file normalize [info script]]
    # the devices and L studied: the size commands' look-ups (docs/char.md)
    variable cases {{nfet_01v8 0.15} {nfet_01v8 0.3} {nfet_01v8 1} {pfet_01v8 1} {pfet_01v8 0.15}
        {nfet_01v8_lvt 0.15} {pfet_01v8_hvt 0.15} {pfet_01v8_lvt 0.35}}
    # the lone widths (um): every kit bin edge from 0.42 to 10 um and points between
    variable widths {0.42 0.45 0.5 0.54 0.55 0.6 0.7 0.8 0.9 0.99 1 1.2 1.5 1.7 2 2.5 2.99 3 3.5 4 4.5 4.99 5 5.5 6 6.5 6.99 7 8 9 10}
    variable gmids {6 8 10 12 14}
    variable schemes {logw nearest_bin}
}

# wstudy::bins DEV -- the W bin edges (um, rising) of the model family of
# DEV in the library's continuous/models_fet.spice (the family: the name
# after the kit's subcircuit's inner M line).
proc wstudy::bins {dev} {
    set f [file join [file dirname [cs::kit::path models]] continuous models_fet.spice]
    set text [cs::read_text $f "model library"]
    set model [dict get [cs::kit::device $dev] model]
    if {![regexp "\\nM$model +d g s b (\\S+)" $text -> fam]} {
        cs::fail "w_study: no model family of $model in '$f'"
    }
    set edges {}
    foreach {- body} [regexp -all -inline "\\.model ${fam}\\.\\d+ \[np\]mos\\s*\n(\[^\n\]*\n\[^\n\]*\n)" $text] {
        if {[regexp {wmin = (\S+)} $body -> lo] && [regexp {wmax = (\S+)} $body -> hi]} {
            lappend edges [format %.4g [expr {$lo * 1e6}]] [format %.4g [expr {$hi * 1e6}]]
        }
    }
    if {![llength $edges]} {cs::fail "w_study: model family $fam has no W bins in '$f'"}
    return [lsort -real -unique $edges]
}

# wstudy::bin_of EDGES W -- the index of the bin of W (EDGES rising; a bin
# holds its lower edge), -1 outside.
proc wstudy::bin_of {edges w} {
    for {set i 0} {$i < [llength $edges] - 1} {incr i} {
        if {$w >= [lindex $edges $i] - 1e-9 && $w < [lindex $edges $i+1] - 1e-9} {return $i}
    }
    return -1
}

# wstudy::weights SCHEME SET EDGES W -- {table weight ...} of SCHEME for
# the width W between the table widths SET (rising).
proc wstudy::weights {scheme set edges w} {
    switch -- $scheme {
        logw {
            for {set i 0} {$i < [llength $set] - 1} {incr i} {
                set a [lindex $set $i]
                set b [lindex $set $i+1]
                if {$w >= $a && $w <= $b} {
                    set t [expr {log(double($w) / $a) / log(double($b) / $a)}]
                    return [list $a [expr {1.0 - $t}] $b $t]
                }
            }
            cs::fail "w_study: W $w um is outside the widths $set"
        }
        nearest_bin {
            set bw [bin_of $edges $w]
            set best ""
            foreach pass {bin any} {
                foreach x $set {
                    if {$pass eq "bin" && [bin_of $edges $x] != $bw} continue
                    if {$best eq "" || abs(log(double($x) / $w)) < abs(log(double($best) / $w))} {set best $x}
                }
                if {$best ne ""} break
            }
            return [list $best 1.0]
        }
    }
    cs::fail "w_study: unknown scheme '$scheme'"
}

# wstudy::at_gmid CURVE X -- {vgs idw} of a curve ({vgs idw gmid} rows by
# rising V_GS) where gm/ID falls through X for the last time, idw in its
# logarithm between the two rows; "" when it never does.
proc wstudy::at_gmid {curve x} {
    for {set j [expr {[llength $curve] - 2}]} {$j >= 0} {incr j -1} {
        lassign [lindex $curve $j] va ia ga
        lassign [lindex $curve $j+1] vb ib gb
        if {$ga >= $x && $x >= $gb && $ga > $gb && $ia > 0 && $ib > 0} {
            set t [expr {($ga - $x) / double($ga - $gb)}]
            return [list [expr {$va + $t * ($vb - $va)}] [expr {exp((1 - $t) * log($ia) + $t * log($ib))}]]
        }
    }
    return ""
}

# wstudy::stats VALUES -- {n rms p50 p90 p95 p99 worst} of VALUES (errors,
# signed): the percentiles and the worst of their magnitudes, the worst
# signed; empty VALUES stop.
proc wstudy::stats {values} {
    if {![llength $values]} {cs::fail "w_study: no point to weigh"}
    set mags [lsort -real [lmap v $values {expr {abs($v)}}]]
    set n [llength $mags]
    set sum 0.0
    foreach v $values {set sum [expr {$sum + $v * $v}]}
    set worst [lindex $values 0]
    foreach v $values {if {abs($v) > abs($worst)} {set worst $v}}
    set pct {}
    foreach p {50 90 95 99} {lappend pct [lindex $mags [expr {min($n - 1, int(ceil($n * $p / 100.0)) - 1)}]]}
    return [list $n [expr {sqrt($sum / $n)}] {*}$pct $worst]
}

# wstudy::errors CURVES SET SCHEME EDGES -- the errors of SCHEME for the
# table widths SET over CURVES (dict case -> width -> curve, one corner):
# a list of {idw_pct vgs_mv case width gmid}.
proc wstudy::errors {curves set scheme edges_of} {
    variable gmids
    set out {}
    dict for {case byw} $curves {
        set edges [dict get $edges_of [lindex $case 0]]
        dict for {w curve} $byw {
            if {$w < [lindex $set 0] || $w > [lindex $set end] || $w in $set} continue
            set wts [weights $scheme $set $edges $w]
            foreach x $gmids {
                set act [at_gmid $curve $x]
                if {$act eq ""} continue
                set li 0.0
                set vv 0.0
                set ok 1
                foreach {tw wt} $wts {
                    set p [at_gmid [dict get $byw $tw] $x]
                    if {$p eq ""} {set ok 0; break}
                    set li [expr {$li + $wt * log([lindex $p 1])}]
                    set vv [expr {$vv + $wt * [lindex $p 0]}]
                }
                if {!$ok} continue
                lappend out [list [expr {(exp($li) / [lindex $act 1] - 1) * 100}] \
                                 [expr {($vv - [lindex $act 0]) * 1000}] $case $w $x]
            }
        }
    }
    return $out
}

# wstudy::deck CORNER TEMP -- the lone sweep of every case at every width.
proc wstudy::deck {corner temp} {
    variable cases
    variable widths
    set d "* w_study: lone fingers at $corner, [cs::char::num $temp] C\n.lib \"[cs::kit::path models]\" $corner\n"
    append d "vg g 0 0\nvd d 0 0.9\negp gp 0 g 0 -1\nedp dp 0 d 0 -1\n"
    set vecs {}
    set i 0
    foreach c $cases {
        lassign $c dev l
        set k [cs::kit::device $dev]
        set nodes [expr {[dict get $k type] eq "pmos" ? "dp gp 0 0" : "d g 0 0"}]
        set inner [cs::kit::mos_inner [dict get $k model]]
        foreach w $widths {
            set j [cs::kit::mos_junctions $dev $w $l 1]
            append d "xm$i $nodes [dict get $k model] W=$w L=$l nf=1 ad=[dict get $j ad] as=[dict get $j as] pd=[dict get $j pd] ps=[dict get $j ps]\n"
            lappend vecs "abs(@m.xm$i.$inner\[id\])" "abs(@m.xm$i.$inner\[gm\])"
            incr i
        }
    }
    append d ".control\nset num_threads=1\noption temp=[cs::char::num $temp]\n"
    foreach v $vecs {append d "save [string range $v 4 end-1]\n"}
    append d "dc vg 0 1.8 0.01\nset wr_singlescale\noption numdgt=7\nwrdata sweep.txt [join $vecs { }]\nquit 0\n.endc\n.end\n"
    return $d
}

# wstudy::curves PATH -- the curves of a deck's sweep.txt: dict case ->
# width -> rows {vgs idw gmid}; stops on a missing or short file.
proc wstudy::curves {path} {
    variable cases
    variable widths
    set rows [split [string trim [cs::read_text $path "lone sweep"]] \n]
    set need [expr {1 + 2 * [llength $cases] * [llength $widths]}]
    if {[llength $rows] < 2 || [llength [lindex $rows 0]] != $need} {
        cs::fail "w_study: '$path' is not a sweep of [llength $cases] cases at [llength $widths] widths"
    }
    set out [dict create]
    set i 0
    foreach c $cases {
        foreach w $widths {
            set curve {}
            foreach r $rows {
                set id [lindex $r [expr {1 + 2 * $i}]]
                set gm [lindex $r [expr {2 + 2 * $i}]]
                lappend curve [list [lindex $r 0] [expr {$id / $w * 1e6}] [expr {$id > 0 ? $gm / $id : 0}]]
            }
            dict set out $c $w $curve
            incr i
        }
    }
    return $out
}

# wstudy::main ARGV -- run the study and print its report; exit status.
proc wstudy::main {argv} {
    variable script
    variable cases
    variable schemes
    set rc [cs::bench::script_start $script $argv {
        set o [dict create sets {{0.42 1 10} {0.42 2 10}} out build/w_study j 2]
        foreach {k v} $argv {
            if {![dict exists $o [string range $k 1 end]]} {cs::fail "w_study: unknown option '$k'"}
            dict set o [string range $k 1 end] $v
        }
        if {![string is integer -strict [dict get $o j]] || [dict get $o j] < 1} {cs::fail "w_study: -j must be a positive integer"}
    }]
    if {$rc ne ""} {return $rc}
    if {[catch {
        set edges_of [dict create]
        foreach c $cases {dict set edges_of [lindex $c 0] [bins [lindex $c 0]]}
        set jobs {}
        foreach corner $cs::char::corners {
            foreach t $cs::char::temps {
                lappend jobs [dict create dir [file join [file normalize [dict get $o out]] ${corner}_[cs::char::num $t]] \
                                  deck [deck $corner $t] where "$corner [cs::char::num $t] C"]
            }
        }
        set all [dict create]
        foreach job [cs::ngspice::run_all $jobs [dict get $o j] 1800] {
            set p [cs::ngspice::exit_problem $job void]
            if {$p ne ""} {cs::fail "w_study: [dict get $job where]: $p"}
            dict set all [dict get $job where] [curves [file join [dict get $job dir] sweep.txt]]
        }
        puts "w_study: lone fingers of [llength $cases] cases at [llength $wstudy::widths] widths, [dict size $all] corners and temperatures; gm/ID $wstudy::gmids 1/V"
        foreach set [dict get $o sets] {
            foreach scheme $schemes {
                set errs {}
                dict for {where curves} $all {
                    foreach e [errors $curves $set $scheme $edges_of] {lappend errs [linsert $e end $where]}
                }
                foreach {col what unit} {0 I_D/W % 1 V_GS mV} {
                    lassign [stats [lmap e $errs {lindex $e $col}]] n rms p50 p90 p95 p99 worst
                    set at [lsearch -inline -real -index $col $errs $worst]
                    puts [format "widths {%s} %-11s %-5s n %5d rms %6.2f p50 %6.2f p90 %6.2f p95 %6.2f p99 %6.2f worst %+8.2f %s (%s L %s W %s gm/ID %s, %s)" \
                              $set $scheme $what $n $rms $p50 $p90 $p95 $p99 $worst $unit {*}[lindex $at 2] [lindex $at 3] [lindex $at 4] [lindex $at 5]]
                }
            }
        }
    } msg]} {
        puts stderr $msg
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [wstudy::main $argv]
}
