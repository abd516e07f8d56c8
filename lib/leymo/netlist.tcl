# Schematic netlists of the sampling head and its follower

namespace eval leymo::netlist {
    variable head_ports {VIN VBIAS VCLAMP IBIAS SCLK VOUT VDD VSS}
    variable amp_ports {IN IBIAS OUT VDD VSS}
}

# Element records: {name kind pins width length multiplier}. Kind is nmos, pmos
# or mim; MOS pins are drain gate source bulk, MIM pins are top and bottom.
proc leymo::netlist::element {name kind pins width length {multiplier 1}} {
    return [dict create name $name kind $kind pins $pins width $width length $length multiplier $multiplier]
}

proc leymo::netlist::transmission_gate {name left right on off sizes} {
    lassign $sizes width_n width_p length
    return [list \
        [element ${name}n nmos [list $left $on $right VSS] $width_n $length] \
        [element ${name}p pmos [list $left $off $right VDD] $width_p $length]]
}

proc leymo::netlist::inverter {name in out width_n width_p length} {
    return [list \
        [element ${name}n nmos [list $out $in VSS VSS] $width_n $length] \
        [element ${name}p pmos [list $out $in VDD VDD] $width_p $length]]
}

proc leymo::netlist::nand {name a b out width_n width_p length} {
    return [list \
        [element ${name}na nmos [list $out $a ${name}_x VSS] $width_n $length] \
        [element ${name}nb nmos [list ${name}_x $b VSS VSS] $width_n $length] \
        [element ${name}pa pmos [list $out $a VDD VDD] $width_p $length] \
        [element ${name}pb pmos [list $out $b VDD VDD] $width_p $length]]
}

# Device that lifts the bottom plate: an NMOS on the boosted gate follows its reference (VIN for
# the track bootstrap). The share bootstrap's reference is VDD, where such an NMOS stops a threshold
# and its body effect short (QS reached only 1.5 V on the extracted SKY130 head), so a PMOS on the
# off-phase net lifts it all the way.
proc leymo::netlist::lift_element {prefix sizes lift bottom gate reference off} {
    if {$lift eq "inverter"} {
        return [element ${prefix}I pmos [list $bottom $off VDD VDD] {*}[dict get $sizes input]]
    }
    return [element ${prefix}I nmos [list $bottom $gate $reference VSS] {*}[dict get $sizes input]]
}

# Bootstrapped gate drive: in the off phase the capacitor's top plate is charged to VDD and its bottom
# plate held at VSS; in the on phase the bottom plate follows the reference and the top plate drives the
# gate. The pull-down is cascoded by a device with its gate on VDD. The bottom plate is released by its
# own phase net (clear), so that it is not pulled down while MBI still ties it to the reference. Where
# the top plate falls below VDD in the on phase (a reference below VSS), a second precharge device in a
# VDD well, on the on phase, keeps VDD from charging it through the first (guard).
proc leymo::netlist::bootstrap {prefix sizes reference gate top bottom hold cascode on off clear guard {lift follower}} {
    set elements {}
    if {$guard} {
        lappend elements \
            [element ${prefix}P pmos [list $top $gate ${prefix}_v $top] {*}[dict get $sizes charge_p]] \
            [element ${prefix}PT pmos [list ${prefix}_v $on VDD VDD] {*}[dict get $sizes charge_p]]
    } else {
        lappend elements [element ${prefix}P pmos [list $top $gate VDD $top] {*}[dict get $sizes charge_p]]
    }
    lappend elements \
        [element ${prefix}Q nmos [list $bottom $clear VSS VSS] {*}[dict get $sizes bottom]] \
        [lift_element $prefix $sizes $lift $bottom $gate $reference $off] \
        [element ${prefix}T pmos [list $gate $hold $top $top] {*}[dict get $sizes top]] \
        [element ${prefix}H1 nmos [list $hold $gate $bottom VSS] {*}[dict get $sizes hold]] \
        [element ${prefix}H2 nmos [list $hold $on $bottom VSS] {*}[dict get $sizes start]] \
        [element ${prefix}HP pmos [list $hold $on VDD $top] {*}[dict get $sizes release]] \
        [element ${prefix}D1 nmos [list $gate VDD $cascode VSS] {*}[dict get $sizes pull]] \
        [element ${prefix}D2 nmos [list $cascode $off VSS VSS] {*}[dict get $sizes pull]]
    return $elements
}

# Every element of sampling_head, head_amp aside
proc leymo::netlist::head_elements {design} {
    set lmin [leymo::kit::get [dict get $design kit] lmin]
    set elements {}

    # input switches
    set width [dict get $design s1_width]
    set length [dict get $design s1_length]
    lappend elements [element S1a nmos {VIN G M VSS} $width $length]
    lappend elements [element S1b nmos {M G A VSS} $width $length]

    # transmission gates
    set gates [dict get $design gates]
    lappend elements {*}[transmission_gate S6 N VCLAMP TRK TRKB [dict get $gates S6]]
    lappend elements {*}[transmission_gate S3 B VBIAS TRK TRKB [dict get $gates S3]]

    # share switches on the boosted share gate GS; S5 and S2a have no PMOS, which would leak from VIN
    # above VDD in track
    lassign [dict get $gates S5] width_n width_p length
    lappend elements [element S5n nmos {M GS VCLAMP VSS} $width_n $length]
    lassign [dict get $gates S2a] width_n width_p length
    lappend elements [element S2an nmos {A GS N VSS} $width_n $length]
    lappend elements {*}[transmission_gate S2b N B GS SHRB [dict get $gates S2b]]
    lappend elements {*}[transmission_gate S4 B C GS SHRB [dict get $gates S4]]

    # capacitors
    set unit [dict get $design unit_side]
    lappend elements [element C1 mim {A VSS} $unit $unit [dict get $design c1_units]]
    lappend elements [element C2 mim {B VSS} $unit $unit [dict get $design c2_units]]
    if {[dict exists $design c3_mos]} {
        lappend elements [element C3 nmos {VSS C VSS VSS} {*}[dict get $design c3_mos]]
    } else {
        lappend elements [element C3 mim {C VSS} {*}[dict get $design c3_plate]]
    }

    # bootstraps: S1's gate G follows VIN in track, the share gate GS sits near 2 VDD in share, so
    # that the share switches conduct up to the top of the window
    # bootstrap capacitors are PMOS in inversion in a well of their own on the top plate, so that the
    # well's junction loads the top plate and the bottom plate carries only the gate
    lappend elements [element Cb pmos {P Q P P} {*}[dict get $design cb_mos]]
    lappend elements {*}[bootstrap MB [dict get $design bootstrap] VIN G P Q H X TRK TRKB TRKB 0]
    lappend elements [element Cs pmos {PS QS PS PS} {*}[dict get $design cs_mos]]
    lappend elements {*}[bootstrap MS [dict get $design share_bootstrap] VDD GS PS QS HS XS SHR SHRB SHRB 0 inverter]

    # phase generator
    set logic [dict get $design logic]
    lappend elements {*}[inverter PI SCLK SCLKB {*}[dict get $logic PI] $lmin]
    lappend elements {*}[inverter PD SCLKB SCLKD {*}[dict get $logic PD] $lmin]
    lappend elements {*}[nand PNT SCLKD SHRB T0 {*}[dict get $logic PNT] $lmin]
    lappend elements {*}[inverter PT1 T0 TRK {*}[dict get $logic PT1] $lmin]
    lappend elements {*}[inverter PT2 TRK TRKB {*}[dict get $logic PT2] $lmin]
    lappend elements {*}[nand PNS SCLKB TRKB S0 {*}[dict get $logic PNS] $lmin]
    lappend elements {*}[inverter PS1 S0 SHR {*}[dict get $logic PS1] $lmin]
    lappend elements {*}[inverter PS2 SHR SHRB {*}[dict get $logic PS2] $lmin]
    return $elements
}

proc leymo::netlist::amp_elements {design} {
    set amp [dict get $design amp]
    return [list \
        [element MF nmos {VDD IN OUT VSS} [dict get $amp follower_finger] [dict get $amp follower_length] [dict get $amp follower_fingers]] \
        [element MR nmos {IBIAS IBIAS VSS VSS} [dict get $amp mirror_width] [dict get $amp mirror_length]] \
        [element MS nmos {OUT IBIAS VSS VSS} [dict get $amp mirror_width] [dict get $amp mirror_length] [dict get $amp sink_ratio]]]
}

proc leymo::netlist::card {kit element} {
    dict with element {
        if {$kind eq "mim"} {
            return [leymo::kit::mim_card $kit $name {*}$pins $width $length $multiplier]
        }
        return [leymo::kit::device_card $kit $kind $name $pins $width $length $multiplier]
    }
}

proc leymo::netlist::subcircuit {kit name ports elements {extra {}}} {
    set lines [list ".subckt $name [join $ports]"]
    foreach element $elements {
        lappend lines [card $kit $element]
    }
    lappend lines {*}$extra
    lappend lines ".ends $name"
    return [join $lines \n]
}

proc leymo::netlist::head_text {design} {
    variable head_ports
    variable amp_ports
    set kit [dict get $design kit]
    set amp "Xamp C IBIAS VOUT VDD VSS head_amp"
    return [subcircuit $kit sampling_head $head_ports [head_elements $design] [list $amp]]
}

proc leymo::netlist::amp_text {design} {
    variable amp_ports
    return [subcircuit [dict get $design kit] head_amp $amp_ports [amp_elements $design]]
}

proc leymo::netlist::write_all {design folder} {
    set kit [dict get $design kit]
    file mkdir $folder
    set header "* Generated by bin/leymo netlist $kit; do not edit"
    write_file [file join $folder sampling_head.spice] "$header\n* Sampling head, [string toupper $kit] at [dict get $design vdd] V\n\n[head_text $design]\n"
    write_file [file join $folder head_amp.spice] "$header\n* Source follower and its current sink\n\n[amp_text $design]\n"
}

proc leymo::netlist::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
