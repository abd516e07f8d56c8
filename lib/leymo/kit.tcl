# Kit facts: devices, model libraries, layout rules of thumb

namespace eval leymo::kit {
    variable facts [dict create \
        sky130 [dict create \
            signoff_kit sky130 \
            vdd 1.8 \
            nmos sky130_fd_pr__nfet_01v8 \
            pmos sky130_fd_pr__pfet_01v8 \
            mim sky130_fd_pr__cap_mim_m3_1 \
            lmin 0.15 \
            wmin 0.42 \
            mim_min_side 2.0 \
            device_grid 0.005 \
            mim_pitch_extra 1.27 \
            device_area_factor 2.4 \
            ring_width 1.2 \
            units um] \
        sg13g2 [dict create \
            signoff_kit ihp-sg13g2 \
            vdd 1.2 \
            nmos sg13_lv_nmos \
            pmos sg13_lv_pmos \
            mim cap_cmim \
            lmin 0.13 \
            wmin 0.15 \
            mim_min_side 1.14 \
            device_grid 0.01 \
            mim_pitch_extra 1.6 \
            device_area_factor 3.0 \
            ring_width 1.2 \
            units m]]
}

proc leymo::kit::names {} {
    variable facts
    return [lsort [dict keys $facts]]
}

proc leymo::kit::check {kit} {
    variable facts
    if {![dict exists $facts $kit]} {
        error "kit: unknown kit '$kit' (known: [join [names] {, }])"
    }
    return $kit
}

proc leymo::kit::get {kit key} {
    variable facts
    check $kit
    return [dict get $facts $kit $key]
}

proc leymo::kit::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

# Device names in a netlist, and the scaling of W and L
proc leymo::kit::device_card {kit kind name pins width length {multiplier 1}} {
    set model [get $kit $kind]
    set size [format_size $kit $width $length]
    set line "X$name [join $pins] $model $size"
    # sky130 models take no diffusion from the width, so give the symbols' 0.29 um diffusions
    if {$kit eq "sky130"} {
        append line [format " ad=%g as=%g pd=%g ps=%g" \
            [expr {$width * 0.29}] [expr {$width * 0.29}] \
            [expr {2.0 * ($width + 0.29)}] [expr {2.0 * ($width + 0.29)}]]
    }
    if {$multiplier != 1} {
        append line " m=$multiplier"
    }
    return $line
}

proc leymo::kit::format_size {kit width length} {
    if {[get $kit units] eq "m"} {
        return [format "W=%gu L=%gu" $width $length]
    }
    return [format "W=%g L=%g" $width $length]
}

proc leymo::kit::mim_card {kit name top bottom width length {multiplier 1}} {
    set model [get $kit mim]
    if {[get $kit units] eq "m"} {
        set line [format "X%s %s %s %s w=%gu l=%gu" $name $top $bottom $model $width $length]
    } else {
        set line [format "X%s %s %s %s W=%g L=%g" $name $top $bottom $model $width $length]
    }
    if {$multiplier != 1} {
        append line " m=$multiplier"
    }
    return $line
}

# Model lines for one corner; process is tt, ff or ss, and passives is typ, low or high
proc leymo::kit::model_lines {kit process {passives typ}} {
    check $kit
    set root [pdk_root]
    if {$process ni {tt ff ss}} {
        error "kit: unknown process corner '$process'"
    }
    if {$kit eq "sky130"} {
        set folder $root/sky130A/libs.tech/combined
        set lines [list ".lib $folder/sky130.lib.spice $process"]
        # The combined library pairs every process section with nominal passives, so the MIM corner is loaded on top.
        if {$passives ne "typ"} {
            lappend lines ".include $folder/continuous/parameters_cap_$passives.spice"
        }
        return $lines
    }
    set folder $root/ihp-sg13g2/libs.tech/ngspice/models
    set capacitor [dict get {typ cap_typ low cap_bcs high cap_wcs} $passives]
    return [list \
        ".lib $folder/cornerMOSlv.lib mos_$process" \
        ".lib $folder/cornerCAP.lib $capacitor"]
}

# ngspice start-up lines that the kit needs
proc leymo::kit::spiceinit_lines {kit} {
    check $kit
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    if {$kit eq "sky130"} {
        lappend lines "set ngbehavior=hsa"
    } else {
        foreach file [lsort [glob -nocomplain [pdk_root]/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] {
            lappend lines "osdi '$file'"
        }
    }
    return $lines
}

# The three locked corners, from the limits file
proc leymo::kit::corner_passives {kit corner} {
    if {[dict exists $corner cap]} {
        set cap [dict get $corner cap]
        return [dict get {low low high high bcs low wcs high typ typ} $cap]
    }
    return typ
}

# Options and kits of a check's command line, as {options kits}; options holds the defaults
proc leymo::kit::command_line {check defaults arguments} {
    set options $defaults
    set kits {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        set name [string range $option 2 end]
        if {[string match --* $option] && [dict exists $defaults $name]} {
            if {![llength $arguments]} {
                error "$check: option '$option' has no value"
            }
            set arguments [lassign $arguments value]
            dict set options $name $value
        } elseif {[string match -* $option]} {
            error "$check: unknown option '$option' (known: [join [lmap known [dict keys $defaults] {string cat -- $known}] {, }])"
        } else {
            lappend kits $option
        }
    }
    if {![llength $kits]} {
        set kits [names]
    }
    foreach kit $kits {
        if {$kit ni [names]} {
            error "$check: unknown kit '$kit' (known: [join [names] {, }])"
        }
    }
    return [list $options $kits]
}
