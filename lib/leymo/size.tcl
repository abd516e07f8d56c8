# Hand analysis of the sampling head

namespace eval leymo::size {
    variable boltzmann 1.380649e-23
    variable pi 3.14159265358979
}

proc leymo::size::run {kit} {
    leymo::kit::check $kit
    set spec [leymo::spec::design $kit]
    set limits [leymo::spec::limits $kit]
    set tables [leymo::characterise::load $kit]
    return [size $spec $limits $tables]
}

proc leymo::size::corner_names {limits} {
    set names {}
    foreach corner [dict get $limits corners] {
        lappend names [dict get $corner name]
    }
    return $names
}

proc leymo::size::fact {tables name corner} {
    if {![dict exists $tables fact $name $corner]} {
        error "size: kit table has no fact $name at $corner"
    }
    return [dict get $tables fact $name $corner]
}

# Kind of a window edge in the kit tables: shoulder (measured) or cap (VDD)
proc leymo::size::edge_kind {tables name corner} {
    if {![dict exists $tables edge $name $corner]} {
        error "size: the kit tables give no edge kind for $name at $corner"
    }
    return [dict get $tables edge $name $corner]
}

proc leymo::size::edge_words {edge} {
    lassign $edge corner kind
    return [expr {$kind eq "cap" ? "$corner, the cap at VDD" : "$corner, a measured shoulder"}]
}

# Largest or least of a table over a range of x, whose ends must lie inside it
proc leymo::size::table_extreme {tables name corner low high which} {
    set values {}
    foreach end [list $low $high] {
        lappend values [table_at $tables $name $corner $end]
    }
    foreach {x y} [dict get $tables table $name $corner] {
        if {$x >= $low - 1e-9 && $x <= $high + 1e-9} {
            lappend values $y
        }
    }
    set best [lindex $values 0]
    foreach y $values {
        if {($which eq "max" && $y > $best) || ($which eq "min" && $y < $best)} {
            set best $y
        }
    }
    return $best
}

# Table value at x, which must lie inside the table
proc leymo::size::table_at {tables name corner x} {
    if {![dict exists $tables table $name $corner]} {
        error "size: kit table has no table $name at $corner"
    }
    set points [dict get $tables table $name $corner]
    if {[catch {interpolate $points $x} value]} {
        error "size: [format %.3f $x] V lies outside table $name at $corner ([lindex $points 0] V to [lindex $points end-1] V)"
    }
    return $value
}

proc leymo::size::interpolate {points x} {
    set previous ""
    foreach {x1 y1} $points {
        if {abs($x1 - $x) < 1e-12} {
            return $y1
        }
        if {$previous ne ""} {
            lassign $previous x0 y0
            if {($x0 - $x) * ($x1 - $x) < 0} {
                return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
            }
        }
        set previous [list $x1 $y1]
    }
    error "size: $x lies outside the table"
}

proc leymo::size::ceil_grid {value grid} {
    return [expr {$grid * ceil($value / $grid - 1e-9)}]
}

proc leymo::size::round_grid {value grid} {
    return [expr {$grid * round($value / $grid)}]
}

# Gain and VBIAS that put the span inside the window less the margin
proc leymo::size::share_equation {window_low window_high span_low span_high margin} {
    set window_half [expr {($window_high - $window_low) / 2.0}]
    if {$window_half - $margin <= 0} {
        error "size: margin [format %.1f [expr {$margin * 1e3}]] mV leaves no window"
    }
    set gain [expr {($window_half - $margin) / (($span_high - $span_low) / 2.0)}]
    set vbias [expr {(($window_low + $window_high) / 2.0 - $gain * ($span_low + $span_high) / 2.0) / (1.0 - $gain)}]
    return [list $gain $vbias]
}

# C3 in fF whose kT/C noise, referred to the input, is the given part of the limit
proc leymo::size::c3_for_noise {gain noise_limit_v fraction temperature_k} {
    variable boltzmann
    set noise_v3 [expr {$fraction * $noise_limit_v * $gain}]
    return [expr {$boltzmann * $temperature_k / ($noise_v3 * $noise_v3) * 1e15}]
}

# MIM capacitance of one plate, fF
proc leymo::size::mim_ff {tables corner width length} {
    set area [fact $tables mim_area_ff_um2 $corner]
    set perimeter [fact $tables mim_perimeter_ff_um $corner]
    return [expr {$area * $width * $length + $perimeter * 2.0 * ($width + $length)}]
}

# Side of a square plate that holds at least the given capacitance at every corner
proc leymo::size::square_side {tables corners capacitance grid minimum} {
    set side $minimum
    foreach corner $corners {
        set area [fact $tables mim_area_ff_um2 $corner]
        set perimeter [fact $tables mim_perimeter_ff_um $corner]
        set root [expr {(-4.0 * $perimeter + sqrt(16.0 * $perimeter * $perimeter + 4.0 * $area * $capacitance)) / (2.0 * $area)}]
        if {$root > $side} {
            set side $root
        }
    }
    return [ceil_grid $side $grid]
}

# A second pass follows when the track phase leaves too little time to settle at the row's bandwidth
proc leymo::size::size {spec limits tables {bandwidth_target ""} {round 0}} {
    variable pi
    set kit [dict get $spec kit]
    set vdd [dict get $spec vdd]
    set lmin [leymo::kit::get $kit lmin]
    set wmin [leymo::kit::get $kit wmin]
    set grid 0.01
    set corners [corner_names $limits]
    set design [dict create kit $kit vdd $vdd spec $spec limits $limits]
    set notes {}

    # 1. amplifier window
    set window_low -1e9
    set window_high 1e9
    set sigma_vth 0
    foreach corner $corners {
        set low [fact $tables follower_window_low_v $corner]
        set high [expr {min([fact $tables follower_window_high_v $corner], $vdd)}]
        if {$low > $window_low} {
            set window_low $low
            set low_edge "$corner [edge_kind $tables follower_window_low_v $corner]"
        }
        if {$high < $window_high} {
            set window_high $high
            set high_edge "$corner [edge_kind $tables follower_window_high_v $corner]"
            if {[fact $tables follower_window_high_v $corner] >= $vdd} {
                set high_edge "$corner cap"
            }
        }
        set sigma_vth [expr {max($sigma_vth, [fact $tables follower_vth_sigma_mv $corner] / 1000.0)}]
    }
    if {$window_low >= $window_high} {
        error "size: $kit: the follower window is empty over the corners ($window_low V to $window_high V)"
    }
    set spread [expr {[dict get $spec window_spread_sigma] * $sigma_vth}]
    dict set design window_low_v $window_low
    dict set design window_high_v $window_high
    dict set design window_low_edge $low_edge
    dict set design window_high_edge $high_edge

    # VOUT must fall across the window within a part of the dwell
    set dwell_s [expr {[dict get $spec dwell_cycles] / ([dict get $spec clock_mhz] * 1e6)}]
    set fall_s [expr {[dict get $spec vout_fall_fraction] * $dwell_s}]
    set gain_amp [fact $tables follower_gain_peak tt]
    set fall_ua [expr {[dict get $spec load_pf] * 1e-12 * $gain_amp * ($window_high - $window_low) / $fall_s * 1e6}]
    set sink_ua [expr {[dict get $spec ibias_ua] * [dict get $spec sink_ratio]}]
    if {$sink_ua < $fall_ua} {
        error "spec: $kit: field 'sink_ratio' gives a $sink_ua uA sink, VOUT needs $fall_ua uA to fall across the window in [format %.1f [expr {$fall_s * 1e9}]] ns"
    }
    dict set design vout_fall_ua $fall_ua
    dict set design sink_ua $sink_ua

    # 2. charge-sharing equation, first pass without the parasitic term
    set span_low [dict get $limits span_low]
    set span_high [dict get $limits span_high]
    set span_centre [expr {($span_low + $span_high) / 2.0}]
    set span_half [expr {($span_high - $span_low) / 2.0}]
    set window_centre [expr {($window_low + $window_high) / 2.0}]
    set window_half [expr {($window_high - $window_low) / 2.0}]
    set injection [expr {[dict get $spec injection_mv] / 1000.0}]
    set parasitic_term 0.0

    # offset above the recursion measured by the transfer bench over the corners: its middle goes
    # into VBIAS and only its spread stays in the margin
    set offset_low [expr {[dict get $spec measured_offset_low_mv] / 1000.0}]
    set offset_high [expr {[dict get $spec measured_offset_high_mv] / 1000.0}]
    set offset [expr {($offset_low + $offset_high) / 2.0}]
    set offset_measured [expr {$offset_low != 0 || $offset_high != 0}]
    if {$offset_measured} {
        set injection [expr {($offset_high - $offset_low) / 2.0}]
    }
    dict set design offset_v $offset
    dict set design offset_measured $offset_measured
    dict set design offset_range_v [list $offset_low $offset_high]

    set noise_limit [expr {[dict get $limits noise] / 1000.0}]
    set temperature [expr {[dict get $spec noise_temp_c] + 273.15}]
    set a_target [dict get $spec settling_a]
    set cj_n 0
    set cj_p 0
    foreach corner $corners {
        set cj_n [expr {max($cj_n, [table_extreme $tables cj_nmos_ff_um $corner $span_low $span_high max])}]
        set cj_p [expr {max($cj_p, [table_extreme $tables cj_pmos_ff_um $corner $span_low $span_high max])}]
    }

    # the wiring of the track path is in series with the source
    set source_ohm [expr {[dict get $spec source_ohm] + [dict get $spec routing_ohm]}]
    set row_target [expr {[dict get $spec bandwidth_factor] * [dict get $limits bandwidth] * 1e9}]
    if {$bandwidth_target eq ""} {
        set bandwidth_target $row_target
    }
    dict set design bandwidth_target_ghz [expr {$bandwidth_target / 1e9}]
    dict set design bandwidth_row_target_ghz [expr {$row_target / 1e9}]
    set ron_worst 0
    foreach corner $corners {
        set ron_worst [expr {max($ron_worst, [table_extreme $tables ron_boost_ohm_um $corner $span_low $span_high max])}]
    }

    # switch sizes: NMOS width, PMOS width (0 for an NMOS alone), length
    set share [dict get $spec share_width]
    set s1_width [expr {4.0 * $wmin}]
    set gates [dict create \
        S5  [list $wmin 0 [dict get $spec s5_length]] \
        S2a [list [dict get $spec s2a_width] 0 [dict get $spec s2a_length]] \
        S2b [list $share [expr {2 * $share}] $lmin] \
        S4  [list $share [expr {2 * $share}] $lmin] \
        S6  [list [expr {$share / 2.0}] $share $lmin] \
        S3  [list [expr {$share / 2.0}] $share $lmin]]
    for {set pass 0} {$pass < 8} {incr pass} {
        set margin [expr {$injection + $spread + $parasitic_term}]
        if {$window_half - $margin <= 0} {
            error "spec: $kit: [expr {$offset_measured ? "fields 'measured_offset_low_mv' and 'measured_offset_high_mv' leave" : "field 'injection_mv' leaves"}] no window: margin [format %.0f [expr {$margin * 1e3}]] mV against a window half-width of [format %.0f [expr {$window_half * 1e3}]] mV"
        }
        lassign [share_equation $window_low $window_high $span_low $span_high $margin] gain vbias

        # 3. kT/C budget
        set c3_ff [c3_for_noise $gain $noise_limit [dict get $spec noise_fraction] $temperature]

        # 4. settling
        set total_ff [expr {$c3_ff * (1.0 - $a_target) / $a_target}]

        # parasitics on A and B
        lassign [dict get $gates S2a] wn wp
        set cpa [expr {$cj_n * $s1_width + $cj_n * $wn + $cj_p * $wp + [dict get $spec routing_a_ff]}]
        set cpb [expr {[dict get $spec routing_b_ff] + [dict get $spec routing_n_ff]}]
        foreach name {S2b S3 S4} {
            lassign [dict get $gates $name] wn wp
            set cpb [expr {$cpb + $cj_n * $wn + $cj_p * $wp}]
        }
        set c1_ff [expr {$gain * $total_ff - $cpa}]
        set c2_ff [expr {(1.0 - $gain) * $total_ff - $cpb}]
        if {$c1_ff <= 0 || $c2_ff <= 0} {
            error "size: $kit: parasitics on A or B exceed the capacitance the gain allows (C1 $c1_ff fF, C2 $c2_ff fF)"
        }

        # 5. switch widths
        set resistance [expr {1.0 / (2.0 * $pi * $bandwidth_target * ($c1_ff + $cpa) * 1e-15) - $source_ohm}]
        if {$resistance <= 0} {
            error "size: $kit: the source resistance alone misses the bandwidth target"
        }
        set s1_width [expr {max($wmin, [ceil_grid [expr {2.0 * $ron_worst / $resistance}] $grid])}]

        # parasitic term of the margin, CpA up and CpB down
        set uncertainty [dict get $spec parasitic_uncertainty]
        set delta [expr {$uncertainty * ($cpa * (1.0 - $gain) + $cpb * $gain) / $total_ff}]
        set parasitic_term [expr {$delta * $span_half}]
    }
    dict set design margin_v $margin
    dict set design margin_parts [list injection $injection spread $spread parasitics $parasitic_term]
    dict set design gain_target $gain
    dict set design c3_target_ff $c3_ff
    dict set design cpa_ff $cpa
    dict set design cpb_ff $cpb
    dict set design s1_width $s1_width
    dict set design s1_length [dict get $spec switch_length]
    dict set design gates $gates

    # 8. unit capacitor and gain mismatch
    set match_limit [expr {[dict get $spec gain_sigma_fraction] * [dict get $limits gain_mismatch]}]
    set unit [choose_unit $kit $tables $corners $c1_ff $c2_ff $cpa $cpb $gain $match_limit]
    set design [dict merge $design $unit]
    set c1_real [expr {[dict get $unit c1_units] * [dict get $unit unit_ff]}]
    set c2_real [expr {[dict get $unit c2_units] * [dict get $unit unit_ff]}]

    # switch widths again, for the C1 that was built
    set cpa [expr {$cpa - $cj_n * $s1_width}]
    set resistance [expr {1.0 / (2.0 * $pi * $bandwidth_target * ($c1_real + $cpa) * 1e-15) - $source_ohm}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set s1_width [expr {max($wmin, [ceil_grid [expr {2.0 * $ron_worst / $resistance}] $grid])}]
        set resistance [expr {1.0 / (2.0 * $pi * $bandwidth_target * ($c1_real + $cpa + $cj_n * $s1_width) * 1e-15) - $source_ohm}]
    }
    set cpa [expr {$cpa + $cj_n * $s1_width}]
    dict set design cpa_ff $cpa
    dict set design s1_width $s1_width
    set gain [expr {($c1_real + $cpa) / ($c1_real + $cpa + $c2_real + $cpb)}]
    set vbias [expr {($window_centre - $gain * $span_centre - $offset) / (1.0 - $gain)}]
    dict set design gain $gain
    dict set design vbias_v $vbias
    dict set design vclamp_v $vbias
    dict set design c1_ff $c1_real
    dict set design c2_ff $c2_real

    # C3 after quantisation, so that the noise holds with the gain that was built
    set c3_ff [expr {max($c3_ff, [c3_for_noise $gain $noise_limit [dict get $spec noise_fraction] $temperature])}]
    if {[dict get $spec c3_moscap]} {
        dict set design c3_mos [mos_capacitor $spec $tables $corners $c3_ff]
    } else {
        set side [square_side $tables $corners $c3_ff $grid [leymo::kit::get $kit mim_min_side]]
        dict set design c3_plate [list $side $side]
    }
    dict set design c3_ff $c3_ff
    set total_real [expr {$c1_real + $cpa + $c2_real + $cpb}]
    dict set design settling_a [expr {$c3_ff / ($c3_ff + $total_real)}]
    if {[dict get $design settling_a] > [dict get $spec settling_a_max]} {
        error "size: $kit: settling coefficient [dict get $design settling_a] exceeds settling_a_max"
    }

    # 6. phase generator and bootstraps, timed at the slowest corner
    set design [clocked_timing $design $spec $limits $tables $corners]
    set boost_fraction [dict get $spec boost_fraction]
    dict set design tables_boost_v [fact $tables boost_drive_v tt]
    set share_ns [expr {[dict get $design clocked share_ps] * 1e-3}]
    dict set design share_boost_predicted [dict get $design clocked share_boost]

    # share settling at the worst corner and level of the window, with GS as measured where it has been
    set share_gate_predicted [expr {$vdd * (1.0 + [dict get $design share_boost_predicted])}]
    set share_gate_v $share_gate_predicted
    if {[dict get $spec measured_gs_v] > 0} {
        set share_gate_v [dict get $spec measured_gs_v]
    }
    set capacitance_a [expr {$c1_real + $cpa}]
    set capacitance_b [expr {$c2_real + $cpb + $c3_ff}]
    set series_ff [expr {$capacitance_a * $capacitance_b / ($capacitance_a + $capacitance_b)}]
    lassign [share_time_constant $tables $corners $gates $window_low $window_high $share_gate_v $vdd $lmin $series_ff] \
        share_tau_ns share_worst share_off
    dict set design share_gate_v $share_gate_v
    dict set design share_gate_predicted_v $share_gate_predicted
    dict set design share_tau_ns $share_tau_ns
    dict set design share_worst $share_worst
    dict set design share_off $share_off
    dict set design share_ns $share_ns
    dict set design share_settled [expr {$share_off eq "" && 7.0 * $share_tau_ns <= $share_ns}]

    # follower
    set fingers [expr {int([dict get $spec follower_fingers])}]
    dict set design amp [dict create \
        follower_finger [round_grid [expr {[dict get $spec follower_width] / $fingers}] $grid] \
        follower_length [dict get $spec follower_length] \
        follower_fingers $fingers \
        mirror_width [dict get $spec mirror_width] \
        mirror_length [dict get $spec mirror_length] \
        sink_ratio [expr {int([dict get $spec sink_ratio])}]]

    # predictions at every corner
    set predictions [dict create]
    foreach corner $corners {
        dict set predictions $corner [predict $design $tables $corner]
    }
    dict set design predictions $predictions

    # 7. leakage at ff_hot
    dict set design leakage [leakage $design $tables]

    # 9. area
    dict set design area [area $design $tables]

    # tracking: what the step leaves after the gate has risen must settle within the error limit
    set settle_ps [expr {[dict get $design clocked track_ps] * (1.0 - [dict get $spec gate_rise_fraction])}]
    set tracking [expr {[dict get $spec bandwidth_factor] * log(100.0 / [dict get $spec track_error_pct]) \
        / (2.0 * $pi * $settle_ps * 1e-12)}]
    dict set design bandwidth_tracking_ghz [expr {$tracking / 1e9}]
    if {$tracking > 1.01 * $bandwidth_target && $round < 2} {
        return [size $spec $limits $tables $tracking [expr {$round + 1}]]
    }
    return $design
}

# Worst time constant of the share path S2a, S2b and S4 over the corners and eleven levels of the
# window: {tau ns, {corner level}, off}. A switch that is off there leaves no time constant, so tau
# is Inf and off holds the first such switch with its message.
proc leymo::size::share_time_constant {tables corners gates window_low window_high gate vdd lmin series_ff} {
    set worst 0
    set where ""
    set off ""
    foreach corner $corners {
        for {set step 0} {$step <= 10} {incr step} {
            set level [expr {$window_low + ($window_high - $window_low) * $step / 10.0}]
            set path 0
            foreach name {S2a S2b S4} {
                lassign [dict get $gates $name] wn wp length
                if {[catch {share_switch_ohm $tables $corner $level $gate $vdd $wn $wp $length $lmin} ohm options]} {
                    if {[dict get $options -errorcode] ne {LEYMO SWITCH_OFF}} {
                        return -options $options $ohm
                    }
                    if {$off eq ""} {
                        set off [list $name $corner $level $ohm]
                    }
                    set path Inf
                    break
                }
                set path [expr {$path + $ohm}]
            }
            if {$path == Inf} {
                continue
            }
            set tau [expr {$path * $series_ff * 1e-15 * 1e9}]
            if {$tau > $worst} {
                set worst $tau
                set where [list $corner $level]
            }
        }
    }
    if {$off ne ""} {
        return [list Inf [lrange $off 1 2] $off]
    }
    return [list $worst $where ""]
}

# Track bandwidth, C3 and sampled noise at one corner, for the sized design
proc leymo::size::predict {design tables corner} {
    variable boltzmann
    variable pi
    set spec [dict get $design spec]
    set limits [dict get $design limits]
    set source_ohm [expr {[dict get $spec source_ohm] + [dict get $spec routing_ohm]}]
    set ron [table_extreme $tables ron_boost_ohm_um $corner [dict get $limits span_low] [dict get $limits span_high] max]
    set tau [expr {($source_ohm + 2.0 * $ron / [dict get $design s1_width]) * ([dict get $design c1_ff] + [dict get $design cpa_ff]) * 1e-15}]
    set temperature [expr {[dict get [leymo::spec::corner $limits $corner] temp] + 273.15}]
    if {[dict exists $design c3_mos]} {
        lassign [dict get $design c3_mos] width length fingers
        set c3 [expr {[fact $tables moscap_ff_um2 $corner] * $width * $length * $fingers}]
    } else {
        set c3 [mim_ff $tables $corner {*}[dict get $design c3_plate]]
    }
    return [dict create bw_ghz [expr {1.0 / (2.0 * $pi * $tau) / 1e9}] c3_ff $c3 \
        noise_mv [expr {sqrt($boltzmann * $temperature / ($c3 * 1e-15)) / [dict get $design gain] * 1e3}]]
}

# MOS capacitor of equal fingers: {finger width, length, fingers}, at the lowest density of the corners
proc leymo::size::mos_capacitor {spec tables corners capacitance {density_fact moscap_ff_um2}} {
    set density 1e9
    foreach corner $corners {
        set density [expr {min($density, [fact $tables $density_fact $corner])}]
    }
    set width [dict get $spec moscap_width]
    set length [dict get $spec moscap_length]
    set fingers [expr {max(1, int(ceil($capacitance / ($density * $width * $length))))}]
    return [list $width $length $fingers]
}

# Phase generator and both bootstraps. The track phase and the rise budgets come from the
# measured phases where the spec holds them, else from the phase generator's prediction.
proc leymo::size::clocked_timing {design spec limits tables corners} {
    set kit [dict get $design kit]
    set vdd [dict get $design vdd]
    set lmin [leymo::kit::get $kit lmin]
    set wmin [leymo::kit::get $kit wmin]
    set grid 0.01
    set gates [dict get $design gates]
    set span_low [dict get $limits span_low]
    set span_high [dict get $limits span_high]
    set half_ps [expr {0.5e6 / [dict get $spec clock_mhz]}]

    # slowest corner by PMOS drive
    set slow ""
    foreach corner $corners {
        if {$slow eq "" || [fact $tables idsat_pmos_ua_um $corner] < [fact $tables idsat_pmos_ua_um $slow]} {
            set slow $corner
        }
    }
    set cj_n 0
    set cj_p 0
    foreach corner $corners {
        set cj_n [expr {max($cj_n, [table_extreme $tables cj_nmos_ff_um $corner $span_low $span_high max])}]
        set cj_p [expr {max($cj_p, [table_extreme $tables cj_pmos_ff_um $corner $span_low $span_high max])}]
    }
    set cgate [fact $tables cgate_ff_um $slow]

    # gate widths on G and GS, at the minimum length
    set track_gate_um [expr {2.0 * [dict get $design s1_width] * [dict get $design s1_length] / $lmin}]
    set share_gate_um 0
    foreach name {S5 S2a S2b S4} {
        lassign [dict get $gates $name] width_n width_p length
        set share_gate_um [expr {$share_gate_um + $width_n * $length / $lmin}]
    }
    set well [dict get $spec well_ff_per_ff]
    set track_routing [dict create gate [dict get $spec routing_g_ff] top [dict get $spec routing_p_ff] \
        bottom [dict get $spec routing_q_ff] hold [dict get $spec routing_h_ff] well $well]
    set share_routing [dict create gate [dict get $spec routing_gs_ff] top [dict get $spec routing_ps_ff] \
        bottom [dict get $spec routing_qs_ff] hold [dict get $spec routing_hs_ff] well $well]
    set drive [dict get $spec gate_drive_fraction]
    set fraction [dict get $spec boost_fraction]
    set factor [leymo::kit::get $kit device_area_factor]
    set density 1e9
    foreach corner $corners {
        set density [expr {min($density, [fact $tables pmoscap_ff_um2 $corner])}]
    }
    set finger_width [dict get $spec moscap_width]
    set finger_length [dict get $spec moscap_length]
    set cost_model [dict create per_um [expr {$factor * ($lmin + 1.5)}] \
        per_ff [expr {$factor * ($finger_width + 1.0) * ($finger_length + 1.5) / ($density * $finger_width * $finger_length)}] \
        fold [list leymo::size::foldable $kit]]
    set turn_off [dict get $spec turn_off_ratio]
    set margin [dict get $spec rise_margin]
    set third [dict get $spec gate_rise_fraction]

    # phases first with the minimum bootstraps, then both again with the bootstraps they lead to
    set track_widths [dict create start $wmin release $wmin bottom $wmin pull $wmin charge_p $wmin]
    set share_widths $track_widths
    for {set pass 0} {$pass < 3} {incr pass} {
        set loads [phase_loads $cgate $gates $track_widths $share_widths $spec 1.0]
        set logic [leymo::timing::size_phases $tables $slow [dict get $spec logic_width_n] [dict get $spec logic_width_p] \
            $loads [dict get $spec phase_effort] $wmin [list leymo::size::foldable $kit]]
        set predicted [dict create]
        set stage_delays [dict create]
        foreach corner $corners {
            set driven [leymo::timing::phase_capacitance $tables $corner $logic $loads $cj_n $cj_p]
            set delays [leymo::timing::phase_delays $tables $corner $vdd $logic $driven [dict get $spec edge_ps]]
            dict set predicted $corner [leymo::timing::phases $half_ps $delays]
            dict set stage_delays $corner $delays
        }

        # phases the budgets rest on
        set track_ps [dict get $predicted $slow track_ps]
        set share_ps [dict get $predicted $slow share_ps]
        if {[dict get $spec measured_track_ps] > 0} {
            set track_ps [dict get $spec measured_track_ps]
        }
        if {[dict get $spec measured_share_ps] > 0} {
            set share_ps [dict get $spec measured_share_ps]
        }
        # each bootstrap recharges while its gate is low: all but the phase that it serves
        set window_ps [expr {2.0 * $half_ps - $track_ps}]
        set share_window_ps [expr {2.0 * $half_ps - $share_ps}]
        set precharge_ps [expr {$window_ps / [dict get $spec precharge_taus]}]
        set share_precharge_ps [expr {$share_window_ps / [dict get $spec precharge_taus]}]
        set share_cost [dict merge $cost_model [dict create window_ps $share_window_ps guard 0]]
        dict set cost_model window_ps $window_ps
        dict set cost_model guard 0
        set track_edge [dict get $stage_delays $slow PT1]
        set share_edge [dict get $stage_delays $slow PS1]

        # kick of MBH2 into VIN at the falling TRK edge: half its gate charge at full drive, spread
        # over the sharpest edge of the corners, through the source resistance
        set sharpest Inf
        foreach corner $corners {
            set sharpest [expr {min($sharpest, 2.0 * [dict get $stage_delays $corner PT1])}]
        }
        set charge_um [expr {0.5 * $cgate * $vdd}]
        set track_cost [dict merge $cost_model [dict create start_widest [expr {max($wmin, \
            [dict get $spec kick_mv] * 1e-3 * $sharpest * 1e3 / ([dict get $spec source_ohm] * $charge_um))}]]]

        set track [leymo::timing::size_bootstrap $tables $slow $vdd $span_high $drive $fraction 0 \
            [expr {$margin * $third * $track_ps}] $track_gate_um $track_routing $wmin $grid $cj_n $cj_p \
            $precharge_ps $turn_off $track_edge $track_cost [foldable_below $kit [dict get $spec bootstrap_widest]]]
        set share [leymo::timing::size_bootstrap $tables $slow $vdd $vdd $drive $fraction \
            [dict get $spec share_bootstrap_ratio] [expr {$margin * $third * $share_ps}] $share_gate_um $share_routing $wmin $grid $cj_n $cj_p \
            $share_precharge_ps $turn_off $share_edge $share_cost [foldable_below $kit [dict get $spec share_bootstrap_widest]]]
        set track_widths [dict get $track widths]
        set share_widths [dict get $share widths]
    }

    # rise at every corner at both span ends; GS rises on VDD
    set rises [dict create]
    foreach corner $corners {
        foreach {name reference bootstrap} [list track_high $span_high $track track_low $span_low $track share $vdd $share] {
            set loads [leymo::timing::bootstrap_loads $tables $corner [dict get $bootstrap widths] \
                [expr {$name eq "share" ? $share_gate_um : $track_gate_um}] \
                [expr {$name eq "share" ? $share_routing : $track_routing}] $cj_n $cj_p \
                [dict get $bootstrap capacitor_ff]]
            dict set loads level [dict get $bootstrap loads level]
            set edge [dict get $stage_delays $corner [expr {$name eq "share" ? "PS1" : "PT1"}]]
            dict set rises $corner $name [leymo::timing::gate_rise $tables $corner $vdd $reference \
                [expr {$name eq "share" ? [dict get $share drive] : $drive}] \
                [dict get $bootstrap capacitor_ff] [dict get $bootstrap widths] $loads $edge]
        }
    }

    # netlist records
    foreach {key bootstrap} [list bootstrap $track share_bootstrap $share] {
        set record [dict create]
        dict for {name width} [dict get $bootstrap widths] {
            dict set record $name [list $width $lmin]
        }
        dict set design $key $record
    }
    set cb_ff [dict get $track capacitor_ff]
    set cs_ff [dict get $share capacitor_ff]
    dict set design cb_ff $cb_ff
    dict set design cs_ff $cs_ff
    dict set design cb_mos [pmos_capacitor $spec $tables $corners $cb_ff]
    dict set design cs_mos [pmos_capacitor $spec $tables $corners $cs_ff]
    dict set design logic $logic
    dict set design clocked [dict create slow $slow phases $predicted rises $rises stage_delays $stage_delays \
        track_ps $track_ps share_ps $share_ps precharge_ps $precharge_ps share_precharge_ps $share_precharge_ps \
        track_loads [dict get $track loads] share_loads [dict get $share loads] \
        rise_budget_ps [expr {$third * $track_ps}] share_rise_budget_ps [expr {$third * $share_ps}] \
        boost_high [leymo::timing::boost_level $vdd $span_high $cb_ff [dict get $track loads]] \
        share_boost [expr {[leymo::timing::boost_level $vdd $vdd $cs_ff [dict get $share loads]] / $vdd}] \
        share_gate_limit_v [expr {[dict get $design window_low_v] + [dict get $spec stress_fraction] * $vdd}]]
    dict set design boost_predicted [expr {[dict get $design clocked boost_high] / $vdd}]
    return $design
}

# Width that the layout folds into equal fingers on the kit's device grid, at or above the given width
proc leymo::size::foldable {kit width} {
    set most [leymo::layout::finger_max $kit]
    set steps [expr {1.0 / [leymo::kit::get $kit device_grid]}]
    set count [expr {max(1, int(ceil($width / $most - 1e-9)))}]
    set finger [expr {ceil(double($width) / $count * $steps - 1e-6) / $steps}]
    return [expr {round($count * $finger * 1000.0) / 1000.0}]
}

# Width at or below the given width that folds into equal fingers on the kit's grid. The bootstrap
# sizing folds its widths upwards, so its widest is folded down first, to keep every device within it.
proc leymo::size::foldable_below {kit width} {
    set most [leymo::layout::finger_max $kit]
    set steps [expr {1.0 / [leymo::kit::get $kit device_grid]}]
    set count [expr {max(1, int(ceil($width / $most - 1e-9)))}]
    set finger [expr {floor(double($width) / $count * $steps + 1e-6) / $steps}]
    return [expr {round($count * $finger * 1000.0) / 1000.0}]
}

# Loads of the phase nets, fF: the gates that each drives and its wiring, scaled
proc leymo::size::phase_loads {cgate gates track share spec wiring} {
    return [dict create \
        TRK [expr {$cgate * ([lindex [dict get $gates S3] 0] + [lindex [dict get $gates S6] 0] \
            + [dict get $track start] + [dict get $track release]) + $wiring * [dict get $spec routing_trk_ff]}] \
        TRKB [expr {$cgate * ([lindex [dict get $gates S3] 1] + [lindex [dict get $gates S6] 1] \
            + [dict get $track bottom] + [dict get $track pull]) + $wiring * [dict get $spec routing_trkb_ff]}] \
        SHR [expr {$cgate * ([dict get $share start] + [dict get $share release]) \
            + $wiring * [dict get $spec routing_shr_ff]}] \
        SHRB [expr {$cgate * ([lindex [dict get $gates S2b] 1] + [lindex [dict get $gates S4] 1] \
            + [dict get $share bottom] + [dict get $share pull]) + $wiring * [dict get $spec routing_shrb_ff]}] \
        T0 [expr {$wiring * [dict get $spec routing_t0_ff]}] S0 [expr {$wiring * [dict get $spec routing_s0_ff]}] \
        SCLKB [expr {$wiring * [dict get $spec routing_sclkb_ff]}] SCLKD [expr {$wiring * [dict get $spec routing_sclkd_ff]}]]
}

# Predicted rise of G for the sized devices with the wiring scaled (0 for the schematic netlist,
# whose nets carry no wiring and whose capacitor has no well), at one corner and input level
proc leymo::size::gate_rise_at {design corner reference wiring} {
    set kit [dict get $design kit]
    set spec [dict get $design spec]
    set limits [dict get $design limits]
    set tables [leymo::characterise::load $kit]
    set vdd [dict get $design vdd]
    set lmin [leymo::kit::get $kit lmin]
    set cj_n 0
    set cj_p 0
    foreach name [corner_names $limits] {
        set cj_n [expr {max($cj_n, [table_extreme $tables cj_nmos_ff_um $name [dict get $limits span_low] [dict get $limits span_high] max])}]
        set cj_p [expr {max($cj_p, [table_extreme $tables cj_pmos_ff_um $name [dict get $limits span_low] [dict get $limits span_high] max])}]
    }
    set track [dict map {name size} [dict get $design bootstrap] {lindex $size 0}]
    set share [dict map {name size} [dict get $design share_bootstrap] {lindex $size 0}]
    set loads [phase_loads [fact $tables cgate_ff_um $corner] [dict get $design gates] $track $share $spec $wiring]
    set logic [dict get $design logic]
    set driven [leymo::timing::phase_capacitance $tables $corner $logic $loads $cj_n $cj_p]
    set delays [leymo::timing::phase_delays $tables $corner $vdd $logic $driven [dict get $spec edge_ps]]
    set routing [dict create gate [expr {$wiring * [dict get $spec routing_g_ff]}] \
        top [expr {$wiring * [dict get $spec routing_p_ff]}] bottom [expr {$wiring * [dict get $spec routing_q_ff]}] \
        hold [expr {$wiring * [dict get $spec routing_h_ff]}] well [expr {$wiring * [dict get $spec well_ff_per_ff]}]]
    set gate_um [expr {2.0 * [dict get $design s1_width] * [dict get $design s1_length] / $lmin}]
    set bootstrap [leymo::timing::bootstrap_loads $tables $corner $track $gate_um $routing $cj_n $cj_p [dict get $design cb_ff]]
    dict set bootstrap level [dict get $design clocked track_loads level]
    return [leymo::timing::gate_rise $tables $corner $vdd $reference [dict get $spec gate_drive_fraction] \
        [dict get $design cb_ff] $track $bootstrap [dict get $delays PT1]]
}

# PMOS capacitor of equal fingers in inversion
proc leymo::size::pmos_capacitor {spec tables corners capacitance} {
    return [mos_capacitor $spec $tables $corners $capacitance pmoscap_ff_um2]
}

# On-resistance of a share switch at a node voltage: an NMOS on the boosted share gate, scaled from the
# boosted-switch table by its overdrive, in parallel with a PMOS on VSS where there is one. A switch
# that conducts nowhere fails with the error code LEYMO SWITCH_OFF.
proc leymo::size::share_switch_ohm {tables corner level gate vdd width_n width_p length lmin} {
    set threshold [table_at $tables vth_nmos_v $corner $level]
    set boosted [table_at $tables ron_boost_ohm_um $corner $level]
    set drive [expr {[fact $tables boost_drive_v $corner] - $threshold}]
    if {$drive <= 0.05} {
        error "size: boost_drive_v at $corner lies [format %.3f $drive] V above the threshold at [format %.3f $level] V, too little to scale ron_boost_ohm_um"
    }
    set overdrive [expr {$gate - $level - $threshold}]
    set conductance 0.0
    if {$width_n > 0 && $overdrive > 0.05} {
        set conductance [expr {$width_n / ($boosted * $drive / $overdrive * $length / $lmin)}]
    }
    if {$width_p > 0} {
        set pmos [table_at $tables ron_pmos_ohm_um $corner $level]
        set conductance [expr {$conductance + double($width_p) / $pmos}]
    }
    if {$conductance <= 0} {
        set reason [expr {$width_n > 0 \
            ? "gate [format %.3f $gate] V leaves [format %.3f $overdrive] V over the [format %.3f $threshold] V threshold, 0.05 V needed, and there is no PMOS" \
            : "it has no width"}]
        return -code error -errorcode {LEYMO SWITCH_OFF} \
            "size: share switch off at $corner with its node at [format %.3f $level] V: $reason"
    }
    return [expr {1.0 / $conductance}]
}

# Unit size for the least array area at the required matching
proc leymo::size::choose_unit {kit tables corners c1_ff c2_ff cpa cpb gain limit} {
    # mim_match_pct_um is the sigma of the difference of a pair of plates, taken here as the sigma
    # of one unit. That overstates the gain sigma by sqrt(2), which we keep on the safe side.
    set coefficient [fact $tables mim_match_pct_um tt]
    set minimum [leymo::kit::get $kit mim_min_side]
    set extra [leymo::kit::get $kit mim_pitch_extra]
    set best ""
    for {set side $minimum} {$side <= 20.0} {set side [expr {$side + 0.25}]} {
        set unit_ff [expr {1e9}]
        foreach corner $corners {
            set unit_ff [expr {min($unit_ff, [mim_ff $tables $corner $side $side])}]
        }
        # even counts for a point-symmetric array; the built gain may lie a little below the target
        set choice ""
        foreach n1 [even_neighbours [expr {$c1_ff / $unit_ff}]] {
            foreach n2 [even_neighbours [expr {$c2_ff / $unit_ff}]] {
                set real_gain [expr {($n1 * $unit_ff + $cpa) / ($n1 * $unit_ff + $cpa + $n2 * $unit_ff + $cpb)}]
                if {$real_gain > $gain || $real_gain < 0.92 * $gain} {
                    continue
                }
                if {$choice eq "" || $real_gain > [lindex $choice 2]} {
                    set choice [list $n1 $n2 $real_gain]
                }
            }
        }
        if {$choice eq ""} {
            continue
        }
        lassign $choice n1 n2 real_gain
        set sigma_unit [expr {$coefficient / 100.0 / $side}]
        set sigma [expr {(1.0 - $real_gain) * $sigma_unit * sqrt(1.0 / $n1 + 1.0 / $n2)}]
        if {$sigma > $limit} {
            continue
        }
        lassign [array_shape [expr {$n1 + $n2}]] rows columns
        set pitch [expr {$side + $extra}]
        set array_um2 [expr {($rows + 2) * $pitch * ($columns + 2) * $pitch}]
        if {$best eq "" || $array_um2 < [dict get $best array_um2]} {
            set best [dict create unit_side $side unit_ff $unit_ff c1_units $n1 c2_units $n2 \
                array_rows $rows array_columns $columns array_um2 $array_um2 gain_sigma $sigma]
        }
    }
    if {$best eq ""} {
        error "size: $kit: no unit capacitor meets the gain mismatch target of $limit"
    }
    return $best
}

proc leymo::size::even_neighbours {count} {
    set low [expr {2 * max(1, int(floor($count / 2.0)))}]
    return [lsort -unique -integer [list $low [expr {$low + 2}]]]
}

# Rows and columns for n active units, as square as the count allows
proc leymo::size::array_shape {count} {
    set best ""
    for {set rows 1} {$rows * $rows <= $count} {incr rows} {
        set columns [expr {int(ceil(double($count) / $rows))}]
        set waste [expr {$rows * $columns - $count}]
        set score [expr {$waste * 4 + abs($columns - $rows)}]
        if {$best eq "" || $score < [lindex $best 2]} {
            set best [list $rows $columns $score]
        }
    }
    return [lrange $best 0 1]
}

# Track-phase current into A and the preset shift at ff_hot, VIN at both span ends
proc leymo::size::leakage {design tables} {
    set spec [dict get $design spec]
    lassign [dict get $design gates S2a] s2a_n s2a_p s2a_l
    lassign [dict get $design gates S5] s5_n s5_p s5_l
    set ron [table_extreme $tables ron_boost_ohm_um ff_hot [dict get $design limits span_low] [dict get $design limits span_high] max]
    set path_ohm [expr {[dict get $spec source_ohm] + [dict get $spec routing_ohm] + 2.0 * $ron / [dict get $design s1_width]}]
    set result [dict create budget_mv [dict get $spec leakage_budget_mv]]
    foreach end {low high} {
        set per_um [expr {abs([fact $tables leak_nmos_long_a_um_$end ff_hot])}]
        set current [expr {$per_um * ($s2a_n + $s5_n)}]
        dict set result current_${end}_ua [expr {$current * 1e6}]
        dict set result shift_${end}_mv [expr {$current * $path_ohm * 1e3}]
        dict set result clamp_shift_${end}_mv [expr {$per_um * $s2a_n * [dict get $spec clamp_ohm] * 1e3}]
    }

    # With VIN below VSS the top plate sits below VDD in track, so MBP conducts from VDD into the
    # stack, which MBI holds at VIN: the current crosses the source resistance
    set vdd [dict get $design vdd]
    set low [dict get $design limits span_low]
    set top [expr {$low + [leymo::timing::boost_level $vdd $low [dict get $design cb_ff] [dict get $design clocked track_loads]]}]
    set drive [expr {$vdd - $top}]
    set precharge 0.0
    if {$drive > 0} {
        set ron [leymo::characterise::lookup $tables ron_pmos_ohm_um ff_hot [expr {min($drive, $vdd)}]]
        set precharge [expr {$drive * [lindex [dict get $design bootstrap charge_p] 0] / $ron}]
    }
    dict set result precharge_low_ua [expr {$precharge * 1e6}]
    dict set result current_low_ua [expr {[dict get $result current_low_ua] + $precharge * 1e6}]
    dict set result shift_low_mv [expr {[dict get $result shift_low_mv] + $precharge * [dict get $spec source_ohm] * 1e3}]
    dict set result within_budget [within_budget [dict get $result shift_low_mv] [dict get $result shift_high_mv] [dict get $result budget_mv]]
    return $result
}

proc leymo::size::within_budget {shift_low shift_high budget} {
    return [expr {max($shift_low, $shift_high) <= $budget}]
}

# Area table, um2
proc leymo::size::area {design tables} {
    set kit [dict get $design kit]
    set plate {}
    if {[dict exists $design c3_plate]} {
        set plate [dict get $design c3_plate]
    }
    set elements [concat [leymo::netlist::head_elements $design] [leymo::netlist::amp_elements $design]]
    return [area_table [dict get $design array_um2] $plate $elements [leymo::kit::get $kit mim_pitch_extra] \
        [leymo::kit::get $kit device_area_factor] [leymo::kit::get $kit ring_width]]
}

# Area parts from the array, the C3 plate and the element records
proc leymo::size::area_table {array_um2 plate elements extra factor ring_width} {
    set plates 0
    if {$plate ne ""} {
        lassign $plate width length
        set plates [expr {($width + $extra) * ($length + $extra)}]
    }
    set devices 0
    foreach element $elements {
        if {[dict get $element kind] eq "mim"} {
            continue
        }
        set width [dict get $element width]
        set length [dict get $element length]
        set devices [expr {$devices + [dict get $element multiplier] * ($width + 1.0) * ($length + 1.5)}]
    }
    set devices [expr {$devices * $factor}]
    set inner [expr {$array_um2 + $plates + $devices}]
    set side [expr {sqrt($inner)}]
    set rings [expr {4.0 * ($side + $ring_width) * $ring_width + 4.0 * 12.0 * $ring_width}]
    return [dict create array $array_um2 plates $plates devices $devices rings $rings total [expr {$inner + $rings}]]
}

proc leymo::size::report {design} {
    set kit [dict get $design kit]
    set lines {}
    lappend lines "Sampling head, [string toupper $kit] at [dict get $design vdd] V"
    lappend lines ""
    lappend lines [format "%-34s %s" "follower window" [format "%.3f V (%s) to %.3f V (%s)" \
        [dict get $design window_low_v] [edge_words [dict get $design window_low_edge]] \
        [dict get $design window_high_v] [edge_words [dict get $design window_high_edge]]]]
    set parts [dict get $design margin_parts]
    lappend lines [format "%-34s %.1f mV (%s %.1f, spread %.1f, parasitics %.1f)" "margin" \
        [expr {[dict get $design margin_v] * 1e3}] [expr {[dict get $design offset_measured] ? "offset spread" : "injection"}] [expr {[dict get $parts injection] * 1e3}] \
        [expr {[dict get $parts spread] * 1e3}] [expr {[dict get $parts parasitics] * 1e3}]]
    lappend lines [format "%-34s %.4f (target %.4f)" "gain g" [dict get $design gain] [dict get $design gain_target]]
    if {[dict get $design offset_measured]} {
        lassign [dict get $design offset_range_v] low high
        lappend lines [format "%-34s %.1f mV to %.1f mV over the corners, %.1f mV taken out of VBIAS" \
            "offset above the recursion" [expr {$low * 1e3}] [expr {$high * 1e3}] [expr {[dict get $design offset_v] * 1e3}]]
    }
    lappend lines [format "%-34s %.3f V" "VBIAS and VCLAMP" [dict get $design vbias_v]]
    lappend lines [format "%-34s %.1f uA needed, %.1f uA sink" "VOUT fall across window" [dict get $design vout_fall_ua] [dict get $design sink_ua]]
    lappend lines ""
    lappend lines "| Capacitor | Value fF | Drawn |"
    lappend lines "|---|---|---|"
    lappend lines [format "| C1 | %.1f | %d units of %.2f um |" [dict get $design c1_ff] [dict get $design c1_units] [dict get $design unit_side]]
    lappend lines [format "| C2 | %.1f | %d units of %.2f um |" [dict get $design c2_ff] [dict get $design c2_units] [dict get $design unit_side]]
    if {[dict exists $design c3_mos]} {
        lappend lines [format "| C3 | %.1f | NMOS capacitor, %d fingers of %s um |" [dict get $design c3_ff] [lindex [dict get $design c3_mos] 2] [join [lrange [dict get $design c3_mos] 0 1] " x "]]
    } else {
        lappend lines [format "| C3 | %.1f | plate %s um |" [dict get $design c3_ff] [join [dict get $design c3_plate] " x "]]
    }
    lappend lines [format "| Cb | %.1f | PMOS capacitor on P, %d fingers of %s um |" [dict get $design cb_ff] [lindex [dict get $design cb_mos] 2] [join [lrange [dict get $design cb_mos] 0 1] " x "]]
    lappend lines [format "| Cs | %.1f | PMOS capacitor on PS, %d fingers of %s um |" [dict get $design cs_ff] [lindex [dict get $design cs_mos] 2] [join [lrange [dict get $design cs_mos] 0 1] " x "]]
    lappend lines [format "| CpA | %.1f | estimate |" [dict get $design cpa_ff]]
    lappend lines [format "| CpB | %.1f | estimate |" [dict get $design cpb_ff]]
    lappend lines ""
    lappend lines [format "%-34s %.3f" "settling coefficient a" [dict get $design settling_a]]
    lappend lines [format "%-34s %.2f um / %.2f um" "S1a and S1b width / length" [dict get $design s1_width] [dict get $design s1_length]]
    lappend lines [format "%-34s %.2f GHz (row %.2f GHz, tracking %.2f GHz)" "bandwidth target" \
        [dict get $design bandwidth_target_ghz] [dict get $design bandwidth_row_target_ghz] [dict get $design bandwidth_tracking_ghz]]
    if {[dict get $design share_off] ne ""} {
        lassign [dict get $design share_off] name corner level
        lappend lines [format "%-34s a share switch is off at %s with the path at %.3f V (7 tau NOT MET)" \
            "share time constant, worst" $corner $level]
    } else {
        lappend lines [format "%-34s %.3f ns against %.3f ns of share (%s)" "share time constant, worst" [dict get $design share_tau_ns] [dict get $design share_ns] [expr {[dict get $design share_settled] ? "7 tau met" : "7 tau NOT MET"}]]
    }
    lappend lines [format "%-34s %.2f of VDD at VIN = %.2f V" "bootstrap drive predicted" [dict get $design boost_predicted] [dict get $design limits span_high]]
    lappend lines [format "%-34s %.3f V (limit %.3f V, the window's bottom plus %.2f VDD)" "share gate GS predicted" \
        [dict get $design share_gate_predicted_v] [dict get $design clocked share_gate_limit_v] [dict get $design spec stress_fraction]]
    set measured [dict get $design spec measured_gs_v]
    lappend lines [format "%-34s %s" "share gate GS measured" [expr {$measured > 0 \
        ? [format "%.3f V at the end of share at ss_cold, in the share time constant" $measured] : "not measured"}]]
    lappend lines [format "%-34s %.3f %% (sigma of g)" "gain mismatch predicted" [expr {[dict get $design gain_sigma] * 100}]]
    lappend lines ""
    lappend lines "| Switch | NMOS W um | PMOS W um | L um |"
    lappend lines "|---|---|---|---|"
    dict for {name sizes} [dict get $design gates] {
        lappend lines [format "| %s | %.2f | %.2f | %.2f |" $name {*}$sizes]
    }
    lappend lines ""
    lappend lines "| Corner | Bandwidth GHz | Sampled noise mV | C3 fF |"
    lappend lines "|---|---|---|---|"
    dict for {corner values} [dict get $design predictions] {
        lappend lines [format "| %s | %.2f | %.3f | %.1f |" $corner [dict get $values bw_ghz] [dict get $values noise_mv] [dict get $values c3_ff]]
    }
    lappend lines "" {*}[clocked_report $design]
    set leak [dict get $design leakage]
    lappend lines ""
    lappend lines [format "%-34s %.3f uA / %.3f uA (MBP %.3f uA at the low end)" "track leakage into A, ff_hot, low / high" \
        [dict get $leak current_low_ua] [dict get $leak current_high_ua] [dict get $leak precharge_low_ua]]
    lappend lines [format "%-34s %.3f mV / %.3f mV (budget %.1f mV, %s)" "shift of A, low / high" [dict get $leak shift_low_mv] [dict get $leak shift_high_mv] [dict get $leak budget_mv] [expr {[dict get $leak within_budget] ? "met" : "NOT MET"}]]
    lappend lines [format "%-34s %.3f mV / %.3f mV" "shift of N, clamped, low / high" [dict get $leak clamp_shift_low_mv] [dict get $leak clamp_shift_high_mv]]
    set area [dict get $design area]
    lappend lines ""
    lappend lines "| Area part | um2 |"
    lappend lines "|---|---|"
    foreach part {array plates devices rings total} {
        lappend lines [format "| %s | %.0f |" $part [dict get $area $part]]
    }
    lappend lines [format "| limit | %.0f |" [dict get $design limits area]]
    lappend lines "" "| Budget | Figure | Limit | State |" "|---|---|---|---|"
    set listed [budget_rows]
    foreach budget [budgets $design] {
        lassign $budget name figure limit met
        set state [expr {$met ? "met" : "NOT MET"}]
        if {"budget_[dict get $design kit]_$name" in $listed} {
            append state ", listed"
        }
        lappend lines "| $name | $figure | $limit | $state |"
    }
    return [join $lines \n]
}

# Phases, loads and rise of both bootstraps
proc leymo::size::clocked_report {design} {
    set clocked [dict get $design clocked]
    set spec [dict get $design spec]
    set slow [dict get $clocked slow]
    set lines {}
    lappend lines "| Phase figure, ps | [join [dict keys [dict get $clocked phases]] { | }] | measured, ss_cold |"
    lappend lines "|---[string repeat |--- [dict size [dict get $clocked phases]]]|---|"
    foreach {name measured} {track_ps measured_track_ps share_ps measured_share_ps \
            gap_track_share_ps measured_gap_ps gap_share_track_ps measured_gap_ps} {
        set row "| [string map {_ps "" _ " "} $name] |"
        dict for {corner phases} [dict get $clocked phases] {
            append row [format " %.0f |" [dict get $phases $name]]
        }
        set value [dict get $spec $measured]
        append row [expr {$value > 0 ? [format " %.0f |" $value] : " not measured |"}]
        lappend lines $row
    }
    lappend lines "" "| Stage | NMOS W um | PMOS W um |" "|---|---|---|"
    dict for {name size} [dict get $design logic] {
        lappend lines [format "| %s | %.2f | %.2f |" $name {*}$size]
    }
    lappend lines "" "| Bootstrap device | G (track) W um | GS (share) W um |" "|---|---|---|"
    foreach {key device} {charge_p P bottom Q input I top T hold H1 start H2 release HP pull D1,D2} {
        lappend lines [format "| MB%s / MS%s | %.2f | %.2f |" $device $device \
            [lindex [dict get $design bootstrap $key] 0] [lindex [dict get $design share_bootstrap $key] 0]]
    }
    lappend lines "" "| Bootstrap load at $slow, fF | G (track) | GS (share) |" "|---|---|---|"
    foreach {key text} {gate "gate to ground" channel "gate to channels" top "top plate" bottom "bottom plate" hold "hold node"} {
        lappend lines [format "| %s | %.1f | %.1f |" $text [dict get $clocked track_loads $key] [dict get $clocked share_loads $key]]
    }
    lappend lines "" [format "| Rise, ps (G to %.2f VDD above VIN, GS to 0.9 of its boost) | VIN = %.2f V | VIN = %.2f V | GS on VDD |" \
        [dict get $spec gate_drive_fraction] [dict get $design limits span_high] [dict get $design limits span_low]] "|---|---|---|---|"
    dict for {corner rises} [dict get $clocked rises] {
        set row "| $corner |"
        foreach name {track_high track_low share} {
            append row [format " %.0f |" [dict get $rises $name total_ps]]
        }
        lappend lines $row
    }
    lappend lines [format "| budget, a third of the phase at %s | %.0f | %.0f | %.0f |" $slow \
        [dict get $clocked rise_budget_ps] [dict get $clocked rise_budget_ps] [dict get $clocked share_rise_budget_ps]]
    set measured [dict get $spec measured_g_rise_ps]
    lappend lines [format "| measured on the extracted head, %s | %s | | |" $slow \
        [expr {$measured > 0 ? [format %.0f $measured] : "not measured"}]]
    return $lines
}

# Budgets that the sizing holds: {name figure limit met}
proc leymo::size::budgets {design} {
    set spec [dict get $design spec]
    set clocked [dict get $design clocked]
    set slow [dict get $clocked slow]
    set result {}
    set rise [dict get $clocked rises $slow track_high total_ps]
    lappend result [list gate_rise [format "%.0f ps at %s" $rise $slow] \
        [format "%.0f ps" [dict get $clocked rise_budget_ps]] [expr {$rise <= [dict get $clocked rise_budget_ps]}]]
    set measured [dict get $spec measured_g_rise_ps]
    if {$measured > 0} {
        lappend result [list gate_rise_measured [format "%.0f ps at %s" $measured $slow] \
            [format "%.0f ps" [dict get $clocked rise_budget_ps]] [expr {$measured <= [dict get $clocked rise_budget_ps]}]]
    }
    set rise [dict get $clocked rises $slow share total_ps]
    lappend result [list share_rise [format "%.0f ps at %s" $rise $slow] \
        [format "%.0f ps" [dict get $clocked share_rise_budget_ps]] [expr {$rise <= [dict get $clocked share_rise_budget_ps]}]]
    set least Inf
    dict for {corner phases} [dict get $clocked phases] {
        foreach name {gap_track_share_ps gap_share_track_ps} {
            if {[dict get $phases $name] < $least} {
                set least [dict get $phases $name]
                set where $corner
            }
        }
    }
    lappend result [list gap [format "%.0f ps at %s" $least $where] [format "%.0f ps" [dict get $spec nonoverlap_ps]] \
        [expr {$least >= [dict get $spec nonoverlap_ps]}]]
    if {[dict get $spec measured_gap_ps] > 0} {
        lappend result [list gap_measured [format "%.0f ps" [dict get $spec measured_gap_ps]] \
            [format "%.0f ps" [dict get $spec nonoverlap_ps]] [expr {[dict get $spec measured_gap_ps] >= [dict get $spec nonoverlap_ps]}]]
    }
    # S4 with C at the bottom of the window: GS at the corner where it rises highest
    set highest 0
    dict for {corner rises} [dict get $clocked rises] {
        set level [expr {[dict get $design vdd] + [dict get $rises share boost_v]}]
        if {$level > $highest} {
            set highest $level
            set where $corner
        }
    }
    lappend result [list share_gate_stress [format "%.3f V at %s" $highest $where] \
        [format "%.3f V" [dict get $clocked share_gate_limit_v]] [expr {$highest <= [dict get $clocked share_gate_limit_v]}]]
    set tau [expr {[dict get $design share_off] ne "" ? "a switch off" : [format "7 x %.3f ns" [dict get $design share_tau_ns]]}]
    lappend result [list share_settling $tau \
        [format "%.3f ns" [dict get $design share_ns]] [dict get $design share_settled]]
    # the kit tables' boosted switch must be measured at the boost that the spec sizes for
    set boost [expr {[dict get $spec boost_fraction] * [dict get $design vdd]}]
    set tables_boost [dict get $design tables_boost_v]
    lappend result [list tables_boost [format "%.3f V at tt" $tables_boost] \
        [format "%.3f V, %.2f VDD" $boost [dict get $spec boost_fraction]] [expr {abs($tables_boost - $boost) <= 0.001}]]
    set leak [dict get $design leakage]
    lappend result [list leakage [format "%.3f mV" [expr {max([dict get $leak shift_low_mv], [dict get $leak shift_high_mv])}]] \
        [format "%.1f mV" [dict get $leak budget_mv]] [dict get $leak within_budget]]
    return $result
}

# Budgets listed as misses in signoff/pending: leymo:miss:budget_KIT_NAME
proc leymo::size::budget_rows {{path ""}} {
    if {$path eq ""} {
        set path [file join $leymo::spec::project_root signoff pending]
    }
    if {![file readable $path]} {
        error "size: cannot read $path"
    }
    set handle [open $path]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^leymo:miss:(budget_\S+)} $line -> name]} {
            lappend rows $name
        }
    }
    close $handle
    return $rows
}

# Unmet budgets without a row, and rows whose budget is met: each is a one-line problem
proc leymo::size::budget_problems {design {path ""}} {
    set kit [dict get $design kit]
    set listed [budget_rows $path]
    set problems {}
    set names {}
    foreach budget [budgets $design] {
        lassign $budget name figure limit met
        lappend names budget_${kit}_$name
        set row "leymo:miss:budget_${kit}_$name"
        if {!$met && "budget_${kit}_$name" ni $listed} {
            lappend problems "budget $name not met ($figure against $limit) and not listed as $row"
        }
        if {$met && "budget_${kit}_$name" in $listed} {
            lappend problems "budget $name is met ($figure against $limit); remove its row $row"
        }
    }
    foreach row $listed {
        if {[string match "budget_${kit}_*" $row] && $row ni $names} {
            lappend problems "row leymo:miss:$row names no budget of the sizing"
        }
    }
    return $problems
}
