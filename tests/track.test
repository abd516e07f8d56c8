# Track bench: clocked step at seven levels, phases, boosted gate, errors, AC cross-check
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $test_root tests cases track]
set scratch [test_scratch track]
set vdd 1.8

proc write_header {name lines temperature} {
    set text [join $lines \n]
    append text "\n.temp $temperature\n.param vdd=$::vdd\n"
    return [write_text [file join $::scratch $name.header.spice] $text]
}

# Figures from "name = number" lines; any other line or a value that is not finite fails
proc figures {output} {
    set result {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]
            || $value != $value || abs($value) == Inf} {
            error "unparsed line '$line'"
        }
        dict set result $name $value
    }
    return $result
}

# Stand-in runs, one for each netlist, shared by the tests
proc stand_in {name} {
    if {![info exists ::stand_ins($name)]} {
        set ::stand_ins($name) [run_leymo bench track --header $::plain_header \
            --netlist [file join $::cases $name.spice] --dir [file join $::scratch $name] --vdd $::vdd --kit sky130 --bias 1.35]
        write_text [file join $::scratch $name.out] [lindex $::stand_ins($name) 1]\n
    }
    return $::stand_ins($name)
}

proc stand_in_figures {name} {
    lassign [stand_in $name] status output
    if {$status} {
        error "bench failed: $output"
    }
    return [figures $output]
}

# Levels 1 to 7 of one kind of figure, name given with % for the level
proc per_level {values pattern {levels {1 2 3 4 5 6 7}}} {
    lmap index $levels {dict get $values [string map [list % $index] $pattern]}
}

# Levels whose figure is not within the tolerance of the expected value
proc outside {values pattern expected tolerance {levels {1 2 3 4 5 6 7}}} {
    set wrong {}
    foreach index $levels value [per_level $values $pattern $levels] {
        if {![close_to $value $expected $tolerance]} {
            lappend wrong "$index: $value"
        }
    }
    return $wrong
}

# Levels whose figure is more than a margin away from the expected value
proc outside_by {values pattern expected margin} {
    set wrong {}
    foreach index {1 2 3 4 5 6 7} value [per_level $values $pattern] {
        if {abs($value - $expected) > $margin} {
            lappend wrong "$index: $value"
        }
    }
    return $wrong
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc within {value expected margin} {
    expr {abs($value - $expected) <= $margin}
}

set plain_header [write_header plain {} 27]
set per_level_names {
    level_%_v bw_ghz_% g_rise_ps_% g_rise_fraction_% boost_%_v track_error_pct_% share_error_pct_%
    track_ps_% share_ps_% gap_track_share_ps_% gap_share_track_ps_%
}
set summary_names {
    bw_ghz g_rise_ps g_rise_fraction boost_min_v track_error_pct share_error_pct
    track_ps share_ps gap_track_share_ps gap_share_track_ps sim_ns cpu_s
}
# Clocked stand-ins with known figures. Their phases (phases.spice) give TRK from 110 ps after
# the middle of SCLK's rise to 100 ps after the middle of its fall, and SHR from 160 ps after the
# fall to 10 ps after the next rise, on a 2 ns clock:
#   track 1000 - 110 + 100 = 990 ps, share 1000 - 160 + 10 = 850 ps,
#   gap from TRK to SHR 160 - 100 = 60 ps, gap from SHR to TRK 110 - 10 = 100 ps.

test track-clocked-bandwidth {S1 of 150 ohm into 200 fF gives 3.979 GHz within 2% at every level} -body {
    # 1 / (2 pi (50 + 150) 200e-15) = 3.979 GHz
    set values [stand_in_figures clocked_head]
    list [outside $values bw_ghz_% 3.979 0.02] [close_to [dict get $values bw_ghz] 3.979 0.02]
} -result {{} 1}

test track-clocked-names {seven levels from -0.3 V to 2.1 V in equal steps, each with its figures, then the summary} -body {
    set values [stand_in_figures clocked_head]
    set expected {}
    foreach index {1 2 3 4 5 6 7} {
        foreach pattern $per_level_names {
            lappend expected [string map [list % $index] $pattern]
        }
    }
    lappend expected {*}$summary_names
    list [lmap value [per_level $values level_%_v] {format %.2f $value}] \
        [expr {[dict keys $values] eq $expected}]
} -result {{-0.30 0.10 0.50 0.90 1.30 1.70 2.10} 1}

test track-clocked-phases {track, share and both gaps are the stand-in's own within 3 ps at every level} -body {
    set values [stand_in_figures clocked_head]
    list [outside_by $values track_ps_% 990 3] [outside_by $values share_ps_% 850 3] \
        [outside_by $values gap_track_share_ps_% 60 3] [outside_by $values gap_share_track_ps_% 100 3]
} -result {{} {} {} {}}

test track-clocked-gate {G at VIN + 1.5 V from the middle of the TRK edge rises at once and boosts 1.5 V} -body {
    # G - VIN = 1.5 min(1, 2 TRK / VDD) reaches 0.8 VDD = 1.44 V at 48% of the edge, 0.6 ps before
    # its middle, so g_rise_ps is 0 to within the time step at the edge
    set values [stand_in_figures clocked_head]
    list [outside_by $values g_rise_ps_% 5 5] [outside $values boost_%_v 1.5 0.001] \
        [expr {[dict get $values g_rise_fraction] < 0.01}]
} -result {{} {} 1}

test track-clocked-share {share through 1875 ohm leaves exp(-850 / 250) of A - C, 3.337%, at levels 2 to 7} -body {
    # tau = 1875 (200f 400f / 600f) = 250 ps; level 1 starts its share with A - C below 0.1 V
    set values [stand_in_figures clocked_head]
    list [outside $values share_error_pct_% 3.337 0.03 {2 3 4 5 6 7}] \
        [expr {[dict get $values share_error_pct_1] < 3.337}] \
        [expr {[dict get $values track_error_pct] < 1e-3}]
} -result {{} 1 1}

test track-late-gate {G rising 400 ps after TRK gives 399.4 ps, a fraction of 0.403 and no boost at a third} -body {
    # 400 ps less 0.6 ps (see track-clocked-gate), within 20 ps; 399.4 / 990 = 0.4034; at 330 ps
    # G - VIN is still 0
    set values [stand_in_figures late_gate_head]
    set wrong {}
    foreach index {1 2 3 4 5 6 7} rise [per_level $values g_rise_ps_%] fraction [per_level $values g_rise_fraction_%] \
        boost [per_level $values boost_%_v] {
        if {![within $rise 399.4 20] || ![within $fraction 0.4034 0.02] || ![within $boost 0 1e-3]} {
            lappend wrong "$index: $rise ps, $fraction, $boost V"
        }
    }
    list $wrong [outside $values bw_ghz_% 3.979 0.02]
} -result {{} {}}

test track-delayed-gate {G rising 250 ps after TRK gives 249.4 ps and 0.2519, and the full boost after a third} -body {
    # 249.4 / 990 = 0.2519, within the bench's largest time step of 20 ps; G is up before 330 ps,
    # where the boost is looked for from
    set values [stand_in_figures delayed_gate_head]
    set wrong {}
    foreach index {1 2 3 4 5 6 7} rise [per_level $values g_rise_ps_%] fraction [per_level $values g_rise_fraction_%] \
        boost [per_level $values boost_%_v] {
        if {![within $rise 249.4 20] || ![within $fraction 0.2519 0.02] || ![within $boost 1.5 1e-3]} {
            lappend wrong "$index: $rise ps, $fraction, $boost V"
        }
    }
    set wrong
} -result {}

test track-slow-head {a 5 kohm track path gives 0.1592 GHz and a tracking error of exp(-990 / 1000), 37.16%} -body {
    # 1 / (2 pi 5000 200e-15) = 0.15915 GHz; level 1 starts its track phase less than 0.1 V away
    set values [stand_in_figures slow_head]
    list [outside $values bw_ghz_% 0.15915 0.02] [outside $values track_error_pct_% 37.16 0.01 {2 3 4 5 6 7}] \
        [close_to [dict get $values track_error_pct] 37.16 0.01]
} -result {{} {} 1}

test track-bounded-head {a 20 kohm track path, too slow for the fitted band, gets 0.0398 GHz from the window} -body {
    # 1 / (2 pi 20000 200e-15) = 0.039789 GHz; 550 ps of a 4 ns decay leave 87% of the error
    set values [stand_in_figures bounded_head]
    list [outside $values bw_ghz_% 0.039789 0.02] [close_to [dict get $values bw_ghz] 0.039789 0.02]
} -result {{} 1}

test track-dead-head {an input switch that never closes gives 0 GHz, a late G and a tracking error of 100%} -body {
    set values [stand_in_figures dead_head]
    list [expr {[dict get $values bw_ghz] < 1e-6}] [per_level $values g_rise_fraction_%] \
        [expr {abs([dict get $values boost_min_v]) < 1e-6}] [outside $values track_error_pct_% 100 0.001 {2 3 4 5 6 7}]
} -result {1 {1 1 1 1 1 1 1} 1 {}}

test track-rising-head {a track path rising with VIN gives 1/(2 pi R 200 fF) at each level and the least at 2.1 V} -body {
    # R = 200 + 40 (N - 1) ohm: 3.979, 3.316, 2.842, 2.487, 2.210, 1.989, 1.809 GHz
    set values [stand_in_figures rising_head]
    set wrong {}
    foreach index {1 2 3 4 5 6 7} value [per_level $values bw_ghz_%] {
        set expected [expr {1e-9 / (2 * acos(-1) * (200 + 40 * ($index - 1)) * 200e-15)}]
        if {![close_to $value $expected 0.02]} {
            lappend wrong "$index: $value against $expected"
        }
    }
    list $wrong [expr {[dict get $values bw_ghz] == [dict get $values bw_ghz_7]}]
} -result {{} 1}

test track-falling-head {a track path falling with VIN gives the least bandwidth at -0.3 V} -body {
    set values [stand_in_figures falling_head]
    set wrong {}
    foreach index {1 2 3 4 5 6 7} value [per_level $values bw_ghz_%] {
        set expected [expr {1e-9 / (2 * acos(-1) * (440 - 40 * ($index - 1)) * 200e-15)}]
        if {![close_to $value $expected 0.02]} {
            lappend wrong "$index: $value against $expected"
        }
    }
    list $wrong [expr {[dict get $values bw_ghz] == [dict get $values bw_ghz_1]}]
} -result {{} 1}

test track-run-figures {the run prints its simulated time and ngspice's CPU time, which cpu.log holds too} -body {
    set values [stand_in_figures clocked_head]
    set handle [open [file join $scratch clocked_head cpu.log]]
    set log [read $handle]
    close $handle
    list [dict get $values sim_ns] [expr {[dict get $values cpu_s] > 0}] \
        [regexp {track ngspice cpu_s ([\d.]+)} $log -> logged] [within $logged [dict get $values cpu_s] 0.01]
} -result {46.5 1 1 1}

# Netlists the bench must refuse

foreach net {A G C TRK SHR} {
    test track-no-net-$net "a head without the net $net fails with one line naming it" -body {
        set folder [file join $scratch no_$net]
        file mkdir $folder
        file copy -force [file join $cases phases.spice] $folder
        set handle [open [file join $cases clocked_head.spice]]
        set text [read $handle]
        close $handle
        regsub -all "\\m$net\\M" $text ${net}_renamed text
        set netlist [write_text [file join $folder head.spice] $text]
        lassign [run_leymo bench track --header $plain_header --netlist $netlist --dir $folder \
            --vdd $vdd --kit sky130 --bias 1.35] status output
        list $status [llength [split $output \n]] [string match "leymo: bench: *has no net $net" $output]
    } -result {1 1 1}
}

foreach net {TRK SHR} {
    test track-stuck-$net "a head whose $net never switches fails, naming the net and the level" -body {
        set folder [file join $scratch stuck_$net]
        file mkdir $folder
        file copy -force [file join $cases phases.spice] $folder
        set handle [open [file join $cases clocked_head.spice]]
        set text [read $handle]
        close $handle
        set phases [expr {"$net" eq "TRK" ? "SCLK stuck SHR" : "SCLK TRK stuck"}]
        regsub {Xphases SCLK TRK SHR} $text "Xphases $phases" text
        regsub {Rbias VBIAS} $text "R$net $net VSS 10k\nRbias VBIAS" text
        set netlist [write_text [file join $folder head.spice] $text]
        lassign [run_leymo bench track --header $plain_header --netlist $netlist --dir $folder \
            --vdd $vdd --kit sky130 --bias 1.35] status output
        list $status [string match "leymo: bench: level 1 (-0.3 V): no * edge of $net after *" $output]
    } -result {1 1}
}

test track-ngspice-fails {a head whose model is missing makes ngspice fail, and the bench with it} -body {
    lassign [run_leymo bench track --header $plain_header --netlist [file join $cases unknown_model.spice] \
        --dir [file join $scratch unknown_model] --vdd $vdd --kit sky130 --bias 1.35] status output
    list $status [string match "*ngspice failed*" $output]
} -result {1 1}

test track-no-header {a missing header fails} -body {
    lassign [run_leymo bench track --header [file join $scratch none.spice] \
        --netlist [file join $cases clocked_head.spice] --dir [file join $scratch no_header] --vdd $vdd --kit sky130] status output
    list $status [string match "*cannot read header*" $output]
} -result {1 1}

test track-no-environment {without SIGNOFF_HEADER or an option the bench fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    catch {leymo::bench::run track --dir [file join $scratch no_environment] --kit sky130} message
    array set ::env $saved
    set message
} -match glob -result {*no header file*}

test track-bad-supply {a supply that is not a number fails} -body {
    catch {leymo::bench::settings [list --header $plain_header --netlist [file join $cases clocked_head.spice] \
        --dir [file join $scratch bad_supply] --vdd 1.8V --kit sky130]} message
    set message
} -match glob -result {*not a positive number*}

test track-unknown-option {an unknown option fails} -body {
    catch {leymo::bench::run track --corner tt} message
    set message
} -match glob -result {*unknown option*}

test track-unknown-bench {an unknown bench fails, naming the known ones} -body {
    run_leymo bench nobench
} -result {1 {leymo: bench: unknown bench 'nobench' (known: track, track_ac, transfer, transfer_dc)}}

test track-no-kit {a bench without --kit fails with one line} -body {
    run_leymo bench track --header $plain_header --netlist [file join $cases clocked_head.spice] \
        --dir [file join $scratch no_kit] --vdd $vdd --bias 1.35
} -result {1 {leymo: bench: no kit (--kit sg13g2 or --kit sky130)}}

test track-nokit {a kit that is not on the machine fails with one line naming it} -body {
    run_leymo bench track --header $plain_header --netlist [file join $cases clocked_head.spice] \
        --dir [file join $scratch nokit] --vdd $vdd --kit nokit --bias 1.35
} -result {1 {leymo: bench: unknown kit 'nokit' (known: sg13g2, sky130)}}

# Sizing behind VBIAS and VCLAMP

test track-no-tables {a kit without its tables fails before ngspice, naming the file} -setup {
    set root [file join $scratch no_tables]
    file mkdir [file join $root specs] [file join $root signoff]
    file copy -force [file join $test_root specs head.tcl] [file join $root specs]
    file copy -force [file join $test_root signoff head_sky130.limits.toml] [file join $root signoff]
    set saved_root $leymo::spec::project_root
    set leymo::spec::project_root $root
} -body {
    leymo::bench::run track --header $plain_header --netlist [file join $cases clocked_head.spice] \
        --dir [file join $root run] --vdd $vdd --kit sky130
} -cleanup {
    set leymo::spec::project_root $saved_root
} -returnCodes error \
    -result "bench: cannot read the kit tables [file join $scratch no_tables kits sky130 tables.tcl], which the sizing needs"

test track-sizing-incomplete {a sizing that gives no VCLAMP fails, naming the figure} -setup {
    set leymo::bench::cache_folder [file join $scratch incomplete]
    rename ::leymo::size::run ::leymo::size::saved_run
    proc ::leymo::size::run {kit} {
        dict remove [saved_run $kit] vclamp_v
    }
} -body {
    leymo::bench::bias_levels sky130
} -cleanup {
    rename ::leymo::size::run {}
    rename ::leymo::size::saved_run ::leymo::size::run
    set leymo::bench::cache_folder ""
} -returnCodes error -result {bench: the sizing of sky130 gives no vclamp_v}

test track-sizing-levels {VBIAS and VCLAMP come from the sizing} -body {
    set design [leymo::size::run sg13g2]
    expr {[leymo::bench::bias_levels sg13g2] eq [list [dict get $design vbias_v] [dict get $design vclamp_v]]}
} -result 1

# Worst of each kind over the levels, from figures written by hand

proc hand_log {name} {
    set handle [open [file join $::cases $name.txt]]
    set text [read $handle]
    close $handle
    return [figures $text]
}

set hand_worst [list bw_ghz 2.7 g_rise_ps 52 g_rise_fraction 0.052 boost_min_v 1.22 track_error_pct 0.31 \
    share_error_pct 1.4 track_ps 924 share_ps 846 gap_track_share_ps 55 gap_share_track_ps 93]

test track-summary-worst-last {levels with the worst of every kind at 2.1 V give those values} -body {
    leymo::bench::track_summary [hand_log summary_worst_last]
} -result $hand_worst

test track-summary-worst-first {the same levels with the worst at -0.3 V give the same values} -body {
    leymo::bench::track_summary [hand_log summary_worst_first]
} -result $hand_worst

test track-summary-missing {a level without one of its figures fails, naming it} -body {
    leymo::bench::track_summary [dict remove [hand_log summary_worst_last] share_ps_3]
} -returnCodes error -result {bench: level 3 has no share_ps_3}

test track-summary-garbled {a figure that is not a number fails, naming it} -body {
    leymo::bench::track_summary [dict replace [hand_log summary_worst_first] bw_ghz_2 fast]
} -returnCodes error -result {fit: bw_ghz_2 holds a value that is not a finite number ('fast')}

test track-summary-empty {figures without levels fail} -body {
    leymo::bench::track_summary {sim_ns 46.5}
} -returnCodes error -result {bench: no level to take bw_ghz from}

# Waveform reader, edges and samples

test track-columns-missing {a vector missing from the waveform file fails} -body {
    set path [write_text [file join $scratch columns.txt] " time v(a)\n 0 1\n 1e-12 1.1\n"]
    leymo::bench::read_columns $path {v(a) v(g)}
} -returnCodes error -match glob -result {*v(g) is missing*}

test track-columns-garbled {a short line in the waveform file fails} -body {
    set path [write_text [file join $scratch columns.txt] " time v(a)\n 0 1\n 1e-12\n"]
    leymo::bench::read_columns $path {v(a)}
} -returnCodes error -match glob -result {*unparsed line*}

test track-edge-rise {a rising crossing is interpolated between samples and found after the given time only} -body {
    # 0.9 V on the ramp from 0.6 V at 2 ps to 1.8 V at 6 ps is at 3 ps; the rise at 0.5 ps and the
    # fall at 1.75 ps are skipped
    set times {0 1e-12 2e-12 6e-12 8e-12}
    set values {0 1.8 0.6 1.8 0}
    format %.3g [leymo::bench::edge_after $times $values 0.9 rise 1.5e-12 TRK "level 1"]
} -result 3e-12

test track-edge-fall {a falling crossing is found after the given time only} -body {
    # the fall at 1.75 ps is skipped; 0.9 V on the fall from 1.8 V at 6 ps to 0 at 8 ps is at 7 ps
    set times {0 1e-12 2e-12 6e-12 8e-12}
    set values {0 1.8 0.6 1.8 0}
    format %.3g [leymo::bench::edge_after $times $values 0.9 fall 2.5e-12 TRK "level 1"]
} -result 7e-12

test track-edge-none {no crossing after the given time fails, naming the net and the level} -body {
    leymo::bench::edge_after {0 1e-12 2e-12} {0 1.8 1.8} 0.9 rise 1.5e-12 SHR "level 4 (0.9 V)"
} -returnCodes error -result {bench: level 4 (0.9 V): no rising edge of SHR after 0.0015 ns}

test track-error-step {an error of 2 mV after a step of 0.2 V is 1%, whatever the signs} -body {
    list [leymo::bench::error_pct 0.002 0.2] [leymo::bench::error_pct -0.002 0.2] [leymo::bench::error_pct 0.002 -0.2]
} -result {1.0 1.0 1.0}

test track-error-floor {a step below 0.1 V counts as 0.1 V, so 1% is 1 mV} -body {
    list [format %.4f [leymo::bench::error_pct 0.001 0.1001]] [format %.4f [leymo::bench::error_pct 0.001 0.0999]] \
        [leymo::bench::error_pct 0.001 0.02]
} -result {0.9990 1.0000 1.0}

test track-sample-outside {a sample asked for outside the run fails} -body {
    leymo::bench::sample_at {0 1e-12 2e-12} {0 1 2} 3e-12
} -returnCodes error -match glob -result {*no sample at*}

# AC corner frequency and the forced gate

test track-corner-exact {a first-order gain of 2 GHz gives its corner within 0.1%} -body {
    set frequencies {}
    set gains {}
    for {set point 0} {$point <= 250} {incr point} {
        set frequency [expr {1e7 * 10 ** ($point / 50.0)}]
        lappend frequencies $frequency
        lappend gains [expr {0.98 / sqrt(1 + ($frequency / 2e9) ** 2)}]
    }
    close_to [leymo::bench::corner_frequency $frequencies $gains] 2e9 0.001
} -result 1

test track-corner-none {a gain that never falls by 3 dB fails} -body {
    leymo::bench::corner_frequency {1e7 1e8 1e9} {1 0.99 0.9}
} -returnCodes error -match glob -result {*does not fall*}

test track-corner-garbled {a gain that is not a number fails} -body {
    leymo::bench::corner_frequency {1e7 1e8 1e9} {1 0.9 low}
} -returnCodes error -match glob -result {*not a finite number*}

test track-force-gate {the forcing source goes into sampling_head, through an include and a continued port list} -body {
    set target [file join $scratch forced.spice]
    leymo::bench::force_gate [file join $cases split_head.spice] $target 1.52
    set handle [open $target]
    set lines [split [read $handle] \n]
    close $handle
    set force [lsearch -glob $lines "Eforce_gate *"]
    list [lindex $lines $force] [lindex $lines $force+1] [lindex $lines $force+2]
} -result {{Eforce_gate G force_gate_base VIN 0 1} {Vforce_gate force_gate_base 0 DC 1.52} {.ends sampling_head}}

test track-force-gate-missing {a missing netlist fails} -body {
    leymo::bench::force_gate [file join $cases split_body.spice].none [file join $scratch forced.spice] 1.5
} -returnCodes error -match glob -result {*cannot read netlist*}

test track-force-gate-other {a netlist holding another subcircuit only fails} -body {
    set other [write_text [file join $scratch other.spice] ".subckt other A B\nR1 A B 1k\n.ends other\n"]
    leymo::bench::force_gate $other [file join $scratch forced.spice] 1.5
} -returnCodes error -match glob -result {*no subcircuit sampling_head*}

test track-nets-nested {nets of a subcircuit nested in sampling_head do not count, and its end does not end the head} -body {
    set path [write_text [file join $scratch nested.spice] [join {
        ".subckt sampling_head VIN VOUT"
        ".subckt inner X Y"
        "R1 X TRK 1k"
        ".ends inner"
        "R2 A G 1k"
        "C1 C SHR 1f"
        ".ends sampling_head"
        ".subckt head_amp IN OUT"
        "R3 IN OUT 1k"
        ".ends head_amp"
    } \n]\n]
    set nets [leymo::bench::check_nets $path {A G C SHR} head_amp]
    list [expr {"shr" in $nets && "trk" ni $nets}] [catch {leymo::bench::check_nets $path {A G C TRK SHR}} message] $message
} -result {1 1 {bench: sampling_head in nested.spice has no net TRK}}

test track-nets-no-subcircuit {a netlist without a subcircuit asked for fails, naming it} -body {
    set path [write_text [file join $scratch head_only.spice] ".subckt sampling_head VIN A G C TRK SHR\n.ends sampling_head\n"]
    leymo::bench::check_nets $path {A} head_amp
} -returnCodes error -result {bench: head_only.spice holds no subcircuit head_amp}

test track-ac-clocked {AC on the clocked stand-in held in track gives 3.979 GHz within 1%, as the step does} -body {
    # ngspice reads an S switch as open in AC whatever its control, so S1 becomes its Ron here
    set folder [file join $scratch ac_clocked]
    file mkdir $folder
    file copy -force [file join $cases phases.spice] $folder
    set handle [open [file join $cases clocked_head.spice]]
    set text [read $handle]
    close $handle
    regsub {S1 VIN A TRK VSS track_switch} $text {R1 VIN A 150} text
    set netlist [write_text [file join $folder head.spice] $text]
    lassign [run_leymo bench track_ac --header $plain_header --netlist $netlist \
        --dir $folder --vdd $vdd --kit sky130 --bias 1.35 --level 0.9 --boost 1.5] status output
    list $status [close_to [dict get [figures $output] bw_ac_ghz] 3.979 0.01]
} -result {0 1}

# Schematic heads of both kits at the three corners. The heads are being redesigned, so these
# tests hold only what every working head shows.

set kit_vdd [dict create sky130 1.8 sg13g2 1.2]
foreach kit {sky130 sg13g2} {
    set netlists($kit) [write_text [file join $scratch netlist_$kit.spice] [join [list \
        "* schematic netlists of the head" \
        ".include \"[file join $test_root designs $kit head_amp.spice]\"" \
        ".include \"[file join $test_root designs $kit sampling_head.spice]\""] \n]\n]
    set limits [leymo::spec::limits $kit]
    foreach corner {tt ff_hot ss_cold} {
        set facts [leymo::spec::corner $limits $corner]
        set models [leymo::kit::model_lines $kit [dict get $facts process] \
            [leymo::kit::corner_passives $kit $facts]]
        set text [join $models \n]
        append text "\n.temp [dict get $facts temp]\n.param vdd=[dict get $kit_vdd $kit]\n"
        set headers($kit,$corner) [write_text [file join $scratch $kit.$corner.header.spice] $text]
    }
}

# One run for each kit and corner, shared by its tests
proc corner_run {kit corner} {
    if {![info exists ::runs($kit,$corner)]} {
        set ::runs($kit,$corner) [run_leymo bench track --header $::headers($kit,$corner) \
            --netlist $::netlists($kit) --dir [file join $::scratch schematic_${kit}_$corner] \
            --vdd [dict get $::kit_vdd $kit] --kit $kit]
        write_text [file join $::scratch schematic_${kit}_$corner.out] [lindex $::runs($kit,$corner) 1]\n
    }
    return $::runs($kit,$corner)
}

foreach kit {sky130 sg13g2} {
    foreach corner {tt ff_hot ss_cold} {
        test track-$kit-$corner-runs "the $kit schematic head at $corner prints every figure, each a finite number" -body {
            lassign [corner_run $kit $corner] status output
            set values [figures $output]
            list $status [llength [dict keys $values]] [lrange [dict keys $values] end-11 end]
        } -result [list 0 89 [list {*}$summary_names]]

        test track-$kit-$corner-gaps "both gaps of $kit at $corner are positive at every level" -body {
            set values [figures [lindex [corner_run $kit $corner] 1]]
            expr {[dict get $values gap_track_share_ps] > 0 && [dict get $values gap_share_track_ps] > 0}
        } -result 1
    }
}

# Rise of G against the sizing's prediction for the same devices without wiring

test track-sky130-tt-rise "the rise of G on the SKY130 schematic head at tt and VIN = 2.1 V is within 1.5 times the prediction" -body {
    set measured [dict get [figures [lindex [corner_run sky130 tt] 1]] g_rise_ps_7]
    set predicted [dict get [leymo::size::gate_rise_at [leymo::size::run sky130] tt 2.1 0] total_ps]
    set ratio [expr {$measured / $predicted}]
    expr {$ratio >= 1.0 / 1.5 && $ratio <= 1.5 ? "ok" : [format "measured %.1f ps, predicted %.1f ps" $measured $predicted]}
} -result ok

cleanupTests
