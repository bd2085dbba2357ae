# sizing.tcl -- the sizing dict that the schematic and layout generators both read.
#
# A sizing dict names every device of a cell by its role, with W, L (um,
# W the total width over nf fingers, as in SPICE), nf and m for a MOS, and
# squares (sq) and m for a poly resistor. The comparator's dict also holds
# the input pin map: which comparator port drives stage 1's non-inverting
# gate (inp) and which its inverting gate (inn).

namespace eval cs::sizing {
    # roles each comparator section must hold
    variable comparator_roles {
        stage1 {pair tail load}
        stage2 {pair tail load}
        stage3 {pair tail load}
        stage4 {pair tail load clamp freeze}
        enable {pass pulldown invp invn frz_invp frz_invn}
        output {csp sink reset nand_p nand_n inv2p inv2n}
    }
    variable comparator_ports {VDD VSS INP INN VBN EN FRZ OUT}
}

# cs::sizing::read PATH -- the validated sizing dict in PATH.
proc cs::sizing::read {path} {
    set text [cs::read_text $path "sizing file"]
    # drop comment lines; the rest is one Tcl dict
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} {cs::fail "sizing file '$path' is not a dict"}
    return [validate $body]
}

# cs::sizing::number WHAT VALUE -- VALUE as a positive number, else stop.
proc cs::sizing::number {what value} {
    if {![string is double -strict $value]} {cs::fail "$what is not a number: '$value'"}
    if {$value <= 0} {cs::fail "$what must be positive: $value"}
    return $value
}

# cs::sizing::count WHAT VALUE -- VALUE as a positive integer, else stop.
proc cs::sizing::count {what value} {
    if {![string is integer -strict $value] || $value < 1} {
        cs::fail "$what must be a positive integer: '$value'"
    }
    return $value
}

# cs::sizing::need DICT WHERE KEY -- DICT's KEY, or stop naming the missing key.
proc cs::sizing::need {d where key} {
    if {![dict exists $d $key]} {cs::fail "sizing dict: $where has no key '$key'"}
    return [dict get $d $key]
}

# cs::sizing::device WHERE SPEC -- check one device's entry against the kit.
proc cs::sizing::device {where spec} {
    if {[catch {dict size $spec}]} {cs::fail "sizing dict: $where is not a dict"}
    set dev [need $spec $where dev]
    set kd [cs::kit::device $dev]
    count "$where m" [need $spec $where m]
    switch -- [dict get $kd class] {
        mos {
            set w [number "$where W" [need $spec $where W]]
            set l [number "$where L" [need $spec $where L]]
            set nf [count "$where nf" [need $spec $where nf]]
            if {$w / $nf < [dict get $kd wmin] - 1e-9} {
                cs::fail "$where W/nf = [expr {$w/$nf}] is below the $dev minimum [dict get $kd wmin]"
            }
            if {$l < [dict get $kd lmin] - 1e-9} {
                cs::fail "$where L = $l is below the $dev minimum [dict get $kd lmin]"
            }
        }
        res {
            set sq [number "$where sq" [need $spec $where sq]]
            if {[cs::kit::res_length $dev $sq] < [dict get $kd lmin] - 1e-9} {
                cs::fail "$where is shorter than the $dev minimum length [dict get $kd lmin]"
            }
        }
        default {cs::fail "$where: device class '[dict get $kd class]' has no sizing rule"}
    }
    return $spec
}

# cs::sizing::validate DICT -- DICT if it is a whole, sane comparator sizing; else stop.
proc cs::sizing::validate {d} {
    variable comparator_roles
    variable comparator_ports
    cs::kit::check [need $d top kit]
    set cell [need $d top cell]
    if {$cell ne "comparator"} {cs::fail "sizing dict: no rules for cell '$cell'"}
    set ports [need $d top ports]
    if {[lsort $ports] ne [lsort $comparator_ports]} {
        cs::fail "sizing dict: ports '$ports' are not $comparator_ports"
    }
    set pm [need $d top pinmap]
    set inp [need $pm pinmap inp]
    set inn [need $pm pinmap inn]
    if {[lsort [list $inp $inn]] ne {INN INP}} {
        cs::fail "sizing dict: pinmap must send INP and INN to inp and inn, not '$inp' '$inn'"
    }
    number ibias_ua [need $d top ibias_ua]
    device vbn_ref [need $d top vbn_ref]
    dict for {section roles} $comparator_roles {
        set s [need $d top $section]
        foreach role $roles {
            device "$section $role" [need $s $section $role]
        }
    }
    return $d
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
