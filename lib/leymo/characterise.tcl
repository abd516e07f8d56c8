# Device tables from short ngspice runs on the kit's models

namespace eval leymo::characterise {
    variable corners {tt ff_hot ss_cold}

    # Test devices and sweeps
    variable width 5.0
    variable levels 13
    variable follower_steps 240
    variable follower_every 10
    variable moscap_side 5.0
    variable mim_sides {10.0 20.0}
    variable mim_pair_side 10.0
    variable samples 40
    variable seed 11
    variable step_v 0.001
    variable ac_hz 1e6
    variable vth_density 1e-7
    variable ron_ceiling 1e15
    variable vth_vds 0.01
    variable vth_step 0.02
    variable vth_top 1.5

    # Source and drain extent of a schematic device, for kits whose models take no default
    variable diffusion {sky130 0.29}

    variable fact_names {
        cgate_ff_um moscap_ff_um2 pmoscap_ff_um2 idsat_nmos_ua_um idsat_pmos_ua_um boost_drive_v
        follower_gain_peak follower_window_low_v follower_window_high_v
        follower_sink_ua follower_gm_us follower_gmb_us follower_vth_sigma_mv
        leak_tg_a_um_low leak_tg_a_um_high leak_nmos_a_um_low leak_nmos_a_um_high
        leak_nmos_long_a_um_low leak_nmos_long_a_um_high
        mim_area_ff_um2 mim_perimeter_ff_um mim_match_pct_um
    }
    variable table_names {
        ron_boost_ohm_um ron_tg_ohm_um cj_nmos_ff_um cj_pmos_ff_um follower_vout_v
        vth_nmos_v ron_pmos_ohm_um isat_boost_ua_um
    }
    variable edge_names {follower_window_low_v follower_window_high_v}
    variable edge_kinds {shoulder cap}

    variable pipes
    variable running 0
}

# Netlist helpers

proc leymo::characterise::device {kit kind name pins width length {fingers 1} {multiplier 1}} {
    variable diffusion
    set line [leymo::kit::device_card $kit $kind $name $pins $width $length $multiplier]
    if {[dict exists $diffusion $kit]} {
        # The card gives a full-width diffusion, which goes, so that the line carries the finger-aware
        # set alone. Where a line had both, ngspice took the later one, which is this set.
        regsub { ad=\S+ as=\S+ pd=\S+ ps=\S+} $line "" line
        set extent [dict get $diffusion $kit]
        set finger [expr {double($width) / $fingers}]
        set drains [expr {($fingers + 1) / 2}]
        set sources [expr {($fingers + 2) / 2}]
        append line [format " nf=%d ad=%g as=%g pd=%g ps=%g" $fingers \
            [expr {$drains * $finger * $extent}] [expr {$sources * $finger * $extent}] \
            [expr {2 * $drains * ($finger + $extent)}] [expr {2 * $sources * ($finger + $extent)}]]
    } elseif {$fingers > 1} {
        append line " ng=$fingers"
    }
    return $line
}

proc leymo::characterise::mismatch_model_lines {kit} {
    set root [leymo::kit::pdk_root]
    if {$kit eq "sky130"} {
        return [list ".lib $root/sky130A/libs.tech/combined/sky130.lib.spice tt_mm"]
    }
    set folder $root/ihp-sg13g2/libs.tech/ngspice/models
    return [list \
        ".lib $folder/cornerMOSlv.lib mos_tt_mismatch" \
        ".lib $folder/cornerCAP.lib cap_typ_mismatch"]
}

proc leymo::characterise::levels {low high count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {round(1e9 * ($low + ($high - $low) * $index / ($count - 1.0))) / 1e9}]
    }
    return $values
}

# Corner deck

proc leymo::characterise::corner_deck {kit corner design limits} {
    variable width
    variable levels
    variable follower_steps
    variable moscap_side
    variable mim_sides
    variable ac_hz
    variable step_v
    variable vth_density
    variable vth_vds
    variable vth_step
    variable vth_top

    set vdd [dict get $corner vdd]
    set lmin [leymo::kit::get $kit lmin]
    set low [dict get $limits span_low]
    set high [dict get $limits span_high]
    set boost [expr {[dict get $design boost_fraction] * $vdd}]
    set half [expr {$step_v / 2}]
    set far [expr {0.75 * $vdd}]
    set process [dict get $corner process]
    set passives [leymo::kit::corner_passives $kit $corner]

    set lines [list "* leymo characterise $kit [dict get $corner name]"]
    lappend lines {*}[leymo::kit::model_lines $kit $process $passives]

    # ngspice puts gmin across every junction, where the default would swamp the reverse leakage at ss_cold.
    lappend lines ".options gmin=1e-18" ".temp [dict get $corner temp]" "" "Vdd vdd 0 DC $vdd"

    # boosted switch
    lappend lines "" "Vbst bin 0 DC 0" \
        "Ebd bd1 0 bin 0 1" "Vbd bd bd1 DC 0.005" \
        "Ebs bs1 0 bin 0 1" "Vbs bs bs1 DC -0.005" \
        "Ebg bg1 0 bin 0 1" "Vbg bg bg1 DC $boost" \
        [device $kit nmos bst {bd bg bs 0} $width [dict get $design switch_length]]

    # the same device in saturation, drain half a supply above its source
    lappend lines "Ebsd bsd1 0 bin 0 1" "Vbsd bsd bsd1 DC [expr {$vdd / 2.0}]" \
        "Ebss bss1 0 bin 0 1" "Vbss bss bss1 DC 0" \
        "Ebsg bsg1 0 bin 0 1" "Vbsg bsg bsg1 DC $boost" \
        [device $kit nmos bsat {bsd bsg bss 0} $width [dict get $design switch_length]]

    # saturation current of plain devices at full drive
    lappend lines "Vnsat nsd 0 DC $vdd" [device $kit nmos nsat {nsd vdd 0 0} $width $lmin] \
        "Vpsat psd 0 DC 0" [device $kit pmos psat {psd 0 vdd vdd} $width $lmin]

    # transmission gate
    lappend lines "" "Vtg tin 0 DC 0" \
        "Etd td1 0 tin 0 1" "Vtd td td1 DC 0.005" \
        "Ets ts1 0 tin 0 1" "Vts ts ts1 DC -0.005" \
        [device $kit nmos tgn {td vdd ts 0} $width $lmin] \
        [device $kit pmos tgp {td 0 ts vdd} [expr {2 * $width}] $lmin]

    # PMOS alone on the same sweep
    lappend lines "Epd pd1 0 tin 0 1" "Vpd pd pd1 DC 0.005" \
        "Eps ps1 0 tin 0 1" "Vps ps ps1 DC -0.005" \
        [device $kit pmos ron {pd 0 ps vdd} $width $lmin]

    # threshold device, gate set from its source
    lappend lines "Vvs vs 0 DC 0" "Evd vd1 0 vs 0 1" "Vvd vd vd1 DC $vth_vds" \
        "Evg vg1 0 vs 0 1" "Vvg vg vg1 DC 0" \
        [device $kit nmos vt {vd vg vs 0} $width $lmin]

    # follower with mirrored sink
    set mirror_width [dict get $design mirror_width]
    set mirror_length [dict get $design mirror_length]
    set size [list [dict get $design follower_width] [dict get $design follower_length] \
        [dict get $design follower_fingers]]
    lappend lines "" "Vfi fin 0 DC 0" "Vfa vdd fd DC 0" \
        [device $kit nmos fol {fd fin fout 0} {*}$size] \
        "Vfk fout fk DC 0" \
        [device $kit nmos sink {fk fb 0 0} $mirror_width $mirror_length 1 [dict get $design sink_ratio]] \
        [device $kit nmos mir {fb fb 0 0} $mirror_width $mirror_length] \
        "Ifb vdd fb DC [dict get $design ibias_ua]u" \
        "Cfl fout 0 [dict get $design load_pf]p"

    # follower copies at the same output, gate or bulk moved by one step
    lappend lines "Epin fpin 0 fout 0 1" \
        "Egp gp1 0 fin 0 1" "Vgp gp gp1 DC $half" \
        "Egm gm1 0 fin 0 1" "Vgm gm gm1 DC -$half" \
        "Vbp bp 0 DC $half" "Vbm bm 0 DC -$half" \
        "Vap vdd dgp DC 0" "Vam vdd dgm DC 0" "Vaq vdd dbp DC 0" "Var vdd dbm DC 0" \
        [device $kit nmos fgp {dgp gp fpin 0} {*}$size] \
        [device $kit nmos fgm {dgm gm fpin 0} {*}$size] \
        [device $kit nmos fbp {dbp fin fpin bp} {*}$size] \
        [device $kit nmos fbm {dbm fin fpin bm} {*}$size]

    # off devices for junction capacitance
    lappend lines "" "Vcn cn 0 DC 0 AC 1" \
        [device $kit nmos cjn {cn 0 cn 0} $width $lmin] \
        "Vcp cp 0 DC 0 AC 1" \
        [device $kit pmos cjp {cp vdd cp vdd} $width $lmin]

    # gate and MOS capacitors
    lappend lines "" "Vcg cg 0 DC $vdd AC 1" \
        [device $kit nmos cg {0 cg 0 0} $width $lmin] \
        "Vmc mc 0 DC $vdd AC 1" \
        [device $kit nmos mc {0 mc 0 0} $moscap_side $moscap_side] \
        "Vpc pc 0 DC 0 AC 1" \
        [device $kit pmos pc {vdd pc vdd vdd} $moscap_side $moscap_side]

    # MIM plates
    set index 0
    foreach side $mim_sides {
        incr index
        lappend lines "Vmim$index mim$index 0 DC 0 AC 1" \
            [leymo::kit::mim_card $kit mim$index mim$index 0 $side $side]
    }

    # off switches for leakage
    foreach {end level} [list low $low high $high] {
        lappend lines "" "Vl${end}n ln$end 0 DC $level" "Vl${end}t lt$end 0 DC $level" \
            "Vf${end}n fn$end 0 DC $far" "Vf${end}t ft$end 0 DC $far" \
            [device $kit nmos l${end}n [list ln$end 0 fn$end 0] $width $lmin] \
            [device $kit nmos l${end}tn [list lt$end 0 ft$end 0] $width $lmin] \
            [device $kit pmos l${end}tp [list lt$end vdd ft$end vdd] [expr {2 * $width}] $lmin] \
            "Vf${end}l fl$end 0 DC $far" \
            [device $kit nmos l${end}l [list ln$end 0 fl$end 0] $width [dict get $design s2a_length]]
    }

    # analyses
    set step [expr {($high - $low) / ($levels - 1.0)}]
    lappend lines "" ".control" "op" "echo boost_drive = $boost" \
        "let current = -i(vnsat)" "echo idsat_nmos = \$&current" \
        "let current = i(vpsat)" "echo idsat_pmos = \$&current"
    foreach end {low high} {
        lappend lines "let leak = -i(vf${end}n)" "echo leak_nmos_$end = \$&leak" \
            "let leak = -i(vf${end}t)" "echo leak_tg_$end = \$&leak" \
            "let leak = -i(vf${end}l)" "echo leak_nmos_long_$end = \$&leak"
    }
    lappend lines "dc vbst $low $high $step" \
        "let current = -i(vbd)" "echo boost_vin = \$&v(bin)" "echo boost_current = \$&current" \
        "let current = -i(vbsd)" "echo saturation_current = \$&current" \
        "dc vtg 0 $vdd [expr {$vdd / ($levels - 1.0)}]" \
        "let current = -i(vtd)" "echo tg_vin = \$&v(tin)" "echo tg_current = \$&current" \
        "let current = (i(vps) - i(vpd)) / 2" "echo pmos_vin = \$&v(tin)" "echo pmos_current = \$&current" \
                "dc vfi 0 $vdd [expr {double($vdd) / $follower_steps}]" \
        "let gm = (i(vap) - i(vam)) / $step_v" "let gmb = (i(vaq) - i(var)) / $step_v" \
        "echo follower_vin = \$&v(fin)" "echo follower_vout = \$&v(fout)" \
        "echo follower_sink = \$&i(vfk)" "echo follower_gm = \$&gm" "echo follower_gmb = \$&gmb"
    set moscap_levels [levels [expr {0.55 * $vdd}] $vdd $levels]
    foreach level [levels $low $high $levels] moscap $moscap_levels {
        lappend lines "alter vcn dc = $level" "alter vcp dc = $level" "alter vmc dc = $moscap" \
            "alter vpc dc = [expr {$vdd - $moscap}]" "ac lin 1 $ac_hz $ac_hz" \
            "let cn = -imag(i(vcn)) / (2 * pi * $ac_hz)" "let cp = -imag(i(vcp)) / (2 * pi * $ac_hz)" \
            "let cm = -imag(i(vmc)) / (2 * pi * $ac_hz)" "let cq = -imag(i(vpc)) / (2 * pi * $ac_hz)" \
            "echo cj_nmos = $level \$&cn" "echo cj_pmos = $level \$&cp" "echo moscap = $moscap \$&cm" \
            "echo pmoscap = $moscap \$&cq"
    }
    lappend lines "let cg = -imag(i(vcg)) / (2 * pi * $ac_hz)" "echo cgate = \$&cg"
    set index 0
    foreach side $mim_sides {
        incr index
        lappend lines "let cmim = -imag(i(vmim$index)) / (2 * pi * $ac_hz)" "echo mim = $side \$&cmim"
    }

    # The threshold sweep runs last, to keep it from moving the start points of the AC analyses.
    lappend lines "dc vvg 0 [expr {$vth_top * $vdd}] $vth_step vvs 0 $vdd [expr {$vdd / ($levels - 1.0)}]" \
        "let vgs = v(vg) - v(vs)" "let current = -i(vvd)" \
        "echo vth_vin = \$&v(vs)" "echo vth_vgs = \$&vgs" "echo vth_current = \$&current"
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Mismatch deck: follower threshold spread and MIM pairs at tt

proc leymo::characterise::mismatch_deck {kit corner design current} {
    variable samples
    variable mim_pair_side
    variable ac_hz
    variable seed

    set size [list [dict get $design follower_width] [dict get $design follower_length] \
        [dict get $design follower_fingers]]

    # The seed works only as a deck option, ngspice ignores it in .spiceinit.
    set lines [list "* leymo characterise $kit mismatch" ".options seed=$seed"]
    lappend lines {*}[mismatch_model_lines $kit]
    lappend lines ".temp [dict get $corner temp]" "" "Vdd vdd 0 DC [dict get $corner vdd]"
    for {set index 1} {$index <= $samples} {incr index} {
        lappend lines [device $kit nmos f$index [list g$index g$index 0 0] {*}$size] \
            "I$index vdd g$index DC $current" \
            "Va$index a$index 0 DC 0 AC 1" "Vb$index b$index 0 DC 0 AC 1" \
            [leymo::kit::mim_card $kit ma$index a$index 0 $mim_pair_side $mim_pair_side] \
            [leymo::kit::mim_card $kit mb$index b$index 0 $mim_pair_side $mim_pair_side]
    }
    lappend lines "" ".control" "op"
    for {set index 1} {$index <= $samples} {incr index} {
        lappend lines "echo vgs = \$&v(g$index)"
    }
    lappend lines "ac lin 1 $ac_hz $ac_hz"
    for {set index 1} {$index <= $samples} {incr index} {
        lappend lines \
            "let ca = -imag(i(va$index)) / (2 * pi * $ac_hz)" \
            "let cb = -imag(i(vb$index)) / (2 * pi * $ac_hz)" \
            "echo mim_pair = \$&ca \$&cb"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Runs

proc leymo::characterise::prepare {folder kit deck} {
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] [join [leymo::kit::spiceinit_lines $kit] \n]\n
    write_text [file join $folder deck.spice] $deck
    return $folder
}

proc leymo::characterise::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc leymo::characterise::collect {pipe} {
    variable pipes
    variable running
    append pipes($pipe,output) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set pipes($pipe,status) [catch {close $pipe} pipes($pipe,message)]
    incr running -1
}

# Runs every folder's deck, two at a time, and returns their outputs in order
proc leymo::characterise::run_decks {folders} {
    variable pipes
    variable running
    set outputs {}
    set problem ""
    foreach {first second} $folders {
        set batch {}
        foreach folder [list $first $second] {
            if {$folder eq ""} {
                continue
            }
            set saved [pwd]
            set had [info exists ::env(SPICE_USERINIT_DIR)]
            if {$had} {
                set previous $::env(SPICE_USERINIT_DIR)
            }
            set ::env(SPICE_USERINIT_DIR) $folder
            cd $folder
            set failed [catch {open |[list ngspice -b deck.spice 2> errors.log] r} pipe]
            cd $saved
            if {$had} {
                set ::env(SPICE_USERINIT_DIR) $previous
            } else {
                unset ::env(SPICE_USERINIT_DIR)
            }
            if {$failed} {
                set problem "characterise: cannot start ngspice in $folder: $pipe"
                break
            }
            set pipes($pipe,output) ""
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list leymo::characterise::collect $pipe]
            incr running
            lappend batch $pipe $folder
        }
        while {$running > 0} {
            vwait leymo::characterise::running
        }
        if {$problem ne ""} {
            foreach {pipe folder} $batch {
                array unset pipes $pipe,*
            }
            error $problem
        }
        foreach {pipe folder} $batch {
            set output $pipes($pipe,output)
            set status $pipes($pipe,status)
            set message $pipes($pipe,message)
            array unset pipes $pipe,*
            write_text [file join $folder output.log] $output
            if {$status} {
                set reason [lindex [split $message \n] 0]
                set log [file join $folder errors.log]
                if {[file readable $log]} {
                    set handle [open $log]
                    set lines [split [string trim [read $handle]] \n]
                    close $handle
                    if {[llength $lines]} {
                        set reason [lindex $lines end]
                    }
                }
                error "characterise: ngspice failed in $folder: $reason"
            }
            lappend outputs $output
        }
    }
    return $outputs
}

# Output lines 'name = values', each name with the list of its lines
proc leymo::characterise::parse {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {![regexp {^([a-z_]+) = (.*)$} [string trim $line] -> name values]} {
            continue
        }
        set values [string trim $values {" }]
        foreach value $values {
            if {![finite $value]} {
                error "characterise: value '$value' of $name is not a number"
            }
        }
        dict lappend result $name $values
    }
    return $result
}

proc leymo::characterise::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

proc leymo::characterise::single {output name {count 1}} {
    if {![dict exists $output $name]} {
        error "characterise: no '$name' in the ngspice output"
    }
    set lines [dict get $output $name]
    if {[llength $lines] != 1} {
        error "characterise: '$name' printed [llength $lines] times"
    }
    set values [lindex $lines 0]
    if {$count ne "" && [llength $values] != $count} {
        error "characterise: '$name' has [llength $values] values, expected $count"
    }
    return $values
}

proc leymo::characterise::rows {output name count} {
    if {![dict exists $output $name]} {
        error "characterise: no '$name' in the ngspice output"
    }
    set lines [dict get $output $name]
    if {[llength $lines] != $count} {
        error "characterise: '$name' printed [llength $lines] times, expected $count"
    }
    foreach line $lines {
        if {[llength $line] != 2} {
            error "characterise: '$name' line '$line' is not a level and a value"
        }
    }
    return $lines
}

# Gain window: the range around the peak where the slope stays at or above fraction of it. The
# top edge is capped at top, the supply, which is the sweep's last point unless given. Each edge
# comes back with its kind, a measured shoulder or the cap. An edge that would sit at a sweep end
# other than the supply has not been measured, so it fails.
proc leymo::characterise::window {xs ys fraction {top ""}} {
    set count [llength $xs]
    if {$count < 3 || [llength $ys] != $count} {
        error "characterise: window needs at least three points of x and y"
    }
    foreach value [concat $xs $ys $fraction $top] {
        if {![finite $value]} {
            error "characterise: window: sweep value '$value' is not a number"
        }
    }
    if {$top eq ""} {
        set top [lindex $xs end]
    }
    set gains {}
    for {set index 0} {$index < $count} {incr index} {
        set before [expr {max(0, $index - 1)}]
        set after [expr {min($count - 1, $index + 1)}]
        set run [expr {[lindex $xs $after] - [lindex $xs $before]}]
        if {$run <= 0} {
            error "characterise: window needs x rising"
        }
        lappend gains [expr {([lindex $ys $after] - [lindex $ys $before]) / $run}]
    }
    set peak_index 0
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $gains $index] > [lindex $gains $peak_index]} {
            set peak_index $index
        }
    }
    set peak [lindex $gains $peak_index]
    if {$peak <= 0} {
        error "characterise: window has no rising part"
    }
    set limit [expr {$fraction * $peak}]

    # low edge
    set low ""
    for {set index $peak_index} {$index > 0} {incr index -1} {
        if {[lindex $gains [expr {$index - 1}]] < $limit} {
            set low [crossing $xs $gains [expr {$index - 1}] $index $limit]
            break
        }
    }
    if {$low eq ""} {
        error [format "characterise: window: the gain stays at or above %g of its peak down to the sweep start at %.7g V, so the low edge is not measured" \
            $fraction [lindex $xs 0]]
    }

    # high edge, capped at the supply
    set high ""
    for {set index $peak_index} {$index < $count - 1} {incr index} {
        if {[lindex $gains [expr {$index + 1}]] < $limit} {
            set high [crossing $xs $gains $index [expr {$index + 1}] $limit]
            break
        }
    }
    set tolerance [expr {1e-6 * max(1.0, abs($top))}]
    if {$high eq "" && [lindex $xs end] < $top - $tolerance} {
        error [format "characterise: window: the gain stays at or above %g of its peak up to the sweep end at %.7g V, short of VDD at %.7g V" \
            $fraction [lindex $xs end] $top]
    }
    if {$high eq "" || $high >= $top} {
        return [list $peak $low [expr {double($top)}] shoulder cap]
    }
    return [list $peak $low $high shoulder shoulder]
}

proc leymo::characterise::crossing {xs ys first second level} {
    set x0 [lindex $xs $first]
    set x1 [lindex $xs $second]
    set y0 [lindex $ys $first]
    set y1 [lindex $ys $second]
    return [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
}

proc leymo::characterise::interpolate {xs ys x} {
    set pairs {}
    foreach a $xs b $ys {
        lappend pairs $a $b
    }
    return [lookup [dict create table [dict create curve [dict create any $pairs]]] curve any $x]
}

proc leymo::characterise::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "characterise: sigma needs two values or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Area and edge density from two square plates of side a and b
proc leymo::characterise::mim_fit {side_a cap_a side_b cap_b} {
    set area_a [expr {$side_a * $side_a}]
    set area_b [expr {$side_b * $side_b}]
    set edge_a [expr {4.0 * $side_a}]
    set edge_b [expr {4.0 * $side_b}]
    set determinant [expr {$area_a * $edge_b - $area_b * $edge_a}]
    if {$determinant == 0} {
        error "characterise: MIM plates need two different sizes"
    }
    set area [expr {($cap_a * $edge_b - $cap_b * $edge_a) / $determinant}]
    set edge [expr {($area_a * $cap_b - $area_b * $cap_a) / $determinant}]
    return [list $area $edge]
}

# Corner figures

proc leymo::characterise::measure_corner {output limits vdd lmin} {
    variable width
    variable vth_density
    variable ron_ceiling
    variable levels
    variable follower_steps
    variable follower_every
    variable moscap_side
    variable mim_sides

    set facts [dict create]
    set tables [dict create]
    set edges [dict create]

    # on-resistance
    set spans [list [dict get $limits span_low] [dict get $limits span_high] 0 $vdd 0 $vdd]
    foreach {name prefix ceiling} [list ron_boost_ohm_um boost "" ron_tg_ohm_um tg "" \
            ron_pmos_ohm_um pmos $ron_ceiling] {low high} $spans {
        dict set tables $name [resistances $name [levels $low $high $levels] \
            [single $output ${prefix}_vin $levels] [single $output ${prefix}_current $levels] $ceiling]
    }

    # threshold with body effect
    dict set tables vth_nmos_v [thresholds [levels 0 $vdd $levels] \
        [single $output vth_vin ""] [single $output vth_vgs ""] [single $output vth_current ""] \
        [expr {$vth_density * $width / $lmin}]]

    # junction capacitance of one diffusion
    foreach {name key} {cj_nmos_ff_um cj_nmos cj_pmos_ff_um cj_pmos} {
        set pairs {}
        foreach row [rows $output $key $levels] {
            lassign $row level capacitance
            lappend pairs $level [expr {$capacitance * 1e15 / 2 / $width}]
        }
        dict set tables $name $pairs
    }

    set capacitance [single $output cgate]
    dict set facts cgate_ff_um [expr {$capacitance * 1e15 / $width}]
    set densities [lmap row [rows $output moscap $levels] {
        expr {[lindex $row 1] * 1e15 / ($moscap_side * $moscap_side)}
    }]
    dict set facts moscap_ff_um2 [tcl::mathfunc::min {*}$densities]
    # bootstrap capacitors hold nearly a full supply, so only the top of the sweep counts
    set densities {}
    foreach row [rows $output pmoscap $levels] {
        lassign $row level capacitance
        if {$level >= 0.8 * $vdd - 1e-9} {
            lappend densities [expr {$capacitance * 1e15 / ($moscap_side * $moscap_side)}]
        }
    }
    dict set facts pmoscap_ff_um2 [tcl::mathfunc::min {*}$densities]

    # saturation currents, and the gate drive of the boosted tables
    dict set facts boost_drive_v [single $output boost_drive]
    dict set facts idsat_nmos_ua_um [expr {1e6 * [single $output idsat_nmos] / $width}]
    dict set facts idsat_pmos_ua_um [expr {1e6 * [single $output idsat_pmos] / $width}]
    set pairs {}
    foreach level [levels [dict get $limits span_low] [dict get $limits span_high] $levels] \
            current [single $output saturation_current $levels] {
        lappend pairs $level [expr {1e6 * $current / $width}]
    }
    dict set tables isat_boost_ua_um $pairs

    # follower
    set points [expr {$follower_steps + 1}]
    set inputs [single $output follower_vin $points]
    set outputs [single $output follower_vout $points]
    lassign [window $inputs $outputs 0.9 $vdd] peak low high low_edge high_edge
    dict set edges follower_window_low_v $low_edge
    dict set edges follower_window_high_v $high_edge
    set middle [expr {($low + $high) / 2}]
    dict set facts follower_gain_peak $peak
    dict set facts follower_window_low_v $low
    dict set facts follower_window_high_v $high
    dict set facts follower_sink_ua [expr {1e6 * [interpolate $inputs [single $output follower_sink $points] $middle]}]
    dict set facts follower_gm_us [expr {1e6 * [interpolate $inputs [single $output follower_gm $points] $middle]}]
    dict set facts follower_gmb_us [expr {1e6 * [interpolate $inputs [single $output follower_gmb $points] $middle]}]
    set pairs {}
    for {set index 0} {$index < $points} {incr index $follower_every} {
        lappend pairs [lindex $inputs $index] [lindex $outputs $index]
    }
    dict set tables follower_vout_v $pairs

    # leakage per width
    foreach end {low high} {
        dict set facts leak_tg_a_um_$end [expr {[single $output leak_tg_$end] / $width}]
        dict set facts leak_nmos_a_um_$end [expr {[single $output leak_nmos_$end] / $width}]
        dict set facts leak_nmos_long_a_um_$end [expr {[single $output leak_nmos_long_$end] / $width}]
    }

    # MIM densities
    set rows [rows $output mim [llength $mim_sides]]
    foreach side $mim_sides row $rows {
        if {abs([lindex $row 0] - $side) > 1e-9} {
            error "characterise: MIM plate of side [lindex $row 0], expected $side"
        }
    }
    lassign [mim_fit {*}[lindex $rows 0] {*}[lindex $rows 1]] area edge
    dict set facts mim_area_ff_um2 [expr {$area * 1e15}]
    dict set facts mim_perimeter_ff_um [expr {$edge * 1e15}]

    return [dict create fact $facts table $tables edge $edges]
}

# Ron times width from the current at 10 mV, held at the ceiling where one is given
proc leymo::characterise::resistances {name levels inputs currents {ceiling ""}} {
    variable width
    if {[llength $inputs] != [llength $levels] || [llength $currents] != [llength $levels]} {
        error "characterise: $name needs [llength $levels] inputs and currents"
    }
    set pairs {}
    foreach level $levels vin $inputs current $currents {
        if {abs($vin - $level) > 1e-6} {
            error "characterise: $name swept $vin V where $level V was expected"
        }
        if {$ceiling ne "" && $current * $ceiling <= 0.01 * $width} {
            lappend pairs $level $ceiling
            continue
        }
        if {$current <= 0} {
            error "characterise: $name has no forward current at $level V"
        }
        lappend pairs $level [expr {0.01 / $current * $width}]
    }
    return $pairs
}

# Gate-source voltage at each source level from a nested sweep, gate inner and source outer
proc leymo::characterise::thresholds {levels sources gates currents target} {
    set count [llength $sources]
    set blocks [llength $levels]
    if {[llength $gates] != $count || [llength $currents] != $count || $count % $blocks || $count < 2 * $blocks} {
        error "characterise: vth_nmos_v sweep of $count points does not split into $blocks source levels"
    }
    set points [expr {$count / $blocks}]
    set pairs {}
    set first 0
    foreach level $levels {
        set last [expr {$first + $points - 1}]
        foreach source [lrange $sources $first $last] {
            if {abs($source - $level) > 1e-6} {
                error "characterise: vth_nmos_v swept $source V where $level V was expected"
            }
        }
        if {[catch {gate_at [lrange $gates $first $last] [lrange $currents $first $last] $target} gate]} {
            error "$gate at a source of $level V"
        }
        lappend pairs $level $gate
        set first [expr {$last + 1}]
    }
    return $pairs
}

# Gate voltage where a rising drain current first reaches the target, interpolated in log current
proc leymo::characterise::gate_at {gates currents target} {
    if {[llength $gates] < 2 || [llength $currents] != [llength $gates]} {
        error "characterise: threshold needs two gate points or more"
    }
    if {[lindex $currents 0] >= $target} {
        error "characterise: drain current already at the threshold target at the lowest gate"
    }
    for {set index 1} {$index < [llength $gates]} {incr index} {
        set high [lindex $currents $index]
        if {$high < $target} {
            continue
        }
        set previous [expr {$index - 1}]
        set low [lindex $currents $previous]
        set x0 [lindex $gates $previous]
        set x1 [lindex $gates $index]
        if {$x1 <= $x0} {
            error "characterise: threshold needs the gate rising"
        }
        if {$low > 0} {
            return [expr {$x0 + ($x1 - $x0) * log($target / $low) / log($high / $low)}]
        }
        return [expr {$x0 + ($x1 - $x0) * ($target - $low) / double($high - $low)}]
    }
    error "characterise: drain current never reaches the threshold target"
}

proc leymo::characterise::measure_mismatch {output} {
    variable samples
    variable mim_pair_side
    set spreads {}
    foreach line [dict get [check_count $output vgs $samples] vgs] {
        if {[llength $line] != 1} {
            error "characterise: VGS line '$line' is not one value"
        }
        lappend spreads $line
    }
    set ratios {}
    foreach line [dict get [check_count $output mim_pair $samples] mim_pair] {
        if {[llength $line] != 2} {
            error "characterise: MIM pair line '$line' is not two values"
        }
        lassign $line first second
        lappend ratios [expr {2 * ($first - $second) / ($first + $second)}]
    }
    return [dict create \
        follower_vth_sigma_mv [expr {1e3 * [sigma $spreads]}] \
        mim_match_pct_um [expr {100 * [sigma $ratios] * $mim_pair_side}]]
}

proc leymo::characterise::check_count {output name count} {
    if {![dict exists $output $name] || [llength [dict get $output $name]] != $count} {
        error "characterise: expected $count '$name' lines in the ngspice output"
    }
    return $output
}

# Entry point of 'leymo characterise KIT'

proc leymo::characterise::run {kit} {
    variable corners
    leymo::kit::check $kit
    set design [leymo::spec::design $kit]
    set limits [leymo::spec::limits $kit]
    set base [file join $leymo::spec::project_root build characterise $kit]
    set corner_data [dict create]
    foreach name $corners {
        dict set corner_data $name [leymo::spec::corner $limits $name]
    }

    # tt and ff_hot first, because the mismatch deck runs at the tt sink current
    set results [dict create]
    set first [lrange $corners 0 1]
    set folders {}
    foreach name $first {
        lappend folders [prepare [file join $base $name] $kit \
            [corner_deck $kit [dict get $corner_data $name] $design $limits]]
    }
    foreach name $first output [run_decks $folders] {
        dict set results $name [measure_corner [parse $output] $limits \
            [dict get $corner_data $name vdd] [leymo::kit::get $kit lmin]]
    }

    # ss_cold and mismatch
    set current [expr {1e-6 * [dict get $results tt fact follower_sink_ua]}]
    set last [lindex $corners 2]
    set folders [list \
        [prepare [file join $base $last] $kit \
            [corner_deck $kit [dict get $corner_data $last] $design $limits]] \
        [prepare [file join $base mismatch] $kit \
            [mismatch_deck $kit [dict get $corner_data tt] $design $current]]]
    lassign [run_decks $folders] corner_output mismatch_output
    dict set results $last [measure_corner [parse $corner_output] $limits \
        [dict get $corner_data $last vdd] [leymo::kit::get $kit lmin]]
    set mismatch [measure_mismatch [parse $mismatch_output]]

    set path [file join $leymo::spec::project_root kits $kit tables.tcl]
    file mkdir [file dirname $path]
    write_text $path [format_tables $kit $results $mismatch $current]
    puts [window_report [load $kit $path]]
    return $path
}

# Follower window at each corner, with the kind of each edge
proc leymo::characterise::window_report {tables} {
    variable corners
    set lines {}
    foreach corner $corners {
        set edges {}
        foreach name {follower_window_low_v follower_window_high_v} {
            set kind [dict get $tables edge $name $corner]
            lappend edges [format "%.3f V (%s)" [dict get $tables fact $name $corner] \
                [expr {$kind eq "cap" ? "VDD cap" : "shoulder"}]]
        }
        lappend lines [format "follower window %-8s %s to %s" $corner {*}$edges]
    }
    return [join $lines \n]
}

proc leymo::characterise::format_tables {kit results mismatch current} {
    variable corners
    variable vth_density
    variable vth_vds
    variable vth_step
    variable ron_ceiling
    variable fact_names
    variable table_names
    variable edge_names
    variable width
    variable samples
    variable diffusion
    variable mim_pair_side
    set design [leymo::spec::design $kit]
    set lines [list "# Generated by bin/leymo characterise $kit; do not edit"]
    lappend lines "# Test devices are $width um wide at the minimum length unless named otherwise."
    if {[dict exists $diffusion $kit]} {
        lappend lines "# Source and drain extend [dict get $diffusion $kit] um from the gate, as in the kit's schematic symbols."
    }
    lappend lines "# Leakage is the current out of the 0.75 VDD side into the off switch, so it changes sign between the span ends."
    lappend lines [format "# The long-channel leakage uses an NMOS of the S2a length, %g um." [dict get $design s2a_length]]
    lappend lines [format "# vth_nmos_v is the gate-source voltage where the drain current reaches %g A times W/L with %g V from drain to source and the bulk at 0 V." \
        $vth_density $vth_vds]
    lappend lines [format "# It is interpolated in log current on a %g V gate sweep at every source voltage." $vth_step]
    lappend lines "# The follower window is where its incremental gain stays at or above 0.9 of its peak, on a sweep from 0 V to VDD."
    lappend lines "# Its edge lines say whether each edge is a measured shoulder, where the gain falls below that, or the cap at VDD."
    lappend lines "# boost_drive_v is the gate drive above the source of ron_boost_ohm_um and isat_boost_ua_um."
    lappend lines "# isat_boost_ua_um has the boosted switch's gate drive with its drain half a supply above its source."
    lappend lines "# idsat_nmos_ua_um and idsat_pmos_ua_um have gate and drain at full supply; pmoscap_ff_um2 is a PMOS in inversion with at least 0.8 VDD across it."
    lappend lines "# ron_pmos_ohm_um is the PMOS alone, gate at 0 V and bulk at VDD, from the mean of its drain and source currents."
    lappend lines [format "# It stops at %g ohm um, because below that the off PMOS current is lost in the model's numerical floor." \
        $ron_ceiling]
    lappend lines [format "# Mismatch figures come from %d samples of the kit's tt mismatch models at 27 C, repeated for every corner." $samples]
    lappend lines [format "# The follower device is diode-connected at %.4g uA, and the MIM pairs are %g um square." \
        [expr {$current * 1e6}] $mim_pair_side]
    lappend lines [format "# A sigma from %d samples carries a statistical error of about %.0f%%." \
        $samples [expr {100 / sqrt(2.0 * ($samples - 1))}]]
    foreach name $fact_names {
        foreach corner $corners {
            if {[dict exists $mismatch $name]} {
                set value [dict get $mismatch $name]
            } else {
                set value [dict get $results $corner fact $name]
            }
            lappend lines [format "fact %s %s %.6g" $name $corner $value]
        }
    }
    foreach name $edge_names {
        foreach corner $corners {
            lappend lines "edge $name $corner [dict get $results $corner edge $name]"
        }
    }
    foreach name $table_names {
        foreach corner $corners {
            set values [lmap value [dict get $results $corner table $name] {format %.6g $value}]
            lappend lines "table $name $corner {$values}"
        }
    }
    return [join $lines \n]\n
}

# Reading the tables

proc leymo::characterise::load {kit {path ""}} {
    variable corners
    variable fact_names
    variable table_names
    variable edge_names
    variable edge_kinds
    if {$path eq ""} {
        leymo::kit::check $kit
        set path [file join $leymo::spec::project_root kits $kit tables.tcl]
    }
    if {![file readable $path]} {
        error "characterise: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set result [dict create fact {} table {} edge {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path:$number"
        if {[catch {llength $line} count] || $count != 4} {
            error "characterise: $where: not 'fact|table|edge NAME CORNER VALUE'"
        }
        lassign $line keyword name corner value
        if {$corner ni $corners} {
            error "characterise: $where: unknown corner '$corner'"
        }
        switch -- $keyword {
            fact {
                if {$name ni $fact_names} {
                    error "characterise: $where: unknown fact '$name'"
                }
                if {![finite $value]} {
                    error "characterise: $where: value '$value' is not a number"
                }
            }
            table {
                if {$name ni $table_names} {
                    error "characterise: $where: unknown table '$name'"
                }
                if {[catch {llength $value} size] || $size < 4 || $size % 2} {
                    error "characterise: $where: table needs an even count of values, at least four"
                }
                foreach item $value {
                    if {![finite $item]} {
                        error "characterise: $where: value '$item' is not a number"
                    }
                }
                set previous [lindex $value 0]
                foreach {x y} [lrange $value 2 end] {
                    if {$x <= $previous} {
                        error "characterise: $where: x values must rise"
                    }
                    set previous $x
                }
            }
            edge {
                if {$name ni $edge_names} {
                    error "characterise: $where: unknown window edge '$name'"
                }
                if {$value ni $edge_kinds} {
                    error "characterise: $where: edge '$value' is neither 'shoulder' nor 'cap'"
                }
            }
            default {
                error "characterise: $where: unknown keyword '$keyword'"
            }
        }
        if {[dict exists $result $keyword $name $corner]} {
            error "characterise: $where: $keyword $name $corner given twice"
        }
        dict set result $keyword $name $corner $value
    }

    foreach {keyword names} [list fact $fact_names table $table_names edge $edge_names] {
        foreach name $names {
            foreach corner $corners {
                if {![dict exists $result $keyword $name $corner]} {
                    error "characterise: $path: no $keyword $name at corner $corner"
                }
            }
        }
    }
    return $result
}

# Linear interpolation in one table
proc leymo::characterise::lookup {tables name corner x} {
    if {![dict exists $tables table $name $corner]} {
        error "characterise: no table $name at corner $corner"
    }
    set values [dict get $tables table $name $corner]
    set first [lindex $values 0]
    set last [lindex $values end-1]
    if {$x < $first || $x > $last} {
        error "characterise: $x lies outside table $name ($first to $last)"
    }
    foreach {x0 y0} [lrange $values 0 end-2] {x1 y1} [lrange $values 2 end] {
        if {$x <= $x1} {
            if {$x1 == $x0} {
                return $y0
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    return [lindex $values end]
}
