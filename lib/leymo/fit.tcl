# Step-response fit and figure picking

namespace eval leymo::fit {}

proc leymo::fit::number_list {name values} {
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "fit: $name holds a value that is not a finite number ('$value')"
        }
    }
}

# Time constant of a first-order step response starting at t0
proc leymo::fit::step_tau {times values t0} {
    if {[llength $times] != [llength $values]} {
        error "fit: [llength $times] times against [llength $values] values"
    }
    number_list times $times
    number_list values $values
    if {![string is double -strict $t0]} {
        error "fit: step time '$t0' is not a number"
    }
    set previous ""
    foreach time $times {
        if {$previous ne "" && $time <= $previous} {
            error "fit: times do not rise at $time"
        }
        set previous $time
    }

    # initial value
    set initial ""
    foreach time $times value $values {
        if {$time > $t0} {
            break
        }
        set initial $value
    }
    if {$initial eq ""} {
        error "fit: no sample at or before the step time $t0"
    }
    set end [lindex $times end]
    if {$end <= $t0} {
        error "fit: no sample after the step time $t0"
    }

    # final value and its settling
    set tail_start [expr {$end - 0.1 * ($end - $t0)}]
    set tail {}
    foreach time $times value $values {
        if {$time >= $tail_start} {
            lappend tail $value
        }
    }
    set final [expr {[tcl::mathop::+ {*}$tail] / double([llength $tail])}]
    set step [expr {$final - $initial}]
    if {abs($step) < 1e-3} {
        error [format "fit: step of %.3g mV is below 1 mV" [expr {$step * 1e3}]]
    }
    set movement [expr {[tcl::mathfunc::max {*}$tail] - [tcl::mathfunc::min {*}$tail]}]
    if {$movement > 0.01 * abs($step)} {
        return -code error -errorcode {LEYMO FIT UNSETTLED} [format \
            "fit: not settled, the last 10%% of the window moves by %.2f%% of the step" \
            [expr {100.0 * $movement / abs($step)}]]
    }

    # line through ln(remaining error)
    set count 0
    set sum_t 0.0
    set sum_y 0.0
    set sum_tt 0.0
    set sum_ty 0.0
    foreach time $times value $values {
        if {$time <= $t0} {
            continue
        }
        set remaining [expr {abs($final - $value) / abs($step)}]
        if {$remaining > 0.8 || $remaining < 0.1} {
            continue
        }
        set shifted [expr {$time - $t0}]
        set y [expr {log(abs($final - $value))}]
        incr count
        set sum_t [expr {$sum_t + $shifted}]
        set sum_y [expr {$sum_y + $y}]
        set sum_tt [expr {$sum_tt + $shifted * $shifted}]
        set sum_ty [expr {$sum_ty + $shifted * $y}]
    }
    if {$count < 5} {
        error "fit: only $count points between 80% and 10% of the step (5 needed)"
    }
    set spread [expr {$count * $sum_tt - $sum_t * $sum_t}]
    if {$spread <= 0} {
        error "fit: the fitted points do not span any time"
    }
    set slope [expr {($count * $sum_ty - $sum_t * $sum_y) / $spread}]
    if {$slope >= 0} {
        error "fit: the remaining error does not decay"
    }
    return [expr {-1.0 / $slope}]
}

proc leymo::fit::bandwidth_ghz {tau} {
    if {![string is double -strict $tau] || $tau <= 0} {
        error "fit: time constant '$tau' is not a positive number"
    }
    return [expr {1.0 / (2.0 * acos(-1) * $tau) / 1e9}]
}

# Least of {label value} pairs
proc leymo::fit::lowest {pairs} {
    if {[llength $pairs] == 0} {
        error "fit: no values to pick from"
    }
    set best ""
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "fit: '$pair' is not a label and a value"
        }
        lassign $pair label value
        number_list "value of $label" [list $value]
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $label $value]
        }
    }
    return $best
}
