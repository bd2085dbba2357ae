# testutilities.tcl -- what every tests/*.test sources first, so that each
# file runs alone (tclsh tests/NAME.test) as well as under tests/all.tcl:
# tcltest, the package from this project's lib/, and the job count.
#
#   source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
#   testsNeed coordsize

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ::testutil {
    namespace export pwl lines_like
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
if {[lsearch -exact $auto_path [file join $::testutil::root lib]] < 0} {
    set auto_path [linsert $auto_path 0 [file join $::testutil::root lib]]
}

# testsNeed PACKAGE -- load PACKAGE (this project's coordsize from lib/).
proc testsNeed {pkg} {
    uplevel #0 [list package require $pkg]
}

# testutil::jobs -- how many ngspice runs a test may start at once:
# COORDSIZE_J (make check sets it from J), else 2.
proc ::testutil::jobs {} {
    if {[info exists ::env(COORDSIZE_J)]} {
        set j $::env(COORDSIZE_J)
        if {![string is integer -strict $j] || $j < 1} {
            error "COORDSIZE_J must be a positive integer: '$j'"
        }
        return $j
    }
    return 2
}

# testutil::pwl LEVEL0 {T LEVEL T LEVEL ...} -- the text of a PWL source
# that starts at LEVEL0 and switches at each T (ns) to the next LEVEL, with
# a 20 ps linear transition centred on T (so it crosses mid-level at T).
proc ::testutil::pwl {v0 steps} {
    set s "pwl(0 $v0"
    set v $v0
    foreach {t v1} $steps {
        append s [format " %.4fn %s %.4fn %s" [expr {$t - 0.01}] $v [expr {$t + 0.01}] $v1]
        set v $v1
    }
    return "$s)"
}

# testutil::lines_like TEXT PATTERN -- the lines of TEXT that match the regexp PATTERN.
proc ::testutil::lines_like {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

# testutil::standin DIR NAME MODE SOURCES BLOCKS FIGURES -- run a stand-in
# of the comparator bench through the package's runner, in DIR/NAME: INP
# and INN of the comparator stimulus at vref 0.9 V (INP crosses INN at
# 4 ns), the SOURCES given in place of the comparator (OUT, FRZ, the
# supply as PWL or fixed sources), a 9 ns run and the measurement BLOCKS.
# Returns the job as the runner leaves it (not parsed).
proc ::testutil::standin {dir name mode sources blocks figures} {
    set deck "* stand-in $name\n"
    append deck [join [lsearch -all -inline -not -regexp \
                           [split [cs::bench::comparator_stimulus 0.9 ramp] \n] {^v(en|frz) }] \n]
    append deck $sources
    append deck [cs::bench::tran 9] {*}$blocks [cs::bench::done]
    set job [dict create vref 0.9 mode $mode deck $deck dir [file join $dir $name] figures $figures]
    return [lindex [cs::ngspice::run_all [list $job] 1 60] 0]
}

# testutil::restart_standin DIR NAME OUT ?DROP? ?BLOCK? -- run a stand-in of
# the gated freeze deck through the package's runner, in DIR/NAME: the gated
# stimulus at vref 0.9 V, f 0.5, t_d 2.0 ns (lines matching the regexp DROP
# left out; INP crosses INN at 4 ns, the stop is 5 .. 55 ns), OUT as the
# source OUT, a 60 ns run and BLOCK (default: the restart measure with
# T = 18.2 ns). Returns the job as the runner leaves it (not parsed).
proc ::testutil::restart_standin {dir name out {drop {^ven }} {block ""}} {
    set st [cs::bench::freeze_stimulus 0.9 0.5 2.0]
    set deck "* stand-in $name\n"
    append deck [join [lsearch -all -inline -not -regexp [split $st \n] $drop] \n]
    append deck "vout out 0 $out\n"
    if {$block eq ""} {set block [cs::bench::freeze_meas 0.5 2.0 18.2]}
    append deck [cs::bench::tran 60] $block [cs::bench::done]
    set job [dict create vref 0.9 mode gated f 0.5 td 2.0 deck $deck dir [file join $dir $name] \
                 figures [cs::bench::freeze_figures gated]]
    return [lindex [cs::ngspice::run_all [list $job] 1 60] 0]
}

# testutil::bias_standin DIR NAME MODE IB ?BLOCK? ?FIXED? ?ISU? -- run a
# stand-in of a bias deck (cs::bench::bias_deck) through the package's
# runner, in DIR/NAME: the supply of MODE, the nets vbn, vbp and vrb held
# by the sources FIXED, and in place of the bias and the replica of R_b a
# current source of value IB (its dc value is the reference op's current,
# its PWL the transient's) through the ammeter vib; with ISU, in place of
# the replica of MSU a current source of value ISU from vdd through the
# ammeter visu; then the reference op, the transient of MODE and BLOCK
# (default: MODE's measurement block). No models are loaded. Returns the
# job as the runner leaves it (not parsed), with its startup flag.
proc ::testutil::bias_standin {dir name mode ib {block ""} {fixed ""} {isu ""}} {
    if {$fixed eq ""} {set fixed "vvbn vbn 0 0.78\nvvbp vbp 0 0.54\nvvrb vrb 0 0.09\n"}
    if {$block eq ""} {
        set block [expr {$mode eq "dcsweep" ? [cs::bench::meas_bias_sweep] : [cs::bench::meas_bias_startup]}]
    }
    set deck "* stand-in $name\n"
    append deck [cs::bench::bias_supply $mode] $fixed
    append deck "vrbc rbc 0 0\nvib rbc rbi 0\nisb rbi 0 $ib\n"
    set su [expr {$isu ne ""}]
    if {$su} {append deck "visu vdd sud 0\nisu sud 0 $isu\n"}
    append deck [cs::bench::bias_op $su] [cs::bench::bias_tran $mode] $block [cs::bench::done]
    set job [dict create mode $mode deck $deck dir [file join $dir $name] \
                 figures [cs::bench::bias_figures $mode $su] startup $su]
    return [lindex [cs::ngspice::run_all [list $job] 1 60] 0]
}

# testutil::counting SCRIPT -- SCRIPT run at the caller's level with the
# ngspice runner stubbed (cs::ngspice::run_all starts nothing, counts the
# jobs it is given and stops with "stub: no ngspice run") and the table
# reads counted (cs::lut::lookup and cs::lut::read_table, which still
# work); returns {message jobs lookups reads}: SCRIPT's error ("" when
# none), the ngspice jobs asked for, the lookups and table reads made.
proc ::testutil::counting {script} {
    variable count
    array set count {jobs 0 lookup 0 read_table 0}
    rename ::cs::ngspice::run_all ::cs::ngspice::run_all_real
    proc ::cs::ngspice::run_all {jobs j timeout} {
        incr ::testutil::count(jobs) [llength $jobs]
        error "stub: no ngspice run"
    }
    foreach p {lookup read_table} {
        rename ::cs::lut::$p ::cs::lut::${p}_real
        proc ::cs::lut::$p {args} [format {incr ::testutil::count(%s); %s_real {*}$args} $p $p]
    }
    try {
        set bad [catch {uplevel 1 $script} m]
    } finally {
        rename ::cs::ngspice::run_all {}
        rename ::cs::ngspice::run_all_real ::cs::ngspice::run_all
        foreach p {lookup read_table} {
            rename ::cs::lut::$p {}
            rename ::cs::lut::${p}_real ::cs::lut::$p
        }
    }
    return [list [expr {$bad ? $m : ""}] $count(jobs) $count(lookup) $count(read_table)]
}

# testutil::readme_call PREFIX -- the README's call of a command: the text
# of the code span that opens with PREFIX (`cs::char DEVICE`, ...), its
# lines joined; stops when the README has none.
proc ::testutil::readme_call {prefix} {
    variable root
    set f [open [file join $root README.md]]
    set text [read $f]
    close $f
    set i [string first "`$prefix" $text]
    if {$i < 0} {error "README.md has no call `$prefix"}
    set j [string first "`" $text [expr {$i + 1}]]
    return [regsub -all {\s+} [string range $text [expr {$i + 1}] [expr {$j - 1}]] " "]
}

# testutil::options_missing CALL TABLE -- the options of TABLE (name
# default unit meaning ...) that the text CALL does not name as -NAME.
proc ::testutil::options_missing {call table} {
    set out {}
    foreach {name value unit meaning} $table {
        if {![regexp "(^|\[\\s?(\])-${name}(\[\\s?)\]|$)" $call]} {lappend out -$name}
    }
    return $out
}

# testutil::stdout_of SCRIPT -- SCRIPT run at the caller's level with what
# it writes to stdout caught (a channel transform): {code result text}.
namespace eval ::testutil::catcher {
    variable text ""
    proc initialize {h mode} {return {initialize finalize write}}
    proc finalize {h} {}
    proc write {h data} {
        variable text
        append text $data
        return ""
    }
    namespace export *
    namespace ensemble create
}
proc ::testutil::stdout_of {script} {
    set ::testutil::catcher::text ""
    flush stdout
    chan push stdout ::testutil::catcher
    try {
        set code [catch {uplevel 1 $script} r]
        flush stdout
    } finally {
        chan pop stdout
    }
    return [list $code $r $::testutil::catcher::text]
}
