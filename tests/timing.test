# Clocked timing: bootstrap loads, boost, rise and the phase generator
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Made-up tables at tt, round numbers near SKY130's; the boosted tables are taken at 0.85 VDD
proc made_tables {{edits {}}} {
    set tables [dict create \
        fact [dict create cgate_ff_um {tt 1.5} idsat_nmos_ua_um {tt 500} idsat_pmos_ua_um {tt 200} \
            boost_drive_v {tt 1.53}] \
        table [dict create \
            ron_pmos_ohm_um {tt {0 1e6 0.9 20000 1.8 2500}} \
            ron_boost_ohm_um {tt {-0.3 600 0.9 800 2.1 1100}} \
            vth_nmos_v {tt {0 0.5 0.9 0.7 1.8 0.9}} \
            isat_boost_ua_um {tt {-0.3 350 0.9 280 2.1 250}}]]
    foreach {path value} $edits {
        dict set tables {*}$path $value
    }
    return $tables
}

# Tables for a lift at a constant 100 uA/um: no triode limit, no drop across MBT, a flat threshold
proc flat_tables {{edits {}}} {
    return [made_tables [concat {
        {table isat_boost_ua_um tt} {-0.3 100 2.1 100}
        {table ron_boost_ohm_um tt} {-0.3 1e-6 2.1 1e-6}
        {table ron_pmos_ohm_um tt} {0 0 1.8 0}
        {table vth_nmos_v tt} {0 0.5 1.8 0.5}} $edits]]
}

proc unfolded {width} {
    return $width
}

proc close_to {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# Loads

test timing-loads-hand {each bootstrap node against a sum worked out by hand} -body {
    # gate 1.0 * 3 + 11 = 14; channel, MBP's gate included, 1.5 * (20 + 4 + 0.5 + 2) = 39.75
    # top 0.8 * (2 + 1) + 12 = 14.4, with the well 14.4 + 0.03 * 500 = 29.4
    # bottom 1.0 * (4 + 1.5 + 0.5 + 2.5) + 13 = 21.5; hold 1.5 * 5 + 1.0 * 3 + 0.8 * 1 + 14 = 25.3
    set devices [dict create charge_p 2 release 1 pull 3 top 5 input 4 hold 0.5 start 2.5 bottom 1.5]
    set wiring [dict create gate 11 top 12 bottom 13 hold 14 well 0.03]
    set nodes [leymo::timing::bootstrap_loads [made_tables] tt $devices 20 $wiring 1.0 0.8 500]
    lmap name {gate channel top_fixed top bottom hold well} {
        format %.2f [dict get $nodes $name]
    }
} -result {14.00 39.75 14.40 29.40 21.50 25.30 0.03}

test timing-loads-missing-fact {tables without the gate capacitance fail and name it} -body {
    set tables [made_tables]
    dict unset tables fact cgate_ff_um
    leymo::timing::bootstrap_loads $tables tt {} 20 {} 1.0 0.8 500
} -returnCodes error -result {timing: kit table has no fact cgate_ff_um at tt}

# Boost by charge sharing

set loads [dict create top 10 top_fixed 10 gate 20 channel 30 well 0]

test timing-boost-hand {gate minus reference against the charge-sharing formula} -body {
    # (1.8 * (100 + 10) - 1.0 * (10 + 20)) / (100 + 10 + 20 + 30) = 168 / 160 = 1.05 V
    close_to [leymo::timing::boost_level 1.8 1.0 100 $loads] 1.05
} -result 1

test timing-capacitor-hand {least capacitor for 0.8 VDD against a hand calculation} -body {
    # need 1.0 * 30 + 1.44 * 60 - 1.8 * 10 = 98.4, share 1.8 * 0.2 = 0.36: 273.33 fF
    # with a well of 0.05 fF per fF the share is 0.36 - 0.05 * (1.0 + 1.44 - 1.8) = 0.328: 300 fF
    list [format %.2f [leymo::timing::capacitor_for 1.8 1.0 0.8 $loads]] \
        [format %.2f [leymo::timing::capacitor_for 1.8 1.0 0.8 [dict replace $loads well 0.05]]]
} -result {273.33 300.00}

test timing-boost-precharged {a precharge short of VDD lowers the boost and raises the capacitor} -body {
    # boost (1.7 * 110 - 1.0 * 30) / 160 = 0.98125 V; capacitor need 1.0 * 30 + 1.44 * 60 - 1.7 * 10 = 99.4,
    # share 1.7 - 1.44 = 0.26: 382.31 fF
    # a level at 0.8 VDD leaves no share; 10 mV above it, need 101.9 over 0.01: 10190 fF
    set precharged [dict replace $loads level 1.7]
    list [close_to [leymo::timing::boost_level 1.8 1.0 100 $precharged] 0.98125] \
        [format %.2f [leymo::timing::capacitor_for 1.8 1.0 0.8 $precharged]] \
        [leymo::timing::capacitor_for 1.8 1.0 0.8 [dict replace $loads level 1.44]] \
        [format %.0f [leymo::timing::capacitor_for 1.8 1.0 0.8 [dict replace $loads level 1.45]]]
} -result {1 382.31 Inf 10190}

test timing-capacitor-round-trip {the capacitor found for a fraction boosts to that fraction, its well included} -body {
    set results {}
    foreach {reference fraction well} {1.0 0.8 0 2.1 0.82 0.028 -0.3 0.7 0.05} {
        set given [dict replace $loads well $well]
        set capacitor [leymo::timing::capacitor_for 1.8 $reference $fraction $given]
        dict set given top [expr {10 + $well * $capacitor}]
        lappend results [close_to [expr {[leymo::timing::boost_level 1.8 $reference $capacitor $given] / 1.8}] $fraction 1e-9]
    }
    set results
} -result {1 1 1}

test timing-capacitor-heavy-well {a well just too heavy for any capacitor gives Inf, just lighter a finite one} -body {
    # the share 0.36 - well * 0.64 reaches zero at a well of 0.5625
    set heavy [leymo::timing::capacitor_for 1.8 1.0 0.8 [dict replace $loads well 0.57]]
    set light [leymo::timing::capacitor_for 1.8 1.0 0.8 [dict replace $loads well 0.55]]
    list $heavy [format %.0f $light]
} -result {Inf 12300}

# Rise of the boosted gate

set widths [dict create start 2 top 5 input 2]
set flat_loads [dict create gate 0 top 0 channel 30 bottom 35 hold 50]

test timing-rise-start-top {MBH2 and MBT steps from C * VDD/2 / (Idsat * W) and half the step before} -body {
    # start: 50 fF * 0.9 V / (500 uA/um * 2 um) = 45 ps, plus half the 20 ps edge: 55 ps
    # top: (20 + 30) fF * 0.9 V / (200 uA/um * 5 um) = 45 ps, plus half the start: 72.5 ps
    # boost: (1.8 * 310 - 1.0 * 30) / 360 = 1.4667 V
    set rise [leymo::timing::gate_rise [made_tables] tt 1.8 1.0 0.5 300 $widths \
        [dict create gate 20 channel 30 top 10 bottom 35 hold 50] 20]
    list [close_to [dict get $rise start_ps] 55.0] [close_to [dict get $rise top_ps] 72.5] \
        [close_to [dict get $rise boost_v] 1.466667 1e-5]
} -result {1 1 1}

test timing-rise-lift-hand {a lift at constant current against C * dV / I} -body {
    # boost 1.8 * 170 / 200 = 1.53 V, the drive that the made-up tables record, so the current
    # stays 100 uA/um * 2 um
    # the bottom plate rises to 1.63 - (1.53 - 0.9) = 1.0 V
    # stack 35 + 15 * 170 / 185 = 48.784 fF; 48.784 fF * 1.0 V / 200 uA = 243.92 ps
    set rise [leymo::timing::gate_rise [flat_tables] tt 1.8 1.63 0.5 170 $widths $flat_loads 20]
    list [close_to [dict get $rise lift_ps] 243.919 1e-5] [close_to [dict get $rise total_ps] [expr {55 + 54.5 + 243.919}] 1e-5]
} -result {1 1}

test timing-rise-table-drive {with the boost at the drive that the tables record, the lift runs at the table's current} -body {
    # C is chosen so that 1.8 * C / (C + 30) equals the recorded drive, and the reference so that
    # the bottom plate rises 1.0 V; two drives, neither at 0.85 VDD
    set results {}
    foreach table_drive {1.476 1.6} {
        set capacitor [expr {30.0 * $table_drive / (1.8 - $table_drive)}]
        set reference [expr {1.0 + $table_drive - 0.9}]
        set stack [expr {35 + 15 * $capacitor / ($capacitor + 15)}]
        set rise [leymo::timing::gate_rise [flat_tables [list {fact boost_drive_v tt} $table_drive]] tt 1.8 $reference 0.5 \
            $capacitor $widths $flat_loads 20]
        set hand [expr {$stack * 1e-15 * 1.0 / 200e-6 * 1e12}]
        lappend results [expr {abs([dict get $rise lift_ps] - $hand) < 1e-3 * $hand ? "ok" \
            : "lift [dict get $rise lift_ps] ps, table's current $hand ps at $table_drive V"}]
    }
    set results
} -result {ok ok}

test timing-rise-missing-drive {tables without the gate drive of the boosted tables fail and name it} -body {
    set tables [flat_tables]
    dict unset tables fact boost_drive_v
    leymo::timing::gate_rise $tables tt 1.8 1.63 0.5 170 $widths $flat_loads 20
} -returnCodes error -result {timing: kit table has no fact boost_drive_v at tt}

test timing-rise-slower-drops {a drop across MBT and a triode limit each slow the lift} -body {
    set flat [dict get [leymo::timing::gate_rise [flat_tables] tt 1.8 1.63 0.5 170 $widths $flat_loads 20] lift_ps]
    set drop [dict get [leymo::timing::gate_rise [flat_tables {{table ron_pmos_ohm_um tt} {0 5000 1.8 5000}}] \
        tt 1.8 1.63 0.5 170 $widths $flat_loads 20] lift_ps]
    set triode [dict get [leymo::timing::gate_rise [flat_tables {{table ron_boost_ohm_um tt} {-0.3 20000 2.1 20000}}] \
        tt 1.8 1.63 0.5 170 $widths $flat_loads 20] lift_ps]
    list [expr {$drop > 1.05 * $flat}] [expr {$triode > 1.05 * $flat}]
} -result {1 1}

test timing-rise-drive-past-boost {a drive just above the boost gives an infinite rise, just below a finite one} -body {
    set above [leymo::timing::gate_rise [flat_tables] tt 1.8 1.63 0.851 170 $widths $flat_loads 20]
    set below [leymo::timing::gate_rise [flat_tables] tt 1.8 1.63 0.849 170 $widths $flat_loads 20]
    # below: the plate rises to 1.63 - (1.53 - 1.5282) = 1.6282 V, 48.784 fF * 1.6282 V / 200 uA = 397.15 ps
    list [dict get $above lift_ps] [dict get $above total_ps] [close_to [dict get $below lift_ps] 397.149 1e-5]
} -result {Inf Inf 1}

test timing-rise-negative-reference {a reference below the boost's margin needs no lift} -body {
    # the lift ends at the reference less 0.63 V: nothing left at -0.3 V and at 0.63 V, 10 mV at 0.64 V
    set results {}
    foreach reference {-0.3 0.63 0.64} {
        set rise [leymo::timing::gate_rise [flat_tables] tt 1.8 $reference 0.5 170 $widths $flat_loads 20]
        lappend results [format %.2f [dict get $rise lift_ps]] [format %.2f [dict get $rise total_ps]]
    }
    set results
} -result {0.00 109.50 0.00 109.50 2.44 111.94}

test timing-rise-missing-table {tables without the boosted saturation current fail and name it} -body {
    set tables [flat_tables]
    dict unset tables table isat_boost_ua_um
    leymo::timing::gate_rise $tables tt 1.8 1.63 0.5 170 $widths $flat_loads 20
} -returnCodes error -result {timing: kit table has no table isat_boost_ua_um at tt}

# Bootstrap search

set routing [dict create gate 20 top 15 bottom 20 hold 5 well 0.028]
set cost_model [dict create per_um 1.65 per_ff 0.25 fold unfolded guard 0 window_ps 600]

# Every candidate of the 13 by 13 grid of MBT and MBI widths from 1 um to 8 um, for a budget
proc candidates {budget} {
    set step [expr {pow(8.0, 1.0 / 12)}]
    set result {}
    for {set i 0} {$i < 13} {incr i} {
        for {set j 0} {$j < 13} {incr j} {
            set given [dict create top [expr {pow($step, $i)}] input [expr {pow($step, $j)}]]
            lappend result [leymo::timing::complete_bootstrap [made_tables] tt 1.8 2.1 0.8 0.82 0 $budget 20 \
                $::routing 1.0 0.01 1.0 1.2 300 1 0 $given $::cost_model 8]
        }
    }
    return $result
}

proc fastest {candidates} {
    set best ""
    foreach candidate $candidates {
        if {$best eq "" || [dict get $candidate rise total_ps] < [dict get $best rise total_ps]} {
            set best $candidate
        }
    }
    return $best
}

proc cheapest {candidates limit} {
    set best ""
    foreach candidate $candidates {
        if {[dict get $candidate rise total_ps] <= $limit && ($best eq "" || [dict get $candidate cost] < [dict get $best cost])} {
            set best $candidate
        }
    }
    return $best
}

proc search {budget} {
    leymo::timing::size_bootstrap [made_tables] tt 1.8 2.1 0.8 0.82 0 $budget 20 $::routing 1.0 0.01 1.0 1.2 \
        300 1 0 $::cost_model 8
}

# MBH2 stays at 1 um for budgets from 300 ps, so the candidates do not move between the budgets below
set fastest_ps [dict get [fastest [candidates 300]] rise total_ps]

test timing-search-budget-above {a budget just above the fastest rise takes the cheapest candidate that meets it} -body {
    set budget [expr {$fastest_ps + 0.5}]
    set found [search $budget]
    set expected [cheapest [candidates $budget] $budget]
    list [dict get $found meets] [expr {[dict get $found widths] eq [dict get $expected widths]}] \
        [expr {[dict get $found rise total_ps] <= $budget}] [close_to [dict get [fastest [candidates $budget]] rise total_ps] $fastest_ps]
} -result {1 1 1 1}

test timing-search-budget-below {a budget just below the fastest rise takes the knee, the cheapest within 5% of it} -body {
    set budget [expr {$fastest_ps - 0.5}]
    set found [search $budget]
    set candidates [candidates $budget]
    set expected [cheapest $candidates [expr {1.05 * $fastest_ps}]]
    list [dict get $found meets] [expr {[dict get $found widths] eq [dict get $expected widths]}] \
        [expr {[dict get $found cost] < [dict get [fastest $candidates] cost]}] \
        [close_to [dict get [fastest $candidates] rise total_ps] $fastest_ps]
} -result {0 1 1 1}

test timing-search-budget-loose {a loose budget takes the cheapest of the many candidates that meet it} -body {
    set found [search 600]
    set expected [cheapest [candidates 600] 600]
    list [dict get $found meets] [expr {[dict get $found widths] eq [dict get $expected widths]}] \
        [expr {[dict get $found rise total_ps] <= 600 && [dict get $found rise total_ps] > 500}]
} -result {1 1 1}

test timing-complete-ratios {MBH2 takes its share of the budget, the pull-down pair and MBHP follow the turn-off ratio} -body {
    # 8 um MBT at a turn-off ratio of 1: pull-down 2 * 8 * 200 / 500 = 6.4 um, MBHP 1 * 1 * 500 / 200 = 2.5 um,
    # above the 22.8 fF * 0.9 V / (200 uA/um * 75 ps) = 1.37 um that lifts the hold node in half the budget
    # with no edge MBH2 pulls the hold node half way in 15% of the 150 ps budget, 22.5 ps
    set candidate [leymo::timing::complete_bootstrap [made_tables] tt 1.8 2.1 0.8 0.82 0 150 20 $routing 1.0 0.01 \
        1.0 1.2 300 1 0 {top 8 input 4} $cost_model 8]
    set devices [dict get $candidate widths]
    list [format %.2f [dict get $devices pull]] [format %.2f [dict get $devices release]] \
        [expr {[dict get $devices start] > 1.0}] [format %.2f [dict get $candidate rise start_ps]]
} -result {6.40 2.50 1 22.50}

test timing-complete-kick-limit {MBH2 and MBHP stop at the widest that the kick allows, under it they keep their widths} -body {
    # unheld, MBHP comes to 2.5 um and MBH2 to 1.83 um, or to about 1.75 um beside an MBHP held near that
    set results {}
    foreach widest {1.74 1.76 2.49 2.51} {
        set candidate [leymo::timing::complete_bootstrap [made_tables] tt 1.8 2.1 0.8 0.82 0 150 20 $routing 1.0 0.01 \
            1.0 1.2 300 1 0 {top 8 input 4} [dict replace $cost_model start_widest $widest] 8]
        set devices [dict get $candidate widths]
        lappend results [expr {abs([dict get $devices start] - $widest) < 1e-9}] [format %.2f [dict get $devices release]]
    }
    set results
} -result {1 1.74 0 1.76 0 2.49 0 2.50}

# Phase generator

set sizes [dict create PI {2 4} PD {1 2} PNT {4 2} PNS {4 2} PT1 {3 6} PT2 {3 6} PS1 {3 6} PS2 {2 4}]

test timing-phase-delays-hand {an inverter and a NAND stage against a hand calculation} -body {
    # PI: 40 fF * 0.9 V = 36 fC, fall 36 / (500 * 2) = 36 ps, rise 36 / (200 * 4) = 45 ps, mean 40.5 ps,
    # plus half the 20 ps edge: 50.5 ps
    # PS2 alone: 18 fC, 18 ps and 22.5 ps, mean 20.25 ps
    # PNT: 27 fC, its stacked 4 um pair pulls down as 2 um: 27 ps and 67.5 ps, mean 47.25 ps,
    # plus half of PS2: 57.375 ps
    set driven [dict create PI 40 PD 10 PNT 30 PNS 10 PT1 10 PT2 10 PS1 10 PS2 20]
    set delays [leymo::timing::phase_delays [made_tables] tt 1.8 $sizes $driven 20]
    list [format %.3f [dict get $delays PI]] [format %.3f [dict get $delays PNT]]
} -result {50.500 57.375}

test timing-phase-capacitance-hand {the load of PI, PT2, the NAND PNT and PD on SCLKD against a hand sum} -body {
    # PI: SCLKB 10 + PNS 1.5 * 6 + PD 1.5 * 3 + own drains 1.0 * 2 + 0.8 * 4 = 28.7 fF
    # PT2: TRKB 40 + PNS 9 + own drains 1.0 * 3 + 0.8 * 6 = 56.8 fF
    # PNT: T0 14 + PT1 1.5 * 9 + one NMOS and two PMOS drains 1.0 * 4 + 2 * 0.8 * 2 = 34.7 fF
    # PD: SCLKD 12 + PNT 1.5 * 6 + own drains 1.0 * 1 + 0.8 * 2 = 23.6 fF
    set nets [dict create SCLKB 10 SCLKD 12 T0 14 S0 16 TRK 30 TRKB 40 SHR 50 SHRB 60]
    set driven [leymo::timing::phase_capacitance [made_tables] tt $sizes $nets 1.0 0.8]
    lmap name {PI PT2 PNT PD} {format %.2f [dict get $driven $name]}
} -result {28.70 56.80 34.70 23.60}

test timing-phase-effort {each stage drives its load with the stage effort, the NANDs with their logical effort} -body {
    set nets [dict create SCLKB 40 SCLKD 40 T0 30 S0 30 TRK 400 TRKB 300 SHR 350 SHRB 250]
    set stages [leymo::timing::size_phases [made_tables] tt 0.5 1.0 $nets 4 0.42 unfolded]
    set input [dict map {name size} $stages {expr {1.5 * ([lindex $size 0] + [lindex $size 1])}}]
    # PMOS twice the NMOS: a NAND's logical effort is (2 + 2) / (1 + 2) = 4/3
    set checks {}
    foreach {name load logical} [list PI [expr {40 + [dict get $input PNS] + [dict get $input PD]}] 1.0 \
            PT1 [expr {400 + [dict get $input PT2]}] 1.0 \
            PS2 [expr {250 + [dict get $input PNT]}] 1.0 \
            PNT [expr {30 + [dict get $input PT1]}] [expr {4.0 / 3}]] {
        lappend checks [close_to [expr {4.0 * [dict get $input $name]}] [expr {$logical * $load}] 1e-3]
    }
    lappend checks [close_to [lindex [dict get $stages PT1] 1] [expr {2.0 * [lindex [dict get $stages PT1] 0]}]]
    set checks
} -result {1 1 1 1 1}

test timing-phase-effort-least {stages with little load keep the given least widths} -body {
    set nets [dict create SCLKB 0 SCLKD 0 T0 0 S0 0 TRK 0 TRKB 0 SHR 0 SHRB 0]
    set stages [leymo::timing::size_phases [made_tables] tt 0.5 1.0 $nets 4 0.42 unfolded]
    list [dict get $stages PI] [dict get $stages PNT]
} -result {{0.5 1.0} {0.5 0.5}}

# Phases from the stage delays: each stage delay a different power of two, so that any stage
# counted in the wrong sum shows

test timing-phases-hand {track, share and both gaps from the edges of SCLK} -body {
    # TRK rises after PI PNS PS1 PS2 PNT PT1 and falls half a period later after PI PD PNT PT1;
    # SHR rises after the fall of TRK and PT2 PNS PS1, and falls after PI PNS PS1
    # track 1000 + 1 + 2 - (1 + 8 + 64 + 128) = 802, share 1000 + 1 - (1 + 2 + 4 + 16 + 32) = 946
    # gaps 32 + 8 + 64 = 104 and 128 + 4 + 16 = 148
    leymo::timing::phases 1000 [dict create PI 1 PD 2 PNT 4 PNS 8 PT1 16 PT2 32 PS1 64 PS2 128]
} -result {track_ps 802 share_ps 946 gap_track_share_ps 104 gap_share_track_ps 148}

test timing-phases-reversed {the same with the delays in the other order} -body {
    # track 1000 + 128 + 64 - (128 + 16 + 2 + 1) = 1045, share 1000 + 128 - (128 + 64 + 32 + 8 + 4) = 892
    # gaps 4 + 16 + 2 = 22 and 1 + 32 + 8 = 41
    leymo::timing::phases 1000 [dict create PI 128 PD 64 PNT 32 PNS 16 PT1 8 PT2 4 PS1 2 PS2 1]
} -result {track_ps 1045 share_ps 892 gap_track_share_ps 22 gap_share_track_ps 41}

test timing-phases-missing-stage {delays without a stage fail} -body {
    leymo::timing::phases 1000 [dict create PI 1 PD 2 PNT 4 PNS 8 PT1 16 PT2 32 PS1 64]
} -returnCodes error -match glob -result {*PS2*}

cleanupTests
