# xschem.test -- the xschem writer and netlister (cs::xschem): the comparator's
# cells, and the bias with and without its start-up.

source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize

set cases [file join [file dirname [file normalize [info script]]] cases]
set sizing [cs::sizing::read [file join $cases comparator.size]]
set work [file join [cs::root] build tests xschem]
file delete -force $work
file mkdir $work
file mkdir [file join $::env(HOME) .xschem]

proc slurp {path} {
    set f [open $path r]
    fconfigure $f -translation binary
    set t [read $f]
    close $f
    return $t
}

# spice_cells TEXT -- cell -> {ports {...} devices {name {ref R nets {...} params {k v ...}}}}
# for every .subckt in TEXT (comments dropped, + lines joined).
proc spice_cells {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\*|$)} $line]} continue
        if {[regexp {^\+(.*)$} $line -> rest]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set cells [dict create]
    set cur {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        switch -glob -nocase -- [lindex $w 0] {
            .subckt {set cur [lindex $w 1]; dict set cells $cur ports [lrange $w 2 end]; dict set cells $cur devices {}}
            .ends {set cur {}}
            X* {
                if {$cur eq {}} {error "instance outside a .subckt: $line"}
                set nets {}; set params {}
                foreach t [lrange $w 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $t -> k v]} {lappend params $k $v} else {lappend nets $t}
                }
                dict set cells $cur devices [lindex $w 0] \
                    [dict create ref [lindex $nets end] nets [lrange $nets 0 end-1] params $params]
            }
            default {error "unparsed line: $line"}
        }
    }
    return $cells
}

# same_cells WANT GOT -- empty if GOT holds WANT's cells with the same ports
# (in order), devices, sizes and nets (inner nets up to a one-to-one renaming;
# a resistor's two ends in either order); else the first difference.
proc same_cells {want got} {
    if {[lsort [dict keys $want]] ne [lsort [dict keys $got]]} {
        return "cells [lsort [dict keys $got]], not [lsort [dict keys $want]]"
    }
    dict for {cell w} $want {
        set g [dict get $got $cell]
        set ports [dict get $w ports]
        if {[dict get $g ports] ne $ports} {return "$cell: ports [dict get $g ports], not $ports"}
        set wd [dict get $w devices]; set gd [dict get $g devices]
        if {[lsort [dict keys $wd]] ne [lsort [dict keys $gd]]} {
            return "$cell: devices [lsort [dict keys $gd]], not [lsort [dict keys $wd]]"
        }
        set map [dict create]
        foreach name [lsort [dict keys $wd]] {
            set a [dict get $wd $name]; set b [dict get $gd $name]
            if {[dict get $a ref] ne [dict get $b ref]} {return "$cell $name: [dict get $b ref], not [dict get $a ref]"}
            set an [dict get $a nets]; set bn [dict get $b nets]
            if {[string match *res_* [dict get $a ref]]} {
                set an [list {*}[lsort [lrange $an 0 1]] {*}[lrange $an 2 end]]
                set bn [list {*}[lsort [lrange $bn 0 1]] {*}[lrange $bn 2 end]]
            }
            if {[llength $an] != [llength $bn]} {return "$cell $name: nets $bn, not $an"}
            foreach x $an y $bn {
                if {$x in $ports || $y in $ports} {
                    if {$x ne $y} {return "$cell $name: net $y, not $x"}
                } elseif {[dict exists $map $x]} {
                    if {[dict get $map $x] ne $y} {return "$cell $name: net $y, not [dict get $map $x]"}
                } elseif {$y in [dict values $map]} {
                    return "$cell $name: net $y joins two nets"
                } else {
                    dict set map $x $y
                }
            }
            set ap [dict get $a params]; set bp [dict get $b params]
            if {[lsort [dict keys $ap]] ne [lsort [dict keys $bp]]} {
                return "$cell $name: parameters [lsort [dict keys $bp]], not [lsort [dict keys $ap]]"
            }
            dict for {k v} $ap {
                if {abs([dict get $bp $k] - $v) > 1e-9} {return "$cell $name: $k=[dict get $bp $k], not $v"}
            }
        }
    }
    return {}
}

# nothing_written EDIT -- the one-line message of write_cells on the dict
# edited by EDIT, and the files it left in a fresh folder.
proc nothing_written {edit} {
    set d $::sizing
    eval $edit
    set out [file join $::work bad]
    file delete -force $out
    file mkdir $out
    catch {cs::xschem::write_cells $d $out} m
    return [list $m [llength [split $m \n]] [glob -nocomplain -directory $out *]]
}

set sch [file join $work sch]
set net [file join $work netlist]
set t0 [clock milliseconds]
set written [cs::xschem::write_cells $sizing $sch]
set t1 [clock milliseconds]
set netlist [cs::xschem::netlist comparator $sch $net]
set t2 [clock milliseconds]
puts "xschem.test: write_cells [expr {$t1 - $t0}] ms, netlist comparator [expr {$t2 - $t1}] ms"

test xschem-1 {a schematic and a symbol for every cell of the topology} -body {
    lsort [lmap p $written {file tail $p}]
} -result [lsort {cmp_stage1.sch cmp_stage1.sym cmp_stage2.sch cmp_stage2.sym cmp_stage3.sch
    cmp_stage3.sym cmp_stage4.sch cmp_stage4.sym comparator.sch comparator.sym}]

test xschem-2 {each file says it is generated by coordsize and not edited} -body {
    lmap p $written {regexp -line {^\* generated by coordsize \(cs::xschem\) from the sizing dict; do not edit$} [slurp $p]}
} -result {1 1 1 1 1 1 1 1 1 1}

test xschem-3 {the netlist has the devices, nets and sizes of cs::topology::spice_all} -body {
    same_cells [spice_cells [cs::topology::spice_all $sizing]] [spice_cells [slurp $netlist]]
} -result {}

# netlist_ports TEXT -- whether TEXT opens with the comparator's .subckt line,
# and per cell whether its ports are in the topology's order.
proc netlist_ports {text} {
    set want {}
    foreach c [cs::topology::cells $::sizing] {dict set want [dict get $c name] [dict get $c ports]}
    list [regexp {^(?:\*[^\n]*\n)*\.subckt comparator VDD VSS INP INN VBN EN FRZ OUT\n} $text] \
        [dict map {c ports} [spice_cells $text] {expr {[dict get $ports ports] eq [dict get $want $c]}}]
}

# spoilt WANT GOT -- same_cells on GOT with a changed size, with a swapped
# net and with a device left out.
proc spoilt {want got} {
    set a [dict get $got cmp_stage1 devices XMT]
    set w [dict replace $a params [dict replace [dict get $a params] W [expr {[dict get $a params W] + 0.01}]]]
    set n [dict replace $a nets {VBT TAIL VSS VSS}]
    list [same_cells $want [dict set got cmp_stage1 devices XMT $w]] \
        [same_cells $want [dict set got cmp_stage1 devices XMT $n]] \
        [same_cells $want [dict unset got cmp_stage1 devices XMT]]
}

test xschem-4 {the netlist's ports are in the topology's order, top cell first} -body {
    netlist_ports [slurp $netlist]
} -result {1 {comparator 1 cmp_stage1 1 cmp_stage2 1 cmp_stage3 1 cmp_stage4 1}}

test xschem-5 {the netlist carries m=, never mult=} -body {
    list [regexp -nocase {mult=} [slurp $netlist]] [regexp {\sm=1\s} [slurp $netlist]]
} -result {0 1}

# mos_named MODEL -- the kit's short name of the MOS whose model is MODEL, or "".
proc mos_named {model} {
    dict for {dev kd} $cs::kit::devices {
        if {[dict get $kd class] eq "mos" && [dict get $kd model] eq $model} {return $dev}
    }
    return {}
}

# mos_junctions TEXT -- the number of MOS lines in the netlist TEXT, and
# those whose ad, as, pd or ps is missing, not a positive number, or not
# cs::kit::mos_junctions of the line's device, W, L and nf.
proc mos_junctions {text} {
    set n 0
    set bad {}
    dict for {cell c} [spice_cells $text] {
        dict for {name d} [dict get $c devices] {
            set dev [mos_named [dict get $d ref]]
            if {$dev eq {}} continue
            incr n
            set p [dict get $d params]
            if {![dict exists $p W] || ![dict exists $p L] || ![dict exists $p nf]} {
                lappend bad "$cell $name: no W, L or nf"
                continue
            }
            set want [cs::kit::mos_junctions $dev [dict get $p W] [dict get $p L] [dict get $p nf]]
            foreach k {ad as pd ps} {
                if {![dict exists $p $k]} {
                    lappend bad "$cell $name: no $k"
                } elseif {![string is double -strict [dict get $p $k]] || [dict get $p $k] <= 0} {
                    lappend bad "$cell $name: $k=[dict get $p $k]"
                } elseif {abs([dict get $p $k] - [dict get $want $k]) > 1e-9} {
                    lappend bad "$cell $name: $k=[dict get $p $k], not [dict get $want $k]"
                }
            }
        }
    }
    return [list $n $bad]
}

test xschem-5a {every MOS line of the netlist carries its junctions ad, as, pd, ps} -body {
    mos_junctions [slurp $netlist]
} -result {66 {}}

test xschem-5b {every MOS of the schematics carries ad, as, pd, ps and an lvs_format that prints them with m=} -body {
    set n 0
    set bad {}
    foreach p [lsort $written] {
        if {[file extension $p] ne ".sch"} continue
        foreach line [split [slurp $p] \n] {
            if {![regexp {^C \{sky130_fd_pr/[np]fet_\S+\.sym\} .*\{(.*)\}$} $line -> attrs]} continue
            incr n
            foreach k {ad as pd ps} {
                if {![regexp "(^|\\s)$k=\[0-9.\]+(\\s|\$)" $attrs]} {lappend bad "[file tail $p]: no $k in $attrs"}
            }
            if {![regexp {lvs_format="[^"]* ad=@ad as=@as pd=@pd ps=@ps m=@mult"} $attrs]} {
                lappend bad "[file tail $p]: lvs_format in $attrs"
            }
        }
    }
    list $n $bad
} -result {66 {}}

test xschem-6 {the comparison sees a changed size, a swapped net and a missing device} -body {
    set w0 [dict get $sizing stage1 tail W]
    set got [spoilt [spice_cells [cs::topology::spice_all $sizing]] [spice_cells [slurp $netlist]]]
    expr {$got eq [list "cmp_stage1 XMT: W=[expr {$w0 + 0.01}], not $w0" {cmp_stage1 XMT: net VBT, not TD} {cmp_stage1: devices XMEN XMLSN XMLSP XMPA XMPB XMPSN XMPSP XMZN2 XMZP1 XMZP2 XRLN XRLP, not XMEN XMLSN XMLSP XMPA XMPB XMPSN XMPSP XMT XMZN2 XMZP1 XMZP2 XRLN XRLP}] ? "ok" : $got}
} -result ok

test xschem-7 {writing twice gives the same bytes} -body {
    lmap a $written b [cs::xschem::write_cells $sizing [file join $work again]] {
        expr {[slurp $a] eq [slurp $b]}
    }
} -result {1 1 1 1 1 1 1 1 1 1}

test xschem-8 {a missing key stops in one line and writes nothing} -body {
    nothing_written {dict unset d stage2 tail}
} -result {{coordsize: sizing dict: stage2 has no key 'tail'} 1 {}}

test xschem-9 {a negative size stops in one line and writes nothing} -body {
    nothing_written {dict set d output csp W -2}
} -result {{coordsize: output csp W must be positive: -2} 1 {}}

test xschem-10 {the kit nokit stops in one line and writes nothing} -body {
    nothing_written {dict set d kit nokit}
} -result {{coordsize: unknown kit 'nokit' (this package knows sky130)} 1 {}}

# a stand-in for xschem that exits 0 and writes $FAKE_NETLIST (if set) as its netlist
set fake [file join $work fake_xschem]
cs::write_atomic $fake {#!/bin/sh
while [ $# -gt 0 ]; do
  case "$1" in -o) o=$2; shift;; -N) n=$2; shift;; esac
  shift
done
if [ -n "$FAKE_NETLIST" ]; then cat "$FAKE_NETLIST" > "$o/$n"; fi
exit 0
}
file attributes $fake -permissions 0755

# netlist_with PROGRAM ?TEXT? -- the message of cs::xschem::netlist comparator
# run with PROGRAM (the fake writing TEXT as its netlist, or none without
# TEXT), and the files left in a fresh output folder.
proc netlist_with {program args} {
    set out [file join $::work badnet]
    file delete -force $out
    file mkdir $out
    set keep $cs::xschem::program
    set cs::xschem::program $program
    if {[llength $args] == 1} {
        set ::env(FAKE_NETLIST) [file join $::work fake.spice]
        cs::write_atomic $::env(FAKE_NETLIST) [lindex $args 0]
    } else {
        set ::env(FAKE_NETLIST) {}
    }
    catch {cs::xschem::netlist comparator $::sch $out} m
    set cs::xschem::program $keep
    unset ::env(FAKE_NETLIST)
    return [list $m [glob -nocomplain -tails -directory $out *]]
}

test xschem-11 {no xschem on PATH stops in one line} -body {
    netlist_with xschem_not_installed
} -result {{coordsize: xschem ('xschem_not_installed') is not on PATH} {}}

# netlist_without FILE -- the message of netlisting the comparator from a
# copy of its schematics and symbols without FILE, and the files left.
proc netlist_without {symbol} {
    set dir [file join $::work nosym]
    file delete -force $dir
    file copy $::sch $dir
    file delete [file join $dir $symbol]
    set out [file join $::work badnet]
    file delete -force $out
    catch {cs::xschem::netlist comparator $dir $out} m
    list $m [glob -nocomplain -tails -directory $out *]
}

test xschem-12 {xschem exiting non-zero (a sub-cell symbol missing) stops in one line} -body {
    netlist_without cmp_stage1.sym
} -match regexp -result {^\{coordsize: xschem failed on 'comparator' \(status [1-9][0-9]*\): [^\n]*cmp_stage1[^\n]*\} \{\}$}

test xschem-12a {a missing sub-cell schematic (an empty .subckt) stops in one line} -body {
    netlist_without cmp_stage2.sch
} -result {{coordsize: xschem netlist of 'comparator': sub-cell 'cmp_stage2' is empty (no cmp_stage2.sch?)} {}}

test xschem-13 {xschem leaving no netlist stops in one line} -body {
    netlist_with $fake
} -result [list "coordsize: xschem left no netlist for 'comparator' in [file join $work badnet]" {}]

test xschem-14 {an empty netlist stops in one line} -body {
    netlist_with $fake {}
} -result [list "coordsize: xschem left an empty netlist for 'comparator' in [file join $work badnet]" {}]

test xschem-15 {a garbled netlist (no .subckt line) stops in one line} -body {
    netlist_with $fake "* comparator\nXMPA a b c d sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1\n"
} -result {{coordsize: xschem netlist of 'comparator': no '.subckt comparator' line} {}}

test xschem-16 {a netlist with mult= stops in one line} -body {
    netlist_with $fake ".subckt comparator VDD VSS INP INN VBN EN FRZ OUT\nXR1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5 mult=1 m=1\n.ends\n"
} -result {{coordsize: xschem netlist of 'comparator': it carries mult=: XR1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 L=3.5 mult=1 m=1} {}}

test xschem-17 {ports out of the symbol's order stop in one line} -body {
    netlist_with $fake ".subckt comparator VSS VDD INP INN VBN EN FRZ OUT\n.ends\n"
} -result {{coordsize: xschem netlist of 'comparator': ports 'VSS VDD INP INN VBN EN FRZ OUT' are not 'VDD VSS INP INN VBN EN FRZ OUT' of comparator.sym} {}}

# xschem_version -- the version that package require coordsize gives inside
# xschem in batch (kit xschemrc, lib/ on auto_path).
proc xschem_version {} {
    set script [file join $::work version.tcl]
    cs::write_atomic $script [join [list \
        [list lappend auto_path [file join [cs::root] lib]] \
        {puts "coordsize version [package require coordsize]"}] \n]
    set said [exec xschem -x -q -r --pipe --tcl {set undo_type memory; set bespice_listen_port {}} \
                  --rcfile [cs::kit::path xschemrc] --script $script </dev/null 2>@1]
    if {![regexp -line {^coordsize version (\S+)$} $said -> v]} {return "no version in: $said"}
    return $v
}

test xschem-18 {package require coordsize works from xschem in batch} -body {
    xschem_version
} -result 0.1

# ---- the bias (constant-gm beta multiplier with its start-up) ----

set bias_sizing [cs::sizing::read [file join $cases bias.size]]
set bias_sch [file join $work bias sch]
set bias_written [cs::xschem::write_cells $bias_sizing $bias_sch]
set bias_netlist [cs::xschem::netlist bias $bias_sch [file join $work bias netlist]]

test xschem-bias-1 {the bias: one schematic and one symbol} -body {
    lsort [lmap p $bias_written {file tail $p}]
} -result {bias.sch bias.sym}

test xschem-bias-2 {the bias's netlist has the devices (the topology's names, MSU among them), nets and sizes of cs::topology::spice_all, the ports in order} -body {
    set got [spice_cells [slurp $bias_netlist]]
    list [same_cells [spice_cells [cs::topology::spice_all $bias_sizing]] $got] \
        [lsort [dict keys [dict get $got bias devices]]] [dict get $got bias ports]
} -result {{} {XM1 XM2 XM3 XM4 XMSN XMSP XMSU XRB} {VDD VSS VBP VBN VRB}}

test xschem-bias-3 {the bias's netlist: the start-up's inner net sug joins MSU's gate and the drains of MSP and MSN} -body {
    set d [dict get [spice_cells [slurp $bias_netlist]] bias devices]
    lmap {name pin} {XMSU 1 XMSP 0 XMSN 0} {lindex [dict get $d $name nets] $pin}
} -result {sug sug sug}

test xschem-bias-4 {every MOS line of the bias's netlist carries its junctions; m=, never mult=} -body {
    list [mos_junctions [slurp $bias_netlist]] [regexp -nocase {mult=} [slurp $bias_netlist]]
} -result {{7 {}} 0}

test xschem-bias-5 {the bias's symbol: VDD VSS inout, VBP VBN VRB outputs on the right side} -body {
    set out {}
    foreach line [split [slurp [file join $bias_sch bias.sym]] \n] {
        if {[regexp {^B 5 (\S+) \S+ \S+ \S+ \{name=(\S+) dir=(\S+)\}} $line -> x name dir]} {
            lappend out $name $dir [expr {$x > 0 ? "right" : "left"}]
        }
    }
    set out
} -result {VDD inout right VSS inout right VBP out right VBN out right VRB out right}

test xschem-bias-6 {a bias without its start-up: 5 devices (M1 M2 RB M3 M4), no net sug} -body {
    set d $bias_sizing
    dict unset d startup
    set dir [file join $work bias_nostartup]
    cs::xschem::write_cells $d [file join $dir sch]
    set text [slurp [cs::xschem::netlist bias [file join $dir sch] [file join $dir netlist]]]
    set got [spice_cells $text]
    list [same_cells [spice_cells [cs::topology::spice_all $d]] $got] \
        [lsort [dict keys [dict get $got bias devices]]] [regexp {\msug\M} $text]
} -result {{} {XM1 XM2 XM3 XM4 XRB} 0}

cleanupTests
