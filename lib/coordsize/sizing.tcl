# sizing.tcl -- the sizing dict that the schematic and layout generators both read.
#
# A sizing dict names every device of a cell by its role, with W, L (um,
# W the total width over nf fingers, as in SPICE), nf and m for a MOS, and
# squares (sq) and m for a poly resistor. The comparator's dict also holds
# the input pin map: which comparator port drives stage 1's non-inverting
# gate (inp) and which its inverting gate (inn). cs::sizing::validate checks
# the whole dict (its keys, the kit's minima and grid, our maxima from
# kit.tcl) before any schematic, netlist or layout is written.

namespace eval cs::sizing {
    namespace export read validate device_keys spice_params
    # the sizing schema of each cell: top (the top-level keys besides the
    # sections), ports, roles (each section's roles with the kit device
    # type each takes) and optional (sections that may be left out)
    variable schemas {
        comparator {
            top {kit cell ports pinmap ibias_ua vbn_ref}
            ports {VDD VSS INP INN VBN EN FRZ OUT}
            roles {
                stage1 {pair nmos tail nmos switch nmos load poly loadsw pmos frzl_p pmos frzl_n nmos preset_n nmos}
                stage2 {pair nmos tail nmos switch nmos load poly loadsw pmos frzl_p pmos frzl_n nmos preset_n nmos preset_p pmos}
                stage3 {pair nmos tail nmos switch nmos load poly loadsw pmos frzl_p pmos frzl_n nmos preset_n nmos preset_p pmos}
                stage4 {pair nmos tail nmos switch nmos load poly loadsw pmos frzl_p pmos frzl_n nmos clamp pmos}
                enable {invp pmos invn nmos filter poly decap nmos run_p pmos run_n nmos}
                output {header pmos header_frzl pmos csp pmos sink nmos sink_run nmos frzlb_p pmos frzlb_n nmos reset nmos inv1p pmos inv1n nmos nor_p pmos nor_n nmos}
            }
            optional {}
        }
        bias {
            top {kit cell ports k iref_ua}
            ports {VDD VSS VBP VBN VRB}
            roles {
                core {m1 nmos m2 nmos m3 pmos m4 pmos rb poly}
                startup {msu nmos msp pmos msn nmos}
            }
            optional {startup}
        }
    }
    # the keys of a device entry, by the kit class of its device
    variable entry_keys {mos {dev W L nf m} res {dev sq m}}
    variable type_words {nmos {an NMOS} pmos {a PMOS} poly {a poly resistor} mim {a MiM capacitor}}
}

# cs::sizing::read PATH -- the validated sizing dict in PATH; stops in one
# line naming PATH when it is missing, a folder, empty or not a Tcl dict
# (with where the dict stops).
proc cs::sizing::read {path} {
    set text [cs::read_text $path "sizing file"]
    if {[string trim $text] eq ""} {cs::fail "sizing file '$path' is empty"}
    # comment lines blanked, so that line numbers stay the file's; the rest is one Tcl dict
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} {set line {}}
        lappend lines $line
    }
    set body [join $lines \n]
    if {[string trim $body] eq ""} {cs::fail "sizing file '$path' holds only comments"}
    if {![string is list $body] || [llength $body] % 2 != 0} {
        cs::fail "sizing file '$path' is not a Tcl dict: [stops $lines]"
    }
    return [validate $body]
}

# cs::sizing::stops LINES -- where the text LINES stops being a Tcl dict:
# the line of the first unbalanced brace (or that a key has no value), and
# the last whole entry read before it.
proc cs::sizing::stops {lines} {
    set open {}
    set why {}
    set n 0
    foreach line $lines {
        incr n
        set len [string length $line]
        for {set i 0} {$i < $len && $why eq ""} {incr i} {
            switch -- [string index $line $i] {
                "\\" {incr i}
                "\{" {lappend open $n}
                "\}" {
                    if {[llength $open] == 0} {
                        set why "the '\}' on line $n closes no brace"
                    } else {
                        set open [lrange $open 0 end-1]
                    }
                }
            }
        }
        if {$why ne ""} break
    }
    if {$why eq "" && [llength $open] > 0} {
        set why "the '\{' on line [lindex $open 0] is never closed"
    }
    if {$why eq ""} {
        set body [join $lines \n]
        if {[string is list $body]} {
            set why "it holds [llength $body] words, an odd count: a key has no value"
        } else {
            set why "its words do not parse as a list"
        }
    }
    # the last whole entry: the longest head of whole lines that is a dict
    set last "no whole entry was read"
    for {set k 1} {$k <= [llength $lines]} {incr k} {
        set head [join [lrange $lines 0 $k-1] \n]
        if {[string is list $head] && [llength $head] > 0 && [llength $head] % 2 == 0} {
            set last "the last whole entry read is '[lindex $head end-1]', ending on line $k"
        }
    }
    return "$why; $last"
}

# cs::sizing::shown VALUE -- VALUE as a message prints it (at most 6 digits).
proc cs::sizing::shown {v} {
    return [format %.6g $v]
}

# cs::sizing::number WHAT VALUE -- VALUE as a positive decimal number, else stop.
proc cs::sizing::number {what value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        cs::fail "$what is not a number: '$value'"
    }
    if {$value <= 0} {cs::fail "$what must be positive: $value"}
    return $value
}

# cs::sizing::count WHAT VALUE -- VALUE as a positive decimal integer, else stop.
proc cs::sizing::count {what value} {
    if {![regexp {^[1-9][0-9]*$} $value]} {
        cs::fail "$what must be a positive integer: '$value'"
    }
    return $value
}

# cs::sizing::need DICT WHERE KEY -- DICT's KEY, or stop naming the missing key.
proc cs::sizing::need {d where key} {
    if {![dict exists $d $key]} {cs::fail "sizing dict: $where has no key '$key'"}
    return [dict get $d $key]
}

# cs::sizing::keys WHERE DICT KNOWN -- stop unless DICT is a dict whose keys
# are each once among KNOWN (the schema at WHERE).
proc cs::sizing::keys {where d known} {
    if {[catch {dict size $d} n]} {cs::fail "sizing dict: $where is not a dict"}
    if {2 * $n != [llength $d]} {
        set seen {}
        foreach {k v} $d {
            if {$k in $seen} {cs::fail "sizing dict: $where has the key '$k' twice"}
            lappend seen $k
        }
    }
    foreach k [dict keys $d] {
        if {$k ni $known} {cs::fail "sizing dict: $where has an unknown key '$k' (it knows $known)"}
    }
    return $d
}

# cs::sizing::bounded WHERE VALUE DEV KD LO HI -- stop unless VALUE lies
# within the kit's minimum LO and our maximum HI (keys of KD) for DEV.
proc cs::sizing::bounded {where v dev kd lo hi} {
    if {$lo ne "" && $v < [dict get $kd $lo] - 1e-9} {
        cs::fail "$where = [shown $v] is below the $dev minimum [dict get $kd $lo]"
    }
    if {$v > [dict get $kd $hi] + 1e-9} {
        cs::fail "$where = [shown $v] is above the $dev maximum [dict get $kd $hi]"
    }
}

# cs::sizing::gridded WHERE UM -- stop unless UM (um) is on the kit's grid.
proc cs::sizing::gridded {where v} {
    if {![cs::kit::on_grid $v]} {
        cs::fail "$where = [shown $v] um is off the [cs::kit::grid] um grid"
    }
}

# cs::sizing::device WHERE SPEC TYPE -- check one device's entry, for a role
# that takes a device of the kit type TYPE: its keys, and its sizes against
# the kit's minima, our maxima and the kit's grid.
proc cs::sizing::device {where spec type} {
    variable entry_keys
    variable type_words
    if {[catch {dict size $spec}]} {cs::fail "sizing dict: $where is not a dict"}
    if {![dict exists $spec dev]} {
        # a misspelt key is told before the dev it may have hidden
        set all {}
        foreach k [concat {*}[dict values $entry_keys]] {if {$k ni $all} {lappend all $k}}
        keys $where $spec $all
    }
    set dev [need $spec $where dev]
    if {![cs::kit::has_device $dev]} {
        cs::fail "sizing dict: $where dev: unknown device '$dev' for kit $cs::kit::name"
    }
    set kd [cs::kit::device $dev]
    if {[dict get $kd type] ne $type} {
        cs::fail "sizing dict: $where takes [dict get $type_words $type], not $dev ([dict get $type_words [dict get $kd type]])"
    }
    set class [dict get $kd class]
    if {![dict exists $entry_keys $class]} {
        cs::fail "$where: device class '$class' has no sizing rule"
    }
    keys $where $spec [dict get $entry_keys $class]
    switch -- $class {
        mos {
            set w [number "$where W" [need $spec $where W]]
            set l [number "$where L" [need $spec $where L]]
            set nf [count "$where nf" [need $spec $where nf]]
            set m [count "$where m" [need $spec $where m]]
            set wf [expr {double($w) / $nf}]
            bounded "$where W/nf" $wf $dev $kd wmin wmax
            bounded "$where L" $l $dev $kd lmin lmax
            bounded "$where nf" $nf $dev $kd {} nfmax
            bounded "$where m" $m $dev $kd {} mmax
            gridded "$where W/nf" $wf
            gridded "$where L" $l
        }
        res {
            set sq [number "$where sq" [need $spec $where sq]]
            set m [count "$where m" [need $spec $where m]]
            set len [expr {$sq * [dict get $kd w]}]
            if {$len < [dict get $kd lmin] - 1e-9} {
                cs::fail "$where is shorter than the $dev minimum length [dict get $kd lmin]"
            }
            bounded "$where sq" $sq $dev $kd {} sqmax
            bounded "$where m" $m $dev $kd {} mmax
            if {![cs::kit::on_grid $len]} {
                cs::fail "$where sq * w = [shown $sq] * [dict get $kd w] = [shown $len] um is off the [cs::kit::grid] um grid"
            }
        }
    }
    return $spec
}

# cs::sizing::validate DICT -- DICT if it is a whole, sane sizing of a
# cell of the schemas (comparator, bias); else stop in one line that names
# the key. Every check of a sizing dict is here, so that a bad dict stops
# before any schematic, netlist or layout is written.
proc cs::sizing::validate {d} {
    variable schemas
    if {[catch {dict size $d}]} {cs::fail "sizing dict: top is not a dict"}
    set cell [need $d top cell]
    if {![dict exists $schemas $cell]} {cs::fail "sizing dict: no rules for cell '$cell'"}
    set schema [dict get $schemas $cell]
    set roles [dict get $schema roles]
    keys top $d [concat [dict get $schema top] [dict keys $roles]]
    cs::kit::check [need $d top kit]
    set ports [need $d top ports]
    set want [dict get $schema ports]
    if {![string is list $ports] || [lsort $ports] ne [lsort $want]} {
        cs::fail "sizing dict: ports '$ports' are not $want"
    }
    switch -- $cell {
        comparator {
            set pm [keys pinmap [need $d top pinmap] {inp inn}]
            set inp [need $pm pinmap inp]
            set inn [need $pm pinmap inn]
            if {[lsort [list $inp $inn]] ne {INN INP}} {
                cs::fail "sizing dict: pinmap must send INP and INN to inp and inn, not '$inp' '$inn'"
            }
            number ibias_ua [need $d top ibias_ua]
            device vbn_ref [need $d top vbn_ref] nmos
        }
        bias {
            count k [need $d top k]
            number iref_ua [need $d top iref_ua]
        }
    }
    dict for {section sroles} $roles {
        if {$section in [dict get $schema optional] && ![dict exists $d $section]} continue
        set s [keys $section [need $d top $section] [dict keys $sroles]]
        dict for {role type} $sroles {
            device "$section $role" [need $s $section $role] $type
        }
    }
    return $d
}

# cs::sizing::device_keys SIZING -- the key path of every device entry of
# a sizing dict, for its cell: vbn_ref, stage1 pair, ... (comparator);
# core m1, ..., startup msu, ... (bias, the start-up when it has one).
proc cs::sizing::device_keys {sz} {
    variable schemas
    set schema [dict get $schemas [dict get $sz cell]]
    set out [expr {[dict get $sz cell] eq "comparator" ? [list vbn_ref] : {}}]
    dict for {section roles} [dict get $schema roles] {
        if {![dict exists $sz $section]} continue
        foreach role [dict keys $roles] {lappend out [list $section $role]}
    }
    return $out
}

# cs::sizing::spice_params SPEC -- "L=.. W=.. nf=.. ad=.. as=.. pd=.. ps=.. m=.."
# (the junctions of the layout generator's diffusion, cs::kit::mos_junctions)
# or "L=.. m=.." for one device.
proc cs::sizing::spice_params {spec} {
    set dev [dict get $spec dev]
    set kd [cs::kit::device $dev]
    if {[dict get $kd class] eq "res"} {
        return [format "L=%s m=%d" [cs::kit::res_length $dev [dict get $spec sq]] [dict get $spec m]]
    }
    set j [cs::kit::mos_junctions $dev [dict get $spec W] [dict get $spec L] [dict get $spec nf]]
    return [format "L=%s W=%s nf=%d ad=%s as=%s pd=%s ps=%s m=%d" [dict get $spec L] [dict get $spec W] \
                [dict get $spec nf] [dict get $j ad] [dict get $j as] [dict get $j pd] [dict get $j ps] [dict get $spec m]]
}
