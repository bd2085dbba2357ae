# ngspice.tcl -- the one ngspice runner of the package and its log parsing.
#
# Every bench (the comparator checks now; the char tables, the bias tests
# and the stage benches later) runs its decks through cs::ngspice::run_all:
# each deck in its own folder (emptied first, with the kit's .spiceinit),
# `ngspice -b deck.sp`, at most J at a time, each killed after a time-out.
# cs::ngspice::result then reads a run: a run that did not exit 0, that has
# an error line in its log, an initial node voltage far outside the supply,
# or a figure that is missing or not a number gives no values and a
# "problem" that names the first cause, with the log line that shows it.

namespace eval cs::ngspice {
    namespace export run_all result values figure log_errors first_error \
        op_problems exit_problem parse_figures verdict
    # the program run for each deck
    variable program ngspice
    # run state of run_all (one call at a time)
    variable run
}

# cs::ngspice::run_all JOBS J TIMEOUT -- run each job's deck (a dict with
# dir and deck) with ngspice -b in its own folder, at most J at a time; a
# run longer than TIMEOUT seconds is killed. Returns the jobs, each with rc
# (exit code, or "" when it did not exit normally), out (stdout), err
# (stderr), seconds, and problem ("" or why the run itself failed).
proc cs::ngspice::run_all {jobs j timeout} {
    variable run
    foreach {what v} [list J $j TIMEOUT $timeout] {
        if {![string is integer -strict $v] || $v < 1} {
            cs::fail "ngspice runner: $what must be a positive integer: '$v'"
        }
    }
    foreach job $jobs {
        foreach key {dir deck} {
            if {![dict exists $job $key]} {cs::fail "ngspice runner: a job has no $key"}
        }
    }
    if {[llength $jobs] == 0} {return {}}
    array unset run
    set run(jobs) $jobs
    set run(next) 0
    set run(left) [llength $jobs]
    set run(timeout) $timeout
    for {set i 0} {$i < $j && $i < [llength $jobs]} {incr i} {start_next}
    while {$run(left) > 0} {vwait [namespace current]::run(left)}
    return $run(jobs)
}

# cs::ngspice::start_next -- start the next waiting job, if any.
proc cs::ngspice::start_next {} {
    variable run
    variable program
    set i $run(next)
    if {$i >= [llength $run(jobs)]} return
    incr run(next)
    set job [lindex $run(jobs) $i]
    set dir [dict get $job dir]
    file delete -force $dir
    file mkdir $dir
    cs::write_atomic [file join $dir .spiceinit] [cs::kit::spiceinit]
    cs::write_atomic [file join $dir deck.sp] [dict get $job deck]
    set run($i,out) ""
    set run($i,killed) 0
    set run($i,t0) [clock milliseconds]
    set here [pwd]
    cd $dir
    set bad [catch {open [list | $program -b deck.sp 2> stderr.log] r} ch]
    cd $here
    if {$bad} {
        finish $i "" "cannot start $program: $ch"
        return
    }
    fconfigure $ch -blocking 0 -translation auto
    set run($i,timer) [after [expr {$run(timeout) * 1000}] [list [namespace current]::kill $i $ch]]
    fileevent $ch readable [list [namespace current]::readable $i $ch]
}

# cs::ngspice::kill I CHAN -- job I ran out of time: kill its ngspice.
proc cs::ngspice::kill {i ch} {
    variable run
    set run($i,killed) 1
    catch {exec kill -9 {*}[pid $ch]}
}

# cs::ngspice::readable I CHAN -- collect job I's output; at its end, its exit.
proc cs::ngspice::readable {i ch} {
    variable run
    append run($i,out) [read $ch]
    if {![eof $ch]} return
    after cancel $run($i,timer)
    fconfigure $ch -blocking 1
    set rc 0
    set problem ""
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS {set rc [lindex $ec 2]}
            CHILDKILLED {set rc ""; set problem "ngspice killed by [lindex $ec 2]"}
            default     {set rc ""; set problem "ngspice: $msg"}
        }
    }
    if {$run($i,killed)} {
        set rc ""
        set problem "time-out after $run(timeout) s"
    }
    finish $i $rc $problem
}

# cs::ngspice::finish I RC PROBLEM -- record job I's end and start the next.
proc cs::ngspice::finish {i rc problem} {
    variable run
    set job [lindex $run(jobs) $i]
    set dir [dict get $job dir]
    set out [expr {[info exists run($i,out)] ? $run($i,out) : ""}]
    set err ""
    if {[file readable [file join $dir stderr.log]]} {
        set f [open [file join $dir stderr.log]]
        set err [read $f]
        close $f
    }
    cs::write_atomic [file join $dir stdout.log] $out
    dict set job rc $rc
    dict set job out $out
    dict set job err $err
    dict set job seconds [expr {([clock milliseconds] - $run($i,t0)) / 1000.0}]
    dict set job problem $problem
    lset run(jobs) $i $job
    start_next
    incr run(left) -1
}

# ---- reading a run ----

# cs::ngspice::values TEXT -- dict of every "name = value" line in an
# ngspice log (the value as printed, a number or not; names in lower case).
proc cs::ngspice::values {text} {
    set d [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            dict set d [string tolower $name] $value
        }
    }
    return $d
}

# cs::ngspice::figure VALUES NAME -- the number printed as NAME; stop if it
# is missing or not a number.
proc cs::ngspice::figure {vals name} {
    if {![dict exists $vals $name]} {cs::fail "no value printed for $name"}
    set v [dict get $vals $name]
    if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
        cs::fail "unparsed value for $name: '$v'"
    }
    return [expr {double($v)}]
}

# cs::ngspice::log_errors TEXT ?MEASURES? -- the lines of an ngspice log
# that void a run: errors, aborted runs, lines that ngspice ignored. A
# measure that found nothing ("Error: measure ...") is one of them only
# when MEASURES is "void" (the default "keep" lets it through: the
# comparator's measurement blocks test for an empty result themselves).
proc cs::ngspice::log_errors {text {measures keep}} {
    if {$measures ni {keep void}} {cs::fail "log_errors: MEASURES is keep or void, not '$measures'"}
    set bad {}
    foreach line [split $text \n] {
        if {$measures eq "keep" && [regexp -nocase {^\s*error:\s*measure\s} $line]} continue
        if {[regexp {^\s*((Error|ERROR|Fatal|FATAL)\y|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|Too (few|many) parameters for subcircuit} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}

# cs::ngspice::first_error JOB ?MEASURES? -- the first line of JOB's logs
# (stderr first, where ngspice reports a netlist it cannot read, then
# stdout, where the measurement blocks echo theirs) that voids a run, with
# the netlist line that ngspice names after it ("line no. N from file F"),
# or "".
proc cs::ngspice::first_error {job {measures keep}} {
    foreach key {err out} {
        if {![dict exists $job $key]} continue
        set errs [log_errors [dict get $job $key] $measures]
        if {![llength $errs]} continue
        set first [lindex $errs 0]
        set lines [split [dict get $job $key] \n]
        set i [lsearch -exact [lmap l $lines {string trim $l}] $first]
        if {$i >= 0 && [regexp {^\s*line no\. (\d+) from file "?([^"]*)"?\s*$} [lindex $lines $i+1] -> n file]} {
            append first " (line $n of [file tail $file])"
        }
        return $first
    }
    return ""
}

# cs::ngspice::op_problems TEXT VDD MARGIN -- "node = value" for each node
# voltage of the log's initial transient solution that lies more than
# MARGIN (V) outside 0 .. VDD (a root of the models that no circuit
# reaches, such as a poly resistor driven into its negative-resistance
# region), or one line if the log holds no such table.
proc cs::ngspice::op_problems {text vdd margin} {
    set lines [split $text \n]
    set i [lsearch -exact $lines "Initial Transient Solution"]
    if {$i < 0} {return [list "no initial transient solution in the log"]}
    set bad {}
    foreach line [lrange $lines [expr {$i + 1}] end] {
        if {[string match "No. of Data Rows*" [string trim $line]]} break
        if {[llength $line] != 2} continue
        lassign $line node v
        if {[string match *#branch $node] || ![string is double -strict $v]} continue
        if {$v < -$margin || $v > $vdd + $margin} {lappend bad "$node = $v"}
    }
    return $bad
}

# cs::ngspice::exit_problem JOB ?MEASURES? -- why JOB's run gives no result
# before its figures are read: the runner's problem, else a non-zero exit
# code, each with the first error line of its logs; else "".
proc cs::ngspice::exit_problem {job {measures keep}} {
    set problem [dict get $job problem]
    if {$problem eq "" && [dict get $job rc] != 0} {
        set problem "ngspice exit code [dict get $job rc]"
    }
    if {$problem ne ""} {
        set why [first_error $job $measures]
        if {$why ne ""} {append problem ": $why"}
    }
    return $problem
}

# cs::ngspice::parse_figures JOB -- {values problem}: the figures named in
# JOB's figures as printed (name -> number), and the first one missing or
# unparsed ("" if none).
proc cs::ngspice::parse_figures {job} {
    set vals [dict create]
    set printed [values [dict get $job out]]
    foreach name [dict get $job figures] {
        if {[catch {figure $printed $name} v]} {
            return [list $vals [string map {"coordsize: " ""} $v]]
        }
        dict set vals $name $v
    }
    return [list $vals ""]
}

# cs::ngspice::result JOB ?-measures keep|void? ?-supply {VDD MARGIN}?
# ?-allowed {NAME {V ...} ...}? -- JOB with its figures parsed: values (name
# -> number) and problem, the first reason why the run gives no result (""
# if none): no normal exit or a non-zero exit code, an error line in the
# log (-measures void: a failed measure too), with -supply a node of the
# initial transient solution more than MARGIN outside 0 .. VDD, a missing
# or unparsed figure, a figure of -allowed that is none of its values.
proc cs::ngspice::result {job args} {
    set o [cs::options "ngspice result" [dict create measures keep supply {} allowed {}] $args]
    set measures [dict get $o measures]
    set vals [dict create]
    set problem [exit_problem $job $measures]
    if {$problem eq ""} {
        set why [first_error $job $measures]
        if {$why ne ""} {set problem "ngspice: $why"}
    }
    if {$problem eq "" && [dict get $o supply] ne ""} {
        lassign [dict get $o supply] vdd margin
        set ops [op_problems [dict get $job out] $vdd $margin]
        if {[llength $ops]} {set problem "nonphysical operating point: [lindex $ops 0] V"}
    }
    if {$problem eq ""} {
        lassign [parse_figures $job] vals problem
    }
    if {$problem eq ""} {
        dict for {name allowed} [dict get $o allowed] {
            if {[dict exists $vals $name] && [dict get $vals $name] ni [lmap a $allowed {expr {double($a)}}]} {
                set problem "unparsed value for $name: [dict get $vals $name]"
                break
            }
        }
    }
    dict set job values $vals
    dict set job problem $problem
    return $job
}

# cs::ngspice::verdict CHECK FAILS NDECKS T0 -- print the failure lines
# FAILS (each "where: what") and the summary line of CHECK, with the
# seconds since T0 (clock milliseconds); returns the exit status, 1 on any
# failure, else 0. Decks that cannot run for one and the same reason (a
# netlist that ngspice cannot read fails every deck alike) print as one
# line that names them all.
proc cs::ngspice::verdict {check fails ndecks t0} {
    set same [dict create]
    set order {}
    foreach f $fails {
        if {[regexp {^([^:]*): (cannot run: .*)$} $f -> at why]} {
            if {![dict exists $same $why]} {lappend order [list why $why]}
            dict lappend same $why $at
        } else {
            lappend order [list line $f]
        }
    }
    foreach item $order {
        lassign $item kind text
        if {$kind eq "line"} {
            puts "FAIL: $text"
        } elseif {[llength [dict get $same $text]] == 1} {
            puts "FAIL: [lindex [dict get $same $text] 0]: $text"
        } else {
            set ats [dict get $same $text]
            puts "FAIL: [llength $ats] decks ([join $ats {, }]): $text"
        }
    }
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {[llength $fails]} {
        puts [format "%s: FAIL, %d of %d decks failed (%.1f s)" $check \
                  [llength [lsort -unique [lmap f $fails {lindex [split $f :] 0}]]] $ndecks $wall]
        return 1
    }
    puts [format "%s: PASS, %d decks (%.1f s)" $check $ndecks $wall]
    return 0
}
