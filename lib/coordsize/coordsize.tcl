# coordsize.tcl -- the package: namespace cs and its parts.
#
# package require coordsize works from tclsh, from xschem in batch and from
# Magic in batch; the layout procs are usable only inside Magic (they call
# Magic's own commands), the others anywhere.

package require Tcl 8.6

namespace eval cs {
    namespace export fail options conditions_vars write_atomic read_text root char lut size \
        wants_help option_defaults usage out_folder
    variable libdir [file dirname [file normalize [info script]]]
    variable version 0.1
}

# cs::fail MSG -- stop with one line that names the bad value.
proc cs::fail {msg} {
    return -code error -errorcode {COORDSIZE} "coordsize: $msg"
}

# cs::options WHO DEFAULTS ARGV -- DEFAULTS (a dict, names without the
# dash) with the "-name value" pairs of ARGV put in; stops with one line
# "WHO: ..." on an option without a value or one that DEFAULTS lacks.
proc cs::options {who defaults argv} {
    if {[llength $argv] % 2} {cs::fail "$who: option '[lindex $argv end]' has no value"}
    set o $defaults
    foreach {k v} $argv {
        set name [string range $k 1 end]
        if {[string index $k 0] ne "-" || ![dict exists $o $name]} {cs::fail "$who: unknown option '$k'"}
        dict set o $name $v
    }
    return $o
}

# cs::wants_help ARGS -- 1 if ARGS asks for the usage text (-help, --help
# or -h anywhere), else 0.
proc cs::wants_help {argv} {
    foreach a $argv {
        if {$a in {-help --help -h}} {return 1}
    }
    return 0
}

# cs::option_defaults TABLE -- the defaults of a command's options table
# (name default unit meaning ...) as a dict, for cs::options.
proc cs::option_defaults {table} {
    set d [dict create]
    foreach {name value unit meaning} $table {dict set d $name $value}
    return $d
}

# cs::usage CALL ABOUT TABLE ?AFTER? -- a command's usage text: the call
# line CALL, what it does (ABOUT), a line per option of TABLE (name default
# unit meaning ...: the default as the command takes it, with its unit),
# -help, and the lines AFTER.
proc cs::usage {call about table {after ""}} {
    set t "$call\n$about\n"
    foreach {name value unit meaning} $table {
        set d [expr {$value eq "" ? "(none)" : [list $value]}]
        append t [format "  %-10s %-26s %s\n" -$name [string trim "$d $unit"] $meaning]
    }
    append t [format "  %-10s %-26s %s\n" -help "" "this text; runs nothing"]
    if {$after ne ""} {append t [string trimright $after \n] \n}
    return $t
}

# cs::out_folder WHO OPT PATH -- PATH normalised, when it is a folder that
# can be written, or can be made in one that can; else stop with one line
# "WHO: OPT 'PATH' ...": empty, a file, under a file, or in a folder that
# cannot be written. Nothing is made: a file is made and deleted in PATH
# (or in its nearest folder that exists) to learn whether it can be
# written, as that is what the command will do.
proc cs::out_folder {who opt path} {
    if {$path eq ""} {cs::fail "$who: $opt is empty"}
    set full [file normalize $path]
    set up $full
    while {![file exists $up] && [file dirname $up] ne $up} {set up [file dirname $up]}
    if {![file isdirectory $up]} {
        if {$up eq $full} {cs::fail "$who: $opt '$path' is a file, not a folder"}
        cs::fail "$who: $opt '$path' is under '$up', a file, not a folder"
    }
    set probe [file join $up .coordsize_probe.[pid]]
    if {[catch {open $probe w} f]} {
        regsub {^couldn't open "[^"]*": } $f {} why
        if {$up eq $full} {cs::fail "$who: $opt '$path' cannot be written: $why"}
        cs::fail "$who: $opt '$path' cannot be made: its folder '$up' cannot be written: $why"
    }
    close $f
    file delete $probe
    return $full
}

# cs::conditions_vars NS TABLE -- each name of a conditions table (name
# value unit source ...) as a variable of namespace NS holding its value.
proc cs::conditions_vars {ns table} {
    foreach {name value unit source} $table {
        namespace eval $ns [list variable $name $value]
    }
}

# cs::write_atomic PATH TEXT -- write TEXT to PATH through a temporary name,
# so that nothing is half written when a step fails.
proc cs::write_atomic {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    fconfigure $f -translation lf
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
}

# cs::read_text PATH WHAT -- the text of the file PATH; stop with one line
# "WHAT 'PATH' is missing" (or is a folder, or cannot be read) otherwise.
proc cs::read_text {path what} {
    if {[file isdirectory $path]} {cs::fail "$what '$path' is a folder, not a $what"}
    if {![file exists $path]} {cs::fail "$what '$path' is missing"}
    if {[catch {open $path r} f]} {
        cs::fail "$what '$path' cannot be read: [lindex [split $f \n] 0]"
    }
    set bad [catch {::read $f} text]
    close $f
    if {$bad} {cs::fail "$what '$path' cannot be read: [lindex [split $text \n] 0]"}
    return $text
}

# cs::root -- the project's root (the folder that holds lib/).
proc cs::root {} {
    variable libdir
    return [file dirname [file dirname $libdir]]
}

foreach part {kit.tcl sizing.tcl} {
    source [file join $cs::libdir $part]
}
foreach part [lsort [glob -nocomplain -directory $cs::libdir {[a-z]*.tcl}]] {
    if {[file tail $part] in {coordsize.tcl kit.tcl sizing.tcl pkgIndex.tcl}} continue
    source $part
}
foreach part [lsort [glob -nocomplain -directory [file join $cs::libdir layout] *.tcl]] {
    source $part
}
unset -nocomplain part

package provide coordsize $cs::version
