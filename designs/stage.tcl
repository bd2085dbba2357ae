# stage.tcl -- the project's main job: build what exists of the stage.
#
#   tclsh designs/stage.tcl ?-sizing generated? ?-bias generated?
#                           ?-constgm generated? ?-build build? ?-j 2?
#                           ?-char yes?
#   tclsh designs/stage.tcl -help
#
# For now the stage is its comparator and its bias. cs::char makes the
# gm/ID tables (BUILD/char) of nfet_01v8, pfet_01v8 and every other MOS
# device the comparator's sizing picks, at cs::char's L list and that
# sizing's own L, at every corner and temperature, with at most -j ngspice
# runs at once; -char no leaves BUILD/char as it is (fault builds never
# rebuild the tables: design review R9).
#
# -bias generated: cs::size constgm (its defaults: -iref 20u -gmid 14
# -rbias res_xhigh_po -startup yes) sizes the bias from those tables,
# writes bias.size and constgm.json (its predicted current at every corner)
# and prints its predictions. -bias FILE: the bias sizing FILE is drawn and
# cs::size constgm does not run; its predictions, if any, come with
# -constgm JSON, a constgm.json whose bias is FILE's (same core, K and
# iref; the start-up may differ: it is off once the bias runs).
# -sizing generated: cs::size comparator (stage::comparator_args) sizes the
# comparator against the bias that is drawn and its predictions at every
# corner, writes comparator.json and comparator.size and prints its report;
# so with -bias FILE it needs -constgm, and stops at once without it.
# -sizing FILE: the comparator sizing FILE (such as the hand calculation
# tests/cases/comparator.size) is drawn and cs::size comparator does not
# run. A size step whose sizing is not drawn is never run.
#
# BUILD/size holds what is drawn: the sizings written in the run, or a copy
# of each FILE (and of JSON), and nothing else; with a FILE there is no
# json of that cell unless -constgm gave the bias's. Every sizing is read
# and checked whole before anything is written, then becomes xschem
# schematics and symbols (BUILD/xschem), their SPICE netlists
# (BUILD/netlist) and the Magic layout (BUILD/mag, one Magic run for both).
# The views are made in a staging folder (BUILD/.stage) and moved into
# place only when all of them were made, so a bad sizing or a failing tool
# leaves the last good build as it was; a run that fails after staging
# began keeps its staging folder as BUILD/failed (the tools' logs, the
# scripts they ran, what was made), the failure names the log there and
# prints its last lines. A later run removes BUILD/failed.
# Prints each folder's files, the seconds of each step and a closing line;
# exit status 1 on a failure, 2 on a bad option. Relative paths are from
# the project's root.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coordsize

namespace eval stage {
    variable script [file normalize [info script]]
    variable folders {xschem netlist mag char size}
    # the lines of a failed tool's log printed with the failure
    variable log_lines 12
    # 1 once stage::build has made BUILD/.stage in this run
    variable staged 0
    # characterised whatever the sizing picks: the size commands' devices
    # (cs::size comparator: nfet_01v8_lvt stage 1's pair, pfet_01v8_lvt the
    # output PMOS, pfet_01v8_hvt stage 4's clamps)
    variable char_always {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt pfet_01v8_hvt}
    # cs::size comparator's call: four stages of 8 dB (stage 4's clamps
    # hold it near 8 dB whatever its load), a 20 uA tail each (two fingers
    # of the bias's M1; 80 uA of the 85 uA the plan gives the comparator at
    # tt 27 C), stage 1 at gm/ID 20 for its tail's headroom at VREF 0.74 V
    # (design review R7), every pair at L 0.15 um. docs/comparator.md gives
    # the runs behind this choice and why the plan's example does not fit.
    variable comparator_args {-gain_db {8 8 8 8} -itail {20u 20u 20u 20u} -gmid {20 14 14 14} -L 0.15}
}

# stage::options ARGV -- dict sizing, bias, constgm, build, j, char; stops
# with one line on an unknown option, one without a value, or -constgm
# where it has no place: with -bias generated (constgm's own json is
# used), or missing where a generated comparator needs it (-bias FILE).
proc stage::options {argv} {
    set o [cs::options stage [dict create sizing generated bias generated constgm generated \
                                  build build j 2 char yes] $argv]
    dict for {k v} $o {
        if {$v eq ""} {cs::fail "stage: option '-$k' is empty"}
    }
    if {![string is integer -strict [dict get $o j]] || [dict get $o j] < 1} {
        cs::fail "stage: -j must be a positive integer: '[dict get $o j]'"
    }
    if {[dict get $o char] ni {yes no}} {cs::fail "stage: -char is yes or no, not '[dict get $o char]'"}
    if {[dict get $o bias] eq "generated" && [dict get $o constgm] ne "generated"} {
        cs::fail "stage: -constgm [dict get $o constgm] goes with a -bias file; with -bias generated the predictions are the constgm.json that cs::size constgm writes in the run"
    }
    if {[dict get $o sizing] eq "generated" && [dict get $o bias] ne "generated" && [dict get $o constgm] eq "generated"} {
        cs::fail "stage: -sizing generated sizes the comparator against the drawn bias's predictions, and -bias [dict get $o bias] comes with none: give -constgm (the constgm.json of that bias), -bias generated or a -sizing file"
    }
    return $o
}

# stage::size_steps SIZING BIAS -- the size commands a run calls, in order:
# constgm when the bias is generated, comparator when the comparator is.
proc stage::size_steps {sizing bias} {
    set steps {}
    if {$bias eq "generated"} {lappend steps constgm}
    if {$sizing eq "generated"} {lappend steps comparator}
    return $steps
}

# stage::same_bias BZ JSONSIZING -- "" when the bias sizing dict BZ has the
# K, iref_ua and core (every device and value, numbers as numbers) of the
# sizing that a constgm.json holds (JSONSIZING, as json2dict reads it),
# else the first difference, as "core m1 W 4 against 11.1". The start-up is
# not compared: it carries no current once the bias runs.
proc stage::same_bias {bz js} {
    set paths {k iref_ua}
    foreach d [list $bz $js] {
        if {![dict exists $d core]} continue
        dict for {role spec} [dict get $d core] {
            foreach name [dict keys $spec] {lappend paths [list core $role $name]}
        }
    }
    foreach path [lsort -unique $paths] {
        set a [expr {[dict exists $bz {*}$path] ? [dict get $bz {*}$path] : "(none)"}]
        set b [expr {[dict exists $js {*}$path] ? [dict get $js {*}$path] : "(none)"}]
        set same [expr {[string is double -strict $a] && [string is double -strict $b] ? $a == $b : $a eq $b}]
        if {!$same} {return "$path $a against $b"}
    }
    return ""
}

# stage::check_constgm JSON BZ BIASFILE ALL -- stops in one line unless
# JSON is a constgm.json with bias predictions (ALL 1: at every corner of
# the specification, as a generated comparator needs) and the sizing of
# the bias BZ (read from BIASFILE): predictions of another bias do not hold
# for the one drawn.
proc stage::check_constgm {json bz biasfile all} {
    package require json
    set preds [cs::size::bias_predictions $json "stage: -constgm"]
    set d [json::json2dict [cs::read_text $json constgm.json]]
    if {![dict exists $d sizing core]} {
        cs::fail "stage: -constgm $json holds no bias sizing, so nothing ties its predictions to -bias $biasfile"
    }
    set diff [same_bias $bz [dict get $d sizing]]
    if {$diff ne ""} {
        cs::fail "stage: -constgm $json predicts another bias than -bias $biasfile ($diff)"
    }
    if {$all} {
        foreach c [cs::size::locked_corners] {
            if {![dict exists $preds [dict get $c name]]} {
                cs::fail "stage: -constgm $json has no bias prediction at [dict get $c name], and cs::size comparator sizes at every corner of the specification"
            }
        }
    }
}

# stage::char_groups SZ -- the cs::char calls for the sizing SZ (or "",
# none yet): a list of {Ls devices}, the devices (char_always and every MOS
# of SZ but its MOS capacitor, the decap) grouped by the L they can take of
# cs::char's L list, SZ's own L and their own minimum L.
proc stage::char_groups {sz} {
    variable char_always
    set devs $char_always
    set ls $cs::char::L_um
    foreach key [expr {$sz eq "" ? {} : [cs::sizing::device_keys $sz]}] {
        # a MOS capacitor needs no gm/ID table
        if {[lindex $key end] eq "decap"} continue
        set spec [dict get $sz {*}$key]
        set dev [dict get $spec dev]
        if {[dict get [cs::kit::device $dev] class] ne "mos"} continue
        lappend devs $dev
        lappend ls [dict get $spec L]
    }
    set ls [lsort -real -unique [lmap l $ls {expr {double($l)}}]]
    set groups [dict create]
    foreach dev [lsort -unique $devs] {
        set k [cs::kit::device $dev]
        # the L it can take, and its own minimum L
        set mine [lmap l [lsort -real -unique [concat $ls [dict get $k lmin]]] {
            expr {$l >= [dict get $k lmin] && $l <= [dict get $k lmax] ? [cs::char::num $l] : [continue]}
        }]
        dict lappend groups $mine $dev
    }
    set out {}
    dict for {mine group} $groups {lappend out [list $mine $group]}
    return $out
}

# stage::timed WHAT SCRIPT -- run SCRIPT in the caller and print its seconds.
proc stage::timed {what script} {
    set t0 [clock milliseconds]
    uplevel 1 $script
    puts [format "stage: %-44s %6.1f s" $what [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# stage::build SIZEFILE BIASFILE CONSTGM BUILD J CHAR -- the views of the
# comparator's SIZEFILE and the bias's BIASFILE (either "generated": sized
# in this run) in BUILD/xschem, BUILD/netlist, BUILD/mag, their sizings
# (and CONSTGM, the bias's predictions, when BIASFILE is a file and CONSTGM
# not "generated") in BUILD/size and (CHAR yes) BUILD/char (the tables for
# the size commands' devices and SIZEFILE's), made in BUILD/.stage and
# moved in at the end. Every file is read and checked before BUILD/.stage
# is made. Returns dict folder -> the names of the files it holds.
proc stage::build {sizefile biasfile constgm build j char} {
    variable folders
    set build [file normalize $build]
    set stage [file join $build .stage]
    file delete -force [file join $build failed]
    set sz {}
    if {$sizefile ne "generated"} {
        timed "read and check the sizing $sizefile" {set sz [cs::sizing::read $sizefile]}
        if {[dict get $sz cell] ne "comparator"} {cs::fail "stage: -sizing $sizefile is a sizing of '[dict get $sz cell]', not of the comparator"}
    }
    if {$biasfile ne "generated"} {
        timed "read and check the sizing $biasfile" {set bz [cs::sizing::read $biasfile]}
        if {[dict get $bz cell] ne "bias"} {cs::fail "stage: -bias $biasfile is a sizing of '[dict get $bz cell]', not of the bias"}
        if {$constgm ne "generated"} {
            timed "read and check the predictions $constgm" {
                check_constgm $constgm $bz $biasfile [expr {$sizefile eq "generated"}]
            }
        }
    }
    file delete -force $stage
    set ss [file join $stage size]
    file mkdir $ss
    variable staged 1
    # a sizing from a file is drawn from its copy in BUILD/size
    if {$sizefile ne "generated"} {
        file copy $sizefile [file join $ss comparator.size]
        set sizefile [file join $ss comparator.size]
    }
    if {$biasfile ne "generated"} {
        file copy $biasfile [file join $ss bias.size]
        set biasfile [file join $ss bias.size]
        if {$constgm ne "generated"} {file copy $constgm [file join $ss constgm.json]}
    }
    foreach g [expr {$char eq "yes" ? [char_groups $sz] : {}}] {
        lassign $g ls devs
        timed "gm/ID tables of [join $devs {, }]" {
            cs::char {*}$devs -L $ls -j $j -out [file join $stage char]
        }
    }
    set tables [file join [expr {$char eq "yes" ? $stage : $build}] char]
    set steps [size_steps [expr {$sizefile eq "generated" ? "generated" : "file"}] \
                   [expr {$biasfile eq "generated" ? "generated" : "file"}]]
    if {"constgm" in $steps} {
        timed "bias sized (cs::size constgm)" {
            set r [cs::size constgm -char $tables -out $ss -j $j]
        }
        puts -nonewline [cs::size::report $r]
        set biasfile [file join $ss bias.size]
        set bz [cs::sizing::read $biasfile]
    }
    if {"comparator" in $steps} {
        variable comparator_args
        timed "comparator sized (cs::size comparator)" {
            set rc [cs::size comparator {*}$comparator_args -bias $biasfile \
                        -constgm [file join $ss constgm.json] -char $tables -out $ss -j $j]
        }
        puts -nonewline [cs::size::cmp_report $rc]
        set sizefile [file join $ss comparator.size]
        set sz [cs::sizing::read $sizefile]
    }
    set sx [file join $stage xschem]
    set sn [file join $stage netlist]
    timed "schematics and symbols" {
        cs::xschem::write_cells $sz $sx
        cs::xschem::write_cells $bz $sx
    }
    timed "netlists" {
        foreach cell [concat [cs::topology::cells $sz] [cs::topology::cells $bz]] {
            set nl [cs::xschem::netlist [dict get $cell name] $sx $sn]
            # each netlist names its schematic where it will lie
            set text [cs::read_text $nl netlist]
            cs::write_atomic $nl [string map [list $sx/ [file join $build xschem]/] $text]
        }
    }
    timed "layout" {cs::layout::run_files [list $sizefile $biasfile] [file join $stage mag]}
    set made [dict create]
    foreach f $folders {
        set dir [file join $build $f]
        if {$f eq "char" && $char eq "no"} continue
        file delete -force $dir
        file rename [file join $stage $f] $dir
        set files [expr {$f eq "char" ? [glob -nocomplain -directory $dir */*.tsv] : [glob -nocomplain -directory $dir *]}]
        dict set made $f [lsort [lmap p $files {string range $p [string length $dir/] end}]]
    }
    file delete -force $stage
    return $made
}

# stage::tail PATH N -- the last N lines of the file PATH that hold more
# than blanks.
proc stage::tail {path n} {
    set lines [lsearch -all -inline -not -regexp [split [cs::read_text $path log] \n] {^\s*$}]
    return [lrange $lines end-[expr {$n - 1}] end]
}

# stage::failed BUILD MESSAGE -- after a failed run: the staging folder it
# made, BUILD/.stage, kept as BUILD/failed (none when the run stopped
# before staging), and the lines to print: MESSAGE's first line with the
# staging paths it names moved to BUILD/failed, then the last log_lines
# lines of each file it names there.
proc stage::failed {build message} {
    variable log_lines
    variable staged
    set build [file normalize $build]
    set stage [file join $build .stage]
    set kept [file join $build failed]
    file delete -force $kept
    if {$staged && [file isdirectory $stage]} {
        file rename $stage $kept
    } else {
        file delete -force $stage
    }
    regsub {^coordsize: } [lindex [split $message \n] 0] {} why
    set why [string map [list $stage/ $kept/] $why]
    set out [list $why]
    set named {}
    foreach word [split $why] {
        set path [string trim $word {;,:'"()}]
        if {[string match $kept/* $path] && [file isfile $path] && $path ni $named} {lappend named $path}
    }
    foreach path $named {
        lappend out "  last lines of $path:"
        foreach line [tail $path $log_lines] {lappend out "  | $line"}
    }
    return $out
}

# stage::main ARGV -- run the job; returns the exit status.
proc stage::main {argv} {
    variable script
    variable folders
    set rc [cs::bench::script_start $script $argv {set o [options $argv]}]
    if {$rc ne ""} {return $rc}
    set t0 [clock milliseconds]
    set b [dict get $o build]
    if {[catch {build [dict get $o sizing] [dict get $o bias] [dict get $o constgm] $b [dict get $o j] [dict get $o char]} made]} {
        set lines [failed $b $made]
        puts "stage: FAIL: [lindex $lines 0]; nothing moved into $b/ (its views are those of the last good build)"
        foreach line [lrange $lines 1 end] {puts $line}
        return 1
    }
    set counts {}
    foreach f $folders {
        if {![dict exists $made $f]} continue
        set files [dict get $made $f]
        puts "stage: $b/$f: [llength $files] files: [join $files { }]"
        lappend counts "[llength $files] in $f"
    }
    set kept [expr {[dict get $o char] eq "no" ? "; $b/char left as it was (-char no)" : ""}]
    set cmp [expr {[dict get $o sizing] eq "generated" ? "$b/size/comparator.size (cs::size comparator)" : "$b/size/comparator.size (a copy of [dict get $o sizing])"}]
    set bias [expr {[dict get $o bias] eq "generated" ? "$b/size/bias.size (cs::size constgm)" : "$b/size/bias.size (a copy of [dict get $o bias])"}]
    set pred [expr {[dict get $o bias] eq "generated" ? "" : [dict get $o constgm] eq "generated" ? "; no bias predictions (no -constgm)" : "; bias predictions $b/size/constgm.json (a copy of [dict get $o constgm])"}]
    puts [format "stage: built from %s and %s: %s%s%s (%.1f s)" $cmp $bias [join $counts {, }] $pred $kept \
              [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return 0
}

# run when called as the main script (tests source it for its procs)
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    cd $root
    exit [stage::main $argv]
}
