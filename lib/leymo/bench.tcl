# Benches of the sampling head, run as sign-off command benches

namespace eval leymo::bench {
    variable level_count 7
    variable step_v 0.01
    variable step_edge_s 1e-12
    variable fine_step_s 1e-12
    variable fine_before_s 10e-12
    variable fine_after_s 0.3e-9
    variable coarse_step_s 20e-12
    variable held_before_step_s 1.5e-9
    variable move_s 0.5e-9
    variable window_s 3e-9
    variable settle_taus 10
    variable last_cpu_s 0
}

proc leymo::bench::run {name args} {
    switch -- $name {
        track {
            set figures [track {*}$args]
        }
        track_ac {
            set figures [track_ac {*}$args]
        }
        default {
            error "bench: unknown bench '$name' (known: track, track_ac)"
        }
    }
    foreach {figure value} $figures {
        puts "$figure = $value"
    }
    return $figures
}

# Settings from the sign-off environment and options
proc leymo::bench::settings {arguments {extra {}}} {
    set settings [dict create kit "" bias ""]
    foreach {key variable} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR vdd SIGNOFF_VDD} {
        dict set settings $key [expr {[info exists ::env($variable)] ? $::env($variable) : ""}]
    }
    foreach key $extra {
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
    foreach key $extra {
        set value [dict get $settings $key]
        if {![string is double -strict $value]} {
            error "bench: --$key '$value' is not a number"
        }
    }
    set bias [dict get $settings bias]
    if {$bias ne "" && (![string is double -strict $bias] || $bias <= 0)} {
        error "bench: --bias '$bias' is not a positive number"
    }

    if {[dict get $settings kit] eq ""} {
        dict set settings kit [header_kit [dict get $settings header]]
    }
    leymo::kit::check [dict get $settings kit]
    return $settings
}

proc leymo::bench::header_kit {path} {
    set handle [open $path]
    set text [string tolower [read $handle]]
    close $handle
    if {[string first sg13g2 $text] >= 0 && [string first sky130 $text] < 0} {
        return sg13g2
    }
    return sky130
}

# VBIAS and VCLAMP levels, from the sizing once the kit tables exist
proc leymo::bench::bias_levels {kit vdd} {
    set tables [file join $leymo::spec::project_root kits $kit tables.tcl]
    if {[info commands ::leymo::size::run] eq "" || ![file exists $tables]} {
        return [list [expr {0.75 * $vdd}] [expr {0.75 * $vdd}]]
    }
    set sizing [leymo::size::run $kit]
    set bias [dict get $sizing vbias_v]
    set clamp [expr {[dict exists $sizing vclamp_v] ? [dict get $sizing vclamp_v] : $bias}]
    return [list $bias $clamp]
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

# Clock: settle_cycles full cycles, then held high (track)
proc leymo::bench::clock_pwl {design vdd} {
    set period [expr {1e-6 / [dict get $design clock_mhz]}]
    set edge [expr {[dict get $design edge_ps] * 1e-12}]
    set points [list 0 0]
    for {set cycle 0} {$cycle <= [dict get $design settle_cycles]} {incr cycle} {
        set rise [expr {$cycle * $period + $period / 2.0}]
        lappend points [number $rise] 0 [number [expr {$rise + $edge}]] [number $vdd]
        if {$cycle < [dict get $design settle_cycles]} {
            set fall [expr {($cycle + 1) * $period}]
            lappend points [number $fall] [number $vdd] [number [expr {$fall + $edge}]] 0
        }
    }
    set held [lindex $points end-1]
    return [list "PWL([join $points])" $held]
}

proc leymo::bench::tran_line {stop start} {
    variable fine_step_s
    variable coarse_step_s
    return [format "tran %s %s %s %s" [number $fine_step_s] [number $stop] [number $start] [number $coarse_step_s]]
}

# ngspice takes one maximum step for the whole run, and 1 ps over the clock cycles as well costs
# about seven times the CPU. So a dummy source with a corner every 1 ps holds the step near the
# input step only, because the time step must land on every PWL corner.
proc leymo::bench::fine_step_lines {steps} {
    variable fine_step_s
    variable fine_before_s
    variable fine_after_s
    set points {}
    set count [expr {int(round(($fine_before_s + $fine_after_s) / $fine_step_s))}]
    foreach step_time $steps {
        for {set index 0} {$index <= $count} {incr index} {
            set time [expr {$step_time - $fine_before_s + $index * $fine_step_s}]
            lappend points [number $time] [expr {$index % 2}]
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
        lassign [bias_levels [dict get $settings kit] $vdd] bias clamp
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

# Track bench: step at A in held track at seven input levels
proc leymo::bench::track {args} {
    variable window_s
    variable settle_taus
    set settings [settings $args]

    # A slow head is simulated again over a longer window, so that it still gets its figure.
    set window $window_s
    for {set attempt 0} {$attempt < 3} {incr attempt} {
        if {[catch {track_once $settings $window} result options]} {
            if {[dict get $options -errorcode] ne {LEYMO FIT UNSETTLED}} {
                return -options $options $result
            }
            set window [expr {4 * $window}]
            continue
        }
        set needed [expr {$settle_taus * [dict get $result tau_max]}]
        if {$needed <= $window} {
            return [dict get $result figures]
        }
        set window [expr {ceil(1.25 * $needed / 0.5e-9) * 0.5e-9}]
    }
    error [format "bench: the response at A is not settled within %.3g ns" [expr {$window * 1e9}]]
}

# One head: clocked, then held in track while VIN visits each level and takes its step there.
# One head in turn costs about a seventh of seven heads side by side once the netlist is extracted.
proc leymo::bench::track_once {settings window} {
    variable held_before_step_s
    variable move_s
    variable step_v
    variable step_edge_s
    set kit [dict get $settings kit]
    set vdd [dict get $settings vdd]
    set dir [dict get $settings dir]
    set design [leymo::spec::design $kit]
    set levels [input_levels $kit]
    lassign [clock_pwl $design $vdd] clock held

    # input: a move to each level, a wait, the step, the window
    set points [list 0 [number [lindex $levels 0]]]
    set steps {}
    set time $held
    set first 1
    foreach level $levels {
        if {!$first} {
            lappend points [number $time] [number [expr {$previous + $step_v}]] \
                [number [expr {$time + $move_s}]] [number $level]
        }
        set step_time [expr {$time + $held_before_step_s}]
        lappend points [number $step_time] [number $level] \
            [number [expr {$step_time + $step_edge_s}]] [number [expr {$level + $step_v}]]
        lappend steps $step_time
        set time [expr {$step_time + $window}]
        set previous $level
        set first 0
    }
    set stop $time
    set start [expr {[lindex $steps 0] - 0.2e-9}]

    set lines [list "* track bench, generated by leymo bench track"]
    lappend lines {*}[shared_lines $settings $design $clock]
    lappend lines {*}[solver_lines $kit]
    lappend lines {*}[fine_step_lines $steps]
    lappend lines "" {*}[instance_lines $design 1 "PWL([join $points])"]
    set vectors {v(xdut1.a) v(xdut1.g) v(vin1)}
    set data [file join $dir track.txt]
    file delete $data
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save [join $vectors]" [tran_line $stop $start] "wrdata $data [join $vectors]" ".endc" ".end"
    set deck [file join $dir track.cir]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle

    set log [ngspice $deck $dir $kit]
    lassign [read_columns $data $vectors] times node_a node_g node_in
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        error "bench: track run ends at [lindex $times end] s, before $stop s (see $log)"
    }

    set figures {}
    set bandwidths {}
    set boosts {}
    set tau_max 0
    set index 0
    foreach level $levels step_time $steps {
        incr index
        set first [lsearch -sorted -real -bisect $times [expr {$step_time - 0.1e-9}]]
        set before [lsearch -sorted -real -bisect $times $step_time]
        set last [lsearch -sorted -real -bisect $times [expr {$step_time + $window}]]
        if {$first < 0 || $before < 0} {
            error "bench: no sample before the step at level $index"
        }
        set slice_t [lrange $times $first $last]
        set slice_a [lrange $node_a $first $last]
        if {[catch {leymo::fit::step_tau $slice_t $slice_a $step_time} tau options]} {
            return -code error -errorcode [dict get $options -errorcode] \
                "bench: level $index ([number $level] V): $tau"
        }
        set tau_max [expr {max($tau_max, $tau)}]
        set bandwidth [leymo::fit::bandwidth_ghz $tau]
        set boost [expr {[lindex $node_g $before] - [lindex $node_in $before]}]
        lappend bandwidths [list $index $bandwidth]
        lappend boosts [list $index $boost]
        lappend figures level_${index}_v [format %.4g $level] \
            bw_ghz_$index [format %.4g $bandwidth] boost_${index}_v [format %.4g $boost]
    }
    lappend figures bw_ghz [format %.4g [lindex [leymo::fit::lowest $bandwidths] 1]] \
        boost_min_v [format %.4g [lindex [leymo::fit::lowest $boosts] 1]]
    cpu_note $dir track
    return [dict create figures $figures tau_max $tau_max]
}

# KLU gives the same waveforms on the extracted SKY130 head in a third of the time; the IHP
# models are left on the default solver, which their kit recommends.
proc leymo::bench::solver_lines {kit} {
    if {$kit eq "sky130"} {
        return [list ".options klu"]
    }
    return {}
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
