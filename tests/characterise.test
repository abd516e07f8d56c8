# Device tables: reader, lookup, measurement helpers, and one check against the models

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $test_root tests cases characterise]

# Faulty tables, each made from the valid one by one edit
set faulty [test_scratch characterise-cases]
proc case_edit {name edit} {
    set handle [open [file join $::cases valid.tcl]]
    set lines [split [read $handle] \n]
    close $handle
    lassign $edit kind pattern replacement
    set result {}
    foreach line $lines {
        if {[string match $pattern $line]} {
            switch -- $kind {
                drop {continue}
                replace {set line $replacement}
                after {lappend result $line; set line $replacement}
            }
        }
        lappend result $line
    }
    write_text [file join $::faulty $name.tcl] [join $result \n]
}
case_edit falling_x {replace {table ron_tg_ohm_um tt *} {table ron_tg_ohm_um tt {0 0 3 30 1 10}}}
case_edit missing_corner {drop {* ss_cold *}}
case_edit missing_table {drop {table vth_nmos_v ff_hot *}}
case_edit nan_value {replace {table follower_vout_v ff_hot *} {table follower_vout_v ff_hot {0 0 1 NaN 3 30}}}
case_edit non_numeric {replace {fact cgate_ff_um ff_hot *} {fact cgate_ff_um ff_hot 1.5e}}
case_edit odd_table {replace {table cj_nmos_ff_um ss_cold *} {table cj_nmos_ff_um ss_cold {0 0 1 10 3}}}
case_edit unknown_keyword {after {fact moscap_ff_um2 tt *} {value cgate_ff_um tt 1.5}}
case_edit missing_idsat {drop {fact idsat_pmos_ua_um ss_cold *}}
case_edit missing_pmoscap {drop {fact pmoscap_ff_um2 tt *}}
case_edit missing_isat {drop {table isat_boost_ua_um ff_hot *}}
case_edit garbled_idsat {replace {fact idsat_nmos_ua_um tt *} {fact idsat_nmos_ua_um tt 500u}}
case_edit missing_drive {drop {fact boost_drive_v ff_hot *}}
case_edit garbled_drive {replace {fact boost_drive_v ss_cold *} {fact boost_drive_v ss_cold 1.476V}}
case_edit missing_edge {drop {edge follower_window_high_v ff_hot *}}
case_edit garbled_edge {replace {edge follower_window_high_v tt *} {edge follower_window_high_v tt capped}}
case_edit unknown_edge {replace {edge follower_window_low_v tt *} {edge follower_window_middle_v tt shoulder}}

proc load_case {name} {
    set folder [expr {$name eq "valid" ? $::cases : $::faulty}]
    leymo::characterise::load sky130 [file join $folder $name.tcl]
}

proc close_to {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance}
}

# Committed tables

foreach kit {sky130 sg13g2} {
    test characterise-tables-$kit "every entry of the $kit tables at every corner" -body {
        set tables [leymo::characterise::load $kit]
        set missing {}
        foreach corner {tt ff_hot ss_cold} {
            foreach name $leymo::characterise::fact_names {
                if {![dict exists $tables fact $name $corner]} {
                    lappend missing $name/$corner
                }
            }
            foreach name $leymo::characterise::table_names {
                if {![dict exists $tables table $name $corner]} {
                    lappend missing $name/$corner
                }
            }
            foreach {name count} {ron_boost_ohm_um 13 ron_tg_ohm_um 13 cj_nmos_ff_um 13 cj_pmos_ff_um 13
                    follower_vout_v 25 vth_nmos_v 13 ron_pmos_ohm_um 13 isat_boost_ua_um 13} {
                set size [llength [dict get $tables table $name $corner]]
                if {$size != 2 * $count} {
                    lappend missing "$name/$corner has [expr {$size / 2}] points"
                }
            }
        }
        set missing
    } -result {}

    test characterise-new-entries-$kit "threshold, PMOS and long leakage entries of $kit at every corner" -body {
        set tables [leymo::characterise::load $kit]
        set vdd [dict get [leymo::spec::design $kit] vdd]
        set missing {}
        foreach corner {tt ff_hot ss_cold} {
            foreach name {leak_nmos_long_a_um_low leak_nmos_long_a_um_high} {
                if {![dict exists $tables fact $name $corner]} {
                    lappend missing $name/$corner
                }
            }
            foreach name {vth_nmos_v ron_pmos_ohm_um} {
                if {![dict exists $tables table $name $corner]} {
                    lappend missing $name/$corner
                    continue
                }
                set values [dict get $tables table $name $corner]
                if {[lindex $values 0] != 0 || abs([lindex $values end-1] - $vdd) > 1e-9} {
                    lappend missing "$name/$corner does not run from 0 to $vdd V"
                }
            }
        }
        set missing
    } -result {}

    test characterise-saturation-$kit "$kit boosted saturation table spans the input span, PMOS drive below NMOS" -body {
        set tables [leymo::characterise::load $kit]
        set limits [leymo::spec::limits $kit]
        set wrong {}
        foreach corner {tt ff_hot ss_cold} {
            set values [dict get $tables table isat_boost_ua_um $corner]
            if {abs([lindex $values 0] - [dict get $limits span_low]) > 1e-9
                    || abs([lindex $values end-1] - [dict get $limits span_high]) > 1e-9} {
                lappend wrong "isat_boost_ua_um/$corner does not span the input"
            }
            if {[dict get $tables fact idsat_pmos_ua_um $corner] >= [dict get $tables fact idsat_nmos_ua_um $corner]} {
                lappend wrong "idsat/$corner"
            }
        }
        set wrong
    } -result {}

    test characterise-body-effect-$kit "$kit threshold rises with the source voltage and from ff_hot to ss_cold" -body {
        set tables [leymo::characterise::load $kit]
        set wrong {}
        foreach corner {tt ff_hot ss_cold} {
            set values [dict get $tables table vth_nmos_v $corner]
            foreach {x0 y0} [lrange $values 0 end-2] {x1 y1} [lrange $values 2 end] {
                if {$y1 <= $y0} {
                    lappend wrong "$corner at $x1 V"
                }
            }
        }
        set fast [leymo::characterise::lookup $tables vth_nmos_v ff_hot 0]
        set typical [leymo::characterise::lookup $tables vth_nmos_v tt 0]
        set slow [leymo::characterise::lookup $tables vth_nmos_v ss_cold 0]
        if {!($fast < $typical && $typical < $slow)} {
            lappend wrong "corners $fast $typical $slow"
        }
        set wrong
    } -result {}

    test characterise-pmos-falls-$kit "$kit PMOS Ron falls from 0 V to VDD at every corner" -body {
        set tables [leymo::characterise::load $kit]
        set wrong {}
        foreach corner {tt ff_hot ss_cold} {
            set values [dict get $tables table ron_pmos_ohm_um $corner]
            foreach {x0 y0} [lrange $values 0 end-2] {x1 y1} [lrange $values 2 end] {
                if {$y1 > $y0} {
                    lappend wrong "$corner at $x1 V"
                }
            }
        }
        set wrong
    } -result {}

    test characterise-window-kinds-$kit "$kit window edges: low a shoulder below VDD, high exactly VDD where capped" -body {
        set tables [leymo::characterise::load $kit]
        set vdd [dict get [leymo::spec::design $kit] vdd]
        set wrong {}
        foreach corner {tt ff_hot ss_cold} {
            set low [dict get $tables fact follower_window_low_v $corner]
            set high [dict get $tables fact follower_window_high_v $corner]
            if {[dict get $tables edge follower_window_low_v $corner] ne "shoulder" || $low >= $vdd} {
                lappend wrong "low/$corner"
            }
            switch -- [dict get $tables edge follower_window_high_v $corner] {
                cap {
                    if {abs($high - $vdd) > 1e-9} {
                        lappend wrong "high/$corner capped at $high V"
                    }
                }
                shoulder {
                    if {$high >= $vdd || $high <= $low} {
                        lappend wrong "high/$corner shoulder at $high V"
                    }
                }
            }
        }
        set wrong
    } -result {}

    test characterise-first-line-$kit "the $kit tables name their generator" -body {
        set handle [open [file join $test_root kits $kit tables.tcl]]
        set line [gets $handle]
        close $handle
        set line
    } -result "# Generated by bin/leymo characterise $kit; do not edit"
}

# Reader

test characterise-load-valid "a complete small file loads" -body {
    set tables [load_case valid]
    list [dict get $tables fact cgate_ff_um ss_cold] [dict get $tables table ron_tg_ohm_um ff_hot]
} -result {1.5 {0 0 1 10 3 30}}

test characterise-load-missing-file "a missing file fails" -body {
    load_case no_such_file
} -returnCodes error -match glob -result "characterise: cannot read *no_such_file.tcl"

test characterise-load-unknown-keyword "a line with an unknown keyword fails" -body {
    load_case unknown_keyword
} -returnCodes error -match glob -result "*unknown keyword 'value'"

test characterise-load-non-numeric "a value that is not a number fails" -body {
    load_case non_numeric
} -returnCodes error -match glob -result "*value '1.5e' is not a number"

test characterise-load-nan "a table value that is not finite fails" -body {
    load_case nan_value
} -returnCodes error -match glob -result "*value 'NaN' is not a number"

test characterise-load-odd-table "a table with an odd count of values fails" -body {
    load_case odd_table
} -returnCodes error -match glob -result "*table needs an even count of values*"

test characterise-load-missing-corner "a file without one corner fails" -body {
    load_case missing_corner
} -returnCodes error -match glob -result "*no fact cgate_ff_um at corner ss_cold"

test characterise-load-falling-x "a table whose x values fall fails" -body {
    load_case falling_x
} -returnCodes error -match glob -result "*x values must rise"

test characterise-load-missing-table "a file without one new table at one corner fails" -body {
    load_case missing_table
} -returnCodes error -match glob -result "*no table vth_nmos_v at corner ff_hot"

test characterise-load-new-facts "the saturation currents, PMOS capacitor density, boosted gate drive and saturation table load" -body {
    set tables [load_case valid]
    list [dict get $tables fact pmoscap_ff_um2 tt] [dict get $tables fact idsat_nmos_ua_um ff_hot] \
        [dict get $tables fact idsat_pmos_ua_um ss_cold] [dict get $tables fact boost_drive_v ff_hot] \
        [leymo::characterise::lookup $tables isat_boost_ua_um tt 2]
} -result {7.25 500 190 1.476 265.0}

test characterise-load-missing-idsat "a file without the PMOS saturation current at one corner fails" -body {
    load_case missing_idsat
} -returnCodes error -match glob -result "*no fact idsat_pmos_ua_um at corner ss_cold"

test characterise-load-missing-pmoscap "a file without the PMOS capacitor density at one corner fails" -body {
    load_case missing_pmoscap
} -returnCodes error -match glob -result "*no fact pmoscap_ff_um2 at corner tt"

test characterise-load-missing-isat "a file without the boosted saturation table at one corner fails" -body {
    load_case missing_isat
} -returnCodes error -match glob -result "*no table isat_boost_ua_um at corner ff_hot"

test characterise-load-garbled-idsat "a saturation current with a unit letter fails" -body {
    load_case garbled_idsat
} -returnCodes error -match glob -result "*value '500u' is not a number"

test characterise-load-missing-drive "a file without the boosted gate drive at one corner fails" -body {
    load_case missing_drive
} -returnCodes error -match glob -result "*no fact boost_drive_v at corner ff_hot"

test characterise-load-garbled-drive "a boosted gate drive with a unit letter fails" -body {
    load_case garbled_drive
} -returnCodes error -match glob -result "*value '1.476V' is not a number"

test characterise-load-edges "the window edge kinds load" -body {
    set tables [load_case valid]
    list [dict get $tables edge follower_window_low_v tt] [dict get $tables edge follower_window_high_v tt] \
        [dict get $tables edge follower_window_high_v ff_hot]
} -result {shoulder cap shoulder}

test characterise-load-missing-edge "a file without the high edge kind at one corner fails" -body {
    load_case missing_edge
} -returnCodes error -match glob -result "*no edge follower_window_high_v at corner ff_hot"

test characterise-load-garbled-edge "an edge kind that is neither shoulder nor cap fails" -body {
    load_case garbled_edge
} -returnCodes error -match glob -result "*edge 'capped' is neither 'shoulder' nor 'cap'"

test characterise-load-unknown-edge "an edge line for an unknown window edge fails" -body {
    load_case unknown_edge
} -returnCodes error -match glob -result "*unknown window edge 'follower_window_middle_v'"

test characterise-window-report "the printed window names the kind of each edge" -body {
    leymo::characterise::window_report [load_case valid]
} -result "follower window tt       1.500 V (shoulder) to 1.500 V (VDD cap)
follower window ff_hot   1.500 V (shoulder) to 1.500 V (shoulder)
follower window ss_cold  1.500 V (shoulder) to 1.500 V (VDD cap)"

test characterise-load-nokit "an unknown kit fails" -body {
    leymo::characterise::load nokit
} -returnCodes error -match glob -result "*unknown kit 'nokit'*"

# Lookup

set small [dict create table [dict create curve [dict create tt {0 0 1 10 3 30}]]]

test characterise-lookup-midpoint "lookup is exact at a midpoint" -body {
    list [leymo::characterise::lookup $small curve tt 0.5] [leymo::characterise::lookup $small curve tt 2] \
        [leymo::characterise::lookup $small curve tt 0] [leymo::characterise::lookup $small curve tt 3]
} -result {5.0 20.0 0.0 30.0}

test characterise-lookup-below "lookup fails just below the range" -body {
    leymo::characterise::lookup $small curve tt -0.001
} -returnCodes error -match glob -result "*outside table curve*"

test characterise-lookup-above "lookup fails just above the range" -body {
    leymo::characterise::lookup $small curve tt 3.001
} -returnCodes error -match glob -result "*outside table curve*"

test characterise-lookup-unknown "lookup fails on an unknown corner" -body {
    leymo::characterise::lookup $small curve ss_cold 1
} -returnCodes error -match glob -result "*no table curve at corner ss_cold"

# Gain window

# Output of a follower whose slope is given for each x step
proc ramp {slopes {step 0.01}} {
    set xs 0.0
    set ys 0.0
    set y 0.0
    set index 0
    foreach slope $slopes {
        incr index
        set y [expr {$y + $slope * $step}]
        lappend xs [expr {$index * $step}]
        lappend ys $y
    }
    list $xs $ys
}

proc profile {args} {
    set slopes {}
    foreach {count slope} $args {
        lappend slopes {*}[lrepeat $count $slope]
    }
    return $slopes
}

test characterise-window-edges "window edges fall where the slope crosses 0.9 of its peak" -body {
    lassign [ramp [profile 30 0.2 40 1.0 30 0.5]] xs ys
    lassign [leymo::characterise::window $xs $ys 0.9] peak low high
    list [close_to $peak 1.0] [close_to $low 0.3075] [close_to $high 0.694]
} -result {1 1 1}

test characterise-window-to-end "a window that reaches the last point ends there" -body {
    lassign [ramp [profile 30 0.2 70 1.0]] xs ys
    lassign [leymo::characterise::window $xs $ys 0.9] peak low high
    close_to $high 1.0
} -result 1

test characterise-window-shoulder-inside "a shoulder just above 0.9 of the peak stays inside" -body {
    lassign [ramp [profile 30 0.2 20 1.0 20 0.901 30 0.2]] xs ys
    lassign [leymo::characterise::window $xs $ys 0.9] peak low high
    expr {$high > 0.69}
} -result 1

test characterise-window-shoulder-outside "a shoulder just below 0.9 of the peak ends the window" -body {
    lassign [ramp [profile 30 0.2 20 1.0 20 0.899 30 0.2]] xs ys
    lassign [leymo::characterise::window $xs $ys 0.9] peak low high
    expr {$high < 0.51}
} -result 1

test characterise-window-larger-first "the larger of two bumps is the peak when it comes first" -body {
    lassign [ramp [profile 20 0.1 20 1.0 20 0.1 20 0.8 20 0.1]] xs ys
    lassign [leymo::characterise::window $xs $ys 0.9] peak low high
    list [close_to $peak 1.0] [expr {$low > 0.19 && $high < 0.41}]
} -result {1 1}

test characterise-window-larger-second "the larger of two bumps is the peak when it comes second" -body {
    lassign [ramp [profile 20 0.1 20 0.8 20 0.1 20 1.0 20 0.1]] xs ys
    lassign [leymo::characterise::window $xs $ys 0.9] peak low high
    list [close_to $peak 1.0] [expr {$low > 0.59 && $high < 0.81}]
} -result {1 1}

test characterise-window-vdd-cap "gain held to a sweep that ends at VDD gives the VDD cap" -body {
    lassign [ramp [profile 30 0.2 70 1.0]] xs ys
    lassign [leymo::characterise::window $xs $ys 0.9 1.0] peak low high low_edge high_edge
    list [close_to $low 0.3075] $high $low_edge $high_edge
} -result {1 1.0 shoulder cap}

test characterise-window-shoulder-below-cap "a shoulder one step below VDD is a measured shoulder" -body {
    lassign [ramp [profile 30 0.2 69 1.0 1 0.5]] xs ys
    lassign [leymo::characterise::window $xs $ys 0.9 1.0] peak low high low_edge high_edge
    list [close_to $high 0.984] $high_edge
} -result {1 shoulder}

test characterise-window-shoulder-above-cap "a shoulder above VDD on a longer sweep is capped at VDD" -body {
    lassign [ramp [profile 30 0.2 60 1.0 10 0.2]] xs ys
    lassign [leymo::characterise::window $xs $ys 0.9 0.8] peak low high low_edge high_edge
    list $high $high_edge
} -result {0.8 cap}

test characterise-window-held-past-cap "gain held to the end of a sweep past VDD is capped at VDD" -body {
    lassign [ramp [profile 30 0.2 70 1.0]] xs ys
    lassign [leymo::characterise::window $xs $ys 0.9 0.8] peak low high low_edge high_edge
    list $high $high_edge
} -result {0.8 cap}

test characterise-window-end-short "gain held to a sweep end below VDD fails" -body {
    lassign [ramp [profile 30 0.2 70 1.0]] xs ys
    leymo::characterise::window $xs $ys 0.9 1.2
} -returnCodes error -result "characterise: window: the gain stays at or above 0.9 of its peak up to the sweep end at 1 V, short of VDD at 1.2 V"

test characterise-window-end-rounding "a sweep end 0.1 uV short of VDD still reaches the cap" -body {
    lassign [ramp [profile 30 0.2 70 1.0]] xs ys
    lassign [leymo::characterise::window $xs $ys 0.9 1.0000001] peak low high low_edge high_edge
    list $high $high_edge
} -result {1.0000001 cap}

test characterise-window-end-past-rounding "a sweep end 2 uV short of VDD fails" -body {
    lassign [ramp [profile 30 0.2 70 1.0]] xs ys
    leymo::characterise::window $xs $ys 0.9 1.000002
} -returnCodes error -match glob -result "*up to the sweep end at 1 V, short of VDD at 1.000002 V"

test characterise-window-start "gain held down to the sweep start fails" -body {
    lassign [ramp [profile 70 1.0 30 0.2]] xs ys
    leymo::characterise::window $xs $ys 0.9 1.0
} -returnCodes error -result "characterise: window: the gain stays at or above 0.9 of its peak down to the sweep start at 0 V, so the low edge is not measured"

test characterise-window-garbled "a sweep value run into other text fails" -body {
    leymo::characterise::window {0 0.5 1 1.5} {0 0.1 0.5x 0.6} 0.9 1.5
} -returnCodes error -result "characterise: window: sweep value '0.5x' is not a number"

test characterise-window-garbled-top "a supply that is not a number fails" -body {
    leymo::characterise::window {0 0.5 1 1.5} {0 0.1 0.5 0.6} 0.9 1.8V
} -returnCodes error -result "characterise: window: sweep value '1.8V' is not a number"

test characterise-window-uneven "a sweep with one output missing fails" -body {
    leymo::characterise::window {0 0.5 1 1.5} {0 0.1 0.5} 0.9 1.5
} -returnCodes error -match glob -result "*window needs at least three points of x and y"

test characterise-window-short "a window of two points fails" -body {
    leymo::characterise::window {0 1} {0 1} 0.9
} -returnCodes error -match glob -result "*at least three points*"

test characterise-window-flat "a window without a rising part fails" -body {
    leymo::characterise::window {0 1 2} {1 1 1} 0.9
} -returnCodes error -match glob -result "*no rising part*"

test characterise-window-falling-x "a window with falling x fails" -body {
    leymo::characterise::window {0 2 1} {0 1 2} 0.9
} -returnCodes error -match glob -result "*x rising*"

# Statistics and fits

test characterise-sigma "sample sigma of four values" -body {
    close_to [leymo::characterise::sigma {1 2 3 4}] 1.2909944487358056
} -result 1

test characterise-sigma-one "sigma of one value fails" -body {
    leymo::characterise::sigma {1}
} -returnCodes error -match glob -result "*two values or more*"

test characterise-mim-fit "area and edge densities are recovered from two plates" -body {
    set area 2e-15
    set edge 0.15e-15
    lassign [leymo::characterise::mim_fit \
        10 [expr {$area * 100 + $edge * 40}] 20 [expr {$area * 400 + $edge * 80}]] fitted_area fitted_edge
    list [close_to $fitted_area $area 1e-24] [close_to $fitted_edge $edge 1e-24]
} -result {1 1}

test characterise-mim-fit-equal "two plates of one size fail" -body {
    leymo::characterise::mim_fit 10 1e-13 10 1e-13
} -returnCodes error -match glob -result "*two different sizes*"

# Threshold from a gate sweep

# Drain current of 1 uA at the first gate point, ten times more at every 0.1 V
set gates {0.0 0.1 0.2 0.3}
set currents {1e-6 1e-5 1e-4 1e-3}

test characterise-gate-at-log "the target is interpolated in log current" -body {
    list [close_to [leymo::characterise::gate_at $gates $currents 1e-5] 0.1] \
        [close_to [leymo::characterise::gate_at $gates $currents [expr {sqrt(10) * 1e-5}]] 0.15]
} -result {1 1}

test characterise-gate-at-first "a target just above the first current lies inside" -body {
    expr {[leymo::characterise::gate_at $gates $currents 1.0001e-6] > 0}
} -result 1

test characterise-gate-at-below "a target at the first current fails" -body {
    leymo::characterise::gate_at $gates $currents 1e-6
} -returnCodes error -match glob -result "*already at the threshold target*"

test characterise-gate-at-last "a target at the last current lies at the last gate" -body {
    close_to [leymo::characterise::gate_at $gates $currents 1e-3] 0.3
} -result 1

test characterise-gate-at-above "a target just past the last current fails" -body {
    leymo::characterise::gate_at $gates $currents 1.0001e-3
} -returnCodes error -match glob -result "*never reaches*"

test characterise-gate-at-first-crossing "the first of two crossings is taken when the higher comes first" -body {
    leymo::characterise::gate_at {0 1 2 3 4} {0 2 0 4 5} 1
} -result 0.5

test characterise-gate-at-first-crossing-lower "the first of two crossings is taken when the lower comes first" -body {
    leymo::characterise::gate_at {0 1 2 3 4} {0 4 0 2 5} 1
} -result 0.25

test characterise-gate-at-falling "a gate sweep that falls fails" -body {
    leymo::characterise::gate_at {0.2 0.1} {1e-6 1e-3} 1e-5
} -returnCodes error -match glob -result "*gate rising*"

test characterise-thresholds "one gate-source voltage at every source level" -body {
    set result [leymo::characterise::thresholds {0 1} {0 0 0 0 1 1 1 1} \
        [concat $gates $gates] [concat $currents [lmap value $currents {expr {$value / 10}}]] 1e-5]
    list [lindex $result 0] [close_to [lindex $result 1] 0.1] [lindex $result 2] [close_to [lindex $result 3] 0.2]
} -result {0 1 1 1}

test characterise-thresholds-uneven "a sweep that does not split into the source levels fails" -body {
    leymo::characterise::thresholds {0 1} {0 0 0 1 1} {0 0.1 0.2 0 0.1} {1 2 3 1 2} 1.5
} -returnCodes error -match glob -result "*does not split into 2 source levels"

test characterise-thresholds-wrong-source "a source off its level fails" -body {
    leymo::characterise::thresholds {0 1} {0 0 1 1.01} {0 0.1 0 0.1} {1 2 1 2} 1.5
} -returnCodes error -match glob -result "*swept 1.01 V where 1 V was expected"

test characterise-thresholds-unreached "a level where the target is never reached fails and names the level" -body {
    leymo::characterise::thresholds {0 1} {0 0 1 1} {0 0.1 0 0.1} {1 2 1 1.2} 1.5
} -returnCodes error -match glob -result "*never reaches the threshold target at a source of 1 V"

# Ron from the current at 10 mV, with the test width of 5 um

test characterise-resistances "Ron times width from the current" -body {
    leymo::characterise::resistances ron {0 1} {0 1} {1e-4 5e-5}
} -result {0 500.0 1 1000.0}

test characterise-resistances-ceiling "a current just below the ceiling's floor gives the ceiling" -body {
    leymo::characterise::resistances ron {0 1} {0 1} {4.99e-17 -1e-21} 1e15
} -result {0 1e15 1 1e15}

test characterise-resistances-under-ceiling "a current just above the ceiling's floor is kept" -body {
    set pairs [leymo::characterise::resistances ron {0} {0} {5.01e-17} 1e15]
    expr {[lindex $pairs 1] < 1e15 && [lindex $pairs 1] > 0.99e15}
} -result 1

test characterise-resistances-reverse "a reverse current without a ceiling fails" -body {
    leymo::characterise::resistances ron {0 1} {0 1} {1e-4 -1e-12}
} -returnCodes error -match glob -result "*ron has no forward current at 1 V"

test characterise-resistances-short "too few currents fail" -body {
    leymo::characterise::resistances ron {0 1} {0 1} {1e-4}
} -returnCodes error -match glob -result "*needs 2 inputs and currents"

# ngspice output

test characterise-parse-garbled "a value run into other text fails" -body {
    leymo::characterise::parse "follower_gm = 1e-3 2e-3Note:\n"
} -returnCodes error -match glob -result "*'2e-3Note:' of follower_gm is not a number"

test characterise-parse-missing "a figure missing from the output fails" -body {
    leymo::characterise::single [leymo::characterise::parse "cgate = 1e-15\n"] mim
} -returnCodes error -match glob -result "*no 'mim' in the ngspice output"

test characterise-parse-short "a sweep with too few points fails" -body {
    leymo::characterise::single [leymo::characterise::parse "boost_vin = 0 1 2\n"] boost_vin 13
} -returnCodes error -match glob -result "*has 3 values, expected 13"

test characterise-run-failure "a deck that ngspice rejects fails the run" -body {
    set folder [test_scratch characterise_failure]
    write_text [file join $folder .spiceinit] "set num_threads=1\n"
    write_text [file join $folder deck.spice] "* broken\nX1 a b no_such_cell\n.end\n"
    leymo::characterise::run_decks [list $folder]
} -returnCodes error -match glob -result "*ngspice failed in *characterise_failure*"

test characterise-run-nokit "characterising an unknown kit fails" -body {
    leymo::characterise::run nokit
} -returnCodes error -match glob -result "*unknown kit 'nokit'*"

# Device lines

test characterise-device-one-diffusion "a 4-finger SKY130 device carries one diffusion set, split by finger" -body {
    set line [leymo::characterise::device sky130 nmos fol {d g s 0} 20 0.5 4]
    list [regexp -all { ad=} $line] [regexp -all { ps=} $line] [string match "* nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74" $line]
} -result {1 1 1}

test characterise-device-fingers-sg13g2 "an SG13G2 device takes its fingers as ng and no diffusion" -body {
    leymo::characterise::device sg13g2 nmos fol {d g s 0} 40 0.5 8
} -result "Xfol d g s 0 sg13_lv_nmos W=40u L=0.5u ng=8"

# Where one line gave the kit card's full-width diffusion and then the finger-aware set, ngspice
# took the later one: the follower's drain capacitance with both sets matches the later set alone,
# and with the order swapped it matches the card's set.
test characterise-later-diffusion-wins "ngspice takes the later of two diffusion sets on one SKY130 line" -body {
    set card [leymo::kit::device_card sky130 nmos m {d 0 0 0} 20 0.5]
    set line [leymo::characterise::device sky130 nmos m {d 0 0 0} 20 0.5 4]
    regexp { nf=.*$} $line fingers
    regexp { ad=.*$} $card full
    set folder [test_scratch characterise_diffusion]
    write_text [file join $folder .spiceinit] [join [leymo::kit::spiceinit_lines sky130] \n]\n
    set lines [list "* two diffusion sets on one line" {*}[leymo::kit::model_lines sky130 tt] ".temp 27"]
    set names {both swapped full split}
    foreach name $names text [list $card$fingers $line$full "$card nf=4" $line] {
        lappend lines "V$name $name 0 DC 0 AC 1" [string map [list "Xm d " "X$name $name "] $text]
    }
    lappend lines ".control" "ac lin 1 1e6 1e6"
    foreach name $names {
        lappend lines "let c = -imag(i(v$name)) / (2 * pi * 1e6)" "echo $name = \$&c"
    }
    lappend lines ".endc" ".end"
    write_text [file join $folder deck.spice] [join $lines \n]\n
    set output [leymo::characterise::parse [lindex [leymo::characterise::run_decks [list $folder]] 0]]
    foreach name $names {
        set $name [leymo::characterise::single $output $name]
    }
    list [expr {abs($both / $split - 1) < 1e-9}] [expr {abs($swapped / $full - 1) < 1e-9}] \
        [expr {abs($full / $split - 1) > 0.1}]
} -result {1 1 1}

# Boosted switch against a linear-region estimate: mu Cox W / L and VTH come from two drain
# currents at 0.5 and 0.6 VDD with 10 mV across, and the estimate is 1 / (mu Cox W / L (VGS - VTH))
# at the gate drive that the tables record.

proc linear_estimate {kit} {
    set design [leymo::spec::design $kit]
    set vdd [dict get $design vdd]
    set width $leymo::characterise::width
    set folder [test_scratch characterise_$kit]
    write_text [file join $folder .spiceinit] [join [leymo::kit::spiceinit_lines $kit] \n]\n
    set gates [list [expr {0.5 * $vdd}] [expr {0.6 * $vdd}]]
    set lines [list "* linear-region points" {*}[leymo::kit::model_lines $kit tt] ".temp 27" \
        "Vd d 0 DC 0.005" "Vs s 0 DC -0.005" "Vg g 0 DC 0" \
        [leymo::characterise::device $kit nmos switch {d g s 0} $width [dict get $design switch_length]] \
        ".control"]
    foreach gate $gates {
        lappend lines "alter vg dc = $gate" "op" "let current = -i(vd)" "echo current = \$&current"
    }
    lappend lines ".endc" ".end"
    write_text [file join $folder deck.spice] [join $lines \n]\n
    set output [lindex [leymo::characterise::run_decks [list $folder]] 0]
    set currents [dict get [leymo::characterise::parse $output] current]
    if {[llength $currents] != 2} {
        error "expected two drain currents, got '$currents'"
    }
    lassign [concat {*}$currents] first second
    set vds 0.01
    set beta [expr {($second - $first) / (([lindex $gates 1] - [lindex $gates 0]) * $vds)}]
    set threshold [expr {[lindex $gates 0] - $first / ($beta * $vds)}]
    set boost [dict get [leymo::characterise::load $kit] fact boost_drive_v tt]
    set drive [expr {$boost - $threshold}]
    return [expr {$width / ($beta * $drive)}]
}

foreach kit {sky130 sg13g2} {
    test characterise-ron-estimate-$kit "$kit boosted Ron at VIN 0 within 30% of a linear-region estimate" -body {
        set estimate [linear_estimate $kit]
        set table [leymo::characterise::lookup [leymo::characterise::load $kit] ron_boost_ohm_um tt 0]
        set ratio [expr {$table / $estimate}]
        if {$ratio < 0.7 || $ratio > 1.3} {
            error [format "table %.1f, estimate %.1f ohm um" $table $estimate]
        }
        return ok
    } -result ok
}

# Boosted Ron at the span's low end, from one operating point at the gate drive that the tables
# record: the committed table must have been measured at that drive.

proc boosted_ron {kit} {
    set design [leymo::spec::design $kit]
    set limits [leymo::spec::limits $kit]
    set low [dict get $limits span_low]
    set gate [expr {$low + [dict get [leymo::characterise::load $kit] fact boost_drive_v tt]}]
    set width $leymo::characterise::width
    set folder [test_scratch characterise_boost_$kit]
    write_text [file join $folder .spiceinit] [join [leymo::kit::spiceinit_lines $kit] \n]\n
    set lines [list "* boosted switch at the span's low end" {*}[leymo::kit::model_lines $kit tt] ".temp 27" \
        "Vd d 0 DC [expr {$low + 0.005}]" "Vs s 0 DC [expr {$low - 0.005}]" "Vg g 0 DC $gate" \
        [leymo::characterise::device $kit nmos switch {d g s 0} $width [dict get $design switch_length]] \
        ".control" "op" "let current = -i(vd)" "echo current = \$&current" ".endc" ".end"]
    write_text [file join $folder deck.spice] [join $lines \n]\n
    set output [lindex [leymo::characterise::run_decks [list $folder]] 0]
    set current [leymo::characterise::single [leymo::characterise::parse $output] current]
    return [expr {0.01 / $current * $width}]
}

foreach kit {sky130 sg13g2} {
    test characterise-ron-drive-$kit "$kit boosted Ron at the span's low end within 1% of a fresh point at the tables' gate drive" -body {
        set fresh [boosted_ron $kit]
        set tables [leymo::characterise::load $kit]
        set table [leymo::characterise::lookup $tables ron_boost_ohm_um tt [dict get [leymo::spec::limits $kit] span_low]]
        if {abs($table / $fresh - 1.0) > 0.01} {
            error [format "table %.1f, fresh point %.1f ohm um" $table $fresh]
        }
        return ok
    } -result ok
}

cleanupTests
