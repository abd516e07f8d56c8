# Head specification: design numbers from specs/head.tcl, limits from signoff/

namespace eval leymo::spec {
    variable numeric_fields {
        clock_mhz dwell_cycles settle_cycles nonoverlap_ps
        source_ohm bias_ohm clamp_ohm ibias_ua edge_ps load_pf
        noise_fraction noise_temp_c bandwidth_factor gain_sigma_fraction
        settling_a settling_a_max boost_fraction share_bootstrap_ratio stress_fraction gate_drive_fraction gate_rise_fraction
        track_error_pct rise_margin turn_off_ratio precharge_taus phase_effort
        bootstrap_widest share_bootstrap_widest kick_mv
        leakage_budget_mv parasitic_uncertainty
        routing_a_ff routing_b_ff routing_n_ff routing_g_ff routing_ohm vout_fall_fraction
        routing_p_ff routing_q_ff routing_h_ff routing_gs_ff routing_ps_ff routing_qs_ff routing_hs_ff
        routing_trk_ff routing_trkb_ff routing_shr_ff routing_shrb_ff routing_t0_ff routing_s0_ff
        routing_sclkb_ff routing_sclkd_ff well_ff_per_ff measured_track_ps measured_share_ps measured_gap_ps measured_g_rise_ps measured_gs_v
        measured_offset_low_mv measured_offset_high_mv
        vdd injection_mv follower_width follower_length follower_fingers
        mirror_width mirror_length sink_ratio switch_length s2a_width s2a_length
        s5_length share_width logic_width_n logic_width_p window_spread_sigma
        moscap_width moscap_length c3_moscap
    }
    # Fields that must be above zero; the rest must be zero or more
    variable positive_fields {
        clock_mhz dwell_cycles settle_cycles nonoverlap_ps source_ohm
        bias_ohm clamp_ohm ibias_ua edge_ps load_pf noise_fraction
        bandwidth_factor gain_sigma_fraction settling_a settling_a_max
        boost_fraction share_bootstrap_ratio stress_fraction gate_drive_fraction gate_rise_fraction track_error_pct rise_margin turn_off_ratio
        precharge_taus phase_effort bootstrap_widest share_bootstrap_widest kick_mv leakage_budget_mv vdd
        follower_width follower_length follower_fingers mirror_width
        mirror_length sink_ratio switch_length s2a_width s2a_length s5_length
        share_width logic_width_n logic_width_p vout_fall_fraction
        moscap_width moscap_length
    }
    # Fields that may be negative
    variable signed_fields {measured_offset_low_mv measured_offset_high_mv}
    variable limit_rows {
        span_low max span_high min bandwidth min noise max
        gain_mismatch max area max
    }
}

# Design numbers of one kit, merged over the common block
proc leymo::spec::design {kit {path ""}} {
    if {$kit ni [leymo::kit::names]} {
        error "spec: unknown kit '$kit'"
    }
    if {$path eq ""} {
        set path [file join $leymo::spec::project_root specs head.tcl]
    }
    if {![file readable $path]} {
        error "spec: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set reader [interp create -safe]
    interp eval $reader {set blocks {}}
    interp eval $reader {
        proc common {body} {lappend ::blocks common $body}
        proc kit {name body} {lappend ::blocks $name $body}
    }
    if {[catch {interp eval $reader $text} message]} {
        interp delete $reader
        error "spec: $path: $message"
    }
    set blocks [interp eval $reader {set blocks}]
    interp delete $reader

    set merged [dict create]
    set seen {}
    set found 0
    foreach {name body} $blocks {
        if {$name in $seen} {
            error "spec: $path: duplicated block '$name'"
        }
        lappend seen $name
        set body [join [lsearch -all -inline -not -regexp [split $body \n] {^\s*#}] \n]
        if {[catch {llength $body}] || [llength $body] % 2} {
            error "spec: $path: block '$name' is not a list of field and value"
        }
        set fields {}
        foreach {field value} $body {
            if {$field in $fields} {
                error "spec: $path: duplicated field '$field' in block '$name'"
            }
            lappend fields $field
        }
        if {$name ne "common" && $name ne $kit} {
            continue
        }
        if {$name eq $kit} {
            set found 1
        }
        set merged [dict merge $merged $body]
    }
    if {!$found} {
        error "spec: $path has no block for kit '$kit'"
    }
    return [validate $kit $merged]
}

proc leymo::spec::validate {kit fields} {
    variable numeric_fields
    variable positive_fields
    variable signed_fields
    foreach field [dict keys $fields] {
        if {$field ni $numeric_fields} {
            error "spec: $kit: unknown field '$field'"
        }
    }
    foreach field $numeric_fields {
        if {![dict exists $fields $field]} {
            error "spec: $kit: missing field '$field'"
        }
        set value [dict get $fields $field]
        if {![string is double -strict $value]} {
            error "spec: $kit: field '$field' is not a number ('$value')"
        }
        if {$field in $positive_fields && $value <= 0} {
            error "spec: $kit: field '$field' must be above zero ($value)"
        }
        if {$value < 0 && $field ni $signed_fields} {
            error "spec: $kit: field '$field' must not be negative ($value)"
        }
    }
    if {[dict get $fields measured_offset_low_mv] > [dict get $fields measured_offset_high_mv]} {
        error "spec: $kit: field 'measured_offset_low_mv' lies above measured_offset_high_mv"
    }
    if {[dict get $fields settling_a] >= [dict get $fields settling_a_max]} {
        error "spec: $kit: field 'settling_a' must lie below settling_a_max"
    }
    if {[dict get $fields gate_drive_fraction] >= [dict get $fields boost_fraction]} {
        error "spec: $kit: field 'gate_drive_fraction' must lie below boost_fraction"
    }
    if {[dict get $fields settling_a_max] >= 1} {
        error "spec: $kit: field 'settling_a_max' must lie below 1"
    }
    foreach field {noise_fraction gain_sigma_fraction boost_fraction vout_fall_fraction gate_drive_fraction
            gate_rise_fraction rise_margin} {
        if {[dict get $fields $field] > 1} {
            error "spec: $kit: field '$field' is a fraction and must not exceed 1"
        }
    }
    if {[dict get $fields c3_moscap] ni {0 1}} {
        error "spec: $kit: field 'c3_moscap' must be 0 (MIM plate) or 1 (NMOS capacitor)"
    }
    set kit_vdd [leymo::kit::get $kit vdd]
    if {abs([dict get $fields vdd] - $kit_vdd) > 1e-9} {
        error "spec: $kit: field 'vdd' is [dict get $fields vdd], the kit's supply is $kit_vdd"
    }
    dict set fields kit $kit
    return $fields
}

# Specification table from signoff/head_<kit>.limits.toml
proc leymo::spec::limits {kit {path ""}} {
    variable limit_rows
    if {$kit ni [leymo::kit::names]} {
        error "spec: unknown kit '$kit'"
    }
    if {$path eq ""} {
        set path [file join $leymo::spec::project_root signoff head_$kit.limits.toml]
    }
    set table [leymo::toml::read_file $path]
    set expected [leymo::kit::get $kit signoff_kit]
    if {![dict exists $table kit] || [dict get $table kit] ne $expected} {
        error "spec: $path: kit is not '$expected'"
    }
    set limits [dict create kit $kit]
    set rows [expr {[dict exists $table spec] ? [dict get $table spec] : {}}]
    set names {}
    foreach row $rows {
        if {![dict exists $row name]} {
            error "spec: $path: a spec row has no name"
        }
        if {[dict get $row name] in $names} {
            error "spec: $path: duplicated row '[dict get $row name]'"
        }
        lappend names [dict get $row name]
    }
    foreach {name bound} $limit_rows {
        set value ""
        foreach row $rows {
            if {[dict get $row name] eq $name && [dict exists $row $bound]} {
                set value [dict get $row $bound]
            }
        }
        if {$value eq "" || ![string is double -strict $value]} {
            error "spec: $path: row '$name' has no numeric $bound"
        }
        dict set limits $name $value
    }
    if {[dict get $limits span_low] >= [dict get $limits span_high]} {
        error "spec: $path: row 'span_low' lies above span_high"
    }
    foreach name {bandwidth noise gain_mismatch area} {
        if {[dict get $limits $name] <= 0} {
            error "spec: $path: row '$name' must be above zero"
        }
    }
    set corners {}
    set names {}
    foreach corner [expr {[dict exists $table corner] ? [dict get $table corner] : {}}] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "spec: $path: a corner has no $key"
            }
        }
        if {[dict get $corner name] in $names} {
            error "spec: $path: duplicated corner '[dict get $corner name]'"
        }
        lappend names [dict get $corner name]
        lappend corners $corner
    }
    if {[llength $corners] < 3} {
        error "spec: $path: fewer than three corners"
    }
    dict set limits corners $corners
    return $limits
}

proc leymo::spec::corner {limits name} {
    foreach corner [dict get $limits corners] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "spec: no corner '$name'"
}
