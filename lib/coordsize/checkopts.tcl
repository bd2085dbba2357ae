# checkopts.tcl -- what the comparator checks (checks/comparator_*.tcl)
# share: their option steps, -help from each script's opening comment, and
# the run of a check (check_main). Each check keeps its own defaults, the
# name of its default output folder, its own extra validation and its
# judgement.

namespace eval cs::bench {
    namespace export script_start check_options vbn_options bias_options check_usage check_main
}

# cs::bench::check_options CHECK DEFAULTS ARGS OUTNAME ?LISTKEYS? -- ARGS
# (-name value ...) over the dict DEFAULTS, which must hold netlist, j,
# timeout and outdir. Stops with one line that starts "CHECK: " on a
# missing value, an unknown option, no -netlist or one that is not
# readable, a -j or -timeout that is not a positive integer, an option
# named in LISTKEYS that is not a list of one element or more, and an
# -outdir that is not inside build/. An empty -outdir becomes
# build/bench/NAME, NAME formatted from OUTNAME {FORMAT KEY ...} with the
# options' values of each KEY. Returns the dict, outdir normalised.
proc cs::bench::check_options {check defaults argv outname {listkeys {}}} {
    set o [cs::options $check $defaults $argv]
    if {[dict get $o netlist] eq ""} {cs::fail "$check: -netlist is required"}
    if {![file readable [dict get $o netlist]]} {
        cs::fail "$check: netlist '[dict get $o netlist]' is missing"
    }
    foreach k {j timeout} {
        set v [dict get $o $k]
        if {![string is integer -strict $v] || $v < 1} {
            cs::fail "$check: -$k must be a positive integer: '$v'"
        }
    }
    foreach k $listkeys {
        if {[catch {llength [dict get $o $k]} n] || $n < 1} {
            cs::fail "$check: -$k must be a list of numbers: '[dict get $o $k]'"
        }
    }
    if {[dict get $o outdir] eq ""} {
        set keys [lrange $outname 1 end]
        dict set o outdir [file join [cs::root] build bench \
                               [format [lindex $outname 0] {*}[lmap k $keys {dict get $o $k}]]]
    }
    set out [file normalize [dict get $o outdir]]
    set build [file normalize [file join [cs::root] build]]
    if {[string first $build/ $out/] != 0 || $out eq $build} {
        cs::fail "$check: -outdir '[dict get $o outdir]' is not inside build/"
    }
    dict set o outdir $out
    return $o
}

# cs::bench::vbn_options CHECK PREFIX DEFAULTS ARGS ?LISTKEYS? -- the
# options of a check whose VBN comes from the ideal reference (-kx, default
# 1.0) or from a bias netlist (-bias; -kx with it stops), with the
# resistors at -res nom|low|high: check_options with the default folder
# build/bench/PREFIX_CORNER_TEMP_kxKX, or PREFIX_CORNER_TEMP_bias, with
# _rRES for a resistor skew; vbn and rtag added, the words a check's head
# line gives for VBN and the resistors. DEFAULTS holds corner, temp, res,
# kx ("") and bias (""). Stops with one line that starts "CHECK: ".
proc cs::bench::vbn_options {check prefix defaults argv {listkeys {}}} {
    # what was given, before the defaults that depend on it
    set given [cs::options $check $defaults $argv]
    if {[dict get $given bias] ne "" && [dict get $given kx] ne ""} {
        cs::fail "$check: -kx with -bias: the bias cell sets the current, kx is not used"
    }
    if {[dict get $given bias] eq ""} {
        dict set defaults kx 1.0
        set name ${prefix}_%s_%s_kx%s
        set keys {corner temp kx}
    } else {
        set name ${prefix}_%s_%s_bias
        set keys {corner temp}
    }
    if {[dict get $given res] ne "nom"} {
        append name _r%s
        lappend keys res
    }
    set o [check_options $check $defaults $argv [list $name {*}$keys] $listkeys]
    if {[dict get $o res] ni {nom low high}} {
        cs::fail "$check: -res is nom, low or high, not '[dict get $o res]'"
    }
    if {[dict get $o bias] ne "" && ![file readable [dict get $o bias]]} {
        cs::fail "$check: bias netlist '[dict get $o bias]' is missing"
    }
    # the header's words for VBN and the resistors
    dict set o vbn [expr {[dict get $o bias] eq "" ? "kx [dict get $o kx]" : "VBN from bias [dict get $o bias]"}]
    dict set o rtag [expr {[dict get $o res] eq "nom" ? "" : ", resistors [dict get $o res]"}]
    return $o
}

# cs::bench::bias_options CHECK PREFIX DEFAULTS ARGS -- the options of a
# check whose VBN comes from a bias netlist (-bias, required) with the
# resistors at -res nom|low|high: check_options with the default folder
# build/bench/PREFIX_CORNER_TEMP, with _rRES for a resistor skew; rtag
# added, the words a check's head line gives for the resistors. DEFAULTS
# holds corner, temp, res and bias (""). Stops with one line that starts
# "CHECK: ".
proc cs::bench::bias_options {check prefix defaults argv} {
    set given [cs::options $check $defaults $argv]
    set name ${prefix}_%s_%s
    set keys {corner temp}
    if {[dict get $given res] ne "nom"} {
        append name _r%s
        lappend keys res
    }
    set o [check_options $check $defaults $argv [list $name {*}$keys]]
    if {[dict get $o bias] eq ""} {cs::fail "$check: -bias BIASNETLIST is required (VBN from the bias cell)"}
    if {![file readable [dict get $o bias]]} {
        cs::fail "$check: bias netlist '[dict get $o bias]' is missing"
    }
    if {[dict get $o res] ni {nom low high}} {
        cs::fail "$check: -res is nom, low or high, not '[dict get $o res]'"
    }
    dict set o rtag [expr {[dict get $o res] eq "nom" ? "" : ", resistors [dict get $o res]"}]
    return $o
}

# cs::bench::check_usage SCRIPT -- the usage text of a check: the comment
# block that opens SCRIPT, without its "# " marks.
proc cs::bench::check_usage {script} {
    set text [cs::read_text $script "check script"]
    set out {}
    foreach line [split $text \n] {
        if {![regexp {^#( |$)(.*)$} $line -> - body]} break
        lappend out $body
    }
    if {![llength $out]} {cs::fail "check script '$script' opens with no usage comment"}
    return [join $out \n]
}

# cs::bench::script_start SCRIPT ARGV SETUP -- the start of a script's
# main: with -help in ARGV it prints SCRIPT's usage and returns 0; else it
# runs SETUP in the caller (the options parsed into its variables), and if
# SETUP stops, prints its one line on stderr and returns 2; else "".
proc cs::bench::script_start {script argv setup} {
    if {[cs::wants_help $argv]} {
        puts [check_usage $script]
        return 0
    }
    if {[catch {uplevel 1 $setup} msg]} {
        puts stderr $msg
        return 2
    }
    return ""
}

# cs::bench::check_main NS CHECK SCRIPT ARGV HEAD KEYS -- the run of a
# comparator check whose namespace NS has the procs options, jobs, result,
# table and judge, and may have notes (lines printed after the table).
# -help prints SCRIPT's usage and returns 0; a bad option prints its one
# line on stderr and returns 2; else it prints "CHECK: HEAD, N decks, -j J"
# (HEAD a format of the options named in KEYS), runs the jobs
# (cs::bench::run_decks: a deck whose operating point is nonphysical runs
# again with the next method), prints the table, the notes of the check and
# of the operating points, and the verdict, and returns its exit status.
proc cs::bench::check_main {ns check script argv head keys} {
    set rc [script_start $script $argv {
        set o [${ns}::options {*}$argv]
        set jobs [${ns}::jobs $o]
    }]
    if {$rc ne ""} {return $rc}
    puts [format "%s: $head, %d decks, -j %d" $check {*}[lmap k $keys {dict get $o $k}] \
              [llength $jobs] [dict get $o j]]
    set t0 [clock milliseconds]
    set jobs [run_decks $jobs [dict get $o j] [dict get $o timeout] ${ns}::result]
    puts -nonewline [${ns}::table $jobs]
    if {[info commands ${ns}::notes] ne ""} {
        foreach line [${ns}::notes $jobs] {puts $line}
    }
    foreach line [op_notes $jobs] {puts $line}
    return [cs::ngspice::verdict $check [${ns}::judge $jobs] [llength $jobs] $t0]
}
