# stage.tcl -- the project's main job: build what exists of the stage.
#
#   tclsh designs/stage.tcl ?-sizing generated? ?-bias generated?
#                           ?-build build? ?-j 2? ?-char yes?
#   tclsh designs/stage.tcl -help
#
# For now the stage is its comparator and its bias. cs::char makes the
# gm/ID tables (BUILD/char) of nfet_01v8, pfet_01v8 and every other MOS
# device the comparator's sizing picks, at cs::char's L list and that
# sizing's own L, at every corner and temperature, with at most -j ngspice
# runs at once; -char no leaves BUILD/char as it is (fault builds never
# rebuild the tables: design review R9). cs::size constgm (its defaults:
# -iref 20u -gmid 14 -rbias res_xhigh_po -startup yes) sizes the bias from
# those tables and writes BUILD/size/constgm.json and bias.size, and prints
# its predictions; then cs::size comparator (stage::comparator_args, with
# the bias just sized) writes BUILD/size/comparator.json and
# comparator.size and prints its report. The comparator's sizing dict
# (-sizing: "generated", the comparator.size just written, or a file such
# as the hand calculation tests/cases/comparator.size) and the bias's
# (-bias: "generated", the bias.size just written, or a file) are read and
# checked whole, then become xschem schematics and
# symbols (BUILD/xschem), their SPICE netlists (BUILD/netlist) and the
# Magic layout (BUILD/mag, one Magic run for both). The views are made in a staging folder (BUILD/.stage) and moved
# into place only when all of them were made, so a bad sizing or a failing
# tool leaves the last good build as it was.
# Prints each folder's files, the seconds of each step and a closing line;
# exit status 1 on a failure, 2 on a bad option. Relative paths are from
# the project's root.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coordsize

namespace eval stage {
    variable script [file normalize [info script]]
    variable folders {xschem netlist mag char size}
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

# stage::options ARGV -- dict sizing, bias, build, j, char; stops with one
# line on an unknown option or one without a value.
proc stage::options {argv} {
    set o [cs::options stage [dict create sizing generated bias generated \
                                  build build j 2 char yes] $argv]
    dict for {k v} $o {
        if {$v eq ""} {cs::fail "stage: option '-$k' is empty"}
    }
    if {![string is integer -strict [dict get $o j]] || [dict get $o j] < 1} {
        cs::fail "stage: -j must be a positive integer: '[dict get $o j]'"
    }
    if {[dict get $o char] ni {yes no}} {cs::fail "stage: -char is yes or no, not '[dict get $o char]'"}
    return $o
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

# stage::build SIZEFILE BIASFILE BUILD J CHAR -- the views of the
# comparator's SIZEFILE and the bias's BIASFILE (either "generated": sized
# in this run) in BUILD/xschem, BUILD/netlist, BUILD/mag and (CHAR yes)
# BUILD/char (the tables for the size commands' devices and SIZEFILE's),
# made in BUILD/.stage and moved in at the end.
# Returns dict folder -> the names of the files it holds.
proc stage::build {sizefile biasfile build j char} {
    variable folders
    set build [file normalize $build]
    set stage [file join $build .stage]
    set sz {}
    if {$sizefile ne "generated"} {
        timed "read and check the sizing $sizefile" {set sz [cs::sizing::read $sizefile]}
        if {[dict get $sz cell] ne "comparator"} {cs::fail "stage: -sizing $sizefile is a sizing of '[dict get $sz cell]', not of the comparator"}
    }
    if {$biasfile ne "generated"} {
        timed "read and check the sizing $biasfile" {set bz [cs::sizing::read $biasfile]}
        if {[dict get $bz cell] ne "bias"} {cs::fail "stage: -bias $biasfile is a sizing of '[dict get $bz cell]', not of the bias"}
    }
    file delete -force $stage
    file mkdir $stage
    foreach g [expr {$char eq "yes" ? [char_groups $sz] : {}}] {
        lassign $g ls devs
        timed "gm/ID tables of [join $devs {, }]" {
            cs::char {*}$devs -L $ls -j $j -out [file join $stage char]
        }
    }
    set tables [file join [expr {$char eq "yes" ? $stage : $build}] char]
    timed "bias sized (cs::size constgm)" {
        set r [cs::size constgm -char $tables -out [file join $stage size] -j $j]
    }
    puts -nonewline [cs::size::report $r]
    if {$biasfile eq "generated"} {
        set biasfile [file join $stage size bias.size]
        set bz [cs::sizing::read $biasfile]
    }
    if {$sizefile eq "generated"} {
        variable comparator_args
        timed "comparator sized (cs::size comparator)" {
            set rc [cs::size comparator {*}$comparator_args -bias $biasfile \
                        -constgm [file join $stage size constgm.json] -char $tables -out [file join $stage size] -j $j]
        }
        puts -nonewline [cs::size::cmp_report $rc]
        set sizefile [file join $stage size comparator.size]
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

# stage::main ARGV -- run the job; returns the exit status.
proc stage::main {argv} {
    variable script
    variable folders
    set rc [cs::bench::script_start $script $argv {set o [options $argv]}]
    if {$rc ne ""} {return $rc}
    set t0 [clock milliseconds]
    if {[catch {build [dict get $o sizing] [dict get $o bias] [dict get $o build] [dict get $o j] [dict get $o char]} made]} {
        file delete -force [file join [dict get $o build] .stage]
        regsub {^coordsize: } [lindex [split $made \n] 0] {} why
        puts "stage: FAIL: $why; nothing moved into [dict get $o build]/ (its views are those of the last good build)"
        return 1
    }
    set counts {}
    foreach f $folders {
        if {![dict exists $made $f]} continue
        set files [dict get $made $f]
        puts "stage: [dict get $o build]/$f: [llength $files] files: [join $files { }]"
        lappend counts "[llength $files] in $f"
    }
    set kept [expr {[dict get $o char] eq "no" ? "; [dict get $o build]/char left as it was (-char no)" : ""}]
    set bias [expr {[dict get $o bias] eq "generated" ? "[dict get $o build]/size/bias.size (cs::size constgm)" : [dict get $o bias]}]
    set cmp [expr {[dict get $o sizing] eq "generated" ? "[dict get $o build]/size/comparator.size (cs::size comparator)" : [dict get $o sizing]}]
    puts [format "stage: built from %s and %s: %s%s (%.1f s)" $cmp $bias [join $counts {, }] $kept \
              [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return 0
}

# run when called as the main script (tests source it for its procs)
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    cd $root
    exit [stage::main $argv]
}
