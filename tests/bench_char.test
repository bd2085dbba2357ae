# bench_char.test -- tools/bench_char.tcl's procs on made-up values: a
# ratio against a hand value, the report table, the comparison of two
# folders of tables (a differing file, a missing file, a missing folder
# all fail), garbled input and bad options. The benchmark itself
# (make bench-char) is not run here.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
source [file join $root tools bench_char.tcl]
set bdir [file join $root build tests bench_char]

# tables DIR {REL TEXT ...} -- a fresh folder DIR holding each REL with TEXT.
proc tables {dir files} {
    file delete -force $dir
    file mkdir $dir
    foreach {rel text} $files {cs::write_atomic [file join $dir $rel] $text}
    return $dir
}
set h "# cs::char table: device nfet_01v8 (model m, sky130A), corner tt; ngspice-45\nl\tvgs\n"

test bench_char-ratio-1 {a ratio at one point: 420.0 s against 40.0 s is 10.5} -body {
    benchchar::ratio 420.0 40.0
} -result 10.5

test bench_char-ratio-2 {a ratio of a number that is not one, of a zero base, of a negative time fails} -body {
    list [catch {benchchar::ratio abc 40.0} m1] $m1 [catch {benchchar::ratio 1.0 0} m2] \
        [catch {benchchar::ratio -1.0 2} m3] [catch {benchchar::ratio 1.0 nan} m4]
} -match glob -result {1 {coordsize: bench_char: ratio of 'abc' to '40.0': 'abc' is not a number} 1 1 1}

test bench_char-report-1 {the report's rows: counts, seconds and both ratios against the first way (55 / 10 = 5.50, 420 / 40 = 10.50)} -body {
    set t [benchchar::report [list \
        [dict create way corner processes 5 seconds 10.0 process_seconds 40.0] \
        [dict create way L processes 60 seconds 55.0 process_seconds 420.0]]]
    lrange [split $t \n] 0 3
} -result {{| way | ngspice processes | wall s | summed process s | wall / corner | summed / corner |} |---|---:|---:|---:|---:|---:| {| corner | 5 | 10.0 | 40.0 | 1.00 | 1.00 |} {| L | 60 | 55.0 | 420.0 | 5.50 | 10.50 |}}

test bench_char-report-2 {a row without a key, with seconds that are not a number, or no rows fails} -body {
    list [catch {benchchar::report [list [dict create way corner processes 5 seconds 10.0]]} m1] $m1 \
        [catch {benchchar::report [list [dict create way corner processes 5 seconds 1.2.3 process_seconds 4]]} m2] $m2 \
        [catch {benchchar::report {}}] [catch {benchchar::report [list {way corner processes}]}] \
        [catch {benchchar::report [list [dict create way corner processes 0 seconds 1 process_seconds 1]]}]
} -result {1 {coordsize: bench_char: row 'way corner processes 5 seconds 10.0' has no process_seconds} 1 {coordsize: bench_char: ratio of '1.2.3' to '1.2.3': '1.2.3' is not a number} 1 1 1}

test bench_char-compare-1 {two folders of the same tables: the count compared} -body {
    set a [tables $bdir/same_a [list nfet_01v8/tt.tsv "$h 1\n" pfet_01v8/tt.tsv "$h 2\n"]]
    set b [tables $bdir/same_b [list nfet_01v8/tt.tsv "$h 1\n" pfet_01v8/tt.tsv "$h 2\n"]]
    benchchar::compare $a $b
} -result 2

test bench_char-compare-2 {a table whose bytes differ fails, naming the file and its first differing line} -body {
    set a [tables $bdir/diff_a [list nfet_01v8/tt.tsv "$h 1\n" pfet_01v8/tt.tsv "${h}0.15\t0.5\n"]]
    set b [tables $bdir/diff_b [list nfet_01v8/tt.tsv "$h 1\n" pfet_01v8/tt.tsv "${h}0.15\t0.50\n"]]
    list [catch {benchchar::compare $a $b} m] [string map [list $bdir/ ""] $m]
} -result {1 {coordsize: bench_char: table pfet_01v8/tt.tsv differs between 'diff_a' and 'diff_b' (first at line 3)}}

test bench_char-compare-3 {a table that one way did not write fails, in either order} -body {
    set a [tables $bdir/miss_a [list nfet_01v8/ss.tsv "$h" nfet_01v8/tt.tsv "$h"]]
    set b [tables $bdir/miss_b [list nfet_01v8/tt.tsv "$h"]]
    list [catch {benchchar::compare $a $b} m1] [string map [list $bdir/ ""] $m1] \
        [catch {benchchar::compare $b $a} m2] [string map [list $bdir/ ""] $m2]
} -result {1 {coordsize: bench_char: table nfet_01v8/ss.tsv is in 'miss_a' but missing from 'miss_b'} 1 {coordsize: bench_char: table nfet_01v8/ss.tsv is in 'miss_a' but missing from 'miss_b'}}

test bench_char-compare-4 {a missing folder, or one without tables, fails} -body {
    set a [tables $bdir/lone_a [list nfet_01v8/tt.tsv "$h"]]
    set e [tables $bdir/empty {}]
    list [catch {benchchar::compare $a $bdir/nowhere} m1] [string map [list $bdir/ ""] $m1] \
        [catch {benchchar::compare $e $a} m2] [string map [list $bdir/ ""] $m2]
} -result {1 {coordsize: bench_char: table folder 'nowhere' is missing} 1 {coordsize: bench_char: table folder 'empty' holds no DEVICE/CORNER.tsv}}

test bench_char-version-1 {the ngspice version from a table's header; a header without one fails} -body {
    set a [tables $bdir/ver [list nfet_01v8/tt.tsv $h pfet_01v8/tt.tsv "# no version\n"]]
    list [benchchar::ngspice_version $a/nfet_01v8/tt.tsv] [catch {benchchar::ngspice_version $a/pfet_01v8/tt.tsv}]
} -result {45 1}

test bench_char-options-1 {defaults; -j 0, a -j that is no number, an -out outside build/, an unknown option fail} -body {
    set o [benchchar::options {}]
    list [dict get $o j] [string equal [dict get $o out] [file join $root build bench_char]] \
        [catch {benchchar::options {-j 0}}] [catch {benchchar::options {-j x}}] \
        [catch {benchchar::options {-out /tmp/bench}}] [catch {benchchar::options {-split L}}] \
        [catch {benchchar::options {-j}}]
} -result {2 1 1 1 1 1 1}

test bench_char-main-1 {a bad option exits 2 with one line, before anything runs} -body {
    benchchar::main {-j 0}
} -result 2 -errorOutput "coordsize: bench_char: -j must be a positive integer: '0'\n"

test bench_char-load-1 {the note on other processes: mean and max of the samples; none, or only empty ones, is "not sampled"} -body {
    list [benchchar::load_note {0 1 2 1}] [benchchar::load_note {}] [benchchar::load_note {{} {}}] \
        [string is integer -strict [benchchar::others_running]]
} -result {{mean 1.00, max 2 over 4 samples} {not sampled} {not sampled} 1}

cleanupTests
