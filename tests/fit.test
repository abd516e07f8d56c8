# Step-response fit, bandwidth and least-value pick
source [file join [file dirname [file normalize [info script]]] common.tcl]

# First-order step sampled every $spacing from -100 ps to $end
proc exponential {tau step {spacing 1e-12} {end 3e-9} {base 0.9}} {
    set times {}
    set values {}
    for {set time -100e-12} {$time <= $end + 1e-18} {set time [expr {$time + $spacing}]} {
        lappend times $time
        lappend values [expr {$time <= 0 ? $base : $base + $step * (1 - exp(-$time / $tau))}]
    }
    return [list $times $values]
}

# Adds a ramp of $size over the last 10% of the window
proc with_tail_ramp {times values size} {
    set end [lindex $times end]
    set start [expr {0.9 * $end}]
    set result {}
    foreach time $times value $values {
        if {$time > $start} {
            set value [expr {$value + $size * ($time - $start) / ($end - $start)}]
        }
        lappend result $value
    }
    return $result
}

test fit-exact {an exact exponential of 50 ps gives its time constant within 0.5%} -body {
    lassign [exponential 50e-12 0.01] times values
    set tau [leymo::fit::step_tau $times $values 0]
    expr {abs($tau - 50e-12) / 50e-12 < 0.005}
} -result 1

test fit-falling {a falling step gives the same time constant} -body {
    lassign [exponential 50e-12 -0.01] times values
    set tau [leymo::fit::step_tau $times $values 0]
    expr {abs($tau - 50e-12) / 50e-12 < 0.005}
} -result 1

test fit-rc-ngspice {an RC of 1 kohm and 100 fF simulated with the bench's step gives 1.5915 GHz within 2%} -body {
    # tau = 1e3 * 100e-15 = 100 ps, so 1 / (2 pi 100 ps) = 1.5915 GHz
    set folder [test_scratch fit_rc]
    set step_time 1e-9
    set stop [expr {$step_time + 3e-9}]
    set data [file join $folder rc.txt]
    set lines [list "* RC step for the fit test" \
        "Vin source 0 PWL(0 0.9 $step_time 0.9 [expr {$step_time + 1e-12}] 0.91)" \
        "R1 source a 1k" "C1 a 0 100f"]
    lappend lines {*}[leymo::bench::fine_step_lines $step_time]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "save v(a)" \
        [leymo::bench::tran_line $stop 0] "wrdata $data v(a)" ".endc" ".end"
    write_text [file join $folder rc.cir] [join $lines \n]\n
    leymo::bench::ngspice [file join $folder rc.cir] $folder sky130
    lassign [leymo::bench::read_columns $data {v(a)}] times values
    set bandwidth [leymo::fit::bandwidth_ghz [leymo::fit::step_tau $times $values $step_time]]
    expr {abs($bandwidth - 1.5915) / 1.5915 < 0.02 ? "ok" : $bandwidth}
} -result ok

# Limits: points in the band, step size, settling

test fit-points-four {four points between 80% and 10% of the step fail} -body {
    lassign [exponential 50e-12 0.01 25e-12] times values
    leymo::fit::step_tau $times $values 0
} -returnCodes error -match glob -result {*only 4 points*}

test fit-points-five {five points between 80% and 10% of the step are enough} -body {
    lassign [exponential 50e-12 0.01 20e-12] times values
    expr {abs([leymo::fit::step_tau $times $values 0] - 50e-12) / 50e-12 < 0.005}
} -result 1

test fit-step-small {a step of 0.5 mV fails} -body {
    lassign [exponential 50e-12 0.5e-3] times values
    leymo::fit::step_tau $times $values 0
} -returnCodes error -match glob -result {*below 1 mV*}

test fit-step-under {a step of 0.95 mV fails} -body {
    lassign [exponential 50e-12 0.95e-3] times values
    leymo::fit::step_tau $times $values 0
} -returnCodes error -match glob -result {*below 1 mV*}

test fit-step-over {a step of 1.05 mV is fitted} -body {
    lassign [exponential 50e-12 1.05e-3] times values
    expr {abs([leymo::fit::step_tau $times $values 0] - 50e-12) / 50e-12 < 0.005}
} -result 1

test fit-unsettled {a response still moving by 1.2% of the step in the last 10% fails} -body {
    lassign [exponential 50e-12 0.01] times values
    leymo::fit::step_tau $times [with_tail_ramp $times $values 1.2e-4] 0
} -returnCodes error -match glob -result {*not settled*}

test fit-settled {a response moving by 0.8% of the step in the last 10% is fitted} -body {
    lassign [exponential 50e-12 0.01] times values
    expr {abs([leymo::fit::step_tau $times [with_tail_ramp $times $values 0.8e-4] 0] - 50e-12) / 50e-12 < 0.05}
} -result 1

test fit-unsettled-slow {a time constant too long for the window fails as unsettled} -body {
    lassign [exponential 1e-9 0.01] times values
    catch {leymo::fit::step_tau $times $values 0} message options
    dict get $options -errorcode
} -result {LEYMO FIT UNSETTLED}

# Garbled input

test fit-unequal {unequal lists fail} -body {
    lassign [exponential 50e-12 0.01] times values
    leymo::fit::step_tau $times [lrange $values 1 end] 0
} -returnCodes error -match glob -result {*times against*}

test fit-garbled-value {a value that is not a number fails} -body {
    lassign [exponential 50e-12 0.01] times values
    leymo::fit::step_tau $times [lreplace $values 500 500 0.905x] 0
} -returnCodes error -match glob -result {*not a finite number*}

test fit-garbled-nan {a NaN value fails} -body {
    lassign [exponential 50e-12 0.01] times values
    leymo::fit::step_tau $times [lreplace $values 500 500 NaN] 0
} -returnCodes error -match glob -result {*not a finite number*}

test fit-time-order {times that do not rise fail} -body {
    lassign [exponential 50e-12 0.01] times values
    set swapped [lreplace $times 300 301 [lindex $times 301] [lindex $times 300]]
    leymo::fit::step_tau $swapped $values 0
} -returnCodes error -match glob -result {*do not rise*}

test fit-no-initial {a window that starts after the step fails} -body {
    lassign [exponential 50e-12 0.01] times values
    leymo::fit::step_tau [lrange $times 200 end] [lrange $values 200 end] 0
} -returnCodes error -match glob -result {*no sample at or before*}

test fit-empty {empty lists fail} -body {
    leymo::fit::step_tau {} {} 0
} -returnCodes error -match glob -result {*no sample*}

# Bandwidth

test fit-bandwidth {100 ps is 1.5915 GHz} -body {
    format %.4f [leymo::fit::bandwidth_ghz 100e-12]
} -result 1.5915

test fit-bandwidth-garbled {a time constant that is zero or not a number fails} -body {
    list [catch {leymo::fit::bandwidth_ghz 0}] [catch {leymo::fit::bandwidth_ghz 1e-10s}]
} -result {1 1}

# Least value

test fit-lowest-second {the least is picked when it comes second} -body {
    leymo::fit::lowest {{level_1 2.31} {level_2 1.67}}
} -result {level_2 1.67}

test fit-lowest-first {the least is picked when it comes first} -body {
    leymo::fit::lowest {{level_2 1.67} {level_1 2.31}}
} -result {level_2 1.67}

test fit-lowest-empty {nothing to pick from fails} -body {
    leymo::fit::lowest {}
} -returnCodes error -match glob -result {*no values*}

test fit-lowest-garbled {a value that is not a number fails} -body {
    leymo::fit::lowest {{level_1 2.31} {level_2 fast}}
} -returnCodes error -match glob -result {*not a finite number*}

test fit-lowest-shape {a pair without its value fails} -body {
    leymo::fit::lowest {{level_1 2.31} level_2}
} -returnCodes error -match glob -result {*not a label and a value*}

cleanupTests
