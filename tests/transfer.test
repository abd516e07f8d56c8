# Transfer bench: fixed point of the recursion, span ends, ideal stand-in against the hand values
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $test_root tests cases transfer]
set scratch [test_scratch transfer]
set plain_header [write_text [file join $scratch plain.header.spice] "* no models\n.temp 27\n.param vdd=1.8\n"]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc figures {output} {
    set result {}
    foreach line [split [string trim $output] \n] {
        if {[string match "note: *" $line]} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unparsed line '$line'"
        }
        dict set result $name $value
    }
    return $result
}

# V3 readings of a recursion with coefficient a, from a start towards x
proc recursion {start x a count} {
    set readings {}
    set value $start
    for {set index 0} {$index < $count} {incr index} {
        set value [expr {$a * $value + (1 - $a) * $x}]
        lappend readings $value
    }
    return $readings
}

# Fixed point

test transfer-fixed-exact {four readings of a = 0.6 from 1.0 towards 1.2345 give 1.2345 and a} -body {
    set point [leymo::transfer::fixed_point [recursion 1.0 1.2345 0.6 4]]
    list [close_to [dict get $point value] 1.2345 1e-9] [close_to [dict get $point ratio] 0.6 1e-9] \
        [dict get $point geometric]
} -result {1 1 1}

test transfer-fixed-falling {a sequence falling towards its fixed point gives it as well} -body {
    set point [leymo::transfer::fixed_point [recursion 1.6 0.95 0.75 4] 1]
    list [close_to [dict get $point value] 0.95 1e-9] [dict get $point geometric]
} -result {1 1}

test transfer-fixed-first-ignored {a disturbed first reading does not enter the fixed point} -body {
    set readings [lreplace [recursion 1.0 1.2 0.5 4] 0 0 0.3]
    close_to [dict get [leymo::transfer::fixed_point $readings] value] 1.2 1e-9
} -result 1

test transfer-fixed-steady {readings that stand still at an undisplaced level settle there} -body {
    set point [leymo::transfer::fixed_point {1.1 1.1 1.1 1.1}]
    list [dict get $point value] [dict get $point geometric]
} -result {1.1 1}

test transfer-fixed-dead {readings that stand still after a displaced start are not settling} -body {
    set point [leymo::transfer::fixed_point {1.1 1.1 1.1 1.1} 1]
    list [dict get $point value] [dict get $point geometric]
} -result {1.1 0}

test transfer-fixed-dead-just-moved {a displaced start that moves 1.9 mV in all is dead, 2.1 mV has settled} -body {
    list [dict get [leymo::transfer::fixed_point {1.1 1.1019 1.1019 1.1019} 1] geometric] \
        [dict get [leymo::transfer::fixed_point {1.1 1.1021 1.1021 1.1021} 1] geometric]
} -result {0 1}

test transfer-fixed-slow {a ratio just past the limit of 0.95 is not settling, just under it is} -body {
    list [dict get [leymo::transfer::fixed_point [recursion 1.0 1.5 0.951 4] 1] geometric] \
        [dict get [leymo::transfer::fixed_point [recursion 1.0 1.5 0.949 4] 1] geometric]
} -result {0 1}

test transfer-fixed-settled-early {a sequence that swings by less than 2 mV once settled keeps its last reading} -body {
    set early [leymo::transfer::fixed_point {1.6467 1.661642 1.665204 1.665342 1.665081} 1]
    set past [leymo::transfer::fixed_point {1.6467 1.661642 1.665204 1.665342 1.663292} 1]
    list [dict get $early value] [dict get $early geometric] [dict get $past geometric]
} -result {1.665081 1 0}

test transfer-fixed-drifting {a top level that drifts down 0.8 mV a cycle after settling keeps its last reading} -body {
    set point [leymo::transfer::fixed_point {1.64674458 1.661748 1.664297 1.663626 1.662794} 1]
    list [dict get $point value] [dict get $point geometric]
} -result {1.662794 1}

test transfer-fixed-ringing {readings that swing about their value are not settling and keep the last} -body {
    set point [leymo::transfer::fixed_point {0.9 1.0 1.2 1.1 1.15} 1]
    list [dict get $point value] [dict get $point geometric]
} -result {1.15 0}

test transfer-fixed-few {two readings are too few} -body {
    leymo::transfer::fixed_point {1.0 1.1}
} -returnCodes error -match glob -result {*needs three readings*got 2}

test transfer-fixed-garbled {a reading that is not a number fails} -body {
    leymo::transfer::fixed_point {1.0 1.1 nan 1.2}
} -returnCodes error -match glob -result {*readings holds a value that is not a finite number*}

# Span ends

test transfer-span-outside {a line 0.3 VIN + 1.0 meets a 0.9 V to 1.8 V window outside the driven range} -body {
    set span [leymo::transfer::span {-0.3 0.9 2.1} {0.91 1.27 1.63} 0.9 1.8]
    list [format %.4f [dict get $span gain]] [format %.4f [dict get $span low]] [format %.4f [dict get $span high]]
} -result {0.3000 -0.3333 2.6667}

test transfer-span-inside {a window edge crossed inside the driven range gives an end inside it} -body {
    set span [leymo::transfer::span {-0.3 0.9 2.1} {0.91 1.27 1.63} 0.95 1.5]
    list [format %.4f [dict get $span low]] [format %.4f [dict get $span high]]
} -result {-0.1667 1.6667}

test transfer-span-just-past {a low end 1 mV past the window by V3 gives an end just inside the driven range} -body {
    set span [leymo::transfer::span {-0.3 2.1} {0.909 1.629} 0.910 1.8]
    expr {[dict get $span low] > -0.3 && [dict get $span low] < -0.29}
} -result 1

test transfer-span-order {levels given high to low give the same ends, and only the outermost two count} -body {
    set forward [leymo::transfer::span {-0.3 0.9 2.1} {0.91 1.40 1.63} 0.9 1.8]
    set backward [leymo::transfer::span {2.1 0.9 -0.3} {1.63 1.40 0.91} 0.9 1.8]
    list [expr {$forward eq $backward}] [format %.4f [dict get $forward low]]
} -result {1 -0.3333}

test transfer-span-unequal-ends {two samples with unequal ends keep each its own, in both orders} -body {
    set first [leymo::transfer::span {-0.3 2.1} {0.95 1.67} 0.9 1.8]
    set second [leymo::transfer::span {2.1 -0.3} {1.59 0.87} 0.9 1.8]
    list [format %.4f [dict get $first low]] [format %.4f [dict get $first high]] \
        [format %.4f [dict get $second low]] [format %.4f [dict get $second high]]
} -result {-0.4667 2.5333 -0.2000 2.8000}

test transfer-span-flat {a V3 that does not rise gives an empty span, both ends on the wrong side} -body {
    set span [leymo::transfer::span {-0.3 2.1} {1.2 1.2} 0.9 1.8]
    list [dict get $span rising] [dict get $span low] [dict get $span high]
} -result {0 2.1 -0.3}

test transfer-span-missing {a level without its value fails} -body {
    leymo::transfer::span {-0.3 0.9 2.1} {0.91 1.27} 0.9 1.8
} -returnCodes error -match glob -result {*each with its value*}

test transfer-span-garbled {a level that is not a number fails} -body {
    leymo::transfer::span {-0.3 high 2.1} {0.91 1.27 1.63} 0.9 1.8
} -returnCodes error -match glob -result {*levels holds a value that is not a finite number*}

test transfer-span-empty-window {a window whose top lies below its bottom fails} -body {
    leymo::transfer::span {-0.3 2.1} {0.91 1.63} 1.8 0.9
} -returnCodes error -match glob -result {*is empty*}

test transfer-bow {a bump of +4 mV at the middle level comes back at its size and sign} -body {
    format %.4f [leymo::transfer::bow {-0.3 0.9 2.1} {0.91 1.274 1.63}]
} -result 0.0040

test transfer-levels {five levels of the SKY130 span, and the two ends} -body {
    list [lmap level [leymo::transfer::levels sky130 5] {format %.2f $level}] \
        [lmap level [leymo::transfer::levels sg13g2 2] {format %.2f $level}]
} -result {{-0.30 0.30 0.90 1.50 2.10} {-0.30 1.50}}

test transfer-levels-one {one level is too few} -body {
    leymo::transfer::levels sky130 1
} -returnCodes error -match glob -result {*not an integer of 2 or more}

test transfer-levels-nokit {a kit that is not on the machine fails} -body {
    leymo::transfer::levels nokit 5
} -returnCodes error -match glob -result {*unknown kit 'nokit'}

# Start of C3

test transfer-start-towards-middle {the ends start a tenth of the output span inside their prediction, the middle on it} -body {
    lmap input {-0.3 0.9 2.1} {
        format %.4f [leymo::transfer::start_level $input 0.9 0.5 1.0 0 1.8 2.4]
    }
} -result {0.4700 0.9500 1.4300}

# Ideal stand-in: g = 0.5 and a = 0.5 by hand, follower slope 0.8 from 0.6 V to 1.5 V, so with
# VBIAS = 1.0 V the span runs from 2 x 0.6 - 1.0 = 0.2 V to 2 x 1.5 - 1.0 = 2.0 V

proc stand_in {name {levels ""}} {
    set options [list --header $::plain_header --netlist [file join $::cases $name.spice] \
        --dir [file join $::scratch $name$levels] --vdd 1.8 --kit sky130 --bias 1.0 --gain 0.5]
    if {$levels ne ""} {
        lappend options --levels $levels
    }
    return [run_leymo bench transfer {*}$options]
}

set ideal [stand_in ideal_head]

test transfer-ideal-runs {the ideal stand-in gives every figure} -body {
    lassign $ideal status output
    list $status [llength [dict keys [figures $output]]]
} -result {0 37}

test transfer-ideal-hand {the ideal stand-in's gain, V3 and span ends match the hand values} -body {
    set values [figures [lindex $ideal 1]]
    list [close_to [dict get $values gain] 0.5 0.002] [close_to [dict get $values v3_1_v] 0.35 0.001] \
        [close_to [dict get $values v3_5_v] 1.55 0.001] [close_to [dict get $values settling_1] 0.5 0.01] \
        [close_to [dict get $values window_low_v] 0.6 0.01] [close_to [dict get $values window_high_v] 1.5 0.01] \
        [close_to [dict get $values span_low_v] 0.2 0.03] [close_to [dict get $values span_high_v] 2.0 0.03] \
        [dict get $values window_capped]
} -result {1 1 1 1 1 1 1 1 0}

test transfer-ideal-offset {the ideal stand-in adds no offset above the recursion and no bow} -body {
    set values [figures [lindex $ideal 1]]
    list [close_to [dict get $values offset_mv] 0 0.5] [close_to [dict get $values bow_mv] 0 0.5]
} -result {1 1}

test transfer-sample-two-levels {a mismatch sample visits the span ends only} -body {
    set ::env(SIGNOFF_SEED) 7
    set run [stand_in ideal_head]
    unset ::env(SIGNOFF_SEED)
    set values [figures [lindex $run 1]]
    list [lindex $run 0] [dict get $values level_1_v] [dict get $values level_2_v] [dict exists $values level_3_v] \
        [close_to [dict get $values span_low_v] 0.2 0.03]
} -result {0 -0.3 2.1 0 1}

test transfer-open-share {a stand-in whose share never closes gets an empty span, not a crash} -body {
    lassign [stand_in open_share] status output
    set values [figures $output]
    list $status [dict get $values span_low_v] [dict get $values span_high_v] [dict get $values geometric_1] \
        [string match "*note: V3 does not settle*" $output]
} -result {0 2.1000 -0.3000 0 1}

test transfer-no-follower {a netlist without head_amp fails} -body {
    stand_in no_follower
} -match glob -result {1 {*holds no subcircuit head_amp*}}

test transfer-no-net {a head without the net C fails} -body {
    set text [string map {" C VSS 200f" " D VSS 200f" "S4 B C " "S4 B D " "Xamp C " "Xamp D "} \
        [read [set handle [open [file join $cases ideal_head.spice]]]][close $handle]]
    set netlist [write_text [file join $scratch no_c.spice] [string map {../track/ ../../../tests/cases/track/} $text]]
    run_leymo bench transfer --header $plain_header --netlist $netlist --dir [file join $scratch no_c] \
        --vdd 1.8 --kit sky130 --bias 1.0 --gain 0.5
} -match glob -result {1 {*has no net C}}

test transfer-levels-garbled {a level count that is not a number fails} -body {
    stand_in ideal_head many
} -match glob -result {1 {*--levels 'many' is not a number}}

test transfer-no-kit {a transfer bench without --kit fails with one line} -body {
    run_leymo bench transfer --header $plain_header --netlist [file join $cases ideal_head.spice] \
        --dir [file join $scratch no_kit] --vdd 1.8 --bias 1.0 --gain 0.5
} -result {1 {leymo: bench: no kit (--kit sg13g2 or --kit sky130)}}

test transfer-nokit {a kit that is not on the machine fails with one line naming it} -body {
    run_leymo bench transfer --header $plain_header --netlist [file join $cases ideal_head.spice] \
        --dir [file join $scratch nokit] --vdd 1.8 --kit nokit --bias 1.0 --gain 0.5
} -result {1 {leymo: bench: unknown kit 'nokit' (known: sg13g2, sky130)}}

test transfer-no-tables {without --bias and --gain, a kit without its tables fails before ngspice, naming the file} -setup {
    set root [file join $scratch no_tables]
    file mkdir [file join $root specs] [file join $root signoff]
    file copy -force [file join $test_root specs head.tcl] [file join $root specs]
    file copy -force [file join $test_root signoff head_sg13g2.limits.toml] [file join $root signoff]
    set saved_root $leymo::spec::project_root
    set leymo::spec::project_root $root
} -body {
    leymo::bench::run transfer --header $plain_header --netlist [file join $cases ideal_head.spice] \
        --dir [file join $root run] --vdd 1.2 --kit sg13g2
} -cleanup {
    set leymo::spec::project_root $saved_root
} -returnCodes error \
    -result "bench: cannot read the kit tables [file join $scratch no_tables kits sg13g2 tables.tcl], which the sizing needs"

# Sizing kept for the runs of a sign-off

test transfer-sizing-cache {a copy newer than every source is used, an older one is sized again} -body {
    set leymo::bench::cache_folder [file join $scratch cache]
    set cache [write_text [file join $scratch cache sky130 sizing.tcl] "vbias_v 9.99 vclamp_v 9.98 gain 0.5 offset_v 0"]
    set future [expr {[clock seconds] + 3600}]
    file mtime $cache $future
    set kept [dict get [leymo::bench::sizing sky130] vbias_v]
    file mtime $cache [expr {[file mtime [file join $test_root specs head.tcl]] - 10}]
    set sized [dict get [leymo::bench::sizing sky130] vbias_v]
    set leymo::bench::cache_folder ""
    list $kept [expr {abs($sized - [dict get [leymo::size::run sky130] vbias_v]) < 1e-12}]
} -cleanup {
    set leymo::bench::cache_folder ""
} -result {9.99 1}

test transfer-sizing-cache-incomplete {a newer copy without VCLAMP is sized again} -body {
    set leymo::bench::cache_folder [file join $scratch cache_incomplete]
    set cache [write_text [file join $scratch cache_incomplete sky130 sizing.tcl] "vbias_v 9.99 gain 0.5 offset_v 0"]
    file mtime $cache [expr {[clock seconds] + 3600}]
    set sizing [leymo::bench::sizing sky130]
    list [expr {[dict get $sizing vbias_v] != 9.99}] [dict exists $sizing vclamp_v]
} -cleanup {
    set leymo::bench::cache_folder ""
} -result {1 1}

test transfer-sizing-cache-garbled {a garbled copy is sized again} -body {
    set leymo::bench::cache_folder [file join $scratch cache_garbled]
    set cache [write_text [file join $scratch cache_garbled sg13g2 sizing.tcl] "vbias_v \{"]
    file mtime $cache [expr {[clock seconds] + 3600}]
    string is double -strict [dict get [leymo::bench::sizing sg13g2] vbias_v]
} -cleanup {
    set leymo::bench::cache_folder ""
} -result 1

# Second method: the follower inside the head with C forced

test transfer-dc-hand {the forced sweep of the ideal stand-in gives its window and span ends by hand} -body {
    set log [write_text [file join $scratch ideal.log] "level_1_v = -0.3\nv3_1_v = 0.35\nlevel_2_v = 2.1\nv3_2_v = 1.55\n"]
    lassign [run_leymo bench transfer_dc --header $plain_header --netlist [file join $cases ideal_head.spice] \
        --dir [file join $scratch dc] --vdd 1.8 --kit sky130 --transfer $log] status output
    set values [figures $output]
    list $status [close_to [dict get $values window_dc_low_v] 0.6 0.01] [close_to [dict get $values window_dc_high_v] 1.5 0.01] \
        [close_to [dict get $values span_dc_low_v] 0.2 0.03] [close_to [dict get $values span_dc_high_v] 2.0 0.03]
} -result {0 1 1 1 1}

test transfer-dc-no-run {a transfer run with fewer than two levels fails} -body {
    set log [write_text [file join $scratch one_level.log] "level_1_v = -0.3\nv3_1_v = 0.35\n"]
    leymo::transfer::logged_levels $log
} -returnCodes error -match glob -result {*fewer than two levels}

test transfer-dc-level-without-v3 {a level printed without its V3 fails} -body {
    set log [write_text [file join $scratch no_v3.log] "level_1_v = -0.3\nv3_1_v = 0.35\nlevel_2_v = 2.1\n"]
    leymo::transfer::logged_levels $log
} -returnCodes error -match glob -result {*level 2 without its V3}

test transfer-dc-no-kit {the second method without --kit fails with one line} -body {
    set log [write_text [file join $scratch two_levels.log] "level_1_v = -0.3\nv3_1_v = 0.35\nlevel_2_v = 2.1\nv3_2_v = 1.55\n"]
    run_leymo bench transfer_dc --header $plain_header --netlist [file join $cases ideal_head.spice] \
        --dir [file join $scratch dc_no_kit] --vdd 1.8 --transfer $log
} -result {1 {leymo: bench: no kit (--kit sg13g2 or --kit sky130)}}

test transfer-dc-notes {notes and blank lines of a transfer run are passed over} -body {
    set log [write_text [file join $scratch notes.log] \
        "level_1_v = -0.3\nv3_1_v = 0.35\n\nnote: V3 does not rise with VIN, so no input lies in the window\nlevel_2_v = 2.1\nv3_2_v = 1.55\n"]
    leymo::transfer::logged_levels $log
} -result {{-0.3 2.1} {0.35 1.55}}

test transfer-dc-garbled {a line of a transfer run that is not a figure or a note fails, naming it} -body {
    set log [write_text [file join $scratch garbled.log] "level_1_v = -0.3\nv3_1_v = 0.35\nlevel_2_v 2.1\nv3_2_v = 1.55\n"]
    leymo::transfer::logged_levels $log
} -returnCodes error -result "transfer: [file join $scratch garbled.log]:3: unparsed line 'level_2_v 2.1'"

test transfer-dc-garbled-value {a figure of a transfer run that is not a number fails} -body {
    set log [write_text [file join $scratch garbled_value.log] "level_1_v = -0.3\nv3_1_v = 0.35\nlevel_2_v = 2.1\nv3_2_v = high\n"]
    leymo::transfer::logged_levels $log
} -returnCodes error -result "transfer: [file join $scratch garbled_value.log]:4: unparsed line 'v3_2_v = high'"

test transfer-dc-other-subcircuit {a netlist without sampling_head cannot be forced} -body {
    set other [write_text [file join $scratch other.spice] ".subckt other A B\nR1 A B 1k\n.ends other\n"]
    leymo::transfer::force_hold $other [file join $scratch forced.spice]
} -returnCodes error -match glob -result {*no subcircuit sampling_head}

# Gain spread at two time steps

proc spread_figures {spread} {
    lmap key {coarse_pct fine_pct change_pct shift_pct agrees} {format %.4f [dict get $spread $key]}
}

test transfer-step-hand {spreads, change and shift of three samples worked by hand} -body {
    # fine 0.200, 0.201, 0.202: mean 0.201, sigma 0.001, 0.4975%; coarse 0.0001 higher in the second:
    # mean 0.2010333, sigma 0.0010017, 0.4983%; changes 0, 0.0001, 0: sigma 5.774e-5, 0.0287%,
    # shift 3.333e-5, 0.0166%
    spread_figures [leymo::transfer::step_spread {0.200 0.2011 0.202} {0.200 0.201 0.202} 0.05]
} -result {0.4983 0.4975 0.0287 0.0166 1.0000}

# with the fine gains all 1.0 and the last coarse gain 1 + x, the change has a sigma of x / sqrt(3)
test transfer-step-change-limit {a change spread just inside and just past 0.05% agrees and does not} -body {
    set inside [expr {1.0 + 0.0499e-2 * sqrt(3)}]
    set past [expr {1.0 + 0.0501e-2 * sqrt(3)}]
    list [dict get [leymo::transfer::step_spread [list 1.0 1.0 $inside] {1.0 1.0 1.0} 0.05] agrees] \
        [dict get [leymo::transfer::step_spread [list 1.0 1.0 $past] {1.0 1.0 1.0} 0.05] agrees] \
        [dict get [leymo::transfer::step_spread {1.0 1.0 1.0} [list 1.0 1.0 $inside] 0.05] agrees] \
        [dict get [leymo::transfer::step_spread {1.0 1.0 1.0} [list 1.0 1.0 $past] 0.05] agrees]
} -result {1 0 1 0}

# fine 0.9, 1.0, 1.1 spread 10%; the coarse gains shifted by s spread 10 / (1 + s)%, with no change spread
test transfer-step-spread-limit {spreads 0.0499% and 0.0501% apart agree and do not, in both orders} -body {
    set inside [expr {0.0499 / (10 - 0.0499)}]
    set past [expr {0.0501 / (10 - 0.0501)}]
    set fine {0.9 1.0 1.1}
    set near [lmap gain $fine {expr {$gain + $inside}}]
    set far [lmap gain $fine {expr {$gain + $past}}]
    list [dict get [leymo::transfer::step_spread $near $fine 0.05] agrees] \
        [dict get [leymo::transfer::step_spread $far $fine 0.05] agrees] \
        [dict get [leymo::transfer::step_spread $fine $near 0.05] agrees] \
        [dict get [leymo::transfer::step_spread $fine $far 0.05] agrees] \
        [format %.6f [dict get [leymo::transfer::step_spread $far $fine 0.05] change_pct]]
} -result {1 0 1 0 0.000000}

test transfer-step-few {fewer than three samples fail} -body {
    leymo::transfer::step_spread {0.2 0.21} {0.2 0.21} 0.05
} -returnCodes error -result {transfer: a step comparison needs three samples or more at each step, got 2 and 2}

test transfer-step-unequal {a sample missing at one step fails} -body {
    leymo::transfer::step_spread {0.2 0.21 0.22 0.23} {0.2 0.21 0.22} 0.05
} -returnCodes error -result {transfer: a step comparison needs three samples or more at each step, got 4 and 3}

test transfer-step-garbled {a gain that is not a number fails} -body {
    leymo::transfer::step_spread {0.2 nan 0.22} {0.2 0.21 0.22} 0.05
} -returnCodes error -match glob -result {*coarse holds a value that is not a finite number ('nan')}

test transfer-step-no-gain {gains about zero fail} -body {
    leymo::transfer::step_spread {-0.1 0 0.1} {0.2 0.21 0.22} 0.05
} -returnCodes error -result {transfer: a step comparison needs positive gains}

test transfer-logged-gain {the gain of a printed sample is read back} -body {
    set log [write_text [file join $scratch sample.log] "level_1_v = -0.3\nv3_1_v = 1.2054\ngain = 0.20041\nsim_ns = 25.2\n"]
    dict get [leymo::transfer::logged_figures $log] gain
} -result 0.20041

proc stand_in_step {step} {
    run_leymo bench transfer --header $::plain_header --netlist [file join $::cases ideal_head.spice] \
        --dir [file join $::scratch step_$step] --vdd 1.8 --kit sky130 --bias 1.0 --gain 0.5 --levels 2 --step $step
}

test transfer-step-deck {the step given reaches every transient of the deck, and the bench's own step is the default} -body {
    lassign [stand_in_step 25e-12] status
    stand_in ideal_head 2
    set handle [open [file join $scratch step_25e-12 transfer.cir]]
    set given [regexp -all -line {^tran 1.25e-11 \S+ 0 2.5e-11$} [read $handle]]
    close $handle
    set handle [open [file join $scratch ideal_head2 transfer.cir]]
    set own [regexp -all -line "^tran [leymo::bench::number [expr {$leymo::transfer::max_step_s / 2}]] \\S+ 0 [leymo::bench::number $leymo::transfer::max_step_s]\$" [read $handle]]
    close $handle
    list $status $given $own
} -result {0 2 2}

test transfer-step-option {a step that is not a time step in seconds fails} -body {
    stand_in_step 50
} -match glob -result {1 {*--step '50' is not a time step in seconds from 0 to 1e-9}}

test transfer-step-option-garbled {a step that is not a number fails} -body {
    stand_in_step fine
} -match glob -result {1 {*--step 'fine' is not a number}}

cleanupTests
