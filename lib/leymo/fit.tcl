# Step-response fit and figure picking

namespace eval leymo::fit {}

proc leymo::fit::number_list {name values} {
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "fit: $name holds a value that is not a finite number ('$value')"
        }
    }
}

# Bandwidth in GHz of an error decaying from the step time to the window end. With fewer than
# five points in the fitted band, or no decay in them, the figure is the one that the window
# bounds, so that a slow or dead head gets a low figure rather than an error.
proc leymo::fit::window_bandwidth {times errors step_time end_time} {
    if {[llength $times] != [llength $errors]} {
        error "fit: [llength $times] times against [llength $errors] values"
    }
    number_list times $times
    number_list errors $errors
    foreach {name value} [list "step time" $step_time "window end" $end_time] {
        if {![string is double -strict $value]} {
            error "fit: $name '$value' is not a number"
        }
    }
    if {$end_time <= $step_time} {
        error "fit: the window ends at $end_time, not after the step at $step_time"
    }
    set previous ""
    foreach time $times {
        if {$previous ne "" && $time <= $previous} {
            error "fit: times do not rise at $time"
        }
        set previous $time
    }

    # error before the step and at the window end
    set initial ""
    set final ""
    foreach time $times error $errors {
        if {$time <= $step_time} {
            set initial $error
        } elseif {$time >= $end_time} {
            if {$initial eq ""} {
                break
            }
            set final [expr {$previous_error + ($error - $previous_error) \
                * ($end_time - $previous_time) / ($time - $previous_time)}]
            break
        }
        set previous_time $time
        set previous_error $error
    }
    if {$initial eq ""} {
        error "fit: no sample at or before the step time $step_time"
    }
    if {$final eq ""} {
        error "fit: no sample at or after the window end $end_time"
    }
    if {$initial == 0} {
        return 0.0
    }

    # line through ln|e| in the band
    set count 0
    set sum_t 0.0
    set sum_y 0.0
    set sum_tt 0.0
    set sum_ty 0.0
    foreach time $times error $errors {
        if {$time <= $step_time || $time > $end_time} {
            continue
        }
        set remaining [expr {abs($error / $initial)}]
        if {$remaining > 0.8 || $remaining < 0.1} {
            continue
        }
        set shifted [expr {$time - $step_time}]
        set y [expr {log(abs($error))}]
        incr count
        set sum_t [expr {$sum_t + $shifted}]
        set sum_y [expr {$sum_y + $y}]
        set sum_tt [expr {$sum_tt + $shifted * $shifted}]
        set sum_ty [expr {$sum_ty + $shifted * $y}]
    }
    set pi [expr {acos(-1)}]
    if {$count >= 5} {
        set spread [expr {$count * $sum_tt - $sum_t * $sum_t}]
        if {$spread > 0} {
            set slope [expr {($count * $sum_ty - $sum_t * $sum_y) / $spread}]
            if {$slope < 0} {
                return [expr {-$slope / (2.0 * $pi) / 1e9}]
            }
        }
    }

    # bound from the window
    if {abs($final) >= abs($initial)} {
        return 0.0
    }
    if {$final == 0} {
        error "fit: only $count points in the band, and no error left at the window end"
    }
    return [expr {log(abs($initial) / abs($final)) / (2.0 * $pi * ($end_time - $step_time)) / 1e9}]
}

# Least of {label value} pairs
proc leymo::fit::lowest {pairs} {
    return [pick $pairs <]
}

# Greatest of {label value} pairs
proc leymo::fit::greatest {pairs} {
    return [pick $pairs >]
}

proc leymo::fit::pick {pairs order} {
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
        if {$best eq "" || [tcl::mathop::$order $value [lindex $best 1]]} {
            set best [list $label $value]
        }
    }
    return $best
}
