# Wiring capacitance of the extracted head, for the routing fields of specs/head.tcl

namespace eval leymo::wiring {
    # Nets of each routing field, and the nets that move with it once its bootstrap conducts, whose
    # coupling therefore loads nothing: the capacitor's plates, the gate and the hold node ride
    # together while the bottom plate lifts.
    variable fields {
        routing_g_ff    g     {p q h}
        routing_p_ff    p     {q g h}
        routing_q_ff    q     {p g h}
        routing_h_ff    h     {g p q}
        routing_gs_ff   gs    {ps qs hs}
        routing_ps_ff   ps    {qs gs hs}
        routing_qs_ff   qs    {ps gs hs}
        routing_hs_ff   hs    {gs ps qs}
        routing_trk_ff  trk   {}
        routing_trkb_ff trkb  {}
        routing_shr_ff  shr   {}
        routing_shrb_ff shrb  {}
        routing_t0_ff   t0    {}
        routing_s0_ff   s0    {}
        routing_sclkb_ff sclkb {}
        routing_sclkd_ff sclkd {}
    }
}

# Capacitors of a flat extracted netlist: {net net farad ...}, pieces of a net (NET__x) merged
proc leymo::wiring::capacitors {path} {
    if {![file readable $path]} {
        error "wiring: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        if {[llength $line] < 4} {
            error "wiring: $path:$number: a capacitor needs two nets and a value"
        }
        lassign $line name first second value
        set farad [value $value]
        if {$farad eq ""} {
            error "wiring: $path:$number: capacitor value '$value' is not a number"
        }
        lappend result [net $first] [net $second] $farad
    }
    if {[llength $result] == 0} {
        error "wiring: $path holds no capacitors"
    }
    return $result
}

proc leymo::wiring::net {name} {
    regsub {__.*$} $name {} name
    return [string tolower $name]
}

# A SPICE number with an optional scale letter, or "" when it is none
proc leymo::wiring::value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18}
    set value ""
    if {[string is double -strict $text]} {
        set value $text
    } elseif {[regexp -nocase {^([-+0-9.eE]+)([fpnuma])$} $text -> number letter]
            && [string is double -strict $number]} {
        set value [expr {$number * [dict get $scales [string tolower $letter]]}]
    }
    if {$value eq "" || $value != $value || abs($value) == Inf} {
        return ""
    }
    return $value
}

# Capacitance in fF from each net of the fields to every net that does not move with it
proc leymo::wiring::fields {capacitors} {
    variable fields
    set totals [dict create]
    set seen [dict create]
    foreach {first second farad} $capacitors {
        dict set seen $first 1
        dict set seen $second 1
        foreach {net other} [list $first $second $second $first] {
            set key [list $net $other]
            set previous [expr {[dict exists $totals $key] ? [dict get $totals $key] : 0.0}]
            dict set totals $key [expr {$previous + $farad * 1e15}]
        }
    }
    set result [dict create]
    foreach {field net partners} $fields {
        if {![dict exists $seen $net]} {
            error "wiring: the extracted netlist has no net $net for $field"
        }
        set sum 0.0
        dict for {pair value} $totals {
            lassign $pair from to
            if {$from eq $net && $to ni $partners && $to ne $net} {
                set sum [expr {$sum + $value}]
            }
        }
        dict set result $field $sum
    }
    return $result
}

# Routing fields of the kit's present design; the top plates lose the wells of the capacitors that the
# design draws, which the sizing adds back from well_ff_per_ff
proc leymo::wiring::report {kit path} {
    set design [leymo::size::run $kit]
    set well [dict get $design spec well_ff_per_ff]
    set result [fields [capacitors $path]]
    foreach {field key} {routing_p_ff cb_ff routing_ps_ff cs_ff} {
        set rest [expr {[dict get $result $field] - $well * [dict get $design $key]}]
        if {$rest < 0} {
            error "wiring: $field: the well of [format %.0f [dict get $design $key]] fF exceeds the [format %.1f [dict get $result $field]] fF extracted; the netlist is not of the present design"
        }
        dict set result $field $rest
    }
    set lines [list "    # wiring of the extracted head, from [file tail $path]"]
    dict for {field value} $result {
        lappend lines [format "    %-18s %.0f" $field $value]
    }
    return [join $lines \n]
}
