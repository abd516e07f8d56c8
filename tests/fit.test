# Windowed step fit and figure picking
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Error of a first-order step from 10 mV at time 0, sampled every $spacing from -100 ps to $end,
# held from $hold on
proc decay {tau {spacing 1e-12} {end 1e-9} {hold 1} {initial 0.01}} {
    set times {}
    set errors {}
    for {set time -100e-12} {$time <= $end + 1e-18} {set time [expr {$time + $spacing}]} {
        lappend times $time
        lappend errors [expr {$time <= 0 ? $initial : $initial * exp(-min($time, $hold) / $tau)}]
    }
    return [list $times $errors]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test fit-exact {an exact exponential of 50 ps gives 3.1831 GHz within 0.5%} -body {
    # 1 / (2 pi 50 ps) = 3.1831 GHz
    lassign [decay 50e-12] times errors
    close_to [leymo::fit::window_bandwidth $times $errors 0 1e-9] 3.1831 0.005
} -result 1

test fit-rc-ngspice {an RC of 1 kohm and 100 fF simulated with the bench's fine step gives 1.5915 GHz within 2%} -body {
    # tau = 1e3 * 100e-15 = 100 ps, so 1 / (2 pi 100 ps) = 1.5915 GHz
    set folder [test_scratch fit_rc]
    set step_time 1e-9
    set stop [expr {$step_time + 1e-9}]
    set data [file join $folder rc.txt]
    set lines [list "* RC step for the fit test" \
        "Vin source 0 PWL(0 0.9 $step_time 0.9 [expr {$step_time + 1e-12}] 0.91)" \
        "R1 source a 1k" "C1 a 0 100f"]
    lappend lines {*}[leymo::bench::fine_step_lines [list [list [expr {$step_time - 10e-12}] $stop]]]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "save v(a)" \
        [leymo::bench::tran_line $stop 0] "wrdata $data v(a)" ".endc" ".end"
    write_text [file join $folder rc.cir] [join $lines \n]\n
    leymo::bench::ngspice [file join $folder rc.cir] $folder sky130
    lassign [leymo::bench::read_columns $data {v(a)}] times values
    set errors [lmap value $values {expr {0.91 - $value}}]
    set bandwidth [leymo::fit::window_bandwidth $times $errors $step_time [expr {$stop - 1e-12}]]
    expr {[close_to $bandwidth 1.5915 0.02] ? "ok" : $bandwidth}
} -result ok

# Fitted band against the bound of the window. The error is held from 200 ps on, so the bound,
# ln(e0 / e(200 ps)) / (2 pi 1 ns) = 4 / (2 pi 1 ns) = 0.6366 GHz, differs from the fit.

test fit-points-four {four points between 80% and 10% of the initial error give the bound of the window} -body {
    # the band of a 50 ps decay is 11.2 ps to 115 ps, which holds 25, 50, 75 and 100 ps
    lassign [decay 50e-12 25e-12 1e-9 200e-12] times errors
    close_to [leymo::fit::window_bandwidth $times $errors 0 1e-9] 0.6366 0.005
} -result 1

test fit-points-five {five points between 80% and 10% of the initial error are fitted} -body {
    # 20, 40, 60, 80 and 100 ps
    lassign [decay 50e-12 20e-12 1e-9 200e-12] times errors
    close_to [leymo::fit::window_bandwidth $times $errors 0 1e-9] 3.1831 0.005
} -result 1

test fit-bound-exact {a decay too slow to reach the band gives its own bandwidth from the bound} -body {
    # tau = 4 ns leaves 78% of the error after 1 ns; 1 / (2 pi 4 ns) = 0.039789 GHz
    lassign [decay 4e-9] times errors
    close_to [leymo::fit::window_bandwidth $times $errors 0 1e-9] 0.039789 0.001
} -result 1

test fit-bound-rising {an error that ends above its initial value gives 0} -body {
    lassign [decay 50e-12] times errors
    set errors [lmap time $times error $errors {expr {$time <= 0 ? $error : 0.01001}}]
    leymo::fit::window_bandwidth $times $errors 0 1e-9
} -result 0.0

test fit-bound-just-below {an error that ends at 99.9% of its initial value gives ln(1 / 0.999) / (2 pi 1 ns)} -body {
    # 0.0010005 / 6.2832e-9 = 1.5924e-4 GHz
    lassign [decay 50e-12] times errors
    set errors [lmap time $times error $errors {expr {$time <= 0 ? $error : 0.00999}}]
    close_to [leymo::fit::window_bandwidth $times $errors 0 1e-9] 1.5924e-4 0.001
} -result 1

test fit-no-decay {points in the band that do not decay give the bound of the window} -body {
    # the error falls to 50% at once and then creeps up to 60%: ln(1 / 0.6) / (2 pi 1 ns) = 0.081300 GHz
    lassign [decay 50e-12] times errors
    set errors [lmap time $times error $errors {expr {$time <= 0 ? $error : 0.005 + 0.001 * $time / 1e-9}}]
    close_to [leymo::fit::window_bandwidth $times $errors 0 1e-9] 0.081300 0.001
} -result 1

test fit-window-end {points after the window end are not fitted} -body {
    # held from 200 ps on, but the window ends at 150 ps, so the fit sees the pure decay
    lassign [decay 50e-12 1e-12 1e-9 200e-12] times errors
    close_to [leymo::fit::window_bandwidth $times $errors 0 150e-12] 3.1831 0.005
} -result 1

# Sign and size of the error before the step

test fit-negative {an error that starts below zero gives the same bandwidth} -body {
    lassign [decay 50e-12 1e-12 1e-9 1 -0.01] times errors
    close_to [leymo::fit::window_bandwidth $times $errors 0 1e-9] 3.1831 0.005
} -result 1

test fit-no-initial-error {no error before the step gives 0} -body {
    lassign [decay 50e-12 1e-12 1e-9 1 0] times errors
    leymo::fit::window_bandwidth $times $errors 0 1e-9
} -result 0.0

test fit-no-error-left {too few points and no error left at the window end fail} -body {
    leymo::fit::window_bandwidth {-1e-10 0 5e-10 1e-9} {0.01 0.01 0 0} 0 1e-9
} -returnCodes error -match glob -result {*no error left*}

# Garbled input

test fit-unequal {unequal lists fail} -body {
    lassign [decay 50e-12] times errors
    leymo::fit::window_bandwidth $times [lrange $errors 1 end] 0 1e-9
} -returnCodes error -match glob -result {*times against*}

test fit-garbled-value {a value that is not a number fails} -body {
    lassign [decay 50e-12] times errors
    leymo::fit::window_bandwidth $times [lreplace $errors 500 500 0.005x] 0 1e-9
} -returnCodes error -match glob -result {*not a finite number*}

test fit-garbled-nan {a NaN value fails} -body {
    lassign [decay 50e-12] times errors
    leymo::fit::window_bandwidth $times [lreplace $errors 500 500 NaN] 0 1e-9
} -returnCodes error -match glob -result {*not a finite number*}

test fit-garbled-end {a window end that is not a number fails} -body {
    lassign [decay 50e-12] times errors
    leymo::fit::window_bandwidth $times $errors 0 1ns
} -returnCodes error -match glob -result {*window end '1ns' is not a number*}

test fit-time-order {times that do not rise fail} -body {
    lassign [decay 50e-12] times errors
    set swapped [lreplace $times 300 301 [lindex $times 301] [lindex $times 300]]
    leymo::fit::window_bandwidth $swapped $errors 0 1e-9
} -returnCodes error -match glob -result {*do not rise*}

test fit-no-initial {samples that start after the step fail} -body {
    lassign [decay 50e-12] times errors
    leymo::fit::window_bandwidth [lrange $times 200 end] [lrange $errors 200 end] 0 1e-9
} -returnCodes error -match glob -result {*no sample at or before*}

test fit-no-final {samples that stop before the window end fail} -body {
    lassign [decay 50e-12] times errors
    leymo::fit::window_bandwidth $times $errors 0 2e-9
} -returnCodes error -match glob -result {*no sample at or after the window end*}

test fit-window-reversed {a window that ends at the step fails} -body {
    lassign [decay 50e-12] times errors
    leymo::fit::window_bandwidth $times $errors 0 0
} -returnCodes error -match glob -result {*not after the step*}

test fit-empty {empty lists fail} -body {
    leymo::fit::window_bandwidth {} {} 0 1e-9
} -returnCodes error -match glob -result {*no sample*}

# Least and greatest

test fit-lowest-second {the least is picked when it comes second} -body {
    leymo::fit::lowest {{level_1 2.31} {level_2 1.67}}
} -result {level_2 1.67}

test fit-lowest-first {the least is picked when it comes first} -body {
    leymo::fit::lowest {{level_2 1.67} {level_1 2.31}}
} -result {level_2 1.67}

test fit-greatest-second {the greatest is picked when it comes second} -body {
    leymo::fit::greatest {{level_1 1.67} {level_2 2.31}}
} -result {level_2 2.31}

test fit-greatest-first {the greatest is picked when it comes first} -body {
    leymo::fit::greatest {{level_2 2.31} {level_1 1.67}}
} -result {level_2 2.31}

test fit-lowest-empty {nothing to pick from fails} -body {
    leymo::fit::lowest {}
} -returnCodes error -match glob -result {*no values*}

test fit-greatest-garbled {a value that is not a number fails} -body {
    leymo::fit::greatest {{level_1 2.31} {level_2 fast}}
} -returnCodes error -match glob -result {*not a finite number*}

test fit-lowest-shape {a pair without its value fails} -body {
    leymo::fit::lowest {{level_1 2.31} level_2}
} -returnCodes error -match glob -result {*not a label and a value*}

cleanupTests
