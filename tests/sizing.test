# sizing.test -- the sizing dict (cs::sizing): reading a sizing file, and
# validate's checks of the schema, the kit's minima, our maxima and the grid.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize

set cases [file join [file dirname [file normalize [info script]]] cases]
set work [file join [cs::root] build tests sizing]
file delete -force $work
file mkdir $work

test sizing-1 {the hand-calculated comparator dict reads} -body {
    dict get [cs::sizing::read [file join $cases comparator.size]] pinmap
} -result {inp INP inn INN}

# bad_dict EDIT -- validate's message on comparator.size changed by EDIT (a
# script on the dict d), or "ok" when it passes
proc bad_dict {edit} {
    set d [cs::sizing::read [file join $::cases comparator.size]]
    uplevel 1 [list set d $d]
    uplevel 1 $edit
    if {[catch {cs::sizing::validate [uplevel 1 {set d}]} m]} {return $m}
    return ok
}
test sizing-2 {a missing key is refused} -body {
    bad_dict {dict unset d stage2 tail}
} -result {coordsize: sizing dict: stage2 has no key 'tail'}
test sizing-3 {a negative size is refused} -body {
    bad_dict {dict set d stage1 pair W -4}
} -result {coordsize: stage1 pair W must be positive: -4}
test sizing-4 {the kit nokit is refused} -body {
    bad_dict {dict set d kit nokit}
} -result {coordsize: unknown kit 'nokit' (this package knows sky130)}
test sizing-5 {a width just under the device minimum is refused} -body {
    bad_dict {dict set d enable invn W 0.41}
} -result {coordsize: enable invn W/nf = 0.41 is below the nfet_01v8 minimum 0.42}
test sizing-6 {a pin map that is not a permutation of INP INN is refused} -body {
    bad_dict {dict set d pinmap {inp INP inn INP}}
} -result {coordsize: sizing dict: pinmap must send INP and INN to inp and inn, not 'INP' 'INP'}
test sizing-7 {a garbled number is refused} -body {
    bad_dict {dict set d stage3 load sq 1O}
} -result {coordsize: stage3 load sq is not a number: '1O'}

# ---- our maxima (kit.tcl): just past each is refused, on it passes ----

test sizing-bound-1 {a finger width W/nf just past 28 um is refused, 28 um passes} -body {
    list [bad_dict {dict set d stage1 pair W 112.04}] [bad_dict {dict set d stage1 pair W 112}]
} -result {{coordsize: stage1 pair W/nf = 28.01 is above the nfet_01v8_lvt maximum 28} ok}
test sizing-bound-2 {the width of 1e6 um that was drawn without a word is refused} -body {
    bad_dict {dict set d stage1 pair W 1e6}
} -result {coordsize: stage1 pair W/nf = 250000 is above the nfet_01v8_lvt maximum 28}
test sizing-bound-3 {an L just past 20 um is refused, 20 um passes} -body {
    list [bad_dict {dict set d stage3 tail L 20.01}] [bad_dict {dict set d stage3 tail L 20}]
} -result {{coordsize: stage3 tail L = 20.01 is above the nfet_01v8 maximum 20} ok}
test sizing-bound-4 {an nfet_03v3_nvt L just past 0.9 um is refused, 0.9 um passes} -body {
    list [bad_dict {dict set d vbn_ref {dev nfet_03v3_nvt W 4 L 0.91 nf 1 m 1}}] \
        [bad_dict {dict set d vbn_ref {dev nfet_03v3_nvt W 4 L 0.9 nf 1 m 1}}]
} -result {{coordsize: vbn_ref L = 0.91 is above the nfet_03v3_nvt maximum 0.9} ok}
test sizing-bound-5 {nf 33 is refused, nf 32 passes} -body {
    list [bad_dict {dict set d stage2 tail W 16.5; dict set d stage2 tail nf 33}] \
        [bad_dict {dict set d stage2 tail W 16; dict set d stage2 tail nf 32}]
} -result {{coordsize: stage2 tail nf = 33 is above the nfet_01v8 maximum 32} ok}
test sizing-bound-6 {a MOS m 17 is refused, m 16 passes} -body {
    list [bad_dict {dict set d output csp m 17}] [bad_dict {dict set d output csp m 16}]
} -result {{coordsize: output csp m = 17 is above the pfet_01v8 maximum 16} ok}
test sizing-bound-7 {81 squares of res_xhigh_po_0p35 are refused, 80 pass} -body {
    list [bad_dict {dict set d stage4 load sq 81}] [bad_dict {dict set d stage4 load sq 80}]
} -result {{coordsize: stage4 load sq = 81 is above the res_xhigh_po_0p35 maximum 80} ok}
test sizing-bound-8 {41 squares of res_xhigh_po_0p69 are refused, 40 pass} -body {
    list [bad_dict {dict set d stage1 load {dev res_xhigh_po_0p69 sq 41 m 1}}] \
        [bad_dict {dict set d stage1 load {dev res_xhigh_po_0p69 sq 40 m 1}}]
} -result {{coordsize: stage1 load sq = 41 is above the res_xhigh_po_0p69 maximum 40} ok}
test sizing-bound-9 {a resistor m 17 is refused, m 16 passes} -body {
    list [bad_dict {dict set d stage2 load m 17}] [bad_dict {dict set d stage2 load m 16}]
} -result {{coordsize: stage2 load m = 17 is above the res_xhigh_po_0p35 maximum 16} ok}

# ---- the schema: unknown, doubled and misplaced keys ----

test sizing-key-1 {a misspelt key of a MOS entry is refused with the keys it knows} -body {
    bad_dict {dict set d stage1 pair {dev nfet_01v8_lvt Wdith 8 L 0.15 nf 4 m 1}}
} -result {coordsize: sizing dict: stage1 pair has an unknown key 'Wdith' (it knows dev W L nf m)}
test sizing-key-2 {a misspelt top-level key is refused with the keys it knows} -body {
    bad_dict {dict unset d ibias_ua; dict set d ibias_uA 2000}
} -result {coordsize: sizing dict: top has an unknown key 'ibias_uA' (it knows kit cell ports pinmap ibias_ua vbn_ref stage1 stage2 stage3 stage4 enable output)}
test sizing-key-3 {a misspelt key of a resistor entry is refused} -body {
    bad_dict {dict set d stage2 load {dev res_xhigh_po_0p35 sqr 10 m 1}}
} -result {coordsize: sizing dict: stage2 load has an unknown key 'sqr' (it knows dev sq m)}
test sizing-key-4 {a misspelt role is refused with the roles of its section} -body {
    bad_dict {dict set d stage2 tial [dict get $d stage2 tail]; dict unset d stage2 tail}
} -result {coordsize: sizing dict: stage2 has an unknown key 'tial' (it knows pair tail switch load loadsw frzl_p frzl_n preset_n preset_p)}
test sizing-key-5 {a misspelt pinmap key is refused} -body {
    bad_dict {dict set d pinmap {inp INP inm INN}}
} -result {coordsize: sizing dict: pinmap has an unknown key 'inm' (it knows inp inn)}
test sizing-key-6 {a misspelt dev key is told before the missing dev} -body {
    bad_dict {dict set d stage1 pair {dve nfet_01v8_lvt W 8 L 0.15 nf 4 m 1}}
} -result {coordsize: sizing dict: stage1 pair has an unknown key 'dve' (it knows dev W L nf m sq)}
test sizing-key-7 {a key given twice in an entry is refused} -body {
    bad_dict {dict set d stage1 pair {dev nfet_01v8_lvt W 8 L 0.15 W 4 nf 4 m 1}}
} -result {coordsize: sizing dict: stage1 pair has the key 'W' twice}
test sizing-key-8 {a MOS in a resistor's role and a PMOS in an NMOS role are refused} -body {
    list [bad_dict {dict set d stage1 load {dev nfet_01v8 W 1 L 0.15 nf 1 m 1}}] \
        [bad_dict {dict set d enable invn dev pfet_01v8}]
} -result {{coordsize: sizing dict: stage1 load takes a poly resistor, not nfet_01v8 (an NMOS)} {coordsize: sizing dict: enable invn takes an NMOS, not pfet_01v8 (a PMOS)}}
test sizing-key-9 {an unknown device names its key} -body {
    bad_dict {dict set d stage2 pair dev nfet_99}
} -result {coordsize: sizing dict: stage2 pair dev: unknown device 'nfet_99' for kit sky130}

# ---- the grid (0.01 um, strict): W/nf, L, a resistor's length ----

test sizing-grid-1 {a finger width off the 0.01 um grid is refused, naming its key} -body {
    bad_dict {dict set d enable invn W 0.425}
} -result {coordsize: enable invn W/nf = 0.425 um is off the 0.01 um grid}
test sizing-grid-2 {W/nf is on the grid or not whatever W is: 8/3 is refused, 8.01/3 passes} -body {
    list [bad_dict {dict set d stage1 pair nf 3}] \
        [bad_dict {dict set d stage1 pair W 8.01; dict set d stage1 pair nf 3}]
} -result {{coordsize: stage1 pair W/nf = 2.66667 um is off the 0.01 um grid} ok}
test sizing-grid-3 {a width 0.1 % off the grid is refused (the layout once took 0.5 %)} -body {
    bad_dict {dict set d output nor_n W 1.001}
} -result {coordsize: output nor_n W/nf = 1.001 um is off the 0.01 um grid}
test sizing-grid-4 {an L off the grid is refused} -body {
    bad_dict {dict set d stage2 pair L 0.155}
} -result {coordsize: stage2 pair L = 0.155 um is off the 0.01 um grid}
test sizing-grid-5 {a resistor length sq * w off the grid is refused, 8.2 squares (2.87 um) pass} -body {
    list [bad_dict {dict set d stage3 load sq 10.01}] [bad_dict {dict set d stage3 load sq 8.2}]
} -result {{coordsize: stage3 load sq * w = 10.01 * 0.35 = 3.5035 um is off the 0.01 um grid} ok}

# ---- counts ----

test sizing-count-1 {an nf that is not an integer is refused} -body {
    list [bad_dict {dict set d stage1 pair nf 1.5}] [bad_dict {dict set d stage1 pair nf 0}]
} -result {{coordsize: stage1 pair nf must be a positive integer: '1.5'} {coordsize: stage1 pair nf must be a positive integer: '0'}}
test sizing-count-2 {an m that is not an integer is refused, for a MOS and a resistor} -body {
    list [bad_dict {dict set d output sink m 2.0}] [bad_dict {dict set d stage4 load m two}]
} -result {{coordsize: output sink m must be a positive integer: '2.0'} {coordsize: stage4 load m must be a positive integer: 'two'}}

# ---- the sizing file ----

# read_file NAME TEXT -- cs::sizing::read on a file NAME holding TEXT; the
# message with the work folder written as WORK
proc read_file {name text} {
    set path [file join $::work $name]
    cs::write_atomic $path $text
    catch {cs::sizing::read $path} m
    string map [list $::work WORK] $m
}
proc case_lines {} {split [cs::read_text [file join $::cases comparator.size] case] \n}

test sizing-file-1 {an empty file is refused as empty} -body {
    read_file empty.size {}
} -result {coordsize: sizing file 'WORK/empty.size' is empty}
test sizing-file-2 {a folder is refused as a folder} -body {
    file mkdir [file join $work folder.size]
    catch {cs::sizing::read [file join $work folder.size]} m
    string map [list $work WORK] $m
} -result {coordsize: sizing file 'WORK/folder.size' is a folder, not a sizing file}
test sizing-file-3 {a file cut inside stage4 names the unclosed brace and the last whole entry} -body {
    read_file truncated.size [join [lrange [case_lines] 0 43] \n]\n
} -result "coordsize: sizing file 'WORK/truncated.size' is not a Tcl dict: the '\{' on line 42 is never closed; the last whole entry read is 'stage3', ending on line 41"
test sizing-file-4 {a stray closing brace is named by its line} -body {
    set l [case_lines]
    read_file brace.size [join [linsert $l 11 "\}"] \n]
} -result "coordsize: sizing file 'WORK/brace.size' is not a Tcl dict: the '\}' on line 20 closes no brace; the last whole entry read is 'preset_n', ending on line 19"
test sizing-file-5 {a last key without a value is refused} -body {
    read_file odd.size "[join [case_lines] \n]extra\n"
} -result {coordsize: sizing file 'WORK/odd.size' is not a Tcl dict: it holds 25 words, an odd count: a key has no value; the last whole entry read is 'output', ending on line 77}
test sizing-file-6 {a file of comments only is refused} -body {
    read_file comments.size "# nothing here\n  # nor here\n"
} -result {coordsize: sizing file 'WORK/comments.size' holds only comments}
test sizing-file-7 {a missing file is refused as missing} -body {
    catch {cs::sizing::read [file join $work none.size]} m
    string map [list $work WORK] $m
} -result {coordsize: sizing file 'WORK/none.size' is missing}

# ---- nothing is written before the dict is whole ----

test sizing-write-1 {an off-grid width stops the schematic writer before it writes} -body {
    set d [cs::sizing::read [file join $cases comparator.size]]
    dict set d enable invn W 0.425
    set out [file join $work xschem]
    file delete -force $out
    list [catch {cs::xschem::write_cells $d $out} m] $m [file exists $out]
} -result {1 {coordsize: enable invn W/nf = 0.425 um is off the 0.01 um grid} 0}

cleanupTests
