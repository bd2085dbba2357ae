# comparator_predictions.tcl -- cs::size comparator's predictions held
# against ngspice (the plan, section 1: every prediction held against
# ngspice): each gain stage's gm and gain, the comparator's delay and its
# supply current, at tt 27 C, the bench's typical bias (kx 1.0) and VREF
# 0.9 V, on one netlist (xschem's or signoff's extracted), each within 30 %
# of comparator.json's prediction (cs::size::held: (predicted - simulated)
# / simulated; a factor of 2 either way fails). Two decks: gm_gain
# (cs::bench::predict_deck: gm with the stage's outputs held, the gains
# from headroom's dc sweep) and ramp (cs::bench::comparator_deck: the
# 0.1 V/ns ramp, comp_delay_ns and idd_on_ua). Prints predicted against
# simulated for each figure with the deviation, FAIL lines and the verdict.
# Exit status 1 on a miss, a deck that cannot run (no ngspice, an error in
# its log, a stage output far outside the supply, a missing value, a
# time-out), a wrong sense or no OUT edge, a comparator.json that is
# missing, not JSON, lacks a stage or a figure, or is of another sizing
# than -sizing; 2 on a bad option.
#
#   tclsh checks/comparator_predictions.tcl -netlist PATH
#       ?-json build/size/comparator.json? ?-sizing tests/cases/comparator.size?
#       ?-outdir build/bench/comparator_predictions? ?-probes auto? ?-delay extracted? ?-j 4? ?-timeout 600?
#
#   tclsh checks/comparator_predictions.tcl -help      this text
#
# -probes yes also prints the @m gm of each pair (a schematic netlist
# only) and fails where it and the held-output gm differ by more than
# predict_probe_pct; auto is yes when the netlist holds .subckt cmp_stage1
# (xschem's, cs::topology::spice_all's), no on a flat extracted one. The
# json's cin_ff and each stage's itail_ua, r_l_ohm, c_l_ff and tau_ns are
# printed, not measured. -delay extracted holds the delay against the
# json's delay_ns (its prediction after extraction), -delay schematic
# against delay_schematic_ns (for xschem's netlist). Relative paths are
# from the current folder.
# Sourced (by tests), it only defines its procs.

set cmppred_root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $cmppred_root lib]] < 0} {
    lappend auto_path [file join $cmppred_root lib]
}
package require coordsize

namespace eval cmppred {
    variable root $::cmppred_root
    variable script [file normalize [info script]]
    # the figures of a stage that the check needs, and those it only prints
    variable stage_keys {k gain_db gain gm_us}
    variable stage_printed {itail_ua r_l_ohm c_l_ff tau_ns}
    # a stage's figures that are words, not numbers (the pair's device)
    variable stage_words {dev}
    # 20 log10(gain) and gain_db of one stage agree to this (dB)
    variable db_tol 0.1
}

# cmppred::options ARGS -- the options as a dict, defaults filled in.
proc cmppred::options {args} {
    variable root
    set o [cs::bench::check_options comparator_predictions \
               [dict create netlist "" json [file join $root build size comparator.json] \
                    sizing [file join $root tests cases comparator.size] outdir "" probes auto \
                    delay extracted j 4 timeout 600] \
               $args {comparator_predictions}]
    if {[dict get $o probes] ni {auto yes no}} {
        cs::fail "comparator_predictions: -probes is auto, yes or no, not '[dict get $o probes]'"
    }
    if {[dict get $o delay] ni {extracted schematic}} {
        cs::fail "comparator_predictions: -delay is extracted or schematic, not '[dict get $o delay]'"
    }
    return $o
}

# cmppred::number PATH WHAT VALUE -- VALUE if it is a finite number, else stop.
proc cmppred::number {path what v} {
    if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
        cs::fail "comparator_predictions: '$path': $what is not a number: '$v'"
    }
    return $v
}

# cmppred::predictions PATH -- comparator.json read and checked: a dict of
# stages (k -> the stage's figures), delay_ns, idd_ua, cin_ff ("" if the
# file has none) and sizing. Stops when the file is missing, not JSON, or
# lacks a stage 1 to 4 or a figure, when a figure is not a number, or when
# a stage's gain and gain_db disagree by more than db_tol.
proc cmppred::predictions {path {delay_key delay_ns}} {
    variable stage_keys
    variable db_tol
    package require json
    set text [cs::read_text $path "comparator.json"]
    if {[catch {json::json2dict $text} j] || [catch {dict size $j}]} {
        cs::fail "comparator_predictions: '$path' is not JSON: [lindex [split $j \n] 0]"
    }
    foreach key {stages predictions sizing} {
        if {![dict exists $j $key]} {cs::fail "comparator_predictions: '$path' has no $key"}
    }
    set stages [dict create]
    foreach s [dict get $j stages] {
        if {[catch {dict size $s}] || ![dict exists $s k]} {
            cs::fail "comparator_predictions: '$path': a stage without k"
        }
        set k [dict get $s k]
        if {$k ni {1 2 3 4}} {cs::fail "comparator_predictions: '$path': no gain stage $k (stages 1 to 4)"}
        if {[dict exists $stages $k]} {cs::fail "comparator_predictions: '$path': stage $k twice"}
        foreach key $stage_keys {
            if {![dict exists $s $key]} {cs::fail "comparator_predictions: '$path': stage $k has no $key"}
            number $path "stage $k $key" [dict get $s $key]
        }
        dict for {key v} $s {
            if {$key ni $stage_keys && $key ni $cmppred::stage_words} {number $path "stage $k $key" $v}
        }
        set g [dict get $s gain]
        if {$g <= 0} {cs::fail "comparator_predictions: '$path': stage $k gain $g is not positive"}
        if {abs(20 * log10($g) - [dict get $s gain_db]) > $db_tol} {
            cs::fail [format "comparator_predictions: '%s': stage %s gain %s is %.2f dB, not its gain_db %s" \
                          $path $k $g [expr {20 * log10($g)}] [dict get $s gain_db]]
        }
        dict set stages $k $s
    }
    foreach k {1 2 3 4} {
        if {![dict exists $stages $k]} {cs::fail "comparator_predictions: '$path' has no stage $k"}
    }
    set p [dict get $j predictions]
    set out [dict create stages $stages sizing [dict get $j sizing] cin_ff ""]
    foreach key [list $delay_key idd_ua cin_ff] {
        if {![dict exists $p $key]} {
            if {$key eq "cin_ff"} continue
            cs::fail "comparator_predictions: '$path' has no predictions $key"
        }
        dict set out [expr {$key eq $delay_key ? "delay_ns" : $key}] [number $path $key [dict get $p $key]]
    }
    return $out
}

# cmppred::same_sizing SIZING JSON PATH -- stop unless the sizing dict
# JSON (comparator.json's) holds every device and number of SIZING (the
# -sizing file's, cs::sizing::read) with the same values: the json's
# predictions are for the netlist's sizing.
proc cmppred::same_sizing {sz js path} {
    set bad {}
    dict for {group v} $sz {
        if {$group in {kit cell ports pinmap}} continue
        if {[string is double -strict $v]} {
            if {![dict exists $js $group] || ![string is double -strict [dict get $js $group]]
                || [dict get $js $group] != $v} {lappend bad $group}
            continue
        }
        set devs [expr {[dict exists $v dev] ? [list "" $v] : $v}]
        foreach {role d} $devs {
            set at [expr {$role eq "" ? [list $group] : [list $group $role]}]
            set name [join $at .]
            if {![dict exists $js {*}$at]} {lappend bad $name; continue}
            set jd [dict get $js {*}$at]
            if {[catch {dict size $jd}]} {lappend bad $name; continue}
            dict for {key x} $d {
                if {![dict exists $jd $key]} {lappend bad $name.$key; continue}
                set y [dict get $jd $key]
                if {[string is double -strict $x]} {
                    if {![string is double -strict $y] || $x != $y} {lappend bad $name.$key}
                } elseif {$x ne $y} {lappend bad $name.$key}
            }
        }
    }
    if {[llength $bad]} {
        cs::fail "comparator_predictions: '$path' is of another sizing: [join $bad {, }] differ"
    }
}

# cmppred::probes O -- 1 if the gm_gain deck reads the @m gm of the pairs.
proc cmppred::probes {o} {
    switch -- [dict get $o probes] {
        yes {return 1}
        no  {return 0}
    }
    set text [cs::read_text [dict get $o netlist] netlist]
    return [regexp -nocase -line {^\.subckt\s+cmp_stage1\s} $text]
}

# cmppred::jobs O -- the two decks at the predictions' point: gm_gain and ramp.
proc cmppred::jobs {o} {
    set sz [cs::sizing::read [dict get $o sizing]]
    set nl [dict get $o netlist]
    set c $cs::bench::predict_corner
    set t $cs::bench::predict_temp
    set kx $cs::bench::predict_kx
    set vref $cs::bench::predict_vref
    set probes [probes $o]
    return [list \
        [dict create label gm_gain dir [file join [dict get $o outdir] gm_gain] probes $probes \
             deck [cs::bench::predict_deck $nl $sz $c $t $kx $vref $probes] \
             figures [cs::bench::predict_figures $sz $probes]] \
        [dict create label ramp dir [file join [dict get $o outdir] ramp] probes 0 \
             deck [cs::bench::comparator_deck $nl $sz $c $t $kx $vref ramp] \
             figures [cs::bench::comparator_figures ramp]]]
}

# cmppred::result JOB -- JOB parsed: the ramp deck as checks/comparator_test.tcl
# reads it (an initial node far outside the supply, a comp_sense that is not
# -1 or 1), the gm_gain deck with a failed measure voiding the run.
proc cmppred::result {job} {
    if {[dict get $job label] eq "ramp"} {
        return [cs::ngspice::result $job -supply [list $cs::bench::vdd $cs::bench::op_margin_v] \
                    -allowed {comp_sense {-1 1}}]
    }
    return [cs::ngspice::result $job -measures void]
}

# cmppred::rows PRED JOBS -- the judged figures: a list of dicts name,
# label (the deck's), predicted, simulated ("" when the deck printed none).
proc cmppred::rows {pred jobs} {
    set vals [dict create gm_gain {} ramp {}]
    foreach job $jobs {
        if {[dict exists $job values]} {dict set vals [dict get $job label] [dict get $job values]}
    }
    set g [dict get $vals gm_gain]
    set r [dict get $vals ramp]
    set rows {}
    foreach k {1 2 3 4} {
        set s [dict get $pred stages $k]
        set sim [expr {[dict exists $g gm_${k}_us] ? [dict get $g gm_${k}_us] : ""}]
        lappend rows [dict create name "stage $k gm_uS" label gm_gain predicted [dict get $s gm_us] simulated $sim]
        set sim [expr {[dict exists $g gain_db_$k] ? pow(10, [dict get $g gain_db_$k] / 20.0) : ""}]
        lappend rows [dict create name "stage $k gain" label gm_gain predicted [dict get $s gain] simulated $sim]
    }
    set sim [expr {[dict exists $r comp_delay_ns] ? [dict get $r comp_delay_ns] : ""}]
    lappend rows [dict create name delay_ns label ramp predicted [dict get $pred delay_ns] simulated $sim]
    set sim [expr {[dict exists $r idd_on_ua] ? [dict get $r idd_on_ua] : ""}]
    lappend rows [dict create name idd_uA label ramp predicted [dict get $pred idd_ua] simulated $sim]
    return $rows
}

# cmppred::judge PRED JOBS -- the failure lines, each "DECK: what": a deck
# that cannot run, a figure it did not print, a prediction more than 30 %
# off, a wrong sense or no OUT edge, two gm methods that disagree.
proc cmppred::judge {pred jobs} {
    set fails {}
    set bad {}
    set edge 1
    foreach job $jobs {
        if {[dict get $job problem] ne ""} {
            lappend fails "[dict get $job label]: cannot run: [dict get $job problem]"
            lappend bad [dict get $job label]
        } elseif {[dict get $job label] eq "ramp"} {
            set v [dict get $job values]
            if {[dict exists $v comp_sense] && [dict get $v comp_sense] != 1} {
                lappend fails "ramp: wrong sense (comp_sense = [format %g [dict get $v comp_sense]])"
                set edge 0
            } elseif {[dict exists $v comp_delay_ns] && [dict get $v comp_delay_ns] >= $cs::bench::window_ns} {
                lappend fails "ramp: no OUT edge within $cs::bench::window_ns ns of the crossing"
                set edge 0
            }
        }
    }
    foreach row [rows $pred $jobs] {
        set d [dict get $row label]
        if {$d in $bad} continue
        # without an edge the printed delay is the window, not a delay
        if {[dict get $row name] eq "delay_ns" && !$edge} continue
        if {[dict get $row simulated] eq ""} {
            lappend fails "$d: [dict get $row name]: no simulated value"
            continue
        }
        set miss [cs::size::held [dict get $row name] [dict get $row predicted] [dict get $row simulated]]
        if {$miss ne ""} {lappend fails "$d: $miss"}
    }
    foreach job $jobs {
        if {[dict get $job label] in $bad || [dict get $job label] ne "gm_gain"} continue
        set v [dict get $job values]
        if {![dict get $job probes]} continue
        foreach k {1 2 3 4} {
            if {![dict exists $v gm_probe_${k}_us]} {
                lappend fails "gm_gain: stage $k: no @m gm printed"
                continue
            }
            if {![dict exists $v gm_${k}_us]} continue
            set a [dict get $v gm_${k}_us]
            set b [dict get $v gm_probe_${k}_us]
            set dev [expr {($a - $b) / abs($b) * 100}]
            if {abs($dev) > $cs::bench::predict_probe_pct} {
                lappend fails [format "gm_gain: stage %s: held-output gm %.4g uS and @m gm %.4g uS differ by %+.2f %% (limit %s %%)" \
                                   $k $a $b $dev $cs::bench::predict_probe_pct]
            }
        }
    }
    return $fails
}

# cmppred::table PRED JOBS -- predicted against simulated, one line per
# figure ("-" where a deck printed none), then the two gm methods, the
# current at balance and what the json holds that is not measured.
proc cmppred::table {pred jobs} {
    set fmt "%-16s %-8s %10s %10s %8s\n"
    set out [format $fmt figure deck predicted simulated dev_%]
    foreach row [rows $pred $jobs] {
        set p [dict get $row predicted]
        set s [dict get $row simulated]
        if {$s eq ""} {
            append out [format $fmt [dict get $row name] [dict get $row label] $p - -]
        } else {
            append out [format $fmt [dict get $row name] [dict get $row label] $p [format %.4g $s] \
                            [format %+.1f [expr {($p - $s) / abs($s) * 100}]]]
        }
    }
    foreach job $jobs {
        set v [dict get $job values]
        if {[dict get $job label] ne "gm_gain"} continue
        if {[dict get $job probes]} {
            foreach k {1 2 3 4} {
                if {![dict exists $v gm_${k}_us] || ![dict exists $v gm_probe_${k}_us]} continue
                set a [dict get $v gm_${k}_us]
                set b [dict get $v gm_probe_${k}_us]
                append out [format "stage %s gm: held outputs %.4g uS, @m\[gm\] of MPA %.4g uS (%+.2f %%)\n" \
                                $k $a $b [expr {($a - $b) / abs($b) * 100}]]
            }
        }
        if {![dict get $job probes]} {
            append out "stage gm: held outputs only (no @m probes in this deck: a flat netlist, or -probes no)\n"
        }
        if {[dict exists $v idd_bal_ua]} {
            append out [format "supply current at balance (gm_gain deck): %.4g uA\n" [dict get $v idd_bal_ua]]
        }
    }
    set printed {}
    foreach k {1 2 3 4} {
        set s [dict get $pred stages $k]
        lappend printed [join [lmap key $cmppred::stage_printed {
            expr {[dict exists $s $key] ? "$key [dict get $s $key]" : [continue]}}] ", "]
    }
    append out "not measured: cin_ff [expr {[dict get $pred cin_ff] eq "" ? "(none in the json)" : [dict get $pred cin_ff]}]"
    foreach k {1 2 3 4} p $printed {
        if {$p ne ""} {append out "; stage $k $p"}
    }
    append out \n
    return $out
}

# cmppred::main ARGS -- run, print, and return the exit status.
proc cmppred::main {argv} {
    variable script
    set rc [cs::bench::script_start $script $argv {
        set o [options {*}$argv]
        set sz [cs::sizing::read [dict get $o sizing]]
    }]
    if {$rc ne ""} {return $rc}
    puts [format "comparator_predictions: %s, %s, %s %s C, kx %s, vref %s V, -j %d" \
              [dict get $o netlist] [dict get $o json] $cs::bench::predict_corner $cs::bench::predict_temp \
              $cs::bench::predict_kx $cs::bench::predict_vref [dict get $o j]]
    set t0 [clock milliseconds]
    if {[catch {
        set pred [predictions [dict get $o json] [expr {[dict get $o delay] eq "schematic" ? "delay_schematic_ns" : "delay_ns"}]]
        same_sizing $sz [dict get $pred sizing] [dict get $o json]
        set jobs [jobs $o]
    } msg]} {
        puts "FAIL: [string map {"coordsize: " ""} $msg]"
        puts [format "comparator_predictions: FAIL, no deck run (%.1f s)" \
                  [expr {([clock milliseconds] - $t0) / 1000.0}]]
        return 1
    }
    set jobs [cs::bench::run_decks $jobs [dict get $o j] [dict get $o timeout] [namespace current]::result]
    puts -nonewline [table $pred $jobs]
    foreach line [cs::bench::op_notes $jobs] {puts $line}
    return [cs::ngspice::verdict comparator_predictions [judge $pred $jobs] [llength $jobs] $t0]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [cmppred::main $argv]
}
