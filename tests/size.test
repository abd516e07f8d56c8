# Hand analysis
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Synthetic tables, read without the kit-table reader so that this suite stands alone
proc synthetic_tables {{edits {}}} {
    set tables [dict create fact {} table {}]
    set handle [open [file join $::test_root tests cases size tables.tcl]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(fact|table) (\S+) (\S+) (.+)$} $line -> kind name corner value]} {
            dict set tables $kind $name $corner [string trim $value "{}"]
        }
    }
    close $handle
    foreach {path value} $edits {
        dict set tables {*}$path $value
    }
    return $tables
}

proc synthetic_design {{edits {}} {spec_edits {}}} {
    set spec [leymo::spec::design sky130]
    # the phases as predicted, not as measured on the kit's head
    foreach field {measured_track_ps measured_share_ps measured_gap_ps measured_g_rise_ps
            measured_offset_low_mv measured_offset_high_mv} {
        dict set spec $field 0
    }
    foreach {field value} $spec_edits {
        dict set spec $field $value
    }
    set limits [leymo::spec::limits sky130]
    return [leymo::size::size $spec $limits [synthetic_tables $edits]]
}

test size-ktc-hand {C3 from kT/C3/g^2 at 125 C against a hand calculation} -body {
    # 1.380649e-23 * 398.15 / (0.7 * 0.5e-3 * 0.33)^2 = 412.0 fF
    set c3 [leymo::size::c3_for_noise 0.33 0.5e-3 0.7 398.15]
    expr {abs($c3 - 412.0) / 412.0 < 0.002}
} -result 1

test size-ktc-sizing {the sized C3 meets 70% of the noise limit at 125 C with the built gain} -body {
    set design [synthetic_design]
    set gain [dict get $design gain]
    set noise [expr {sqrt(1.380649e-23 * 398.15 / ([dict get $design c3_ff] * 1e-15)) / $gain}]
    expr {$noise <= 0.7 * 0.5e-3 * 1.0001 && $noise > 0.6 * 0.5e-3}
} -result 1

test size-share-equation {g and VBIAS against a hand calculation} -body {
    # window 0.9..1.8, span -0.3..2.1, m = 30 mV: g = 0.42/1.2 = 0.35, VBIAS = (1.35 - 0.315)/0.65
    lassign [leymo::size::share_equation 0.9 1.8 -0.3 2.1 0.03] gain vbias
    list [format %.4f $gain] [format %.4f $vbias]
} -result {0.3500 1.5923}

test size-margin-past-window {a margin just past the window half-width fails} -body {
    leymo::size::share_equation 0.9 1.8 -0.3 2.1 0.451
} -returnCodes error -match glob -result {*leaves no window*}

test size-margin-inside-window {a margin just inside the window half-width passes} -body {
    lassign [leymo::size::share_equation 0.9 1.8 -0.3 2.1 0.449] gain
    expr {$gain > 0}
} -result 1

test size-injection-field {an injection margin that eats the window names its field} -body {
    synthetic_design {} {injection_mv 500}
} -returnCodes error -match glob -result {spec: sky130: field 'injection_mv' leaves no window*}

# Offset above the recursion, measured and fed back

test size-offset-into-vbias {a measured offset of 60 mV to 100 mV lowers VBIAS by 80 mV / (1 - g) and leaves 20 mV in the margin} -body {
    set plain [synthetic_design]
    set fed [synthetic_design {} {measured_offset_low_mv 60 measured_offset_high_mv 100}]
    set gain [dict get $fed gain]
    set window_centre [expr {([dict get $fed window_low_v] + [dict get $fed window_high_v]) / 2.0}]
    set expected [expr {($window_centre - $gain * 0.9 - 0.080) / (1.0 - $gain)}]
    list [expr {abs([dict get $fed vbias_v] - $expected) < 1e-9}] \
        [expr {[dict get $fed vbias_v] < [dict get $plain vbias_v] - 0.1}] \
        [format %.4f [dict get [dict get $fed margin_parts] injection]] [format %.3f [dict get $fed offset_v]]
} -result {1 1 0.0200 0.080}

test size-offset-swapped {an offset whose least lies above its greatest fails} -body {
    leymo::spec::validate sky130 [dict merge [dict remove [leymo::spec::design sky130] kit] {measured_offset_low_mv 100.1 measured_offset_high_mv 100}]
} -returnCodes error -match glob -result {spec: sky130: field 'measured_offset_low_mv' lies above measured_offset_high_mv}

test size-offset-equal {an offset whose least equals its greatest is taken, with no spread} -body {
    format %.4f [dict get [dict get [synthetic_design {} {measured_offset_low_mv 50 measured_offset_high_mv 50}] margin_parts] injection]
} -result 0.0000

test size-offset-field {an offset range that eats the window names its fields} -body {
    synthetic_design {} {measured_offset_low_mv -600 measured_offset_high_mv 600}
} -returnCodes error -match glob -result {spec: sky130: fields 'measured_offset_low_mv' and 'measured_offset_high_mv' leave no window*}

test size-window-worst-low-first {the window's low edge is the highest over corners, ss_cold highest} -body {
    dict get [synthetic_design] window_low_v
} -result 0.95

test size-window-worst-low-swapped {the same with ff_hot highest} -body {
    dict get [synthetic_design {{fact follower_window_low_v ff_hot} 1.0 {fact follower_window_low_v ss_cold} 0.8}] window_low_v
} -result 1.0

test size-window-high-capped {the window's high edge is capped at VDD and is the least over corners} -body {
    set one [dict get [synthetic_design {{fact follower_window_high_v tt} 1.7}] window_high_v]
    set two [dict get [synthetic_design {{fact follower_window_high_v ss_cold} 1.75 {fact follower_window_high_v tt} 2.0}] window_high_v]
    list $one $two
} -result {1.7 1.75}

test size-parasitics-in-gain {C1 + CpA is g of the total, with CpA above CpB} -body {
    set design [synthetic_design {{table cj_nmos_ff_um tt} {-0.3 3.0 2.1 3.0}}]
    set c1 [expr {[dict get $design c1_ff] + [dict get $design cpa_ff]}]
    set c2 [expr {[dict get $design c2_ff] + [dict get $design cpb_ff]}]
    expr {abs($c1 / ($c1 + $c2) - [dict get $design gain]) < 1e-9 && [dict get $design cpa_ff] > 0}
} -result 1

test size-parasitics-swapped {the same with CpB above CpA} -body {
    set design [synthetic_design {{table cj_pmos_ff_um tt} {-0.3 4.0 2.1 4.0}} {routing_b_ff 20}]
    set c1 [expr {[dict get $design c1_ff] + [dict get $design cpa_ff]}]
    set c2 [expr {[dict get $design c2_ff] + [dict get $design cpb_ff]}]
    list [expr {abs($c1 / ($c1 + $c2) - [dict get $design gain]) < 1e-9}] [expr {[dict get $design cpb_ff] > [dict get $design cpa_ff]}]
} -result {1 1}

proc worst_bandwidth {design} {
    set worst 1e9
    dict for {corner values} [dict get $design predictions] {
        set worst [expr {min($worst, [dict get $values bw_ghz])}]
    }
    return $worst
}

test size-bandwidth-target {at a slow clock the predicted worst-corner bandwidth meets 1.3 times the limit} -body {
    # 250 MHz leaves track long enough that the tracking target stays below the row's
    set design [synthetic_design {} {clock_mhz 250}]
    set worst [worst_bandwidth $design]
    list [expr {$worst >= 1.3 * 1.0 && $worst < 1.3 * 1.15}] [expr {[dict get $design bandwidth_tracking_ghz] < 1.3}]
} -result {1 1}

set default_design [synthetic_design]

test size-bandwidth-tracking {at 500 MHz the worst-corner bandwidth meets the tracking target, above the row's} -body {
    set design $default_design
    set target [dict get $design bandwidth_target_ghz]
    set worst [worst_bandwidth $design]
    list [expr {$target > 1.3 && abs($target - [dict get $design bandwidth_tracking_ghz]) < 0.01 * $target}] \
        [expr {$worst >= $target && $worst < 1.15 * $target}]
} -result {1 1}

test size-bandwidth-tracking-hand {the tracking target against 1.3 ln(100 / 1%) / (2 pi 2/3 of track)} -body {
    # at 825 ps of track: 1.3 * 4.6052 / (2 pi * 550 ps) = 1.732 GHz
    set design $default_design
    set settle [expr {[dict get $design clocked track_ps] * (1.0 - 0.3333) * 1e-12}]
    set hand [expr {1.3 * 4.60517 / (2.0 * 3.14159265 * $settle) / 1e9}]
    expr {abs([dict get $design bandwidth_tracking_ghz] - $hand) < 1e-4 * $hand}
} -result 1

test size-bandwidth-pass-limit {a sizing at pass 1 takes one more pass for the tracking target, at pass 2 none} -body {
    # the synthetic head tracks at about 1.68 GHz against the row's 1.3 GHz
    set spec [leymo::spec::design sky130]
    set limits [leymo::spec::limits sky130]
    set tables [synthetic_tables]
    set second [leymo::size::size $spec $limits $tables 1.3e9 1]
    set last [leymo::size::size $spec $limits $tables 1.3e9 2]
    list [expr {[dict get $second bandwidth_target_ghz] > 1.6}] [format %.2f [dict get $last bandwidth_target_ghz]]
} -result {1 1.30}

test size-bandwidth-worst-corner {the switch width follows the corner with the highest resistance} -body {
    # width over (C1 + CpA) follows the worst Ron: 2200 at ss_cold against 1300 at ff_hot
    set ratios {}
    foreach edits {{} {{table ron_boost_ohm_um ss_cold} {-0.3 500 0.9 700 2.1 2200}}} {
        set design [synthetic_design $edits]
        lappend ratios [expr {[dict get $design s1_width] / ([dict get $design c1_ff] + [dict get $design cpa_ff])}]
    }
    set ratio [expr {[lindex $ratios 1] / [lindex $ratios 0]}]
    expr {$ratio > 1.5 && $ratio < 1.9}
} -result 1

test size-share-switch-hand {a share switch at 0.9 V with its gate at 1.8 VDD against a hand calculation} -body {
    # NMOS: 800 ohm um scaled by (1.5 - 0.7) / (3.24 - 0.9 - 0.7) and by 0.5 / 0.15, over 4 um: 325.20 ohm
    # a 4 um PMOS at 20000 ohm um beside it: 305.34 ohm
    set tables [synthetic_tables]
    list [format %.2f [leymo::size::share_switch_ohm $tables tt 0.9 3.24 1.8 4.0 0 0.5 0.15]] \
        [format %.2f [leymo::size::share_switch_ohm $tables tt 0.9 3.24 1.8 4.0 4.0 0.5 0.15]]
} -result {325.20 305.34}

test size-share-switch-drive-limit {boosted tables taken 0.04 V above the threshold count the NMOS off, 0.06 V scale it} -body {
    # 0.06 V: 800 * 0.06 / 1.64 * 0.5 / 0.15 / 4 = 24.39 ohm
    list [leymo::size::share_switch_ohm [synthetic_tables {{fact boost_drive_v tt} 0.74}] tt 0.9 3.24 1.8 4.0 0 0.5 0.15] \
        [format %.2f [leymo::size::share_switch_ohm [synthetic_tables {{fact boost_drive_v tt} 0.76}] tt 0.9 3.24 1.8 4.0 0 0.5 0.15]]
} -result {1e12 24.39}

test size-share-switch-missing-drive {tables without the gate drive of the boosted tables fail} -body {
    set tables [synthetic_tables]
    dict unset tables fact boost_drive_v
    leymo::size::share_switch_ohm $tables tt 0.9 3.24 1.8 4.0 0 0.5 0.15
} -returnCodes error -result {size: kit table has no fact boost_drive_v at tt}

test size-share-switch-integer-point {a PMOS alone of whole microns on a whole-ohm table point conducts} -body {
    # 20000 ohm um over 4 um: 5000 ohm
    format %.1f [leymo::size::share_switch_ohm [synthetic_tables] tt 0.9 3.24 1.8 0 4 0.5 0.15]
} -result 5000.0

test size-gain-sigma {the predicted gain sigma stays below 70% of the limit} -body {
    set design [synthetic_design]
    expr {[dict get $design gain_sigma] <= 0.7 * 0.005}
} -result 1

test size-sink-past-limit {a sink just too weak for the VOUT fall names its field} -body {
    # window 0.95..1.8 V, gain 0.85, 1 pF, 16 ns: 45.2 uA needed; 4 x 10 uA is short
    synthetic_design {} {sink_ratio 4}
} -returnCodes error -match glob -result {spec: sky130: field 'sink_ratio'*}

test size-sink-inside-limit {a sink just strong enough passes} -body {
    expr {[dict get [synthetic_design {} {sink_ratio 5}] sink_ua] == 50}
} -result 1

test size-leakage-budget {the leakage check holds a shift just past the budget, at either end} -body {
    list [leymo::size::within_budget 1.01 0.2 1.0] [leymo::size::within_budget 0.2 1.01 1.0] \
        [leymo::size::within_budget 0.99 0.98 1.0]
} -result {0 0 1}

test size-missing-fact {a table without a needed fact fails} -body {
    set tables [synthetic_tables]
    dict unset tables fact follower_gain_peak
    leymo::size::size [leymo::spec::design sky130] [leymo::spec::limits sky130] $tables
} -returnCodes error -match glob -result {*no fact follower_gain_peak*}

test size-nokit {a wrong kit name fails in one line and writes nothing} -body {
    set before [glob -nocomplain [file join $::test_root designs *]]
    lassign [run_leymo size nokit] status output
    list $status [llength [split [string trim $output] \n]] [string match "*unknown kit 'nokit'*" $output] \
        [expr {[glob -nocomplain [file join $::test_root designs *]] eq $before}]
} -result {1 1 1 1}

test size-area-table {the area table adds up} -body {
    set area [dict get [synthetic_design] area]
    expr {abs([dict get $area array] + [dict get $area plates] + [dict get $area devices] + [dict get $area rings] - [dict get $area total]) < 1e-6}
} -result 1

test size-sg13g2-ktc-hand {the SG13G2 C3 against kT / C3 / g^2 at 125 C, worked out here} -body {
    set design [leymo::size::run sg13g2]
    set gain [dict get $design gain]
    # k T at 398.15 K is 5.4971e-21 J; the V3 noise budget is 0.7 * 0.5 mV * g
    set budget [expr {0.7 * 0.5e-3 * $gain}]
    set hand [expr {5.4971e-21 / ($budget * $budget) * 1e15}]
    expr {abs([dict get $design c3_ff] - $hand) / $hand < 0.002 ? "ok" : "C3 [dict get $design c3_ff] fF, hand $hand fF"}
} -result ok

test size-sg13g2-noise-prediction {the predicted noise at ff_hot is sqrt(kT/C3)/g with that corner's MIM density} -body {
    set design [leymo::size::run sg13g2]
    set c3 [dict get $design predictions ff_hot c3_ff]
    set hand [expr {sqrt(5.4971e-21 / ($c3 * 1e-15)) / [dict get $design gain] * 1e3}]
    set noise [dict get $design predictions ff_hot noise_mv]
    expr {abs($noise - $hand) / $hand < 0.002 && $noise <= 0.7 * 0.5 * 1.001 ? "ok" : "noise $noise mV, hand $hand mV"}
} -result ok

# Clocked timing

test size-slow-corner {the clocked figures rest on the corner of least PMOS drive, ss_cold here} -body {
    dict get $default_design clocked slow
} -result ss_cold

test size-slow-corner-swapped {the same with ff_hot the weakest} -body {
    dict get [synthetic_design {{fact idsat_pmos_ua_um ff_hot} 140 {fact idsat_pmos_ua_um ss_cold} 230}] clocked slow
} -result ff_hot

# Widest MBH2 for the kick limit: kick_mv over the source resistance, with half the gate charge at
# VDD (1.5 fF/um * 1.8 V / 2) spread over the sharpest TRK edge of the corners (2 PT1)
proc kick_widest {design} {
    set sharpest Inf
    dict for {corner delays} [dict get $design clocked stage_delays] {
        set sharpest [expr {min($sharpest, 2.0 * [dict get $delays PT1])}]
    }
    set widest [expr {[dict get $design spec kick_mv] * $sharpest / (50 * 0.5 * 1.5 * 1.8)}]
    return [leymo::size::foldable sky130 [expr {max(0.42, $widest)}]]
}

test size-kick-limit {the track bootstrap's MBH2 and MBHP stop at the kick limit, the share bootstrap's do not} -body {
    set results {}
    foreach design [list $default_design [synthetic_design {} {kick_mv 0.3}] [synthetic_design {} {kick_mv 5}]] {
        set widest [kick_widest $design]
        set start [lindex [dict get $design bootstrap start] 0]
        set release [lindex [dict get $design bootstrap release] 0]
        lappend results [expr {$start == $widest ? "at" : $start < $widest ? "under" : "over"}] \
            [expr {$release <= $widest}] [expr {[lindex [dict get $design share_bootstrap start] 0] > $widest}]
    }
    set results
} -result {at 1 1 at 1 1 under 1 0}

set capacitor_spec [dict create moscap_width 5 moscap_length 2]

test size-pmos-capacitor {fingers of 5 x 2 um at the least density, 7.2 fF/um2 at tt: 72 fF each, 10 for 720 fF} -body {
    set tables [synthetic_tables]
    list [leymo::size::pmos_capacitor $capacitor_spec $tables {tt ff_hot ss_cold} 720] \
        [leymo::size::pmos_capacitor $capacitor_spec $tables {tt ff_hot ss_cold} 720.5]
} -result {{5 2 10} {5 2 11}}

test size-pmos-capacitor-swapped {the least density is taken in either order of the corners} -body {
    # 7.0 at ss_cold gives 70 fF a finger: 720 fF needs 11
    set tables [synthetic_tables {{fact pmoscap_ff_um2 ss_cold} 7.0 {fact pmoscap_ff_um2 tt} 7.4}]
    leymo::size::pmos_capacitor $capacitor_spec $tables {tt ff_hot ss_cold} 720
} -result {5 2 11}

test size-pmos-capacitor-missing {tables without the PMOS capacitor density fail} -body {
    set tables [synthetic_tables]
    dict unset tables fact pmoscap_ff_um2
    leymo::size::pmos_capacitor $capacitor_spec $tables {tt ff_hot ss_cold} 720
} -returnCodes error -result {size: kit table has no fact pmoscap_ff_um2 at tt}

test size-foldable {widths fold into equal fingers on the 5 nm grid, at most 2.5 um each} -body {
    # 2.505 um: two fingers of 1.255; 5.001 um: three of 1.67
    lmap width {0.42 1.651 2.5 2.505 5.0 5.001} {leymo::size::foldable sky130 $width}
} -result {0.42 1.655 2.5 2.51 5.0 5.01}

test size-foldable-layout {the layout folds each such width into fingers whose sum is the width} -body {
    set wrong {}
    foreach width {0.42 1.651 2.5 2.505 5.0 5.001 10.87 29.99} {
        set folded [leymo::size::foldable sky130 $width]
        lassign [leymo::layout::draw::folding $folded 1 2.5] fingers finger
        if {abs($fingers * $finger - $folded) > 1e-9 || $finger > 2.5 || $folded < $width
                || $folded > $width + 0.005 * $fingers} {
            lappend wrong "$width: $fingers x $finger for $folded"
        }
    }
    set wrong
} -result {}

# Budgets, on the SKY130 sizing with every budget met to begin with

set kit_design [leymo::size::run sky130]

proc met_design {{edits {}}} {
    set design $::kit_design
    set slow [dict get $design clocked slow]
    dict set design clocked rise_budget_ps 280
    dict set design clocked share_rise_budget_ps 230
    dict set design clocked rises $slow track_high total_ps 200
    dict set design clocked rises $slow share total_ps 200
    foreach corner [dict keys [dict get $design clocked phases]] {
        dict set design clocked phases $corner gap_track_share_ps 200
        dict set design clocked phases $corner gap_share_track_ps 200
    }
    dict set design share_tau_ns 0.05
    dict set design share_settled 1
    dict set design leakage within_budget 1
    dict set design spec measured_gap_ps 0
    dict set design spec measured_g_rise_ps 0
    foreach corner [dict keys [dict get $design clocked rises]] {
        dict set design clocked rises $corner share boost_v 0.9
    }
    foreach {path value} $edits {
        dict set design {*}$path $value
    }
    return $design
}

proc budget_states {design} {
    lmap budget [leymo::size::budgets $design] {list [lindex $budget 0] [lindex $budget 3]}
}

test size-budgets-met {every budget of a design that meets them} -body {
    budget_states [met_design]
} -result {{gate_rise 1} {share_rise 1} {gap 1} {share_gate_stress 1} {share_settling 1} {leakage 1}}

test size-budget-rise-edge {a rise at its budget is met, half a picosecond over it is not} -body {
    set at [met_design {{clocked rises ss_cold track_high total_ps} 280 {clocked rises ss_cold share total_ps} 230}]
    set over [met_design {{clocked rises ss_cold track_high total_ps} 280.5 {clocked rises ss_cold share total_ps} 230.5}]
    list [lrange [budget_states $at] 0 1] [lrange [budget_states $over] 0 1] [lindex [leymo::size::budgets $over] 0]
} -result {{{gate_rise 1} {share_rise 1}} {{gate_rise 0} {share_rise 0}} {gate_rise {280 ps at ss_cold} {280 ps} 0}}

test size-budget-rise-slow-corner {the rise budgets hold the slow corner's rise, not a faster corner's} -body {
    budget_states [met_design {{clocked rises tt track_high total_ps} 900 {clocked rises tt share total_ps} 900}]
} -result {{gate_rise 1} {share_rise 1} {gap 1} {share_gate_stress 1} {share_settling 1} {leakage 1}}

test size-budget-gap-edge {the least gap at the non-overlap time is met, just below it is not} -body {
    set at [met_design {{clocked phases tt gap_track_share_ps} 60}]
    set under [met_design {{clocked phases tt gap_track_share_ps} 59.5}]
    list [lindex [leymo::size::budgets $at] 2] [lindex [budget_states $under] 2]
} -result {{gap {60 ps at tt} {60 ps} 1} {gap 0}}

test size-budget-gap-least {the least gap of every corner and both gaps, one order} -body {
    set design [met_design {{clocked phases tt gap_track_share_ps} 70 {clocked phases ff_hot gap_share_track_ps} 65}]
    lrange [lindex [leymo::size::budgets $design] 2] 1 end
} -result {{65 ps at ff_hot} {60 ps} 1}

test size-budget-gap-least-swapped {the same, the other order} -body {
    set design [met_design {{clocked phases tt gap_share_track_ps} 65 {clocked phases ff_hot gap_track_share_ps} 70}]
    lrange [lindex [leymo::size::budgets $design] 2] 1 end
} -result {{65 ps at tt} {60 ps} 1}

test size-budget-gap-measured {a measured gap is a budget of its own once it is given} -body {
    set short [met_design {{spec measured_gap_ps} 59}]
    set long [met_design {{spec measured_gap_ps} 61}]
    list [lindex [leymo::size::budgets $short] 3] [lindex [budget_states $long] 3]
} -result {{gap_measured {59 ps} {60 ps} 0} {gap_measured 1}}

test size-budget-rise-measured {a measured rise is a budget of its own once it is given, at the slow corner} -body {
    set at [met_design {{spec measured_g_rise_ps} 280}]
    set over [met_design {{spec measured_g_rise_ps} 281}]
    list [lindex [leymo::size::budgets $at] 1] [lrange [budget_states $over] 0 2]
} -result {{gate_rise_measured {280 ps at ss_cold} {280 ps} 1} {{gate_rise 1} {gate_rise_measured 0} {share_rise 1}}}

test size-budget-settling-leakage {share settling and leakage take the sizing's own verdicts} -body {
    budget_states [met_design {share_settled 0 {leakage within_budget} 0}]
} -result {{gate_rise 1} {share_rise 1} {gap 1} {share_gate_stress 1} {share_settling 0} {leakage 0}}

# Rows of a scratch pending file
set rows_folder [test_scratch size-rows]
proc pending {name args} {
    write_text [file join $::rows_folder $name] "[join [concat {{# open items}} $args] \n]\n"
}

test size-budget-rows {budget rows are read, other rows and comments are not} -body {
    leymo::size::budget_rows [pending rows leymo:miss:budget_sky130_gap {leymo:miss:size-foo  a test} \
        {leymo:next:liberty  next release} \
        {leymo:miss:budget_sg13g2_leakage  other kit}]
} -result {budget_sky130_gap budget_sg13g2_leakage}

test size-budget-rows-missing {a missing pending file fails} -body {
    leymo::size::budget_rows [file join $rows_folder absent]
} -returnCodes error -match glob -result {size: cannot read *absent}

test size-budget-problems-none {a design that meets every budget, with no rows, has no problem} -body {
    leymo::size::budget_problems [met_design] [pending none]
} -result {}

test size-budget-problems-unlisted {a budget not met and not listed is a problem} -body {
    leymo::size::budget_problems [met_design {{clocked rises ss_cold track_high total_ps} 280.5}] [pending unlisted]
} -result {{budget gate_rise not met (280 ps at ss_cold against 280 ps) and not listed as leymo:miss:budget_sky130_gate_rise}}

test size-budget-problems-listed {a budget not met with its row is no problem} -body {
    leymo::size::budget_problems [met_design {{clocked rises ss_cold track_high total_ps} 280.5}] \
        [pending listed {leymo:miss:budget_sky130_gate_rise  G rises late}]
} -result {}

test size-budget-problems-met-row {a row whose budget is met is a problem} -body {
    leymo::size::budget_problems [met_design] [pending met {leymo:miss:budget_sky130_gap  gap short}]
} -result {{budget gap is met (200 ps at tt against 60 ps); remove its row leymo:miss:budget_sky130_gap}}

test size-budget-problems-unknown-row {a row naming no budget of the sizing is a problem, another kit's row is not} -body {
    leymo::size::budget_problems [met_design] [pending unknown {leymo:miss:budget_sky130_gate_fall  no such budget} \
        {leymo:miss:budget_sg13g2_gate_fall  other kit}]
} -result {{row leymo:miss:budget_sky130_gate_fall names no budget of the sizing}}

test size-budget-problems-missing {budget problems without a pending file fail} -body {
    leymo::size::budget_problems [met_design] [file join $rows_folder absent]
} -returnCodes error -match glob -result {size: cannot read *absent}

cleanupTests

test size-budget-share-gate-stress {GS at its highest corner against the window's bottom plus 1.1 VDD} -body {
    set limit [dict get $::kit_design clocked share_gate_limit_v]
    set at [met_design [list {clocked rises ff_hot share boost_v} [expr {$limit - 1.8}]]]
    set over [met_design [list {clocked rises ff_hot share boost_v} [expr {$limit - 1.8 + 0.001}]]]
    list [expr {abs($limit - ([dict get $::kit_design window_low_v] + 1.1 * 1.8)) < 1e-9}] \
        [lindex [budget_states $at] 3] [lindex [budget_states $over] 3] [lindex [leymo::size::budgets $over] 3 1]
} -result {1 {share_gate_stress 1} {share_gate_stress 0} {2.890 V at ff_hot}}

test size-share-gate-measured {a measured GS takes the place of the predicted one in the share time constant} -body {
    set predicted [synthetic_design {} {measured_gs_v 0}]
    set high [synthetic_design {} {measured_gs_v 3.3}]
    set low [synthetic_design {} {measured_gs_v 3.2}]
    list [format %.2f [dict get $high share_gate_v]] \
        [expr {abs([dict get $predicted share_gate_v] - [dict get $predicted share_gate_predicted_v]) < 1e-12}] \
        [expr {abs([dict get $high share_gate_predicted_v] - [dict get $predicted share_gate_predicted_v]) < 1e-12}] \
        [expr {[dict get $low share_tau_ns] > [dict get $high share_tau_ns]}]
} -result {3.30 1 1 1}

test size-share-gate-measured-off {a measured GS that leaves S2a off at the top of the window fails the share budget} -body {
    set design [synthetic_design {} {measured_gs_v 1.9}]
    list [dict get $design share_settled] [lindex [lsearch -inline -index 0 [leymo::size::budgets $design] share_settling] 1]
} -result {0 {a switch off}}
