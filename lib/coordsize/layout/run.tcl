# run.tcl -- the layout generator run from tclsh: Magic in batch draws the cells.

# cs::layout::run SIZEFILE ?OUTDIR? -- the cells of one sizing file:
# cs::layout::run_files with SIZEFILE alone.
proc cs::layout::run {sizefile {outdir {}}} {
    return [run_files [list $sizefile] $outdir]
}

# cs::layout::run_files SIZEFILES ?OUTDIR? -- validate every sizing file,
# then run Magic in batch (the kit's magicrc) once on a script that loads
# this package and calls cs::layout::write_cells for each file in turn;
# OUTDIR (default build/mag under the project root) gets CELL.mag for every
# cell, the generators' device cells (a device cell that two files share is
# drawn once, in the first), the script (write_cells.tcl) and Magic's log
# (magic.log, stdout and stderr). Returns the paths of the cells' .mag
# files. Stops with one line when a sizing is bad (nothing written), when
# two files hold a cell of one name, when magic is missing or exits
# non-zero (the script's LAYOUT-ERROR line, else the log's last line, and
# the log's path), or when a cell's .mag was not written by this run.
proc cs::layout::run_files {sizefiles {outdir {}}} {
    set cells {}
    set files {}
    foreach sizefile $sizefiles {
        set sz [cs::sizing::read $sizefile]
        foreach cell [cs::topology::cells $sz] {
            set name [dict get $cell name]
            if {$name in $cells} {cs::fail "cell '$name' is in two of the sizing files $sizefiles"}
            lappend cells $name
        }
        lappend files [file normalize $sizefile]
    }
    if {[llength $files] == 0} {cs::fail "no sizing file to draw"}
    if {[auto_execok magic] eq ""} {cs::fail "magic is not on PATH"}
    set rc [cs::kit::path magicrc]
    if {$outdir eq ""} {set outdir [file join [cs::root] build mag]}
    set outdir [file normalize $outdir]
    set lib [file join [cs::root] lib]

    set script [file join $outdir write_cells.tcl]
    set log [file join $outdir magic.log]
    cs::write_atomic $script [join [list \
        "# written by cs::layout::run_files: draw the cells of each sizing file" \
        [list lappend auto_path $lib] \
        "if {\[catch {" \
        "    package require coordsize" \
        "    set written {}" \
        "    foreach sizefile [list $files] {" \
        "        lappend written {*}\[cs::layout::write_cells \[cs::sizing::read \$sizefile\] [list $outdir]\]" \
        "    }" \
        "    puts \"LAYOUT-WROTE \[llength \$written\] files\"" \
        "} msg\]} {" \
        "    puts \"LAYOUT-ERROR \[lindex \[split \$msg \\n\] 0\]\"" \
        "    exit 1" \
        "}" \
        "quit -noprompt" \
        ""] \n]
    set start [clock seconds]
    set tmp $log.tmp[pid]
    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null >& $tmp} err opts]} {
        set code [dict get $opts -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status "exit [lindex $code 2]"}
            CHILDKILLED {set status "killed by [lindex $code 2]"}
            default {
                file delete -force $tmp
                cs::fail "magic could not be started: [lindex [split $err \n] 0]"
            }
        }
    }
    file rename -force $tmp $log
    foreach stale [glob -nocomplain -types d -directory $outdir .staging*] {file delete -force $stale}
    set f [open $log r]
    set text [read $f]
    close $f
    # what Magic said last (its stderr is in the log too)
    set said [lindex [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}] end]
    set said [expr {$said eq "" ? "its log is empty" : "its last line: [string trim $said]"}]
    if {$status ne "0"} {
        set why [lindex [regexp -inline -line {^LAYOUT-ERROR (.*)$} $text] 1]
        if {$why eq ""} {set why "no LAYOUT-ERROR line, $said"}
        regsub {^coordsize: } $why {} why
        cs::fail "magic stopped ($status): $why; see $log"
    }
    if {![regexp -line {^LAYOUT-WROTE } $text]} {
        cs::fail "magic ended without drawing the cells, $said; see $log"
    }
    set paths {}
    foreach c $cells {
        set p [file join $outdir $c.mag]
        if {![file exists $p] || [file mtime $p] < $start} {
            cs::fail "magic did not write $p; see $log"
        }
        lappend paths $p
    }
    return $paths
}
