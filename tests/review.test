# Measures of the review-case study
source [file join [file dirname [file normalize [info script]]] common.tcl]
set argv0 tests/review.test
source [file join $test_root studies review run.tcl]

# samples of v(t) = 1 - exp(-t / tau) every 5 ps
proc exponential {tau} {
    set times {}
    set values {}
    for {set index 0} {$index <= 400} {incr index} {
        set t [expr {$index * 5e-12}]
        lappend times $t
        lappend values [expr {1.0 - exp(-$t / $tau)}]
    }
    return [list $times $values]
}

test review-tau-exact {an exact exponential with a 100 ps time constant} -body {
    lassign [exponential 100e-12] times values
    set tau [review::decay_tau $times $values 0 2e-9 1.0 0.5 0.01]
    expr {abs($tau - 100e-12) / 100e-12 < 0.005}
} -result 1

test review-tau-too-few {a window with fewer than three points fails} -body {
    lassign [exponential 100e-12] times values
    review::decay_tau $times $values 0 2e-9 1.0 0.5 0.49
} -returnCodes error -result {review: too few points for a time constant}

test review-tau-no-distance {a start already at the final value fails} -body {
    review::decay_tau {0 1 2} {1 1 1} 0 2 1.0 0.5 0.01
} -returnCodes error -result {review: no distance to settle}

test review-crossings {rising and falling crossings of a triangle} -body {
    set rise [review::crossings {0 1 2 3 4} {0 1 2 1 0} 1.5 rise]
    set fall [review::crossings {0 1 2 3 4} {0 1 2 1 0} 1.5 fall]
    list $rise $fall
} -result {1.5 2.5}

test review-value-at {linear interpolation and the ends} -body {
    list [review::value_at {0 1 2} {0 10 20} 1.5] [review::value_at {0 1 2} {0 10 20} -1] \
        [review::value_at {0 1 2} {0 10 20} 5]
} -result {15.0 0 20}

test review-worst-first {the worst pair is the largest against its limit, first device worst} -body {
    set stress [dict create M1 [dict create vgs {2.2 1.98} vds {1.0 1.98}] M2 [dict create vgs {2.1 2.1}]]
    lrange [review::worst $stress {M1 M2}] 2 3
} -result {M1 vgs}

test review-worst-second {the same with the second device worst} -body {
    set stress [dict create M1 [dict create vgs {1.5 1.98}] M2 [dict create vds {2.3 2.1} vgs {1.0 2.1}]]
    lrange [review::worst $stress {M1 M2}] 2 3
} -result {M2 vds}

cleanupTests
