# Benches of the sampling head, run as sign-off command benches

namespace eval leymo::bench {
    variable level_count 7
    variable warm_up_cycles 2
    variable step_v 0.01
    variable step_edge_s 1e-12
    variable step_offset_s 0.9e-9
    variable move_start_s 0.5e-9
    variable move_s 0.1e-9
    variable fine_step_s 2e-12
    variable fine_before_s 10e-12
    variable fine_after_fall_s 0.3e-9
    variable coarse_step_s 20e-12
    variable head_nets {A G C TRK SHR}
    variable last_cpu_s 0
    variable cache_folder ""
    variable sizing_keys {vbias_v vclamp_v gain offset_v}
    variable track_kinds {
        bw_ghz bw_ghz_% lowest
        g_rise_ps g_rise_ps_% greatest
        g_rise_fraction g_rise_fraction_% greatest
        boost_min_v boost_%_v lowest
        track_error_pct track_error_pct_% greatest
        share_error_pct share_error_pct_% greatest
        track_ps track_ps_% lowest
        share_ps share_ps_% lowest
        gap_track_share_ps gap_track_share_ps_% lowest
        gap_share_track_ps gap_share_track_ps_% lowest
    }
}

proc leymo::bench::run {name args} {
    switch -- $name {
        track {
            set figures [track {*}$args]
        }
        track_ac {
            set figures [track_ac {*}$args]
        }
        transfer {
            set figures [leymo::transfer::run {*}$args]
        }
        transfer_dc {
            set figures [leymo::transfer::run_dc {*}$args]
        }
        default {
            error "bench: unknown bench '$name' (known: track, track_ac, transfer, transfer_dc)"
        }
    }
    foreach {figure value} $figures {
        puts "$figure = $value"
    }
    return $figures
}

# Settings from the sign-off environment and options
proc leymo::bench::settings {arguments {extra {}} {optional {}} {texts {}}} {
    set settings [dict create kit "" bias ""]
    foreach {key variable} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR vdd SIGNOFF_VDD} {
        dict set settings $key [expr {[info exists ::env($variable)] ? $::env($variable) : ""}]
    }
    foreach key [concat $extra $optional $texts] {
        dict set settings $key ""
    }
    if {[llength $arguments] % 2} {
        error "bench: option '[lindex $arguments end]' has no value"
    }
    foreach {option value} $arguments {
        set key [string range $option 2 end]
        if {[string range $option 0 1] ne "--" || ![dict exists $settings $key]} {
            error "bench: unknown option '$option' (known: --[join [dict keys $settings] {, --}])"
        }
        dict set settings $key $value
    }
    set kit [dict get $settings kit]
    if {$kit eq ""} {
        error "bench: no kit (--kit [join [leymo::kit::names] { or --kit }])"
    }
    if {$kit ni [leymo::kit::names]} {
        error "bench: unknown kit '$kit' (known: [join [leymo::kit::names] {, }])"
    }

    foreach key {header netlist} {
        set path [dict get $settings $key]
        if {$path eq ""} {
            error "bench: no $key file (SIGNOFF_[string toupper $key] or --$key)"
        }
        if {![file readable $path]} {
            error "bench: cannot read $key file $path"
        }
        dict set settings $key [file normalize $path]
    }
    if {[dict get $settings dir] eq ""} {
        error "bench: no run folder (SIGNOFF_DIR or --dir)"
    }
    dict set settings dir [file normalize [dict get $settings dir]]
    file mkdir [dict get $settings dir]
    set vdd [dict get $settings vdd]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "bench: supply '$vdd' is not a positive number (SIGNOFF_VDD or --vdd)"
    }
    foreach key [concat $extra $optional] {
        set value [dict get $settings $key]
        if {($key in $extra || $value ne "") && ![string is double -strict $value]} {
            error "bench: --$key '$value' is not a number"
        }
    }
    set bias [dict get $settings bias]
    if {$bias ne "" && (![string is double -strict $bias] || $bias <= 0)} {
        error "bench: --bias '$bias' is not a positive number"
    }

    return $settings
}

# VBIAS and VCLAMP from the sizing
proc leymo::bench::bias_levels {kit} {
    set sizing [sizing $kit]
    return [list [dict get $sizing vbias_v] [dict get $sizing vclamp_v]]
}

# Sizing of a kit, kept in build/KIT/sizing.tcl for the many runs of a sign-off. The copy is used
# only while it is newer than every file the sizing reads; each run takes six seconds otherwise.
proc leymo::bench::sizing {kit} {
    variable cache_folder
    set root $leymo::spec::project_root
    set folder [expr {$cache_folder eq "" ? [file join $root build] : $cache_folder}]
    set cache [file join $folder $kit sizing.tcl]
    set tables [file join $root kits $kit tables.tcl]
    if {![file readable $tables]} {
        error "bench: cannot read the kit tables $tables, which the sizing needs"
    }
    set sources [list [file join $root specs head.tcl] $tables \
        [file join $root signoff head_$kit.limits.toml] {*}[glob -nocomplain [file join $root lib leymo *.tcl]]]
    if {[file isfile $cache]} {
        set fresh 1
        foreach source $sources {
            if {[file mtime $source] >= [file mtime $cache]} {
                set fresh 0
            }
        }
        if {$fresh} {
            set handle [open $cache]
            set text [read $handle]
            close $handle
            if {[string is list $text] && [llength $text] % 2 == 0 && [missing_key $text] eq ""} {
                return $text
            }
        }
    }
    set design [leymo::size::run $kit]
    set missing [missing_key $design]
    if {$missing ne ""} {
        error "bench: the sizing of $kit gives no $missing"
    }
    file mkdir [file dirname $cache]
    set part $cache.[pid]
    set handle [open $part w]
    puts -nonewline $handle $design
    close $handle
    file rename -force $part $cache
    return $design
}

# First figure that the benches read and the sizing lacks
proc leymo::bench::missing_key {design} {
    variable sizing_keys
    foreach key $sizing_keys {
        if {![dict exists $design $key]} {
            return $key
        }
    }
    return ""
}

proc leymo::bench::input_levels {kit} {
    variable level_count
    set limits [leymo::spec::limits $kit]
    set low [dict get $limits span_low]
    set high [dict get $limits span_high]
    set levels {}
    for {set index 0} {$index < $level_count} {incr index} {
        lappend levels [expr {$low + ($high - $low) * $index / double($level_count - 1)}]
    }
    return $levels
}

proc leymo::bench::number {value} {
    return [format %.9g $value]
}

# Clock for the whole run, each cycle a low (share) half and then a high (track) half
proc leymo::bench::clock_pwl {design vdd cycles} {
    set period [expr {1e-6 / [dict get $design clock_mhz]}]
    set edge [expr {[dict get $design edge_ps] * 1e-12}]
    set points [list 0 0]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set rise [expr {$cycle * $period + $period / 2.0}]
        set fall [expr {($cycle + 1) * $period}]
        lappend points [number $rise] 0 [number [expr {$rise + $edge}]] [number $vdd] \
            [number $fall] [number $vdd] [number [expr {$fall + $edge}]] 0
    }
    return "PWL([join $points])"
}

proc leymo::bench::tran_line {stop start} {
    variable fine_step_s
    variable coarse_step_s
    return [format "tran %s %s %s %s" [number $fine_step_s] [number $stop] [number $start] [number $coarse_step_s]]
}

# ngspice takes one maximum step for the whole run. A dummy source with a corner every fine step
# holds the step small in the given windows only, because the time step must land on every PWL
# corner. On the extracted SKY130 head at ss_cold, corners every 2 ps took 275 s of CPU against
# 480 s at 1 ps, for the same figures to three digits.
proc leymo::bench::fine_step_lines {windows} {
    variable fine_step_s
    set points {}
    foreach window $windows {
        lassign $window start end
        set count [expr {int(round(($end - $start) / $fine_step_s))}]
        for {set index 0} {$index <= $count} {incr index} {
            lappend points [number [expr {$start + $index * $fine_step_s}]] [expr {$index % 2}]
        }
    }
    return [list "Vfine_step fine_step 0 PWL([join $points])" "Rfine_step fine_step 0 1k"]
}

# Head instance with its own drive and load
proc leymo::bench::instance_lines {design index input} {
    set source_ohm [dict get $design source_ohm]
    set lines {}
    lappend lines "* level $index"
    lappend lines "Vin$index vin_source$index 0 $input"
    lappend lines "Rsource$index vin_source$index vin$index $source_ohm"
    lappend lines "Rbias$index vbias vbias$index [dict get $design bias_ohm]"
    lappend lines "Rclamp$index vclamp vclamp$index [dict get $design clamp_ohm]"
    lappend lines "Ibias$index vdd ibias$index [dict get $design ibias_ua]u"
    lappend lines "Cload$index vout$index 0 [dict get $design load_pf]p"
    lappend lines "Xdut$index vin$index vbias$index vclamp$index ibias$index sclk vout$index vdd 0 sampling_head"
    return $lines
}

proc leymo::bench::shared_lines {settings design clock} {
    set vdd [dict get $settings vdd]
    if {[dict get $settings bias] ne ""} {
        set bias [dict get $settings bias]
        set clamp $bias
    } else {
        lassign [bias_levels [dict get $settings kit]] bias clamp
    }
    return [list \
        ".include \"[dict get $settings header]\"" \
        ".include \"[dict get $settings netlist]\"" \
        "" \
        "* supply, bias and clock" \
        "Vdd vdd 0 [number $vdd]" \
        "Vbias vbias 0 [number $bias]" \
        "Vclamp vclamp 0 [number $clamp]" \
        "Vclock sclk 0 $clock"]
}

# ngspice in batch mode, one thread, with its CPU time
proc leymo::bench::ngspice {deck dir kit} {
    variable last_cpu_s
    set restore [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? $::env(SPICE_USERINIT_DIR) : ""}]
    if {$restore eq ""} {
        set handle [open [file join $dir .spiceinit] w]
        puts $handle [join [leymo::kit::spiceinit_lines $kit] \n]
        close $handle
        set ::env(SPICE_USERINIT_DIR) $dir
    }
    set log [file rootname $deck].log
    set script {cd "$1" && ngspice -b "$2" > "$3" 2>&1; status=$?; times > "$3.times"; exit $status}
    set failed [catch {exec sh -c $script sh $dir $deck $log} message]
    if {$restore eq ""} {
        unset ::env(SPICE_USERINIT_DIR)
    }

    set last_cpu_s 0
    if {[file readable $log.times]} {
        set handle [open $log.times]
        set children [lindex [split [string trim [read $handle]] \n] end]
        close $handle
        foreach part $children {
            if {[regexp {^(\d+)m([\d.]+)s$} $part -> minutes seconds]} {
                set last_cpu_s [expr {$last_cpu_s + 60 * $minutes + $seconds}]
            }
        }
    }
    if {$failed} {
        error "bench: ngspice failed on [file tail $deck] (see $log)"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {{Timestep too small} {simulation\(s\) aborted} {^Error} {\nError} {no such vector} {can't find}} {
        if {[regexp -nocase -- $pattern $text]} {
            error "bench: ngspice reported a failure on [file tail $deck] (see $log)"
        }
    }
    return $log
}

# Columns of a wrdata file written with wr_singlescale and wr_vecnames
proc leymo::bench::read_columns {path names} {
    if {![file readable $path]} {
        error "bench: no waveform file $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set header [string tolower [lindex $lines 0]]
    set indices {}
    foreach name [concat [list [lindex $header 0]] $names] {
        set index [lsearch -exact $header [string tolower $name]]
        if {$index < 0} {
            error "bench: vector $name is missing from [file tail $path]"
        }
        lappend indices $index
    }
    set columns [lrepeat [llength $indices] {}]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $header]} {
            error "bench: [file tail $path]: unparsed line '$line'"
        }
        set position 0
        foreach index $indices {
            lset columns $position end+1 [lindex $line $index]
            incr position
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "bench: [file tail $path] holds no data"
    }
    return $columns
}

# Track bench: the clock runs throughout, and each level gets an arrival cycle, a reference cycle
# and a step cycle with a 10 mV step on VIN inside its track phase
proc leymo::bench::track {args} {
    variable warm_up_cycles
    variable step_v
    variable step_edge_s
    variable step_offset_s
    variable move_start_s
    variable move_s
    variable fine_before_s
    variable fine_after_fall_s
    variable last_cpu_s
    variable track_kinds
    variable head_nets
    set settings [settings $args]
    set kit [dict get $settings kit]
    set vdd [dict get $settings vdd]
    set dir [dict get $settings dir]
    set design [leymo::spec::design $kit]
    set levels [input_levels $kit]
    check_nets [dict get $settings netlist] $head_nets
    set period [expr {1e-6 / [dict get $design clock_mhz]}]
    set edge [expr {[dict get $design edge_ps] * 1e-12}]

    # input and fine-step windows, cycle by cycle. The arrival cycle tracks the move, so that the
    # reference and the step cycle both begin with a share at the level.
    set points [list 0 [number [lindex $levels 0]]]
    set windows {}
    set plan {}
    set cycle $warm_up_cycles
    set previous ""
    foreach level $levels {
        if {$previous ne ""} {
            set move [expr {$cycle * $period + $move_start_s}]
            lappend points [number $move] [number [expr {$previous + $step_v}]] \
                [number [expr {$move + $move_s}]] [number $level]
        }
        set reference [expr {$cycle + 1}]
        set step_cycle [expr {$cycle + 2}]
        set step_time [expr {$step_cycle * $period + ($period + $edge) / 2.0 + $step_offset_s}]
        lappend points [number $step_time] [number $level] \
            [number [expr {$step_time + $step_edge_s}]] [number [expr {$level + $step_v}]]

        # same corner offsets in both cycles, so that no interpolation enters the difference
        set start [expr {$step_time - $fine_before_s}]
        set end [expr {($step_cycle + 1) * $period + $fine_after_fall_s}]
        lappend windows [list [expr {$start - $period}] [expr {$end - $period}]] [list $start $end]
        lappend plan [list $level $reference $step_time]
        set previous $level
        incr cycle 3
    }
    set stop [expr {$cycle * $period + $move_start_s}]
    set saved_from [expr {($warm_up_cycles + 1) * $period}]

    set lines [list "* track bench, generated by leymo bench track"]
    lappend lines {*}[shared_lines $settings $design [clock_pwl $design $vdd $cycle]]
    lappend lines {*}[solver_lines $kit]
    lappend lines {*}[fine_step_lines $windows]
    lappend lines "" {*}[instance_lines $design 1 "PWL([join $points])"]
    set vectors {v(xdut1.a) v(xdut1.g) v(xdut1.c) v(xdut1.trk) v(xdut1.shr) v(vin1) v(vin_source1)}
    set data [file join $dir track.txt]
    file delete $data
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save [join $vectors]" [tran_line $stop $saved_from] "wrdata $data [join $vectors]" ".endc" ".end"
    set deck [file join $dir track.cir]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle

    set log [ngspice $deck $dir $kit]
    cpu_note $dir track
    set waves {}
    foreach name {time a g c trk shr vin source} column [read_columns $data $vectors] {
        dict set waves $name $column
    }
    if {[lindex [dict get $waves time] end] < $stop * (1 - 1e-6)} {
        error "bench: track run ends at [lindex [dict get $waves time] end] s, before $stop s (see $log)"
    }

    # figures of each level, then the worst of each kind
    set figures {}
    set index 0
    foreach step $plan {
        incr index
        lassign $step level reference step_time
        set measured [track_level $waves $index $level $reference $step_time [list $period $edge $vdd]]
        lappend figures level_${index}_v [format %.4g $level]
        foreach {kind pattern pick} $track_kinds {
            lappend figures [string map [list % $index] $pattern] [format %.4g [dict get $measured $kind]]
        }
    }
    lappend figures {*}[track_summary $figures]
    lappend figures sim_ns [format %.4g [expr {$stop * 1e9}]] cpu_s [format %.4g $last_cpu_s]
    return $figures
}

# Worst of each kind over the levels that the figures hold
proc leymo::bench::track_summary {figures} {
    variable track_kinds
    set summary {}
    foreach {kind pattern pick} $track_kinds {
        set pairs {}
        for {set index 1} {[dict exists $figures level_${index}_v]} {incr index} {
            set name [string map [list % $index] $pattern]
            if {![dict exists $figures $name]} {
                error "bench: level $index has no $name"
            }
            set value [dict get $figures $name]
            leymo::fit::number_list $name [list $value]
            lappend pairs [list $index $value]
        }
        if {![llength $pairs]} {
            error "bench: no level to take $kind from"
        }
        lappend summary $kind [lindex [leymo::fit::$pick $pairs] 1]
    }
    return $summary
}

# Figures of one level. Edges are 50% crossings of the head's own TRK and SHR, each looked for
# after the SCLK edge that causes it, so that overlapping phases give a negative gap.
proc leymo::bench::track_level {waves index level reference step_time timing} {
    variable step_v
    lassign $timing period edge vdd
    set times [dict get $waves time]
    set node_a [dict get $waves a]
    set node_c [dict get $waves c]
    set half [expr {$vdd / 2.0}]
    set where "level $index ([number $level] V)"

    # phases of the reference cycle and the share that follows it
    set clock_rise [expr {$reference * $period + $period / 2.0}]
    set clock_fall [expr {($reference + 1) * $period}]
    set track_rise [edge_after $times [dict get $waves trk] $half rise $clock_rise TRK $where]
    set track_fall [edge_after $times [dict get $waves trk] $half fall $clock_fall TRK $where]
    set share_before [edge_after $times [dict get $waves shr] $half fall $clock_rise SHR $where]
    set share_rise [edge_after $times [dict get $waves shr] $half rise $clock_fall SHR $where]
    set share_fall [edge_after $times [dict get $waves shr] $half fall [expr {$clock_rise + $period}] SHR $where]
    set step_fall [edge_after $times [dict get $waves trk] $half fall [expr {$clock_fall + $period}] TRK $where]
    set track [expr {$track_fall - $track_rise}]
    set figures [dict create track_ps [expr {$track * 1e12}] \
        share_ps [expr {($share_fall - $share_rise) * 1e12}] \
        gap_track_share_ps [expr {($share_rise - $track_fall) * 1e12}] \
        gap_share_track_ps [expr {($track_rise - $share_before) * 1e12}]]

    # boosted gate over the reference track phase
    set node_g [dict get $waves g]
    set node_in [dict get $waves vin]
    set target [expr {0.8 * $vdd}]
    set boost_start [expr {$track_rise + $track / 3.0}]
    set samples {}
    foreach time [list $track_rise $boost_start $track_fall] {
        lappend samples [list $time [difference_at $times $node_g $node_in $time]]
    }
    for {set point [expr {[lsearch -sorted -real -bisect $times $track_rise] + 1}]} \
        {[lindex $times $point] < $track_fall} {incr point} {
        lappend samples [list [lindex $times $point] [expr {[lindex $node_g $point] - [lindex $node_in $point]}]]
    }
    set samples [lsort -real -index 0 $samples]
    set g_rise ""
    set boost ""
    set previous ""
    foreach sample $samples {
        lassign $sample time drive
        if {$g_rise eq "" && $drive >= $target} {
            if {$previous eq ""} {
                set g_rise $time
            } else {
                lassign $previous previous_time previous_drive
                set g_rise [expr {$previous_time
                    + ($target - $previous_drive) * ($time - $previous_time) / ($drive - $previous_drive)}]
            }
        }
        if {$time >= $boost_start && ($boost eq "" || $drive < $boost)} {
            set boost $drive
        }
        set previous $sample
    }
    if {$g_rise eq ""} {
        set g_rise $track_fall
    }
    dict set figures g_rise_ps [expr {($g_rise - $track_rise) * 1e12}]
    dict set figures g_rise_fraction [expr {($g_rise - $track_rise) / $track}]
    dict set figures boost_min_v $boost

    # tracking and share errors; the tracking error is A against the head's own VIN pin, so that the
    # source resistance's share of a kick at the edge does not count against the switches
    set port [sample_at $times $node_in $track_fall]
    dict set figures track_error_pct [error_pct [expr {[sample_at $times $node_a $track_fall] - $port}] \
        [expr {$port - [sample_at $times $node_a $track_rise]}]]
    dict set figures share_error_pct [error_pct [difference_at $times $node_a $node_c $share_fall] \
        [difference_at $times $node_a $node_c $share_rise]]

    # step against the same phase of the reference cycle, up to the sampling edge
    set first [lsearch -sorted -real -bisect $times $step_time]
    set last [lsearch -sorted -real -bisect $times $step_fall]
    if {$first < 0} {
        error "bench: $where: no sample before the step"
    }
    if {[lindex $times $last] < $step_fall} {
        incr last
    }
    set window_times [lrange $times $first $last]
    set errors {}
    foreach time $window_times value [lrange $node_a $first $last] {
        lappend errors [expr {$step_v - ($value - [sample_at $times $node_a [expr {$time - $period}]])}]
    }
    if {[catch {leymo::fit::window_bandwidth $window_times $errors $step_time $step_fall} bandwidth]} {
        error "bench: $where: $bandwidth"
    }
    dict set figures bw_ghz $bandwidth
    return $figures
}

# Error left at the end of a phase, in percent of the step it started from or of 0.1 V
proc leymo::bench::error_pct {end start} {
    return [expr {100.0 * abs($end) / max(abs($start), 0.1)}]
}

# First crossing of level in the given sense after a time
proc leymo::bench::edge_after {times values level sense after net where} {
    set point [lsearch -sorted -real -bisect $times $after]
    set point [expr {max($point, 0)}]
    set sign [expr {$sense eq "rise" ? 1 : -1}]
    set previous_time [lindex $times $point]
    set previous_value [lindex $values $point]
    foreach time [lrange $times $point+1 end] value [lrange $values $point+1 end] {
        if {$sign * ($previous_value - $level) < 0 && $sign * ($value - $level) >= 0} {
            return [expr {$previous_time
                + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    set word [expr {$sense eq "rise" ? "rising" : "falling"}]
    error [format "bench: %s: no %s edge of %s after %.4g ns" $where $word $net [expr {$after * 1e9}]]
}

# Linear interpolation at a time within the samples
proc leymo::bench::sample_at {times values time} {
    set point [lsearch -sorted -real -bisect $times $time]
    if {$point < 0 || $point >= [llength $times] - 1} {
        if {$point >= 0 && [lindex $times $point] == $time} {
            return [lindex $values $point]
        }
        error [format "bench: no sample at %.6g ns" [expr {$time * 1e9}]]
    }
    set before [lindex $times $point]
    set after [lindex $times $point+1]
    set value [lindex $values $point]
    return [expr {$value + ([lindex $values $point+1] - $value) * ($time - $before) / ($after - $before)}]
}

proc leymo::bench::difference_at {times first second time} {
    return [expr {[sample_at $times $first $time] - [sample_at $times $second $time]}]
}

# Nets of sampling_head itself, which must hold the given nets, in a netlist that must also
# define the given subcircuits; the nets come back in lower case
proc leymo::bench::check_nets {path required {subcircuits {}}} {
    set nets {}
    set defined {}
    set depth 0
    set inside 0
    foreach line [netlist_lines $path] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $words 0] {
            .subckt {
                dict set defined [lindex $words 1] 1
                if {$depth == 0 && [lindex $words 1] eq "sampling_head"} {
                    set inside 1
                    foreach word [lrange $words 2 end] {
                        dict set nets $word 1
                    }
                }
                incr depth
            }
            .ends {
                set depth [expr {max($depth - 1, 0)}]
                if {$depth == 0} {
                    set inside 0
                }
            }
            default {
                if {$inside && $depth == 1 && ![string match {[*.]*} [lindex $words 0]]} {
                    foreach word [lrange $words 1 end] {
                        if {[string first = $word] < 0} {
                            dict set nets $word 1
                        }
                    }
                }
            }
        }
    }
    foreach name [concat sampling_head $subcircuits] {
        if {![dict exists $defined [string tolower $name]]} {
            error "bench: [file tail $path] holds no subcircuit $name"
        }
    }
    foreach net $required {
        if {![dict exists $nets [string tolower $net]]} {
            error "bench: sampling_head in [file tail $path] has no net $net"
        }
    }
    return [dict keys $nets]
}

# KLU gives the same waveforms as the default solver on both extracted heads: on SKY130 in a third of
# the time, and on SG13G2 every printed figure of the track bench at tt agreed to its last digit in
# 117 s against 195 s.
proc leymo::bench::solver_lines {kit} {
    return [list ".options klu"]
}

proc leymo::bench::cpu_note {dir bench} {
    variable last_cpu_s
    set handle [open [file join $dir cpu.log] a]
    puts $handle [format "%s ngspice cpu_s %.2f" $bench $last_cpu_s]
    close $handle
}

# Second method: AC with the S1 gate forced to VIN plus the measured boost
proc leymo::bench::track_ac {args} {
    set settings [settings $args {level boost}]
    set kit [dict get $settings kit]
    set vdd [dict get $settings vdd]
    set dir [dict get $settings dir]
    set design [leymo::spec::design $kit]

    set forced [file join $dir forced_gate.spice]
    force_gate [dict get $settings netlist] $forced [dict get $settings boost]
    dict set settings netlist $forced

    set lines [list "* track AC bench with a forced gate, generated by leymo bench track_ac"]
    lappend lines {*}[shared_lines $settings $design "DC [number $vdd]"]
    lappend lines "" {*}[instance_lines $design 1 "DC [number [dict get $settings level]] AC 1"]
    set data [file join $dir track_ac.txt]
    file delete $data
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save v(xdut1.a)" "ac dec 50 1e7 1e12" "let gain = mag(v(xdut1.a))" "wrdata $data gain" \
        ".endc" ".end"
    set deck [file join $dir track_ac.cir]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle

    ngspice $deck $dir $kit
    lassign [read_columns $data {gain}] frequencies gains
    set corner [corner_frequency $frequencies $gains]
    cpu_note $dir track_ac
    return [list bw_ac_ghz [format %.4g [expr {$corner / 1e9}]]]
}

# First fall of the gain to 1/sqrt(2) of its low-frequency value
proc leymo::bench::corner_frequency {frequencies gains} {
    leymo::fit::number_list frequencies $frequencies
    leymo::fit::number_list gains $gains
    set reference [lindex $gains 0]
    if {$reference <= 0} {
        error "bench: no gain at the lowest frequency"
    }
    set target [expr {$reference / sqrt(2.0)}]
    set previous_frequency ""
    foreach frequency $frequencies gain $gains {
        if {$gain <= $target && $previous_frequency ne ""} {
            set fraction [expr {($previous_gain - $target) / ($previous_gain - $gain)}]
            return [expr {exp(log($previous_frequency) + $fraction * (log($frequency) - log($previous_frequency)))}]
        }
        set previous_frequency $frequency
        set previous_gain $gain
    }
    error "bench: the gain does not fall by 3 dB within the sweep"
}

# Netlist lines with includes expanded and continuations joined
proc leymo::bench::netlist_lines {path {depth 0}} {
    if {$depth > 8} {
        error "bench: includes nest too deep at $path"
    }
    if {![file readable $path]} {
        error "bench: cannot read netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        set words [string tolower [string trim $line]]
        if {[string index $words 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trim $line] 1 end]"
            continue
        }
        if {[lindex $words 0] in {.include .inc}} {
            set included [string trim [string range [string trim $line] [string length [lindex $words 0]] end] " \"'"]
            if {[file pathtype $included] eq "relative"} {
                set included [file join [file dirname $path] $included]
            }
            lappend lines {*}[netlist_lines $included [expr {$depth + 1}]]
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Netlist copy with G driven to the VIN port plus the boost. A controlled source is used so
# that the gate draws no current from VIN through the forcing source.
proc leymo::bench::force_gate {source target boost} {
    set output {}
    set input ""
    set inside 0
    set found 0
    foreach line [netlist_lines $source] {
        set words [string tolower $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "sampling_head"} {
            set inside 1
            set input [lindex $line 2]
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            lappend output "Eforce_gate G force_gate_base $input 0 1" \
                "Vforce_gate force_gate_base 0 DC [number $boost]"
            set inside 0
            set found 1
        }
        lappend output $line
    }
    if {!$found || $input eq ""} {
        error "bench: $source holds no subcircuit sampling_head with ports"
    }
    set handle [open $target w]
    puts $handle "* Generated by leymo bench track_ac from [file tail $source], gate G forced"
    puts $handle [join $output \n]
    close $handle
}
