# Transfer bench: follower window, clocked fixed point of V3 at each level, span ends and gain

namespace eval leymo::transfer {
    variable corner_levels 5
    variable sample_levels 2
    variable cycles 6
    variable first_fall_s 0.5e-9
    variable read_after_s 0.1e-9
    variable max_step_s 12.5e-12
    variable window_steps 240
    variable window_fraction 0.9
    variable steady_v 2e-3
    variable displacement 0.1
    variable ratio_limit 0.95
    variable required_nets {A B C G}
    variable started_nets {P Q GS}
}

# Fixed point of V3[n] = a V3[n-1] + (1 - a) X from the last three readings. The first share after
# the .ic start is disturbed, so only the last three count; the readings begin with the start value.
# A sequence with a ratio outside 0 to 0.95 keeps its last reading. It has settled when its last
# step is within the transient's own scatter (steady_v), and is marked as not settling when it
# swings by more, and when it never moved although it was started away from its predicted value.
proc leymo::transfer::fixed_point {readings {displaced 0}} {
    variable steady_v
    variable ratio_limit
    if {[llength $readings] < 3} {
        error "transfer: a fixed point needs three readings or more, got [llength $readings]"
    }
    leymo::fit::number_list readings $readings
    lassign [lrange $readings end-2 end] first second third
    set before [expr {$second - $first}]
    set after [expr {$third - $second}]
    set moved [expr {[tcl::mathfunc::max {*}$readings] - [tcl::mathfunc::min {*}$readings] >= $steady_v}]
    if {$displaced && !$moved} {
        return [dict create value $third ratio 0 geometric 0]
    }
    set ratio [expr {$before == 0 ? 0 : $after / $before}]
    if {$before != 0 && $ratio >= 0 && $ratio < $ratio_limit} {
        return [dict create value [expr {$third + $after * $ratio / (1.0 - $ratio)}] ratio $ratio geometric 1]
    }
    return [dict create value $third ratio $ratio geometric [expr {abs($after) < $steady_v}]]
}

# Line through the two outermost levels, and the inputs at which it meets the window edges. A line
# that does not rise maps no input into the window, so both ends come back on the wrong side of
# the driven levels and both span rows fail.
proc leymo::transfer::span {levels values window_low window_high} {
    if {[llength $levels] < 2 || [llength $levels] != [llength $values]} {
        error "transfer: a span needs two levels or more, each with its value"
    }
    leymo::fit::number_list levels $levels
    leymo::fit::number_list values $values
    leymo::fit::number_list window [list $window_low $window_high]
    if {$window_high <= $window_low} {
        error "transfer: window $window_low V to $window_high V is empty"
    }
    set pairs [lsort -real -index 0 [lmap level $levels value $values {list $level $value}]]
    lassign [lindex $pairs 0] low_level low_value
    lassign [lindex $pairs end] high_level high_value
    if {$high_level <= $low_level} {
        error "transfer: the levels do not span a range"
    }
    set gain [expr {($high_value - $low_value) / ($high_level - $low_level)}]
    if {$gain <= 0} {
        return [dict create gain $gain low $high_level high $low_level rising 0]
    }
    return [dict create gain $gain rising 1 \
        low [expr {$low_level + ($window_low - $low_value) / $gain}] \
        high [expr {$high_level + ($window_high - $high_value) / $gain}]]
}

# Largest distance of the inner levels from the line through the outermost two
proc leymo::transfer::bow {levels values} {
    set pairs [lsort -real -index 0 [lmap level $levels value $values {list $level $value}]]
    lassign [lindex $pairs 0] low_level low_value
    lassign [lindex $pairs end] high_level high_value
    set gain [expr {($high_value - $low_value) / ($high_level - $low_level)}]
    set worst 0
    foreach pair $pairs {
        lassign $pair level value
        set distance [expr {$value - $low_value - $gain * ($level - $low_level)}]
        if {abs($distance) > abs($worst)} {
            set worst $distance
        }
    }
    return $worst
}

# Evenly spaced levels over the span, or its two ends
proc leymo::transfer::levels {kit count} {
    if {![string is integer -strict $count] || $count < 2} {
        error "transfer: level count '$count' is not an integer of 2 or more"
    }
    set limits [leymo::spec::limits $kit]
    set low [dict get $limits span_low]
    set high [dict get $limits span_high]
    return [lmap index [lsearch -all [lrepeat $count x] x] {
        expr {$low + ($high - $low) * $index / double($count - 1)}
    }]
}

# The bench
proc leymo::transfer::run {args} {
    variable corner_levels
    variable sample_levels
    variable required_nets
    set settings [leymo::bench::settings $args {} {levels gain step}]
    set kit [dict get $settings kit]
    set vdd [dict get $settings vdd]
    set dir [dict get $settings dir]
    set design [leymo::spec::design $kit]

    set nets [leymo::bench::check_nets [dict get $settings netlist] $required_nets head_amp]

    # a mismatch sample measures the span ends only
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    set count [dict get $settings levels]
    if {$count eq ""} {
        set count [expr {$seed eq "" ? $corner_levels : $sample_levels}]
    }
    set inputs [levels $kit $count]

    lassign [operating_point $settings $design] bias clamp gain offset
    set result [simulate $settings $design $nets $inputs $bias $clamp $gain $offset]
    set window [dict get $result window]
    set span [span $inputs [dict get $result v3] {*}[lrange $window 1 2]]
    set settled [expr {[lindex [dict get $result geometric] 0] && [lindex [dict get $result geometric] end]}]
    if {!$settled} {
        dict set span low [lindex $inputs end]
        dict set span high [lindex $inputs 0]
        puts "note: V3 does not settle at an outermost level, so the span is reported empty"
    }

    set figures [list window_low_v [format %.4f [lindex $window 1]] window_high_v [format %.4f [lindex $window 2]] \
        window_capped [lindex $window 3] follower_gain [format %.4f [lindex $window 0]]]
    set index 0
    foreach input $inputs v3 [dict get $result v3] vout [dict get $result vout] ratio [dict get $result ratio] \
            geometric [dict get $result geometric] {
        incr index
        lappend figures level_${index}_v [format %.4g $input] v3_${index}_v [format %.5f $v3] \
            vout_${index}_v [format %.5f $vout] settling_${index} [format %.3f $ratio] geometric_$index $geometric
    }
    set output [span $inputs [dict get $result vout] 0 $vdd]
    lappend figures gain [format %.5f [dict get $span gain]] gain_out [format %.5f [dict get $output gain]] \
        span_low_v [format %.4f [dict get $span low]] span_high_v [format %.4f [dict get $span high]]
    if {$count > 2} {
        lappend figures bow_mv [format %.3f [expr {1e3 * [bow $inputs [dict get $result v3]]}]]
    }
    if {$count % 2 == 1} {
        set middle [expr {$count / 2}]
        set recursion [expr {$gain * [lindex $inputs $middle] + (1 - $gain) * $bias}]
        lappend figures offset_mv [format %.2f [expr {1e3 * ([lindex [dict get $result v3] $middle] - $recursion)}]]
    }
    lappend figures sim_ns [format %.4g [dict get $result sim_ns]] cpu_s [format %.4g [dict get $result cpu_s]]
    if {![dict get $span rising]} {
        puts "note: V3 does not rise with VIN, so no input lies in the window"
    }
    return $figures
}

# VBIAS, VCLAMP, the sized gain and the offset that the sizing expects above the recursion
proc leymo::transfer::operating_point {settings design} {
    set bias [dict get $settings bias]
    set gain [dict get $settings gain]
    if {$bias ne "" && $gain ne ""} {
        return [list $bias $bias $gain 0]
    }
    set sizing [leymo::bench::sizing [dict get $settings kit]]
    if {$bias eq ""} {
        set bias [dict get $sizing vbias_v]
        set clamp [dict get $sizing vclamp_v]
    } else {
        set clamp $bias
    }
    if {$gain eq ""} {
        set gain [dict get $sizing gain]
    }
    return [list $bias $clamp $gain [dict get $sizing offset_v]]
}

# One ngspice run: the DC sweep of head_amp, then one transient a level from a .ic start near the
# level's fixed point, the clock running at the head's rate from the first track phase
proc leymo::transfer::simulate {settings design nets inputs bias clamp gain offset} {
    variable cycles
    variable first_fall_s
    variable read_after_s
    variable max_step_s
    variable window_steps
    variable window_fraction
    variable started_nets
    set kit [dict get $settings kit]
    set step [dict get $settings step]
    if {$step eq ""} {
        set step $max_step_s
    } elseif {$step <= 0 || $step > 1e-9} {
        error "transfer: --step '$step' is not a time step in seconds from 0 to 1e-9"
    }
    set vdd [dict get $settings vdd]
    set dir [dict get $settings dir]
    set period [expr {1e-6 / [dict get $design clock_mhz]}]
    set edge [expr {[dict get $design edge_ps] * 1e-12}]
    set number leymo::bench::number

    set reads {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        lappend reads [expr {$first_fall_s + $cycle * $period + 0.75 * $period}]
    }
    set stop [expr {[lindex $reads end] + $read_after_s}]

    set boost [expr {[dict get $design boost_fraction] * $vdd}]
    set first [lindex $inputs 0]
    set limits [leymo::spec::limits $kit]
    set middle [expr {([dict get $limits span_low] + [dict get $limits span_high]) / 2.0}]
    set span [expr {[dict get $limits span_high] - [dict get $limits span_low]}]
    set starts {}
    foreach input $inputs {
        lappend starts [start_level $input $middle $gain $bias $offset $vdd $span]
    }
    set lines [list "* transfer bench, generated by leymo bench transfer" \
        ".include \"[dict get $settings header]\"" ".include \"[dict get $settings netlist]\"" "" \
        "* supply, bias and clock" "Vdd vdd 0 [$number $vdd]" "Vbias vbias 0 [$number $bias]" \
        "Vclamp vclamp 0 [$number $clamp]" \
        "Vclock sclk 0 PULSE([$number $vdd] 0 [$number $first_fall_s] [$number $edge] [$number $edge] [$number [expr {$period / 2 - $edge}]] [$number $period])"]
    lappend lines {*}[leymo::bench::solver_lines $kit]
    lappend lines "" ".param level=[$number $first] start_c=[$number [lindex $starts 0]] start_g=[$number [expr {$first + $boost}]]"
    lappend lines {*}[leymo::bench::instance_lines $design 1 "DC {level}"]


    set presets [list "v(xdut1.a)={level}" "v(xdut1.b)=[$number $bias]" "v(xdut1.c)={start_c}" "v(xdut1.g)={start_g}"]
    foreach net $started_nets {
        switch -- $net {
            P { set value "{start_g}" }
            Q { set value "{level}" }
            GS { set value 0 }
        }
        if {[string tolower $net] in $nets} {
            lappend presets "v(xdut1.[string tolower $net])=$value"
        }
    }
    lappend lines ".ic [join $presets]"

    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    set vectors {v(xdut1.c) v(vout1)}
    lappend lines "save [join $vectors]"
    set files {}
    foreach input $inputs index [lsearch -all $inputs *] {
        set data [file join $dir level_[expr {$index + 1}].txt]
        file delete $data
        lappend files $data
        if {$index > 0} {
            lappend lines "alterparam level=[$number $input]" \
                "alterparam start_c=[$number [lindex $starts $index]]" \
                "alterparam start_g=[$number [expr {$input + $boost}]]" "reset"
        }
        lappend lines [format "tran %s %s 0 %s" [$number [expr {$step / 2}]] [$number $stop] [$number $step]] \
            "wrdata $data [join $vectors]" "destroy all"
    }
    lappend lines ".endc" ".end"
    set deck [file join $dir transfer.cir]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle

    set log [leymo::bench::ngspice $deck $dir $kit]
    leymo::bench::cpu_note $dir transfer
    set cpu $leymo::bench::last_cpu_s

    # follower alone, in a deck of its own: swept beside the head, every point solves the head too
    set window_data [file join $dir window.txt]
    file delete $window_data
    set lines [list "* follower window, generated by leymo bench transfer" \
        ".include \"[dict get $settings header]\"" ".include \"[dict get $settings netlist]\"" "" \
        "Vdd vdd 0 [$number $vdd]" "Vamp_in amp_in 0 DC 0" "Iamp_bias vdd amp_bias [dict get $design ibias_ua]u" \
        "Xamp amp_in amp_bias amp_out vdd 0 head_amp" "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "dc vamp_in 0 [$number $vdd] [$number [expr {double($vdd) / $window_steps}]]" \
        "wrdata $window_data v(amp_out)" ".endc" ".end"]
    set deck [file join $dir window.cir]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    leymo::bench::ngspice $deck $dir $kit
    leymo::bench::cpu_note $dir window
    set cpu [expr {$cpu + $leymo::bench::last_cpu_s}]

    # window, its top capped at VDD
    lassign [leymo::bench::read_columns $window_data {v(amp_out)}] sweep outputs
    lassign [leymo::characterise::window $sweep $outputs $window_fraction] peak low high
    set capped [expr {$high >= $vdd ? 1 : 0}]
    set window [list $peak $low [expr {min($high, $vdd)}] $capped]

    set result [dict create window $window v3 {} vout {} ratio {} geometric {} \
        sim_ns [expr {[llength $inputs] * $stop * 1e9}] cpu_s $cpu]
    foreach data $files input $inputs {
        set displaced [expr {abs($input - $middle) >= 1e-9}]
        lassign [leymo::bench::read_columns $data $vectors] times node_c node_out
        if {[lindex $times end] < $stop * (1 - 1e-6)} {
            error "transfer: the run at [$number $input] V ends at [lindex $times end] s, before $stop s (see $log)"
        }
        set held [fixed_point [lmap time [concat 0 $reads] {leymo::bench::sample_at $times $node_c $time}] $displaced]
        set out [fixed_point [lmap time [concat 0 $reads] {leymo::bench::sample_at $times $node_out $time}] $displaced]
        dict lappend result v3 [dict get $held value]
        dict lappend result vout [dict get $out value]
        dict lappend result ratio [dict get $held ratio]
        dict lappend result geometric [dict get $held geometric]
    }
    return $result
}

# Start of C3: the recursion's value moved a tenth of the predicted output span towards the middle,
# so that a head whose share never completes stands still away from its prediction and is caught,
# kept inside the supply
proc leymo::transfer::start_level {input middle gain bias offset vdd span} {
    variable displacement
    set side [expr {abs($input - $middle) < 1e-9 ? 0 : ($input < $middle ? 1 : -1)}]
    set shift [expr {$displacement * $gain * $span * $side}]
    return [expr {min($vdd, max(0.0, $gain * $input + (1 - $gain) * $bias + $offset + $shift))}]
}

# Second method for the span ends: the follower inside the extracted head, with C forced by a DC
# sweep and SCLK held high so that S4 stays open. Its window, applied to the V3 levels of a transfer
# run, gives the span ends again.
proc leymo::transfer::run_dc {args} {
    variable window_steps
    variable window_fraction
    set settings [leymo::bench::settings $args {} {} {transfer}]
    set kit [dict get $settings kit]
    set vdd [dict get $settings vdd]
    set dir [dict get $settings dir]
    set design [leymo::spec::design $kit]
    set log [dict get $settings transfer]
    if {$log eq ""} {
        error "transfer: no transfer run to take the V3 levels from (--transfer COMMAND_LOG)"
    }
    lassign [logged_levels $log] inputs values

    set forced [file join $dir forced_hold.spice]
    force_hold [dict get $settings netlist] $forced
    set number leymo::bench::number
    set lines [list "* transfer second method, generated by leymo bench transfer_dc" \
        ".include \"[dict get $settings header]\"" ".include \"$forced\"" "" \
        "Vdd vdd 0 [$number $vdd]" "Vbias vbias 0 [$number [expr {$vdd / 2.0}]]" "Vclamp vclamp 0 [$number [expr {$vdd / 2.0}]]" \
        "Vclock sclk 0 DC [$number $vdd]" "Vhold force_hold_level 0 DC 0" ".global force_hold_level"]
    lappend lines {*}[leymo::bench::instance_lines $design 1 "DC [$number [expr {$vdd / 2.0}]]"]
    set data [file join $dir window_dc.txt]
    file delete $data
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "dc vhold 0 [$number $vdd] [$number [expr {double($vdd) / $window_steps}]]" "wrdata $data v(vout1)" ".endc" ".end"
    set deck [file join $dir transfer_dc.cir]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    leymo::bench::ngspice $deck $dir $kit
    leymo::bench::cpu_note $dir transfer_dc

    lassign [leymo::bench::read_columns $data {v(vout1)}] sweep outputs
    lassign [leymo::characterise::window $sweep $outputs $window_fraction] peak low high
    set high [expr {min($high, $vdd)}]
    set span [span $inputs $values $low $high]
    return [list window_dc_low_v [format %.4f $low] window_dc_high_v [format %.4f $high] \
        span_dc_low_v [format %.4f [dict get $span low]] span_dc_high_v [format %.4f [dict get $span high]]]
}

# Printed figures of a transfer run, as a dict
proc leymo::transfer::logged_figures {path} {
    if {![file readable $path]} {
        error "transfer: cannot read transfer run $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set figures {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "note: *" $line]} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "transfer: $path:$number: unparsed line '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Levels and V3 of a transfer run, from its printed figures
proc leymo::transfer::logged_levels {path} {
    set figures [logged_figures $path]
    set inputs {}
    set values {}
    for {set index 1} {[dict exists $figures level_${index}_v]} {incr index} {
        if {![dict exists $figures v3_${index}_v]} {
            error "transfer: $path has level $index without its V3"
        }
        lappend inputs [dict get $figures level_${index}_v]
        lappend values [dict get $figures v3_${index}_v]
    }
    if {[llength $inputs] < 2} {
        error "transfer: $path holds fewer than two levels"
    }
    return [list $inputs $values]
}

# Gain of the same samples at the bench's step and at half of it. The sigma over mean at the two steps
# (in percent) must agree within the limit, and the spread of the change from one step to the other
# must lie within it; a change that is the same in every sample does not widen the spread and is
# only printed.
proc leymo::transfer::step_spread {coarse fine limit_pct} {
    if {[llength $coarse] < 3 || [llength $coarse] != [llength $fine]} {
        error "transfer: a step comparison needs three samples or more at each step, got [llength $coarse] and [llength $fine]"
    }
    leymo::fit::number_list coarse $coarse
    leymo::fit::number_list fine $fine
    leymo::fit::number_list limit [list $limit_pct]
    set changes [lmap first $coarse second $fine {expr {$first - $second}}]
    set mean [mean $fine]
    if {[mean $coarse] <= 0 || $mean <= 0} {
        error "transfer: a step comparison needs positive gains"
    }
    set coarse_pct [expr {100.0 * [leymo::characterise::sigma $coarse] / [mean $coarse]}]
    set fine_pct [expr {100.0 * [leymo::characterise::sigma $fine] / $mean}]
    set change_pct [expr {100.0 * [leymo::characterise::sigma $changes] / $mean}]
    set shift_pct [expr {100.0 * [mean $changes] / $mean}]
    set agrees [expr {abs($coarse_pct - $fine_pct) <= $limit_pct && $change_pct <= $limit_pct}]
    return [dict create coarse_pct $coarse_pct fine_pct $fine_pct change_pct $change_pct shift_pct $shift_pct agrees $agrees]
}

proc leymo::transfer::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Netlist copy with C driven to the global node force_hold_level
proc leymo::transfer::force_hold {source target} {
    set output {}
    set inside 0
    set found 0
    foreach line [leymo::bench::netlist_lines $source] {
        set words [string tolower $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "sampling_head"} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            lappend output "Eforce_hold C 0 force_hold_level 0 1"
            set inside 0
            set found 1
        }
        lappend output $line
    }
    if {!$found} {
        error "transfer: $source holds no subcircuit sampling_head"
    }
    set handle [open $target w]
    puts $handle "* Generated by leymo bench transfer_dc from [file tail $source], C forced"
    puts $handle [join $output \n]
    close $handle
}
