# stage.tcl -- the project's main job: build what exists of the stage.
#
#   tclsh designs/stage.tcl ?-sizing tests/cases/comparator.size? ?-build build?
#   tclsh designs/stage.tcl -help
#
# For now the stage is its comparator: the sizing dict (-sizing; the hand
# calculation in tests/cases/comparator.size until cs::size comparator
# exists) is read and checked whole, then becomes xschem schematics and
# symbols (BUILD/xschem), their SPICE netlists (BUILD/netlist) and the
# Magic layout (BUILD/mag). The views are made in a staging folder
# (BUILD/.stage) and moved into place only when all of them were made, so
# a bad sizing or a failing tool leaves the last good build as it was.
# Prints each folder's files, the seconds of each step and a closing line;
# exit status 1 on a failure, 2 on a bad option. Relative paths are from
# the project's root.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require coordsize

namespace eval stage {
    variable script [file normalize [info script]]
    variable folders {xschem netlist mag}
}

# stage::options ARGV -- dict sizing, build; stops with one line on an
# unknown option or one without a value.
proc stage::options {argv} {
    set o [dict create sizing tests/cases/comparator.size build build]
    if {[llength $argv] % 2} {cs::fail "stage: option '[lindex $argv end]' has no value"}
    foreach {k v} $argv {
        set name [string range $k 1 end]
        if {[string index $k 0] ne "-" || ![dict exists $o $name]} {cs::fail "stage: unknown option '$k'"}
        if {$v eq ""} {cs::fail "stage: option '$k' is empty"}
        dict set o $name $v
    }
    return $o
}

# stage::timed WHAT SCRIPT -- run SCRIPT in the caller and print its seconds.
proc stage::timed {what script} {
    set t0 [clock milliseconds]
    uplevel 1 $script
    puts [format "stage: %-44s %6.1f s" $what [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# stage::build SIZEFILE BUILD -- the views of SIZEFILE in BUILD/xschem,
# BUILD/netlist and BUILD/mag, made in BUILD/.stage and moved in at the
# end. Returns dict folder -> the names of the files it holds.
proc stage::build {sizefile build} {
    variable folders
    set build [file normalize $build]
    set stage [file join $build .stage]
    timed "read and check the sizing $sizefile" {set sz [cs::sizing::read $sizefile]}
    file delete -force $stage
    file mkdir $stage
    set sx [file join $stage xschem]
    set sn [file join $stage netlist]
    timed "schematics and symbols" {cs::xschem::write_cells $sz $sx}
    timed "netlists" {
        foreach cell [cs::topology::cells $sz] {
            set nl [cs::xschem::netlist [dict get $cell name] $sx $sn]
            # each netlist names its schematic where it will lie
            set text [cs::read_text $nl netlist]
            cs::write_atomic $nl [string map [list $sx/ [file join $build xschem]/] $text]
        }
    }
    timed "layout" {cs::layout::run $sizefile [file join $stage mag]}
    set made [dict create]
    foreach f $folders {
        set dir [file join $build $f]
        file delete -force $dir
        file rename [file join $stage $f] $dir
        dict set made $f [lsort [lmap p [glob -nocomplain -directory $dir *] {file tail $p}]]
    }
    file delete -force $stage
    return $made
}

# stage::main ARGV -- run the job; returns the exit status.
proc stage::main {argv} {
    variable script
    variable folders
    if {[cs::bench::wants_help $argv]} {
        puts [cs::bench::check_usage $script]
        return 0
    }
    if {[catch {options $argv} o]} {
        puts stderr $o
        return 2
    }
    set t0 [clock milliseconds]
    if {[catch {build [dict get $o sizing] [dict get $o build]} made]} {
        file delete -force [file join [dict get $o build] .stage]
        regsub {^coordsize: } [lindex [split $made \n] 0] {} why
        puts "stage: FAIL: $why; nothing moved into [dict get $o build]/ (its views are those of the last good build)"
        return 1
    }
    set counts {}
    foreach f $folders {
        set files [dict get $made $f]
        puts "stage: [dict get $o build]/$f: [llength $files] files: [join $files { }]"
        lappend counts "[llength $files] in $f"
    }
    puts [format "stage: built from %s: %s (%.1f s)" [dict get $o sizing] [join $counts {, }] \
              [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return 0
}

cd $root
exit [stage::main $argv]
