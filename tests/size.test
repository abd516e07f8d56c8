# Hand analysis
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Synthetic tables, read without the kit-table reader so that this suite stands alone
proc synthetic_tables {{edits {}}} {
    set tables [dict create fact {} table {} edge {}]
    set handle [open [file join $::test_root tests cases size tables.tcl]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(fact|table|edge) (\S+) (\S+) (.+)$} $line -> kind name corner value]} {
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

test size-window-edge-kinds {the printed window names the corner and kind of each edge} -body {
    set design [synthetic_design]
    set line [lsearch -inline [split [leymo::size::report $design] \n] {follower window*}]
    list [dict get $design window_low_edge] [dict get $design window_high_edge] [regsub -all { +} $line " "]
} -result {{ss_cold shoulder} {tt cap} {follower window 0.950 V (ss_cold, a measured shoulder) to 1.800 V (tt, the cap at VDD)}}

test size-window-edge-shoulder-high {a measured shoulder just below VDD is the upper edge and says so} -body {
    set design [synthetic_design {{fact follower_window_high_v ff_hot} 1.79 {edge follower_window_high_v ff_hot} shoulder}]
    list [dict get $design window_high_v] [dict get $design window_high_edge]
} -result {1.79 {ff_hot shoulder}}

test size-window-edge-above-vdd {an upper edge above VDD is capped and reads as the cap} -body {
    set design [synthetic_design {{fact follower_window_high_v tt} 1.85 {edge follower_window_high_v tt} shoulder
        {fact follower_window_high_v ff_hot} 1.9 {fact follower_window_high_v ss_cold} 1.95}]
    list [dict get $design window_high_v] [dict get $design window_high_edge]
} -result {1.8 {tt cap}}

test size-window-edge-missing {a window edge without its kind fails} -body {
    set tables [synthetic_tables]
    dict unset tables edge follower_window_low_v ss_cold
    leymo::size::edge_kind $tables follower_window_low_v ss_cold
} -returnCodes error -result {size: the kit tables give no edge kind for follower_window_low_v at ss_cold}

test size-window-high-capped {the window's high edge is capped at VDD and is the least over corners} -body {
    set one [dict get [synthetic_design {{fact follower_window_high_v tt} 1.7}] window_high_v]
    set two [dict get [synthetic_design {{fact follower_window_high_v ss_cold} 1.75 {fact follower_window_high_v tt} 2.0}] window_high_v]
    list $one $two
} -result {1.7 1.75}

# cj_n 3.0 from the flat tt table, cj_p 1.6 at ss_cold and -0.3 V; S2a 4 um NMOS, S2b and S4 2 um
# NMOS beside 4 um PMOS, S3 1 um beside 2 um. CpA = 3.0 S1 + 3.0 x 4 + routing_a_ff, and
# CpB = routing_b_ff + routing_n_ff + 2 x (3.0 x 2 + 1.6 x 4) + (3.0 x 1 + 1.6 x 2) = routing + 31.0
set parasitic_spec {share_width 2 s2a_width 4 routing_n_ff 3}
set parasitic_tables {{table cj_nmos_ff_um tt} {-0.3 3.0 2.1 3.0}}

proc built_gain {design cpa cpb} {
    set c1 [expr {[dict get $design c1_units] * [dict get $design unit_ff]}]
    set c2 [expr {[dict get $design c2_units] * [dict get $design unit_ff]}]
    return [expr {($c1 + $cpa) / ($c1 + $cpa + $c2 + $cpb)}]
}

test size-parasitics-in-gain {CpA and CpB from the junction tables and the routing, by hand, with CpA above CpB} -body {
    # routing_a_ff 30, routing_b_ff 5: CpA = 42 + 3.0 S1, CpB = 39.0
    set design [synthetic_design $parasitic_tables [concat $parasitic_spec {routing_a_ff 30 routing_b_ff 5}]]
    set cpa [expr {42.0 + 3.0 * [dict get $design s1_width]}]
    list [format %.3f [expr {[dict get $design cpa_ff] - $cpa}]] [format %.3f [dict get $design cpb_ff]] \
        [expr {abs([dict get $design gain] - [built_gain $design $cpa 39.0]) < 1e-9}] \
        [expr {abs([dict get $design gain] - [built_gain $design 0 0]) > 0.01}]
} -result {0.000 39.000 1 1}

test size-parasitics-swapped {the same with CpB above CpA} -body {
    # routing_a_ff 10, routing_b_ff 40: CpA = 22 + 3.0 S1, CpB = 74.0
    set design [synthetic_design $parasitic_tables [concat $parasitic_spec {routing_a_ff 10 routing_b_ff 40}]]
    set cpa [expr {22.0 + 3.0 * [dict get $design s1_width]}]
    list [format %.3f [expr {[dict get $design cpa_ff] - $cpa}]] [format %.3f [dict get $design cpb_ff]] \
        [expr {$cpa < 74.0}] [expr {abs([dict get $design gain] - [built_gain $design $cpa 74.0]) < 1e-9}]
} -result {0.000 74.000 1 1}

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

test size-share-switch-drive-limit {boosted tables taken 0.04 V above the threshold fail even beside a PMOS, 0.06 V scale the NMOS} -body {
    # 0.06 V: 800 * 0.06 / 1.64 * 0.5 / 0.15 / 4 = 24.39 ohm
    list [catch {leymo::size::share_switch_ohm [synthetic_tables {{fact boost_drive_v tt} 0.74}] tt 0.9 3.24 1.8 4.0 4.0 0.5 0.15} message] \
        $message [format %.2f [leymo::size::share_switch_ohm [synthetic_tables {{fact boost_drive_v tt} 0.76}] tt 0.9 3.24 1.8 4.0 0 0.5 0.15]]
} -result {1 {size: boost_drive_v at tt lies 0.040 V above the threshold at 0.900 V, too little to scale ron_boost_ohm_um} 24.39}

test size-share-switch-off {an NMOS alone 0.04 V over its threshold is off and fails, 0.06 V over it conducts} -body {
    # threshold 0.7 V at 0.9 V; 0.06 V: 800 * 0.8 / 0.06 * 0.5 / 0.15 / 4 = 8888.9 ohm
    set tables [synthetic_tables]
    list [catch {leymo::size::share_switch_ohm $tables tt 0.9 1.64 1.8 4.0 0 0.5 0.15} message options] \
        $message [dict get $options -errorcode] \
        [format %.1f [leymo::size::share_switch_ohm $tables tt 0.9 1.66 1.8 4.0 0 0.5 0.15]]
} -result {1 {size: share switch off at tt with its node at 0.900 V: gate 1.640 V leaves 0.040 V over the 0.700 V threshold, 0.05 V needed, and there is no PMOS} {LEYMO SWITCH_OFF} 8888.9}

test size-share-switch-off-pmos {the same NMOS beside a 4 um PMOS conducts through the PMOS alone} -body {
    # 20000 ohm um over 4 um
    format %.1f [leymo::size::share_switch_ohm [synthetic_tables] tt 0.9 1.64 1.8 4.0 4.0 0.5 0.15]
} -result 5000.0

test size-share-switch-no-width {a share switch of no width fails} -body {
    leymo::size::share_switch_ohm [synthetic_tables] tt 0.9 3.24 1.8 0 0 0.5 0.15
} -returnCodes error -result {size: share switch off at tt with its node at 0.900 V: it has no width}

test size-share-switch-outside-table {a node just past the threshold and PMOS tables fails, one at their end passes} -body {
    # vth_nmos_v and ron_pmos_ohm_um end at 1.8 V; ron_boost_ohm_um reaches 2.1 V
    set tables [synthetic_tables]
    list [catch {leymo::size::share_switch_ohm $tables tt 1.801 3.6 1.8 4.0 0 0.5 0.15} message] $message \
        [catch {leymo::size::share_switch_ohm [synthetic_tables {{table vth_nmos_v tt} {0 0.45 2.1 0.9}}] tt 1.801 3.6 1.8 4.0 4.0 0.5 0.15} message] $message \
        [expr {[leymo::size::share_switch_ohm $tables tt 1.8 3.6 1.8 4.0 4.0 0.5 0.15] > 0}]
} -result {1 {size: 1.801 V lies outside table vth_nmos_v at tt (0 V to 1.8 V)} 1 {size: 1.801 V lies outside table ron_pmos_ohm_um at tt (0 V to 1.8 V)} 1}

test size-share-switch-missing-table {tables without the threshold table fail} -body {
    set tables [synthetic_tables]
    dict unset tables table vth_nmos_v
    leymo::size::share_switch_ohm $tables tt 0.9 3.24 1.8 4.0 0 0.5 0.15
} -returnCodes error -result {size: kit table has no table vth_nmos_v at tt}

test size-share-switch-missing-drive {tables without the gate drive of the boosted tables fail} -body {
    set tables [synthetic_tables]
    dict unset tables fact boost_drive_v
    leymo::size::share_switch_ohm $tables tt 0.9 3.24 1.8 4.0 0 0.5 0.15
} -returnCodes error -result {size: kit table has no fact boost_drive_v at tt}

test size-share-switch-integer-point {a PMOS alone of whole microns on a whole-ohm table point conducts} -body {
    # 20000 ohm um over 4 um: 5000 ohm
    format %.1f [leymo::size::share_switch_ohm [synthetic_tables] tt 0.9 3.24 1.8 0 4 0.5 0.15]
} -result 5000.0

# Unit choice on a stand-in MIM of 2 fF/um2 with no perimeter term and 1 %um matching, for C1 = C2
# = 64 fF without parasitics at g = 0.5. A side s holds 2 s^2 fF, both capacitors take the even count
# at or below 64 / (2 s^2), and sigma(g) = 0.5 x 0.01 / s x sqrt(2 / n). The array has a ring of
# dummies and a pitch of s + 1.27 um.
#   s 2.00: 8 + 8 units, 4 x 4, sigma 0.001250, 6 x 6 x 3.27^2 = 384.944 um2
#   s 2.25: 6 + 6 units, 3 x 4, sigma 0.001283, 5 x 6 x 3.52^2 = 371.712 um2
#   s 2.50: 4 + 4 units, 2 x 4, sigma 0.001414
#   s 2.75: 4 + 4 units, 2 x 4, sigma 0.001286, 4 x 6 x 4.02^2 = 387.850 um2
#   s 3.00 to 3.75: 2 + 2 units, sigma 0.005 / s, 0.00133 or more
#   s 4.00 and up: 2 + 2 units, 2 x 2, sigma 0.00125 or less, 4 x 4 x 5.27^2 = 444.4 um2 or more
proc unit_tables {} {
    dict create fact {mim_area_ff_um2 {tt 2.0} mim_perimeter_ff_um {tt 0.0} mim_match_pct_um {tt 1.0}} table {}
}

proc unit_choice {limit} {
    set unit [leymo::size::choose_unit sky130 [unit_tables] tt 64.0 64.0 0.0 0.0 0.5 $limit]
    list [dict get $unit unit_side] [dict get $unit c1_units] [dict get $unit c2_units] \
        [dict get $unit array_rows] [dict get $unit array_columns] \
        [format %.6f [dict get $unit gain_sigma]] [format %.3f [dict get $unit array_um2]]
}

test size-unit-choice-hand {the unit of least array area at a gain sigma of 0.0013, by hand} -body {
    unit_choice 0.0013
} -result {2.25 6 6 3 4 0.001283 371.712}

test size-unit-choice-past-limit {a limit just under the 2.25 um unit's sigma takes the 2 um unit} -body {
    list [unit_choice 0.00129] [unit_choice 0.00128]
} -result {{2.25 6 6 3 4 0.001283 371.712} {2.0 8 8 4 4 0.001250 384.944}}

test size-unit-choice-none {a limit that no unit up to 20 um meets fails} -body {
    leymo::size::choose_unit sky130 [unit_tables] tt 64.0 64.0 0.0 0.0 0.5 0.0002
} -returnCodes error -result {size: sky130: no unit capacitor meets the gain mismatch target of 0.0002}

test size-unit-choice-missing {tables without the MIM matching figure fail} -body {
    set tables [unit_tables]
    dict unset tables fact mim_match_pct_um
    leymo::size::choose_unit sky130 $tables tt 64.0 64.0 0.0 0.0 0.5 0.0013
} -returnCodes error -result {size: kit table has no fact mim_match_pct_um at tt}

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

# Leakage at ff_hot of a stand-in head: S2a 8 um and S5 2 um leak 5e-8 A/um at the low end and 1e-11
# at the high end, through 50 + 150 ohm and S1 (2 x 1300 ohm um over 5.2 um), 700 ohm in all. The
# bootstrap's top plate sits at -0.3 + 2.05 V, so the 2 um MBP (10 kohm um) sees 0.05 V: 10 uA
# more at the low end, across the 50 ohm source alone.
#   low:  0.5 uA x 700 ohm = 0.35 mV, and 10 uA x 50 ohm = 0.5 mV; 10.5 uA, 0.85 mV
#   high: 1e-4 uA x 700 ohm = 7e-5 mV
#   N, clamped: 5e-8 x 8 um x 200 ohm = 0.08 mV low, 1.6e-5 mV high
proc leakage_design {s5_width} {
    dict create vdd 1.8 s1_width 5.2 cb_ff 100.0 \
        spec {source_ohm 50 routing_ohm 150 clamp_ohm 200 leakage_budget_mv 1.0} \
        limits {span_low -0.3 span_high 2.1} \
        gates [dict create S2a {8 0 0.5} S5 [list $s5_width 0 0.5]] \
        clocked {track_loads {top 0.0 gate 0.0 channel 0.0 level 2.05}} \
        bootstrap {charge_p {2 0.15}}
}

proc leakage_tables {{edits {}}} {
    synthetic_tables [concat {{table ron_pmos_ohm_um ff_hot} {0 10000 1.8 10000}} $edits]
}

proc leakage_figures {leak} {
    lmap name {current_low_ua precharge_low_ua shift_low_mv current_high_ua shift_high_mv clamp_shift_low_mv clamp_shift_high_mv within_budget} {
        format %.4g [dict get $leak $name]
    }
}

test size-leakage-hand {leakage and shift of A at both span ends, by hand} -body {
    leakage_figures [leymo::size::leakage [leakage_design 2] [leakage_tables]]
} -result {10.5 10 0.85 0.0001 7e-05 0.08 1.6e-05 1}

test size-leakage-past-budget {an S5 of 6.3 um shifts A by 1.0005 mV and misses the budget, 6.2 um by 0.997 mV meets it} -body {
    # 0.5 mV + 5e-8 A/um x (8 + 6.3) um x 700 ohm, and the same with 6.2 um
    lmap width {6.3 6.2} {
        set leak [leymo::size::leakage [leakage_design $width] [leakage_tables]]
        list [format %.4f [dict get $leak shift_low_mv]] [dict get $leak within_budget]
    }
} -result {{1.0005 0} {0.9970 1}}

test size-leakage-high-end {a high end leaking 1.5e-7 A/um shifts A by 1.05 mV and misses the budget with the low end within it} -body {
    set leak [leymo::size::leakage [leakage_design 2] [leakage_tables {{fact leak_nmos_long_a_um_high ff_hot} 1.5e-7}]]
    list [format %.4f [dict get $leak shift_low_mv]] [format %.4f [dict get $leak shift_high_mv]] [dict get $leak within_budget]
} -result {0.8500 1.0500 0}

test size-leakage-missing {tables without the high-end leakage fail} -body {
    set tables [leakage_tables]
    dict unset tables fact leak_nmos_long_a_um_high
    leymo::size::leakage [leakage_design 2] $tables
} -returnCodes error -result {size: kit table has no fact leak_nmos_long_a_um_high at ff_hot}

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

# Area of a stand-in: a 1200 um2 array, a 14 um plate with 1 um of pitch extra (225 um2), a 4 x 0.5 um
# NMOS of 5 fingers and a 1 x 3.5 um PMOS of 2 at (W + 1) (L + 1.5) each, 70 um2, times 2.5 (175 um2);
# 1600 um2 inside, so 40 um a side and rings of 2 um: 4 x 42 x 2 + 48 x 2 = 432 um2
proc area_elements {} {
    list [leymo::netlist::element MN1 nmos {d g s b} 4 0.5 5] [leymo::netlist::element MP1 pmos {d g s b} 1 3.5 2] \
        [leymo::netlist::element C1 mim {a b} 10 10 4]
}

test size-area-table {the area table of a stand-in head, by hand} -body {
    set area [leymo::size::area_table 1200 {14 14} [area_elements] 1.0 2.5 2.0]
    lmap part {array plates devices rings total} {format %.3f [dict get $area $part]}
} -result {1200.000 225.000 175.000 432.000 2032.000}

test size-area-table-mos {the same without a C3 plate} -body {
    # 1375 um2 inside: 4 x (37.081 + 2) x 2 + 96 = 408.648 um2
    set area [leymo::size::area_table 1200 {} [area_elements] 1.0 2.5 2.0]
    lmap part {plates rings total} {format %.3f [dict get $area $part]}
} -result {0.000 408.648 1783.648}

test size-area-kit {the sizing's area takes the SKY130 pitch extra 1.27 um, device factor 2.4 and ring 1.2 um} -body {
    set design $::default_design
    set side [lindex [dict get $design c3_plate] 0]
    set area [dict get $design area]
    set sum 0
    foreach element [concat [leymo::netlist::head_elements $design] [leymo::netlist::amp_elements $design]] {
        if {[dict get $element kind] ne "mim"} {
            set sum [expr {$sum + [dict get $element multiplier] * ([dict get $element width] + 1.0) * ([dict get $element length] + 1.5)}]
        }
    }
    set inner [expr {[dict get $area array] + [dict get $area plates] + [dict get $area devices]}]
    list [expr {abs([dict get $area plates] - ($side + 1.27) ** 2) < 1e-6}] \
        [expr {abs([dict get $area devices] - 2.4 * $sum) < 1e-6}] \
        [expr {abs([dict get $area rings] - (4.0 * (sqrt($inner) + 1.2) * 1.2 + 48 * 1.2)) < 1e-6}]
} -result {1 1 1}

test size-sg13g2-ktc-hand {the SG13G2 C3 against kT / C3 / g^2 at 125 C, worked out here} -body {
    set design [leymo::size::run sg13g2]
    set gain [dict get $design gain]
    # k T at 398.15 K is 5.4971e-21 J; the V3 noise budget is 0.7 * 0.5 mV * g
    set budget [expr {0.7 * 0.5e-3 * $gain}]
    set hand [expr {5.4971e-21 / ($budget * $budget) * 1e15}]
    expr {abs([dict get $design c3_ff] - $hand) / $hand < 0.002 ? "ok" : "C3 [dict get $design c3_ff] fF, hand $hand fF"}
} -result ok

# Predictions at ff_hot (125 C) of a stand-in design: Ron 1300 ohm um at the top of the span over
# S1a and S1b of 5.2 um, with 50 + 50 ohm of source and routing: 600 ohm on C1 + CpA = 150 fF, 90 ps,
# 1.7684 GHz. C3 a 10 um plate at 1.8 fF/um2 and 0.2 fF/um: 188 fF, or 8 MOS fingers of 5 x 2 um at
# 7.5 fF/um2: 600 fF. Noise sqrt(k 398.15 K / C3) / 0.5: 0.34199 mV and 0.19143 mV.
proc prediction_design {c3} {
    dict merge [dict create spec {source_ohm 50 routing_ohm 50} \
        limits {span_low -0.3 span_high 2.1 corners {{name ff_hot temp 125}}} \
        s1_width 5.2 c1_ff 100.0 cpa_ff 50.0 gain 0.5] $c3
}

test size-prediction-hand {bandwidth, C3 and sampled noise at ff_hot with a MIM plate, by hand} -body {
    set values [leymo::size::predict [prediction_design {c3_plate {10 10}}] [synthetic_tables] ff_hot]
    list [format %.4f [dict get $values bw_ghz]] [format %.1f [dict get $values c3_ff]] [format %.5f [dict get $values noise_mv]]
} -result {1.7684 188.0 0.34199}

test size-prediction-mos {the same with C3 a MOS capacitor, at that corner's density} -body {
    set values [leymo::size::predict [prediction_design {c3_mos {5 2 8}}] [synthetic_tables] ff_hot]
    list [format %.1f [dict get $values c3_ff]] [format %.5f [dict get $values noise_mv]]
} -result {600.0 0.19143}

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
    dict set design tables_boost_v [expr {[dict get $design spec boost_fraction] * [dict get $design vdd]}]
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
} -result {{gate_rise 1} {share_rise 1} {gap 1} {share_gate_stress 1} {share_settling 1} {tables_boost 1} {leakage 1}}

test size-budget-tables-boost {kit tables measured 0.5 mV from the spec's boost are met, 1.5 mV above or below are not} -body {
    set result {}
    foreach drive {1.5305 1.5315 1.5285} {
        set budget [lsearch -inline -index 0 [leymo::size::budgets [met_design [list tables_boost_v $drive]]] tables_boost]
        lappend result [lindex $budget 3]
    }
    lappend result [lrange [lsearch -inline -index 0 [leymo::size::budgets [met_design {tables_boost_v 1.476}]] tables_boost] 1 2]
} -result {1 0 0 {{1.476 V at tt} {1.530 V, 0.85 VDD}}}

test size-budget-rise-edge {a rise at its budget is met, half a picosecond over it is not} -body {
    set at [met_design {{clocked rises ss_cold track_high total_ps} 280 {clocked rises ss_cold share total_ps} 230}]
    set over [met_design {{clocked rises ss_cold track_high total_ps} 280.5 {clocked rises ss_cold share total_ps} 230.5}]
    list [lrange [budget_states $at] 0 1] [lrange [budget_states $over] 0 1] [lindex [leymo::size::budgets $over] 0]
} -result {{{gate_rise 1} {share_rise 1}} {{gate_rise 0} {share_rise 0}} {gate_rise {280 ps at ss_cold} {280 ps} 0}}

test size-budget-rise-slow-corner {the rise budgets hold the slow corner's rise, not a faster corner's} -body {
    budget_states [met_design {{clocked rises tt track_high total_ps} 900 {clocked rises tt share total_ps} 900}]
} -result {{gate_rise 1} {share_rise 1} {gap 1} {share_gate_stress 1} {share_settling 1} {tables_boost 1} {leakage 1}}

test size-budget-tables-boost {kit tables measured 0.5 mV from the spec's boost are met, 1.5 mV above or below are not} -body {
    set result {}
    foreach drive {1.5305 1.5315 1.5285} {
        set budget [lsearch -inline -index 0 [leymo::size::budgets [met_design [list tables_boost_v $drive]]] tables_boost]
        lappend result [lindex $budget 3]
    }
    lappend result [lrange [lsearch -inline -index 0 [leymo::size::budgets [met_design {tables_boost_v 1.476}]] tables_boost] 1 2]
} -result {1 0 0 {{1.476 V at tt} {1.530 V, 0.85 VDD}}}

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
} -result {{gate_rise 1} {share_rise 1} {gap 1} {share_gate_stress 1} {share_settling 0} {tables_boost 1} {leakage 0}}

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

test size-share-gate-measured-off {a measured GS that leaves S2a off in the window fails the share budget and names the switch} -body {
    # 1.9 V on the gate at tt: 1.9 - 1.12 - 0.749 = 0.031 V over the threshold at 1.12 V
    set design [synthetic_design {} {measured_gs_v 1.9}]
    list [dict get $design share_settled] [dict get $design share_tau_ns] [lindex [dict get $design share_off] 3] \
        [lindex [lsearch -inline -index 0 [leymo::size::budgets $design] share_settling] 1] \
        [string match "*a share switch is off at tt with the path at 1.120 V (7 tau NOT MET)*" [leymo::size::report $design]]
} -result {0 Inf {size: share switch off at tt with its node at 1.120 V: gate 1.900 V leaves 0.031 V over the 0.749 V threshold, 0.05 V needed, and there is no PMOS} {a switch off} 1}

# Share time constant of a stand-in path: threshold 0.5 V and boosted Ron 1000 ohm um at 1.0 V of drive
# everywhere, PMOS 2000 ohm um, gate at 3.0 V, window 1.0 V to 1.5 V. At the top of the window the
# NMOS have 1.0 V of overdrive: S2a 2 um at 0.3 um 1000 ohm, S2b and S4 each 2 um NMOS (500 ohm)
# beside 4 um PMOS (500 ohm), 250 ohm. 1500 ohm on 100 fF in series: 0.150 ns.
proc share_tables {{ron_tt 1000} {ron_ff 1000}} {
    set tables [dict create fact {} table {} edge {}]
    foreach {corner ron} [list tt $ron_tt ff_hot $ron_ff] {
        dict set tables fact boost_drive_v $corner 1.5
        dict set tables table vth_nmos_v $corner {0 0.5 1.8 0.5}
        dict set tables table ron_boost_ohm_um $corner [list -0.3 $ron 2.1 $ron]
        dict set tables table ron_pmos_ohm_um $corner {0 2000 1.8 2000}
    }
    return $tables
}
set share_gates {S2a {2 0 0.3} S2b {2 4 0.15} S4 {2 4 0.15}}

proc share_tau {tables corners gate} {
    lassign [leymo::size::share_time_constant $tables $corners $::share_gates 1.0 1.5 $gate 1.8 0.15 100.0] tau worst off
    if {$tau != Inf} {
        set tau [format %.4f $tau]
    }
    list $tau $worst $off
}

test size-share-tau-hand {the share time constant at the top of the window, by hand} -body {
    share_tau [share_tables] tt 3.0
} -result {0.1500 {tt 1.5} {}}

test size-share-tau-worst-corner {the worst corner in either order: 1200 ohm um at ff_hot gives 0.1745 ns, then at tt} -body {
    # 1200 ohm um: S2a 1200 ohm, S2b and S4 each 600 ohm beside 500 ohm, 3000 / 11 ohm: 1745.45 ohm
    list [share_tau [share_tables 1000 1200] {tt ff_hot} 3.0] [share_tau [share_tables 1200 1000] {tt ff_hot} 3.0]
} -result {{0.1745 {ff_hot 1.5} {}} {0.1745 {tt 1.5} {}}}

test size-share-tau-off {a gate at 1.98 V leaves S2a off from 1.45 V up: no time constant, the first such point named} -body {
    share_tau [share_tables] tt 1.98
} -result {Inf {tt 1.45} {S2a tt 1.45 {size: share switch off at tt with its node at 1.450 V: gate 1.980 V leaves 0.030 V over the 0.500 V threshold, 0.05 V needed, and there is no PMOS}}}

test size-share-tau-table-error {an error other than a switch that is off stops the share time constant} -body {
    set tables [share_tables]
    dict set tables table vth_nmos_v tt {0 0.5 1.4 0.5}
    share_tau $tables tt 3.0
} -returnCodes error -result {size: 1.450 V lies outside table vth_nmos_v at tt (0 V to 1.4 V)}

test size-share-settling-limit {share settles with 7 tau 0.5 ps inside the share phase, not 0.5 ps past it} -body {
    # GS fixed by measurement, so that the share phase moves only the budget
    set tau [dict get [synthetic_design {} {measured_gs_v 3.3}] share_tau_ns]
    lmap offset {0.5 -0.5} {
        set design [synthetic_design {} [list measured_gs_v 3.3 measured_share_ps [expr {7.0 * $tau * 1e3 + $offset}]]]
        list [expr {[dict get $design share_tau_ns] == $tau}] [dict get $design share_settled] \
            [lindex [lsearch -inline -index 0 [leymo::size::budgets $design] share_settling] 3]
    }
} -result {{1 1 1} {1 0 0}}

# Bootstrap sizes

test size-foldable-below {a width folded at or below a given width on the 5 nm grid, in fingers of 2.5 um at most} -body {
    # 12 um: five fingers of 2.4 um; 11.99 um: five of 2.395; 5 um: two of 2.5; 5.001 um: three of 1.665
    lmap width {12 11.99 5 5.001 0.42} {leymo::size::foldable_below sky130 $width}
} -result {12.0 11.975 5.0 4.995 0.42}

test size-foldable-whole {a whole-micron width folds as its decimal does} -body {
    # 12 um: five fingers of 2.4 um, not of 2 um
    lmap width {12 12.0 5 10} {leymo::size::foldable sky130 $width}
} -result {12.0 12.0 5.0 10.0}

proc widest_device {design key} {
    set widest 0
    dict for {name size} [dict get $design $key] {
        set widest [expr {max($widest, [lindex $size 0])}]
    }
    return $widest
}

test size-bootstrap-widest {no bootstrap device passes its widest: 12 um reached, 11.99 um held at 11.975 um, 5 um reached by both} -body {
    lmap widest {12 11.99 5} {
        set design [synthetic_design {} [list share_bootstrap_widest $widest bootstrap_widest $widest]]
        list [widest_device $design share_bootstrap] [widest_device $design bootstrap]
    }
} -result {{12.0 12.0} {11.975 11.975} {5.0 5.0}}

test size-bootstrap-widest-apart {the track and share bootstraps each keep to their own widest} -body {
    set design [synthetic_design {} {share_bootstrap_widest 8 bootstrap_widest 11.99}]
    list [widest_device $design share_bootstrap] [widest_device $design bootstrap]
} -result {8.0 11.975}

# C3 as a MOS capacitor

test size-moscap-fingers {fingers of 5 x 2 um at the least density, 7.4 fF/um2 at ss_cold: 10 for 740 fF, 11 for 740.5 fF} -body {
    set tables [synthetic_tables]
    list [leymo::size::mos_capacitor $capacitor_spec $tables {tt ff_hot ss_cold} 740] \
        [leymo::size::mos_capacitor $capacitor_spec $tables {tt ff_hot ss_cold} 740.5]
} -result {{5 2 10} {5 2 11}}

test size-moscap-swapped {the least density in the other order of the corners, 7.2 fF/um2 at tt} -body {
    set tables [synthetic_tables {{fact moscap_ff_um2 tt} 7.2 {fact moscap_ff_um2 ss_cold} 7.6}]
    list [leymo::size::mos_capacitor $capacitor_spec $tables {tt ff_hot ss_cold} 720] \
        [leymo::size::mos_capacitor $capacitor_spec $tables {tt ff_hot ss_cold} 720.5]
} -result {{5 2 10} {5 2 11}}

test size-moscap-missing {tables without the MOS capacitor density fail} -body {
    set tables [synthetic_tables]
    dict unset tables fact moscap_ff_um2
    leymo::size::mos_capacitor $capacitor_spec $tables {tt ff_hot ss_cold} 740
} -returnCodes error -result {size: kit table has no fact moscap_ff_um2 at tt}

test size-moscap-sizing {a C3 drawn as a MOS capacitor holds the sized C3 at the least density, with no plate} -body {
    # 74 fF a finger at ss_cold; each corner's C3 at its own density
    set design [synthetic_design {} {c3_moscap 1}]
    lassign [dict get $design c3_mos] width length fingers
    list $width $length [expr {$fingers * 74.0 >= [dict get $design c3_ff] && ($fingers - 1) * 74.0 < [dict get $design c3_ff]}] \
        [dict exists $design c3_plate] [dict get $design area plates] \
        [format %.1f [expr {[dict get $design predictions ff_hot c3_ff] - 75.0 * $fingers}]]
} -result {5 2 1 0 0 0.0}

# Tables that stop short of the span

test size-table-extreme {the greatest and least over a range, ends interpolated, in both orders} -body {
    set tables [dict create table {name {tt {-0.3 5 0.9 9 2.1 1}} other {tt {-0.3 1 0.9 -3 2.1 5}}}]
    list [leymo::size::table_extreme $tables name tt 0 2.1 max] [leymo::size::table_extreme $tables name tt 0.3 2.1 min] \
        [leymo::size::table_extreme $tables name tt -0.3 0.3 max] \
        [leymo::size::table_extreme $tables other tt 0 2.1 min] [leymo::size::table_extreme $tables other tt -0.3 0.3 max]
} -result {9 1 7.0 -3 1}

test size-table-extreme-outside {a span end just past either end of the table fails and names the table} -body {
    set tables [dict create table {name {tt {-0.3 5 0.9 9 2.1 1}}}]
    list [catch {leymo::size::table_extreme $tables name tt -0.301 2.1 max} message] $message \
        [catch {leymo::size::table_extreme $tables name tt -0.3 2.101 max} message] $message
} -result {1 {size: -0.301 V lies outside table name at tt (-0.3 V to 2.1 V)} 1 {size: 2.101 V lies outside table name at tt (-0.3 V to 2.1 V)}}

test size-table-short-of-span {a junction table that stops at 2.0 V fails the sizing with the span at 2.1 V} -body {
    synthetic_design {{table cj_nmos_ff_um ss_cold} {-0.3 1.3 0.9 1.1 2.0 0.9}}
} -returnCodes error -result {size: 2.100 V lies outside table cj_nmos_ff_um at ss_cold (-0.3 V to 2.0 V)}

test size-table-short-of-window {a threshold table that stops at 1.79 V fails the sizing with the window at 1.8 V} -body {
    synthetic_design {{table vth_nmos_v tt} {0 0.45 0.9 0.7 1.79 0.9}}
} -returnCodes error -result {size: 1.800 V lies outside table vth_nmos_v at tt (0 V to 1.79 V)}

cleanupTests
