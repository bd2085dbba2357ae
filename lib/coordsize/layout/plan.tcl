# plan.tcl -- the signal flow of every cell, which sets the floorplan (plain Tcl).
#
# Every cell is drawn in two bands (rows of items, band 0 below band 1).
# The comparator's inputs (the sizing dict's pinmap, in order) start in
# band 0 and band 1, and the signal is followed from gate to drain (and
# through the cells placed, by the same rule inside them) level by level:
#   - an instance reached at level L (a net of level L on its MOS gate, or
#     on a port of a cell) is a driver of rank 2L, in that net's band; the
#     nets it drives (MOS drain; the ports a cell drives) get level L+1;
#   - an instance not reached with a drain, source or resistor end on a
#     net of level L is a load of that net: rank 2L-1, the net's band,
#     placed right after the net's driver;
#   - every other instance is slow (bias, enable, freeze); a slow instance
#     with a drain, source or resistor end (not a supply) on a net of an
#     instance placed by the rules above takes that instance's rank and
#     band (a load's switch beside its load, a tail beside its switch),
#     any other goes first: rank -1, band 0.
# A cell's ports that the signal enters are its inputs (left side), those
# it drives its outputs (right side). Supply nets (every net on a device's
# body terminal) carry no signal.
# A sizing without a pinmap (the bias) has no signal to follow: its NMOS
# take band 0, its poly resistors band 0 after them, its PMOS band 1, each
# band in topology order; no port is an input or output and no net a signal.

namespace eval cs::layout {
    namespace export run write_cells plan mag_read kit_check
}

# cs::layout::plan SIZING -- dict: cell name -> {insts {NAME {rank R band B}}
# inputs {PORT BAND} outputs {PORT BAND} signal {NET ...} quiet {NET ...}},
# for every cell of the topology (signal: the nets the signal reaches;
# quiet: cs::layout::quiet_nets).
proc cs::layout::plan {sz} {
    if {![dict exists $sz pinmap]} {return [plan_bands $sz]}
    set cells [cs::topology::cells $sz]
    set bycell [dict create]
    foreach c $cells {dict set bycell [dict get $c name] $c}
    set supplies [supply_nets $cells]
    set top [lindex $cells end]
    set inputs [dict create]
    set i 0
    foreach {role port} [dict get $sz pinmap] {
        if {$port ni [dict get $top ports]} {
            cs::fail "pinmap $role names '$port', which is not a port of [dict get $top name]"
        }
        dict set inputs $port [expr {$i % 2}]
        incr i
    }
    set cellin [dict create [dict get $top name] $inputs]
    set quiet [quiet_nets $cells $supplies]
    set plans [dict create]
    foreach c [lreverse $cells] {
        set name [dict get $c name]
        set in [expr {[dict exists $cellin $name] ? [dict get $cellin $name] : {}}]
        set f [flow $c $in $bycell $supplies]
        dict set plans $name [dict create insts [dict get $f insts] inputs $in \
                                  outputs [dict get $f outputs] signal [dict keys [dict get $f level]] \
                                  quiet [dict get $quiet $name]]
        dict for {iname cin} [dict get $f childin] {
            set ref [dict get [instance $c $iname] ref]
            set old [expr {[dict exists $cellin $ref] ? [dict get $cellin $ref] : {}}]
            dict for {p b} $cin {
                if {[dict exists $old $p] && [dict get $old $p] != $b} {
                    cs::fail "$name: port $p of $ref is reached in band [dict get $old $p] and in band $b"
                }
                dict set old $p $b
            }
            dict set cellin $ref $old
        }
    }
    return $plans
}

# cs::layout::plan_bands SIZING -- the plan of a sizing without a pinmap:
# NMOS rank 0 and poly resistors rank 1 in band 0, PMOS rank 0 in band 1;
# no inputs, outputs or signal nets.
proc cs::layout::plan_bands {sz} {
    set plans [dict create]
    foreach c [cs::topology::cells $sz] {
        set insts [dict create]
        foreach inst [dict get $c instances] {
            set iname [dict get $inst name]
            if {[dict get $inst kind] ne "device"} {
                cs::fail "[dict get $c name]: no placement rule for the cell instance $iname without a pinmap"
            }
            switch -- [dict get [cs::kit::device [dict get $inst ref]] type] {
                nmos {dict set insts $iname [dict create rank 0 band 0]}
                poly {dict set insts $iname [dict create rank 1 band 0]}
                pmos {dict set insts $iname [dict create rank 0 band 1]}
                default {cs::fail "[dict get $c name]: no placement rule for $iname ([dict get $inst ref])"}
            }
        }
        dict set plans [dict get $c name] [dict create insts $insts inputs {} outputs {} signal {} quiet {}]
    }
    return $plans
}

# cs::layout::quiet_nets CELLS SUPPLIES -- dict: cell name -> its quiet
# nets, those that no MOS drain or source reaches anywhere in the
# hierarchy (gates, resistor ends and capacitors only: a bias net such as
# the tails' gates behind their filter). CELLS leaves first, the top last.
# The top's ports are never quiet (what drives them is outside); a port of
# a cell placed in another is quiet when the net on it is quiet in every
# parent, supplies never.
proc cs::layout::quiet_nets {cells supplies} {
    # loud: nets that a drain or source reaches, here or inside a child
    set loud [dict create]
    set nets [dict create]
    foreach c $cells {
        set name [dict get $c name]
        set l {}
        set all {}
        foreach inst [dict get $c instances] {
            dict for {t n} [dict get $inst conns] {
                if {$n ni $all} {lappend all $n}
                if {[dict get $inst kind] eq "cell"} {
                    set ref [dict get $inst ref]
                    if {![dict exists $loud $ref]} {cs::fail "$name: cell $ref is placed before it is planned"}
                    if {$t in [dict get $loud $ref] && $n ni $l} {lappend l $n}
                } elseif {$t in {D S} && $n ni $l} {
                    lappend l $n
                }
            }
        }
        dict set loud $name $l
        dict set nets $name $all
    }
    # from the top down: a child's port is quiet only if its net is in every parent
    set notq [dict create]     ;# cell -> its ports with a net not quiet in some parent
    set placed [dict create]   ;# cells placed in another
    set out [dict create]
    set top [dict get [lindex $cells end] name]
    foreach c [lreverse $cells] {
        set name [dict get $c name]
        set no [concat $supplies [dict get $loud $name]]
        if {$name eq $top || ![dict exists $placed $name]} {
            lappend no {*}[dict get $c ports]
        } elseif {[dict exists $notq $name]} {
            lappend no {*}[dict get $notq $name]
        }
        set q [lmap n [dict get $nets $name] {expr {$n in $no ? [continue] : $n}}]
        dict set out $name [lsort $q]
        foreach inst [dict get $c instances] {
            if {[dict get $inst kind] ne "cell"} continue
            set ref [dict get $inst ref]
            dict set placed $ref 1
            dict for {p n} [dict get $inst conns] {
                if {$n ni $q} {dict lappend notq $ref $p}
            }
        }
    }
    return $out
}

# cs::layout::supply_nets CELLS -- every net on a device's body terminal.
proc cs::layout::supply_nets {cells} {
    set out {}
    foreach c $cells {
        foreach inst [dict get $c instances] {
            set cn [dict get $inst conns]
            if {[dict exists $cn B] && [dict get $cn B] ni $out} {lappend out [dict get $cn B]}
        }
    }
    return $out
}

# cs::layout::instance CELL NAME -- the instance NAME of CELL.
proc cs::layout::instance {cell name} {
    foreach inst [dict get $cell instances] {
        if {[dict get $inst name] eq $name} {return $inst}
    }
    cs::fail "[dict get $cell name] has no instance '$name'"
}

# cs::layout::flow CELL INPUTS BYCELL SUPPLIES -- the signal flow through
# CELL from INPUTS (port -> band): dict of insts (name -> {rank band}),
# outputs (port -> band, the ports driven), childin (cell instance ->
# {port band}, the ports through which the signal enters it) and level
# (signal net -> level).
proc cs::layout::flow {cell inputs bycell supplies} {
    set level [dict create]
    set band [dict create]
    dict for {p b} $inputs {
        dict set level $p 0
        dict set band $p $b
    }
    set insts [dict create]
    set childin [dict create]
    for {set l 0} {[llength [dict keys $level]] > 0} {incr l} {
        set front {}
        dict for {n nl} $level {if {$nl == $l} {lappend front $n}}
        if {$front eq ""} break
        foreach inst [dict get $cell instances] {
            set iname [dict get $inst name]
            if {[dict exists $insts $iname]} continue
            set cn [dict get $inst conns]
            if {[dict get $inst kind] eq "cell"} {
                set hit {}
                dict for {p n} $cn {
                    if {$n in $front} {set hit $n; break}
                }
                if {$hit eq ""} continue
                set cin [dict create]
                dict for {p n} $cn {
                    if {[dict exists $level $n] && $n ni $supplies} {dict set cin $p [dict get $band $n]}
                }
                dict set childin $iname $cin
                dict set insts $iname [dict create rank [expr {2 * $l}] band [dict get $band $hit]]
                set cf [flow [dict get $bycell [dict get $inst ref]] $cin $bycell $supplies]
                dict for {p b} [dict get $cf outputs] {
                    set n [dict get $cn $p]
                    if {![dict exists $level $n] && $n ni $supplies} {
                        dict set level $n [expr {$l + 1}]
                        dict set band $n $b
                    }
                }
            } elseif {[dict exists $cn G] && [dict get $cn G] in $front} {
                set b [dict get $band [dict get $cn G]]
                dict set insts $iname [dict create rank [expr {2 * $l}] band $b]
                set d [dict get $cn D]
                if {![dict exists $level $d] && $d ni $supplies} {
                    dict set level $d [expr {$l + 1}]
                    dict set band $d $b
                }
            }
        }
    }
    # loads and slow instances
    set slow {}
    foreach inst [dict get $cell instances] {
        set iname [dict get $inst name]
        if {[dict exists $insts $iname]} continue
        set best {}
        dict for {t n} [dict get $inst conns] {
            if {$t in {G B} || $n in $supplies || ![dict exists $level $n]} continue
            if {$best eq "" || [dict get $level $n] > [dict get $level $best]} {set best $n}
        }
        if {$best eq ""} {
            lappend slow $inst
        } else {
            dict set insts $iname [dict create rank [expr {2 * [dict get $level $best] - 1}] \
                                        band [dict get $band $best]]
        }
    }
    # a slow instance that shares a drain, source or resistor end (not a
    # supply) with a device placed by the signal sits beside it (a load's
    # switch beside its load); the rest go first
    foreach inst $slow {
        set iname [dict get $inst name]
        set at {}
        dict for {t n} [dict get $inst conns] {
            if {$t in {G B} || $n in $supplies} continue
            foreach other [dict get $cell instances] {
                set oname [dict get $other name]
                if {$oname eq $iname || [dict get $other kind] ne "device" || ![dict exists $insts $oname]} continue
                if {[dict get $insts $oname rank] < 0} continue
                dict for {ot on} [dict get $other conns] {
                    if {$ot ni {G B} && $on eq $n} {set at [dict get $insts $oname]; break}
                }
                if {$at ne ""} break
            }
            if {$at ne ""} break
        }
        dict set insts $iname [expr {$at eq "" ? [dict create rank -1 band 0] : $at}]
    }
    set outputs [dict create]
    foreach p [dict get $cell ports] {
        if {[dict exists $level $p] && ![dict exists $inputs $p]} {
            dict set outputs $p [dict get $band $p]
        }
    }
    return [dict create insts $insts outputs $outputs childin $childin level $level]
}
