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

test size-bandwidth-target {the predicted worst-corner bandwidth meets 1.3 times the limit} -body {
    set design [synthetic_design]
    set worst 1e9
    dict for {corner values} [dict get $design predictions] {
        set worst [expr {min($worst, [dict get $values bw_ghz])}]
    }
    expr {$worst >= 1.3 * 1.0 && $worst < 1.3 * 1.15}
} -result 1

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

cleanupTests
