# Track bench: step fit at A over the input span, boosted gate, AC cross-check
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $test_root tests cases track]
set scratch [test_scratch track]
set vdd 1.8

proc write_header {name lines temperature} {
    set text [join $lines \n]
    append text "\n.temp $temperature\n.param vdd=$::vdd\n"
    return [write_text [file join $::scratch $name.header.spice] $text]
}

# Figures from "name = number" lines; any other line fails
proc figures {output} {
    set result {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unparsed line '$line'"
        }
        dict set result $name $value
    }
    return $result
}

proc bench {name netlist header args} {
    run_leymo bench track --header $header --netlist $netlist \
        --dir [file join $::scratch $name] --vdd $::vdd {*}$args
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set plain_header [write_header plain {} 27]

# Linear stand-ins: exact figures, and the failures the bench must report

test track-rc-head {a 200 ohm, 200 fF track path gives 3.979 GHz within 2% at every level} -body {
    # 1 / (2 pi (50 + 150) 200e-15) = 3.979 GHz
    lassign [bench rc [file join $cases rc_head.spice] $plain_header --bias 1.35] status output
    set values [figures $output]
    set wrong {}
    for {set index 1} {$index <= 7} {incr index} {
        if {![close_to [dict get $values bw_ghz_$index] 3.979 0.02]} {
            lappend wrong $index
        }
    }
    list $status $wrong [close_to [dict get $values bw_ghz] 3.979 0.02]
} -result {0 {} 1}

test track-rc-levels {seven levels from -0.3 V to 2.1 V in equal steps, then the two worst-case figures} -body {
    lassign [bench rc_levels [file join $cases rc_head.spice] $plain_header --bias 1.35] status output
    set values [figures $output]
    set names [dict keys $values]
    list [lmap index {1 2 3 4 5 6 7} {format %.2f [dict get $values level_${index}_v]}] \
        [lrange $names end-1 end] [llength $names]
} -result {{-0.30 0.10 0.50 0.90 1.30 1.70 2.10} {bw_ghz boost_min_v} 23}

test track-rc-boost {the gate held 1.5 V above VIN reads 1.5 V at every level} -body {
    lassign [bench rc_boost [file join $cases rc_head.spice] $plain_header --bias 1.35] status output
    set values [figures $output]
    set boosts [lmap index {1 2 3 4 5 6 7} {format %.3f [dict get $values boost_${index}_v]}]
    list [lsort -unique $boosts] [format %.3f [dict get $values boost_min_v]]
} -result {1.500 1.500}

test track-slow-head {a 5 kohm track path (0.159 GHz) gets its figure over a longer window} -body {
    # 1 / (2 pi (50 + 4950) 200e-15) = 0.15915 GHz; 20 time constants are 20 ns
    lassign [bench slow [file join $cases slow_head.spice] $plain_header --bias 1.35] status output
    list $status [close_to [dict get [figures $output] bw_ghz] 0.15915 0.02]
} -result {0 1}

test track-no-gate {a head without the net G fails} -body {
    lassign [bench no_gate [file join $cases no_gate.spice] $plain_header --bias 1.35] status output
    list $status [string match "leymo: bench: *" $output]
} -result {1 1}

test track-ngspice-fails {a head whose model is missing makes ngspice fail, and the bench with it} -body {
    lassign [bench unknown_model [file join $cases unknown_model.spice] $plain_header --bias 1.35] status output
    list $status [string match "*ngspice failed*" $output]
} -result {1 1}

test track-no-header {a missing header fails} -body {
    lassign [bench no_header [file join $cases rc_head.spice] [file join $scratch none.spice]] status output
    list $status [string match "*cannot read header*" $output]
} -result {1 1}

test track-no-environment {without SIGNOFF_HEADER or an option the bench fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    catch {leymo::bench::run track --dir [file join $scratch no_environment]} message
    array set ::env $saved
    set message
} -match glob -result {*no header file*}

test track-bad-supply {a supply that is not a number fails} -body {
    catch {leymo::bench::settings [list --header $plain_header --netlist [file join $cases rc_head.spice] \
        --dir [file join $scratch bad_supply] --vdd 1.8V]} message
    set message
} -match glob -result {*not a positive number*}

test track-unknown-option {an unknown option fails} -body {
    catch {leymo::bench::run track --corner tt} message
    set message
} -match glob -result {*unknown option*}

test track-unknown-bench {an unknown bench fails} -body {
    lindex [run_leymo bench nobench] 0
} -result 1

# Waveform reader

test track-columns-missing {a vector missing from the waveform file fails} -body {
    set path [write_text [file join $scratch columns.txt] " time v(a)\n 0 1\n 1e-12 1.1\n"]
    leymo::bench::read_columns $path {v(a) v(g)}
} -returnCodes error -match glob -result {*v(g) is missing*}

test track-columns-garbled {a short line in the waveform file fails} -body {
    set path [write_text [file join $scratch columns.txt] " time v(a)\n 0 1\n 1e-12\n"]
    leymo::bench::read_columns $path {v(a)}
} -returnCodes error -match glob -result {*unparsed line*}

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

test track-ac-rc {AC on the linear head gives 3.979 GHz within 1%} -body {
    lassign [run_leymo bench track_ac --header $plain_header --netlist [file join $cases rc_head.spice] \
        --dir [file join $scratch ac_rc] --vdd $vdd --bias 1.35 --level 0.9 --boost 1.5] status output
    list $status [close_to [dict get [figures $output] bw_ac_ghz] 3.979 0.01]
} -result {0 1}

# Schematic heads of both kits at the three corners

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
set netlist $netlists(sky130)
set headers(tt) $headers(sky130,tt)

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
        test track-$kit-$corner-runs "the $kit schematic head at $corner prints seven levels and the worst-case figures" -body {
            lassign [corner_run $kit $corner] status output
            set values [figures $output]
            list $status [llength [dict keys $values]] [lrange [dict keys $values] end-1 end]
        } -result {0 23 {bw_ghz boost_min_v}}

        test track-$kit-$corner-lowest "bw_ghz and boost_min_v of $kit at $corner are the least over the levels" -body {
            set values [figures [lindex [corner_run $kit $corner] 1]]
            set bandwidths [lmap index {1 2 3 4 5 6 7} {dict get $values bw_ghz_$index}]
            set boosts [lmap index {1 2 3 4 5 6 7} {dict get $values boost_${index}_v}]
            list [expr {[dict get $values bw_ghz] == [tcl::mathfunc::min {*}$bandwidths]}] \
                [expr {[dict get $values boost_min_v] == [tcl::mathfunc::min {*}$boosts]}]
        } -result {1 1}

        # The boosted-gate check of the design
        for {set index 1} {$index <= 7} {incr index} {
            test track-$kit-$corner-boost-$index "the gate drive of $kit at level $index at $corner is at least 0.8 VDD" -body {
                set values [figures [lindex [corner_run $kit $corner] 1]]
                set boost [dict get $values boost_${index}_v]
                expr {$boost >= 0.8 * [dict get $kit_vdd $kit] ? "ok" : "boost $boost V"}
            } -result ok
        }
    }
}

test track-tt-ac {AC with the gate forced to VIN plus the boost agrees with the step fit within 30% at tt} -body {
    set values [figures [lindex [corner_run sky130 tt] 1]]
    set worst [lindex [leymo::fit::lowest [lmap index {1 2 3 4 5 6 7} {
        list $index [dict get $values bw_ghz_$index]}]] 0]
    lassign [run_leymo bench track_ac --header $headers(tt) --netlist $netlist \
        --dir [file join $scratch ac_tt] --vdd $vdd --level [dict get $values level_${worst}_v] \
        --boost [dict get $values boost_${worst}_v]] status output
    set step [dict get $values bw_ghz_$worst]
    write_text [file join $scratch ac_tt.out] $output\n
    set ac [dict get [figures $output] bw_ac_ghz]
    expr {abs($ac - $step) / $step <= 0.3 ? "ok" : "step $step GHz, AC $ac GHz"}
} -result ok

cleanupTests
