# bench_char.tcl -- a benchmark of cs::char (not a test): the full call
#
#   cs::char nfet_01v8 pfet_01v8 -L {0.15 0.3 0.5 1.0}
#       -corners {tt ss ff sf fs} -temps {-40 27 125}
#
# timed three ways, one after another at the same -j: -split corner (one
# ngspice process per corner), -split temp (one per corner and temperature)
# and -split L (one per corner, temperature and L), each into OUT/SPLIT.
# Then the three sets of tables are compared byte for byte, and a table is
# printed and written to OUT/report.md: way, ngspice processes, wall
# seconds of the call, the processes' seconds summed, and the temp and L
# ways against the corner way (wall and summed).
#
#   tclsh tools/bench_char.tcl ?-j 2? ?-out build/bench_char?
#   tclsh tools/bench_char.tcl -help      this text
#
# OUT must lie inside the project's build/: each OUT/SPLIT and
# OUT/report.md are deleted before the runs. Exit status 1 when cs::char
# fails or a table differs or is missing in one way (the first such file
# is named; no report is written), 2 on a bad option. Sourced (by tests),
# it only defines its procs.

set benchchar_root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $benchchar_root lib]] < 0} {
    lappend auto_path [file join $benchchar_root lib]
}
package require coordsize

namespace eval benchchar {
    variable root $::benchchar_root
    variable script [file normalize [info script]]
    # the call that is timed (without -split, -j, -out)
    variable devices {nfet_01v8 pfet_01v8}
    variable call {-L {0.15 0.3 0.5 1.0} -corners {tt ss ff sf fs} -temps {-40 27 125}}
    # the ways, the first the one the others are held against
    variable ways {corner temp L}
}

# benchchar::options ARGV -- dict j, out (normalised); stops with one line
# on an unknown option, a missing value, a -j that is not a positive
# integer or an -out outside build/.
proc benchchar::options {argv} {
    variable root
    set o [dict create j 2 out [file join $root build bench_char]]
    if {[llength $argv] % 2} {cs::fail "bench_char: option '[lindex $argv end]' has no value"}
    foreach {k v} $argv {
        set name [string range $k 1 end]
        if {[string index $k 0] ne "-" || ![dict exists $o $name]} {
            cs::fail "bench_char: unknown option '$k' (options: -j, -out)"
        }
        dict set o $name $v
    }
    set j [dict get $o j]
    if {![string is integer -strict $j] || $j < 1} {
        cs::fail "bench_char: -j must be a positive integer: '$j'"
    }
    set out [file normalize [dict get $o out]]
    set build [file normalize [file join $root build]]
    if {[string first $build/ $out/] != 0 || $out eq $build} {
        cs::fail "bench_char: -out '[dict get $o out]' is not inside build/"
    }
    dict set o out $out
    return $o
}

# benchchar::ratio X BASE -- X / BASE; stops when either is not a number,
# X is negative or BASE is not positive.
proc benchchar::ratio {x base} {
    foreach v [list $x $base] {
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
            cs::fail "bench_char: ratio of '$x' to '$base': '$v' is not a number"
        }
    }
    if {$x < 0 || $base <= 0} {
        cs::fail "bench_char: ratio of '$x' to '$base': seconds must be >= 0 and the base > 0"
    }
    return [expr {double($x) / $base}]
}

# benchchar::tables DIR -- the tables under DIR (DEVICE/CORNER.tsv, as
# cs::char writes them), sorted; stops when DIR is missing or holds none.
proc benchchar::tables {dir} {
    if {![file isdirectory $dir]} {cs::fail "bench_char: table folder '$dir' is missing"}
    set found [lmap p [glob -nocomplain -directory $dir -type f */*.tsv] {
        string range $p [string length $dir/] end
    }]
    if {![llength $found]} {cs::fail "bench_char: table folder '$dir' holds no DEVICE/CORNER.tsv"}
    return [lsort $found]
}

# benchchar::bytes PATH -- the bytes of the file PATH.
proc benchchar::bytes {path} {
    set f [open $path rb]
    set b [read $f]
    close $f
    return $b
}

# benchchar::compare DIR_A DIR_B -- the number of tables compared; stops
# on the first table (in sorted order) that is in one folder and not the
# other, or whose bytes differ (naming its first differing line).
proc benchchar::compare {a b} {
    set ta [tables $a]
    set tb [tables $b]
    foreach rel [lsort -unique [concat $ta $tb]] {
        if {$rel ni $tb} {cs::fail "bench_char: table $rel is in '$a' but missing from '$b'"}
        if {$rel ni $ta} {cs::fail "bench_char: table $rel is in '$b' but missing from '$a'"}
        set x [bytes [file join $a $rel]]
        set y [bytes [file join $b $rel]]
        if {$x ne $y} {
            set n [expr {min([string length $x], [string length $y])}]
            for {set i 0} {$i < $n && [string index $x $i] eq [string index $y $i]} {incr i} {}
            set line [expr {[regexp -all {\n} [string range $x 0 $i-1]] + 1}]
            cs::fail "bench_char: table $rel differs between '$a' and '$b' (first at line $line)"
        }
    }
    return [llength $ta]
}

# benchchar::report ROWS -- the Markdown table of ROWS (dicts way,
# processes, seconds, process_seconds; the first row the base way): each
# way's processes, wall and summed seconds, and both against the base's.
# Stops on a row without one of those keys or with a value that is not a
# number.
proc benchchar::report {rows} {
    if {![llength $rows]} {cs::fail "bench_char: no rows to report"}
    foreach r $rows {
        if {[catch {dict size $r}]} {cs::fail "bench_char: row '$r' is not a dict"}
        foreach k {way processes seconds process_seconds} {
            if {![dict exists $r $k]} {cs::fail "bench_char: row '$r' has no $k"}
        }
        if {![string is integer -strict [dict get $r processes]] || [dict get $r processes] < 1} {
            cs::fail "bench_char: row [dict get $r way]: processes '[dict get $r processes]' is not a positive integer"
        }
    }
    set base [lindex $rows 0]
    set bw [dict get $base way]
    set t "| way | ngspice processes | wall s | summed process s | wall / $bw | summed / $bw |\n"
    append t "|---|---:|---:|---:|---:|---:|\n"
    foreach r $rows {
        set rw [ratio [dict get $r seconds] [dict get $base seconds]]
        set rp [ratio [dict get $r process_seconds] [dict get $base process_seconds]]
        append t [format "| %s | %d | %.1f | %.1f | %.2f | %.2f |\n" [dict get $r way] \
                      [dict get $r processes] [dict get $r seconds] [dict get $r process_seconds] $rw $rp]
    }
    return $t
}

# benchchar::ngspice_version TABLE -- the ngspice version in the header of
# a cs::char table.
proc benchchar::ngspice_version {path} {
    set f [open $path r]
    set head [gets $f]
    close $f
    if {![regexp {; ngspice-(\S+)$} $head -> v]} {
        cs::fail "bench_char: table '$path' names no ngspice version on line 1"
    }
    return $v
}

# benchchar::others_running -- the processes other than this one and its
# children (the ngspice runs) that are running or runnable (state R in
# /proc/PID/stat), or "" when there is no /proc (not Linux).
proc benchchar::others_running {} {
    if {![file exists /proc/self/stat]} {return ""}
    set me [pid]
    set n 0
    foreach f [glob -nocomplain -directory /proc {[0-9]*}] {
        if {[catch {open $f/stat r} h]} continue
        set bad [catch {read $h} s]
        close $h
        if {$bad} continue
        # pid (comm) state ppid ...; comm may hold spaces and parentheses
        lassign [string range $s [string last ")" $s]+2 end] state ppid
        if {$state eq "R" && [file tail $f] != $me && $ppid != $me} {incr n}
    }
    return $n
}

# benchchar::sample -- add a count of others_running to the samples, and
# again in 1 s (the runner's vwait lets it fire while ngspice runs).
proc benchchar::sample {} {
    variable samples
    variable sampler
    lappend samples [others_running]
    set sampler [after 1000 [namespace code sample]]
}

# benchchar::load_note SAMPLES -- "mean M, max X over N samples" of the
# others_running counts SAMPLES, or "not sampled" (no /proc, no sample).
proc benchchar::load_note {samples} {
    set samples [lsearch -all -inline -not -exact $samples ""]
    if {![llength $samples]} {return "not sampled"}
    return [format "mean %.2f, max %d over %d samples" \
                [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}] \
                [tcl::mathfunc::max {*}$samples] [llength $samples]]
}

# benchchar::main ARGV -- the benchmark; returns the exit status.
proc benchchar::main {argv} {
    variable root
    variable script
    variable devices
    variable call
    variable ways
    set rc [cs::bench::script_start $script $argv {set o [options $argv]}]
    if {$rc ne ""} {return $rc}
    set out [dict get $o out]
    set j [dict get $o j]
    set report [file join $out report.md]
    file delete -force $report
    set load [expr {[catch {cs::read_text /proc/loadavg loadavg} l] ? "unknown" : [lrange $l 0 2]}]
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M %Z"]
    set head "cs::char $devices $call, -j $j"
    puts "bench_char: $head; ways: $ways; $date; load average at start $load"
    set rows {}
    set notes {}
    foreach way $ways {
        set dir [file join $out $way]
        file delete -force $dir
        variable samples {}
        variable sampler
        sample
        set bad [catch {cs::char {*}$devices {*}$call -split $way -j $j -out $dir} r]
        after cancel $sampler
        if {$bad} {
            puts stderr "bench_char: -split $way: $r"
            return 1
        }
        lappend notes "$way: [load_note $samples]"
        puts [format "  -split %-6s %3d processes, %7.1f s wall, %8.1f s summed; other processes running: %s" $way \
                  [dict get $r processes] [dict get $r seconds] [dict get $r process_seconds] [load_note $samples]]
        flush stdout
        lappend rows [dict create way $way processes [dict get $r processes] \
                          seconds [dict get $r seconds] process_seconds [dict get $r process_seconds]]
    }
    set base [file join $out [lindex $ways 0]]
    foreach way [lrange $ways 1 end] {
        if {[catch {compare $base [file join $out $way]} n]} {
            puts stderr $n
            return 1
        }
    }
    puts "bench_char: the $n tables of each way are byte-identical"
    if {[catch {report $rows} table]} {
        puts stderr $table
        return 1
    }
    set v [ngspice_version [file join $base [lindex [tables $base] 0]]]
    set text "# cs::char timed three ways\n\n"
    append text "Generated by tools/bench_char.tcl (make bench-char): `$head`, each way\n"
    set rel [string range $out [string length [file normalize [file join $root build]]/] end]
    append text "into build/$rel/WAY, run $date on a machine of [exec nproc] cores, ngspice-$v,\n"
    append text "load average at start $load. The $n tables of each way are byte-identical.\n\n"
    append text $table
    append text "\nOther processes running or runnable during each way (besides the\n"
    append text "benchmark and its ngspice runs; /proc sampled every 1 s):\n\n"
    foreach n $notes {append text "- $n\n"}
    cs::write_atomic $report $text
    puts -nonewline $table
    puts "bench_char: report in $report"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [benchchar::main $argv]
}
