# kit.tcl -- every sky130 name the package uses, and nothing else kit-specific.
#
# Device names in sizing dicts are the kit's short names (nfet_01v8, ...);
# this file maps them to the SPICE model, the xschem symbol, the Magic
# device generator and the kit's minimum sizes.

namespace eval cs::kit {
    namespace export check pdk_root path mismatch_section device res_length has_device grid on_grid \
        mos_inner spiceinit magic_generator magic_library res_lvs_format mos_junctions res_skew
    variable name sky130
    variable variant sky130A
    # short name -> class, polarity, SPICE model, xschem symbol, Magic generator,
    # the kit's minima (um) and our maxima. A MOS is bounded in its finger
    # width W/nf (wmax, um), L (lmax, um), nf (nfmax) and m (mmax); a poly
    # resistor in squares (sqmax) and m (mmax). Where each maximum comes from:
    #   wmax 28: every diffusion within 15 um of a tap; sky130::mos_check
    #     (magic/sky130A.tcl) estimates the guard ring as (w + 1) * m + 1 by
    #     (l + 1) * nf + 1 um and acts when both pass 30 um: it warns, or,
    #     with L past 28 um too, sets w to 29 and loops for ever (Magic
    #     batch, w 28.5 l 28.5: killed after 10 s). We draw m 1, so W/nf <= 28
    #     keeps the ring at most 30 um tall whatever L and nf (w 28 l 20 nf
    #     32: the check returns our values unchanged).
    #   lmax 20: the last L bin of the model library (combined/continuous/
    #     models_fet.spice, lmax 20.2 um); nfet_03v3_nvt 0.9 (its bins end at
    #     0.908 um). ngspice-45, tt: L 20 loads, L 20.2 stops with "could not
    #     find a valid modelname"; nfet_03v3_nvt L 0.9 loads, L 1.5 stops.
    #   nfmax 32, mmax 16: what a sane analog cell needs (comparator.size: nf
    #     4 and m 1 at most); each unit of m is a guard-ringed item of its own
    #     in the layout's band, all nf fingers one generator cell.
    #   sqmax: the generator draws a resistor as one straight bar (snake 0)
    #     and neither its check nor the model bounds it; we keep the bar no
    #     longer than a MOS finger may be wide (28 um), so that a resistor
    #     is no taller in its band than a MOS may be: 80 squares of 0.35 um,
    #     40 of 0.69 um (27.6 um).
    #   cap wmax, lmax 30: the generator's own limits (sky130::cap_check clamps).
    variable devices {
        nfet_01v8 {class mos type nmos model sky130_fd_pr__nfet_01v8
            symbol sky130_fd_pr/nfet_01v8.sym magic sky130_fd_pr__nfet_01v8
            wmin 0.42 lmin 0.15 wmax 28 lmax 20 nfmax 32 mmax 16}
        nfet_01v8_lvt {class mos type nmos model sky130_fd_pr__nfet_01v8_lvt
            symbol sky130_fd_pr/nfet_01v8_lvt.sym magic sky130_fd_pr__nfet_01v8_lvt
            wmin 0.42 lmin 0.15 wmax 28 lmax 20 nfmax 32 mmax 16}
        nfet_03v3_nvt {class mos type nmos model sky130_fd_pr__nfet_03v3_nvt
            symbol sky130_fd_pr/nfet_03v3_nvt.sym magic sky130_fd_pr__nfet_03v3_nvt
            wmin 0.42 lmin 0.5 wmax 28 lmax 0.9 nfmax 32 mmax 16}
        pfet_01v8 {class mos type pmos model sky130_fd_pr__pfet_01v8
            symbol sky130_fd_pr/pfet_01v8.sym magic sky130_fd_pr__pfet_01v8
            wmin 0.42 lmin 0.15 wmax 28 lmax 20 nfmax 32 mmax 16}
        pfet_01v8_hvt {class mos type pmos model sky130_fd_pr__pfet_01v8_hvt
            symbol sky130_fd_pr/pfet_01v8_hvt.sym magic sky130_fd_pr__pfet_01v8_hvt
            wmin 0.42 lmin 0.15 wmax 28 lmax 20 nfmax 32 mmax 16}
        pfet_01v8_lvt {class mos type pmos model sky130_fd_pr__pfet_01v8_lvt
            symbol sky130_fd_pr/pfet_01v8_lvt.sym magic sky130_fd_pr__pfet_01v8_lvt
            wmin 0.42 lmin 0.35 wmax 28 lmax 20 nfmax 32 mmax 16}
        res_xhigh_po_0p35 {class res type poly model sky130_fd_pr__res_xhigh_po_0p35
            symbol sky130_fd_pr/res_xhigh_po_0p35.sym magic sky130_fd_pr__res_xhigh_po_0p35
            w 0.35 lmin 0.5 rsheet 2000 sqmax 80 mmax 16}
        res_xhigh_po_0p69 {class res type poly model sky130_fd_pr__res_xhigh_po_0p69
            symbol sky130_fd_pr/res_xhigh_po_0p69.sym magic sky130_fd_pr__res_xhigh_po_0p69
            w 0.69 lmin 0.5 rsheet 2000 sqmax 40 mmax 16}
        cap_mim_m3_1 {class cap type mim model sky130_fd_pr__cap_mim_m3_1
            symbol sky130_fd_pr/cap_mim_m3_1.sym magic sky130_fd_pr__cap_mim_m3_1
            wmin 2.0 lmin 2.0 wmax 30 lmax 30 carea 2.0}
    }
    # process corners that the combined model library holds
    variable corners {tt ss ff sf fs}
}

# cs::kit::check KIT -- stop unless KIT is this kit.
proc cs::kit::check {kit} {
    variable name
    if {$kit ne $name} {
        cs::fail "unknown kit '$kit' (this package knows $name)"
    }
    return $kit
}

# cs::kit::pdk_root -- $PDK_ROOT, which must hold the kit.
proc cs::kit::pdk_root {} {
    variable variant
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        cs::fail "PDK_ROOT is not set"
    }
    set root $::env(PDK_ROOT)
    if {![file isdirectory [file join $root $variant]]} {
        cs::fail "PDK_ROOT '$root' holds no $variant"
    }
    return $root
}

# cs::kit::path WHAT -- a file of the kit: models, magicrc, magictech, xschemrc.
proc cs::kit::path {what} {
    variable variant
    set tech [file join [pdk_root] $variant libs.tech]
    switch -- $what {
        models   {set p [file join $tech combined sky130.lib.spice]}
        magicrc  {set p [file join $tech magic $variant.magicrc]}
        xschemrc {set p [file join $tech xschem xschemrc]}
        xschemlib {set p [file join $tech xschem]}
        default  {cs::fail "unknown kit file '$what'"}
    }
    if {![file exists $p]} {cs::fail "kit file for '$what' is missing: $p"}
    return $p
}

# cs::kit::res_skew SKEW -- the model file that sets the poly and metal
# resistors to their low or high corner (SKEW low or high), included after
# the process corner's .lib section: its .param lines override the
# section's nominal ones (ngspice-45 takes the later .param; tests/kit.test,
# kit-res-skew, reads a resistor lower with the low file, higher with the
# high one).
proc cs::kit::res_skew {skew} {
    if {$skew ni {low high}} {cs::fail "unknown resistor skew '$skew' (low or high)"}
    set p [file join [pdk_root] $cs::kit::variant libs.tech combined continuous parameters_res_$skew.spice]
    if {![file exists $p]} {cs::fail "kit file for resistor skew '$skew' is missing: $p"}
    return $p
}

# cs::kit::mismatch_section CORNER -- the section of the combined model
# library that is CORNER with the kit's mismatch models on (CORNER_mm:
# MC_MM_SWITCH=1 in sky130.lib.spice); stops unless the library has it.
proc cs::kit::mismatch_section {corner} {
    variable corners
    if {$corner ni $corners} {cs::fail "unknown corner '$corner' (the kit has $corners)"}
    set lib [path models]
    set text [cs::read_text $lib "model library"]
    if {![regexp -line "^\\.lib ${corner}_mm\\s*\$" $text]} {
        cs::fail "model library '$lib' has no section ${corner}_mm"
    }
    return ${corner}_mm
}

# cs::kit::device NAME -- the kit's facts for a device short name.
proc cs::kit::device {dev} {
    variable devices
    if {![dict exists $devices $dev]} {
        cs::fail "unknown device '$dev' for kit $cs::kit::name"
    }
    return [dict get $devices $dev]
}

# cs::kit::res_length DEV SQUARES -- drawn length (um) of a poly resistor of SQUARES squares.
proc cs::kit::res_length {dev squares} {
    set d [device $dev]
    if {[dict get $d class] ne "res"} {cs::fail "device '$dev' is not a resistor"}
    return [format %.2f [expr {$squares * [dict get $d w]}]]
}

# cs::kit::has_device NAME -- whether the kit has a device of short name NAME.
proc cs::kit::has_device {dev} {
    variable devices
    return [dict exists $devices $dev]
}

# cs::kit::grid -- the drawing grid (um) of the kit's device generators:
# W/nf and L of a MOS and a resistor's length fall on it.
proc cs::kit::grid {} {
    return 0.01
}

# cs::kit::on_grid UM -- whether UM lies on the kit's grid (within 1e-9 um,
# so that the schematic's size is the one drawn).
proc cs::kit::on_grid {um} {
    set g [grid]
    return [expr {abs($um - round($um / $g) * $g) <= 1e-9}]
}

# cs::kit::mos_inner MODEL -- the name of the one MOS inside the kit's model
# subcircuit MODEL (sky130: m<model>), for operating-point probes such as
# @m.xdut.x1.msky130_fd_pr__nfet_01v8[gm] on a schematic netlist.
proc cs::kit::mos_inner {model} {
    return m$model
}

# cs::kit::spiceinit -- the .spiceinit that an ngspice run folder needs for
# sky130: BSIM nf-vs-W compatibility (hsa) and no model check on load.
proc cs::kit::spiceinit {} {
    return "set ngbehavior=hsa\nset ng_nomodcheck\n"
}

# cs::kit::magic_generator DEV WHAT -- the Magic Tcl proc of the kit's device
# generator for DEV's Magic name: WHAT is draw, defaults or check (the proc
# that clamps out-of-bounds parameters and returns them).
proc cs::kit::magic_generator {magicname what} {
    if {$what ni {draw defaults check}} {
        cs::fail "unknown Magic generator proc '$what' (draw, defaults or check)"
    }
    return ::sky130::${magicname}_$what
}

# cs::kit::magic_library -- the library property of generator cells.
proc cs::kit::magic_library {} {
    return sky130
}

# cs::kit::res_lvs_format DEV -- an xschem lvs_format for a poly resistor of
# the kit (its symbols print mult= and have no lvs_format): m= only.
proc cs::kit::res_lvs_format {dev} {
    return "@spiceprefix@name @pinlist [dict get [device $dev] model] L=@L m=@mult"
}

# cs::kit::mos_junctions DEV W L NF -- the source and drain junctions of a
# MOS of total width W (um) in NF fingers of length L, as the kit's Magic
# generator draws it with draw.tcl's parameters: a dict ad as pd ps (um^2,
# um). The generator draws NF + 1 contact columns of width W/NF; the sources
# are the even columns from the left, the drains the odd ones (draw.tcl's
# mos_pins); each column counts with its area and its whole perimeter, gate
# edges included, as Magic's extraction gives them (it splits an inner
# column between its two fingers; the sums are these).
# Column length: the kit's xschem symbols take 0.29 um. The generator draws
# 0.29 um too, except with NF > 1 and L under its min_effl 0.185 um (the
# 1.8 V devices): it stretches the finger pitch as for L = 0.19 um (its half,
# 0.0925, on Magic's 0.005 um grid), so the end columns are
# 0.29 + (0.19 - L)/2 and the inner ones 0.29 + (0.19 - L): 0.31 and
# 0.33 um at L = 0.15. Measured 2026-12-19 on 170 generator cells drawn
# with draw.tcl's parameters in two Magic runs (nfet_01v8, nfet_01v8_lvt,
# pfet_01v8, pfet_01v8_hvt at W/nf 0.42 to 4, L 0.15 to 0.5, nf 1 to 4;
# pfet_01v8_lvt at L 0.35; nfet_03v3_nvt at L 0.5), and on the comparator's
# devices in `signoff extract signoff/stage.toml comparator`.
# Numbers are fixed-point, at most 5 decimals, no trailing zeros.
proc cs::kit::mos_junctions {dev w l nf} {
    set d [device $dev]
    if {[dict get $d class] ne "mos"} {cs::fail "device '$dev' is not a MOS"}
    set wf [expr {double($w) / $nf}]
    set col 0.29
    set end $col
    set inner $col
    # Magic name -> {min_effl, the length the pitch is stretched to}; the
    # generator has no min_effl for the others
    set stretch [dict create sky130_fd_pr__nfet_01v8 {0.185 0.19} sky130_fd_pr__nfet_01v8_lvt {0.185 0.19} \
        sky130_fd_pr__pfet_01v8 {0.185 0.19} sky130_fd_pr__pfet_01v8_hvt {0.185 0.19} \
        sky130_fd_pr__pfet_01v8_lvt {0.185 0.19}]
    set magic [dict get $d magic]
    if {$nf > 1 && [dict exists $stretch $magic]} {
        lassign [dict get $stretch $magic] min_effl leff
        if {$l < $min_effl} {
            set end [expr {$col + ($leff - $l) / 2.0}]
            set inner [expr {$col + ($leff - $l)}]
        }
    }
    # columns 0 .. nf: 0 and nf are the ends; sources even, drains odd
    set a [dict create s 0.0 d 0.0]
    set p [dict create s 0.0 d 0.0]
    for {set k 0} {$k <= $nf} {incr k} {
        set c [expr {$k == 0 || $k == $nf ? $end : $inner}]
        set sd [expr {$k % 2 == 0 ? "s" : "d"}]
        dict set a $sd [expr {[dict get $a $sd] + $c * $wf}]
        dict set p $sd [expr {[dict get $p $sd] + 2.0 * ($c + $wf)}]
    }
    set out [dict create]
    foreach {key v} [list ad [dict get $a d] as [dict get $a s] pd [dict get $p d] ps [dict get $p s]] {
        set s [format %.5f $v]
        set s [string trimright [string trimright $s 0] .]
        dict set out $key $s
    }
    return $out
}
