# readme.test -- README.md: the code of its "From Tcl" section, taken from
# README.md itself (its indented blocks, in order), runs top to bottom in a
# child tclsh from the project's root after `make views`, prints what the
# README says it prints, writes only under build/example/ and leaves every
# other file under build/ as it was. The size steps read build/char (the
# tables of make views, read only): this file never makes them.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
set rdir [file join $root build tests readme]
file delete -force $rdir
file mkdir $rdir

# readme_code TEXT -- the Tcl of the "## From Tcl" section of a README's
# TEXT: its code blocks (lines indented by four spaces, blank lines between
# them kept) in order, unindented. Stops in one line when the section is
# missing, holds no code, or its code is not complete Tcl.
proc readme_code {text} {
    set in 0
    set seen 0
    set code {}
    foreach line [split $text \n] {
        if {[regexp {^## (.*)$} $line -> head]} {
            set in [expr {$head eq "From Tcl"}]
            incr seen $in
            continue
        }
        if {!$in} continue
        if {[string match {    *} $line]} {
            lappend code [string range $line 4 end]
        } elseif {[string trim $line] eq "" && [llength $code]} {
            lappend code ""
        }
    }
    if {!$seen} {cs::fail "README.md has no '## From Tcl' section"}
    set code [string trim [join $code \n]]
    if {$code eq ""} {cs::fail "README.md's '## From Tcl' section holds no code block"}
    if {![info complete $code\n]} {cs::fail "README.md's '## From Tcl' code is not complete Tcl (an open brace or quote)"}
    return $code\n
}

# call_options CODE WHAT -- the options of the first "cs::size WHAT" call
# in CODE, as a dict (names with their dash).
proc call_options {code what} {
    if {![regexp "\\\[cs::size $what (\[^\\\]\]*)\\\]" [string map [list \\\n " "] $code] -> args]} {
        cs::fail "README.md's code has no 'cs::size $what' call"
    }
    return $args
}

# build_tree -- {path size mtime} of every file under build/ but build/example
# (the example's own) and build/tests (the suite's).
proc build_tree {} {
    set out {}
    set todo [list [file join $::root build]]
    while {[llength $todo]} {
        set todo [lassign $todo dir]
        foreach p [lsort [glob -nocomplain -directory $dir * .*]] {
            set tail [file tail $p]
            if {$tail in {. ..}} continue
            set rel [string range $p [string length $::root/] end]
            # build/lut_cache: cs::lut's checked tables, kept for any reader
            if {$rel in {build/example build/tests build/lut_cache}} continue
            if {[file isdirectory $p]} {lappend todo $p; continue}
            lappend out [list $rel [file size $p] [file mtime $p]]
        }
    }
    return $out
}

# error_of SCRIPT -- the message SCRIPT stops with ("" when it does not).
proc error_of {script} {
    if {[catch {uplevel 1 $script} m]} {return $m}
    return ""
}

set readme [cs::read_text [file join $root README.md] README]

test readme-1 {the code is taken from the section "From Tcl" alone; a README without that section, one with no code in it and one with an open brace stop in one line} -body {
    set code [readme_code $readme]
    list [string match "lappend auto_path *" $code] [string equal [lindex [split [string trim $code] \n] end] {puts [cs::size::cmp_report $c]}] \
        [regexp {make stage|make test} $code] \
        [error_of {readme_code "# x\n\n## Other\n\n    puts 1\n"}] \
        [error_of {readme_code "## From Tcl\n\nprose only\n\n## Next\n\n    puts 1\n"}] \
        [error_of {readme_code "## From Tcl\n\n    puts \{\n"}]
} -result {1 1 0 {coordsize: README.md has no '## From Tcl' section} {coordsize: README.md's '## From Tcl' section holds no code block} {coordsize: README.md's '## From Tcl' code is not complete Tcl (an open brace or quote)}}

test readme-2 {the example's steps agree: cs::size comparator asks for the corners that cs::size constgm predicted, with its bias.size and constgm.json; both read build/char and write under build/example; the comparator's sizing options are the main job's (stage::comparator_args)} -setup {
    source [file join $root designs stage.tcl]
} -body {
    set code [readme_code $readme]
    set g [call_options $code constgm]
    set c [call_options $code comparator]
    set args_ok 1
    foreach {k v} $stage::comparator_args {
        if {![dict exists $c $k] || [dict get $c $k] ne $v} {set args_ok 0}
    }
    list [expr {[dict get $g -corners] eq [dict get $c -corners]}] [dict get $g -corners] \
        [dict get $c -bias] [dict get $c -constgm] [dict get $g -out] [dict get $c -out] \
        [dict get $g -char] [dict get $c -char] $args_ok \
        [error_of {call_options "puts 1" comparator}]
} -result {1 {tt_27 ss_125_rclow} build/example/size/bias.size build/example/size/constgm.json build/example/size build/example/size build/char build/char 1 {coordsize: README.md's code has no 'cs::size comparator' call}}

test readme-3 {the section's code runs top to bottom from the project's root (exit 0; 41 to 46 s, 50 to 57 CPU-s in two runs of 2026-12-21 with its tables at two widths: 2 Magic runs, 2 xschem runs, 6 ngspice runs); the lut line prints what the README shows; the views, the deck's run, the tables and both sizings land under build/example; no other file under build/ was written (but cs::lut's checked tables in build/lut_cache)} -setup {
    # the size steps need the tables of make views; their absence fails here
    foreach t {nfet_01v8/tt_w1.tsv nfet_01v8/ss_w10.tsv pfet_01v8/ss_w10.tsv nfet_01v8_lvt/ss_w10.tsv pfet_01v8_lvt/ss_w10.tsv pfet_01v8_hvt/ss_w0p42.tsv} {
        if {![file exists [file join $root build char $t]]} {error "build/char/$t is missing: make views makes the tables this example reads"}
    }
    set script [file join $rdir example.tcl]
    cs::write_atomic $script [readme_code $readme]
    file delete -force [file join $root build example]
    set before [build_tree]
    set here [pwd]
    cd $root
} -body {
    set rc [catch {exec tclsh $script 2>@1} out]
    cd $here
    if {$rc} {error "the README's code stopped: [join [lrange [split $out \n] end-5 end] \n]"}
    set shown [lindex [regexp -inline -line {^    # -> (.*)$} $readme] 1]
    set lut [lsearch -inline [split $out \n] {device nfet_01v8 corner tt l 0.3 *}]
    set ex [file join $root build example]
    set files {}
    foreach p {xschem/comparator.sch xschem/bias.sym netlist/comparator.spice netlist/bias.spice
               mag/comparator.mag mag/bias.mag mag/magic.log bench/stdout.log char/nfet_01v8/tt_w1.tsv
               size/constgm.json size/bias.size size/comparator.json size/comparator.size} {
        lappend files [file exists [file join $ex $p]]
    }
    list [expr {$shown ne ""}] [string match "* [string map {... *} $shown]" $lut] \
        [llength [lsearch -all [split $out \n] {  ss_125_rclow *}]] \
        [llength [lsearch -all [split $out \n] {comparator: predicted delay * ns after extraction *}]] \
        $files [lsearch -all -inline -not -regexp [glob -nocomplain -tails -directory [file join $ex size] -types d .*] {^\.\.?$}] \
        [expr {[build_tree] eq $before}]
} -cleanup {
    cd $here
} -result {1 1 1 1 {1 1 1 1 1 1 1 1 1 1 1 1 1} {} 1}

cleanupTests
