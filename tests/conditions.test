# conditions.test -- the comparator benches' conditions table
# (lib/coordsize/conditions.tcl): every line names its source, the values
# taken from the specification equal the locked file's, and the benches
# keep no number of their own beside the table.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize

# spec_rows PATH -- dict: row name -> {key value ...} of every [[spec]]
# block of a limits file, and "corners" -> the list of each [[corner]]'s vdd.
# Reads only `key = value` lines; stops on a [[spec]] with no name.
proc spec_rows {path} {
    set rows [dict create]
    set vdds {}
    set block ""
    set cur [dict create]
    foreach line [split [cs::read_text $path "limits file"] \n] {
        if {[regexp {^\[\[(\w+)\]\]} $line -> kind]} {
            if {$block eq "spec"} {dict set rows [dict get $cur name] $cur}
            set block $kind
            set cur [dict create]
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"?([^"]*)"?\s*$} $line -> k v]} {
            dict set cur $k $v
            if {$block eq "corner" && $k eq "vdd"} {lappend vdds $v}
        }
    }
    if {$block eq "spec"} {dict set rows [dict get $cur name] $cur}
    dict set rows corners $vdds
    return $rows
}
set limits [spec_rows [file join [cs::root] signoff stage.limits.toml]]

test conditions-1 {every condition has a value, a unit field and a source from the specification, the plan or the bench} -body {
    set bad {}
    set names {}
    foreach {name value unit source} $cs::bench::conditions {
        lappend names $name
        if {$value eq "" || ![regexp {^(specification|plan|bench)\y} $source]} {lappend bad $name}
    }
    list $bad [expr {[llength $names] == [llength [lsort -unique $names]]}] [expr {[llength $cs::bench::conditions] % 4}]
} -result {{} 1 0}

test conditions-2 {the specification's figures: vdd of every corner, restart_shift's max, comp_delay's max behind the delay window} -body {
    list [lsort -unique [dict get $limits corners]] $cs::bench::vdd \
        [dict get $limits restart_shift max] $cs::bench::restart_shift_pct \
        [expr {$cs::bench::window_ns == 2 * [dict get $limits comp_delay max]}] \
        [expr {$cs::bench::freeze_window_ns == $cs::bench::window_ns}]
} -result {1.8 1.8 3 3 1 1}

test conditions-2b {the bias rows: bias_startup's max and its 10 us ramp and 90 %, bias_no_zero's min, from the locked file} -body {
    set about [dict get $limits bias_startup about]
    regexp {a (\d+) us supply ramp \(0 to ([0-9.]+) V\)} $about -> ramp_us ramp_v
    regexp {reaches (\d+) % of} $about -> pct
    list [expr {[dict get $limits bias_startup max] == $cs::bench::startup_t90_max_us}] \
        [expr {$ramp_us == $cs::bench::startup_ramp_us}] [expr {$ramp_v == $cs::bench::vdd}] \
        [expr {$pct / 100.0 == $cs::bench::startup_fraction}] \
        [expr {[dict get $limits bias_no_zero min] == $cs::bench::bias_ratio_min}] \
        [expr {$cs::bench::startup_window_us > $cs::bench::startup_t90_max_us}]
} -result {1 1 1 1 1 1}

test conditions-3 {every specification row that a source names is a row of the locked specification} -body {
    set missing {}
    foreach {name value unit source} $cs::bench::conditions {
        foreach {- row} [regexp -all -inline {specification row (\w+)} $source] {
            if {![dict exists $limits $row]} {lappend missing "$name: $row"}
        }
    }
    set missing
} -result {}

test conditions-4 {the benches keep no variable beside the table (and the bench modes, the enable and enable_mc decks' modes and operating-point methods)} -body {
    set table [lmap {n v u s} $cs::bench::conditions {set n}]
    set vars [lmap v [info vars ::cs::bench::*] {namespace tail $v}]
    lsort [lmap v $vars {expr {$v in $table || $v in {conditions modes enable_modes enable_mc_modes op_methods} ? [continue] : $v}}]
} -result {}

test conditions-5 {a condition reads by name with its unit and source; an unknown name stops} -body {
    list [cs::bench::condition restart_shift_pct] [cs::bench::condition_source restart_shift_pct] \
        [catch {cs::bench::condition slew} m] $m
} -result {3 {% {specification row restart_shift (max 3 % of the period)}} 1 {coordsize: no bench condition 'slew'}}

test conditions-6 {the printed table has a line per condition} -body {
    expr {[llength [split [string trim [cs::bench::conditions_table]] \n]] * 4 == [llength $cs::bench::conditions]}
} -result 1

cleanupTests
