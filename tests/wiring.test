# Wiring capacitance from an extracted netlist
source [file join [file dirname [file normalize [info script]]] common.tcl]

set head [file join $test_root tests cases wiring head.spice]

# Faulty netlists, each made from the hand-written one by one edit
set faulty [test_scratch wiring-cases]
proc case_edit {name from to} {
    set handle [open $::head]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "case_edit: '$from' not in $::head"
    }
    return [write_text [file join $::faulty $name.spice] [string map [list $from $to] $text]]
}

proc close_to {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

test wiring-capacitors {capacitors are read with their scale letters, pieces of a net merged, other lines skipped} -body {
    set capacitors [leymo::wiring::capacitors $head]
    # 2f, 0.005p, 3000a and 1.5e-15 in farad
    list [expr {[llength $capacitors] / 3}] [lrange $capacitors 0 1] [lrange $capacitors 3 4] [lrange $capacitors 12 13] \
        [close_to [lindex $capacitors 2] 2e-15] [close_to [lindex $capacitors 8] 5e-15] \
        [close_to [lindex $capacitors 11] 3e-15] [close_to [lindex $capacitors 23] 1.5e-15] [lrange $capacitors 66 67]
} -result {26 {g p} {g vss} {g g} 1 1 1 1 {t0 vss}}

test wiring-fields-hand {each field against a sum by hand} -body {
    # G: 10 + 5 + 3 to VSS and VIN; P, Q and H ride with it, and its own pieces do not count
    # P 50 and Q 1.5 without G, P or Q; H 1 + 2 (to TRK); GS 20, PS 30, QS 6, HS 2 without each other
    # TRK 40 + 2 (from H), SHR 25 + 5 and SHRB 20 + 5 from the coupling between them; SCLKD 11
    set fields [leymo::wiring::fields [leymo::wiring::capacitors $head]]
    dict map {field value} $fields {format %.2f $value}
} -result {routing_g_ff 18.00 routing_p_ff 50.00 routing_q_ff 1.50 routing_h_ff 3.00 routing_gs_ff 20.00 routing_ps_ff 30.00 routing_qs_ff 6.00 routing_hs_ff 2.00 routing_trk_ff 42.00 routing_trkb_ff 30.00 routing_shr_ff 30.00 routing_shrb_ff 25.00 routing_t0_ff 10.00 routing_s0_ff 12.00 routing_sclkb_ff 9.00 routing_sclkd_ff 11.00}

test wiring-coupling-both-sides {a coupling counts once on each side, whichever net is named first} -body {
    set one [leymo::wiring::fields [leymo::wiring::capacitors [case_edit forward "C19 SHR SHRB 5f" "C19 SHR SHRB 7f"]]]
    set two [leymo::wiring::fields [leymo::wiring::capacitors [case_edit backward "C19 SHR SHRB 5f" "C19 SHRB SHR 7f"]]]
    lmap fields [list $one $two] {list [format %.2f [dict get $fields routing_shr_ff]] [format %.2f [dict get $fields routing_shrb_ff]]}
} -result {{32.00 27.00} {32.00 27.00}}

test wiring-missing-file {a missing netlist fails and names it} -body {
    leymo::wiring::capacitors [file join $faulty absent.spice]
} -returnCodes error -match glob -result {wiring: cannot read *absent.spice}

test wiring-garbled-value {a capacitor value that is no number fails with its file and line} -body {
    leymo::wiring::capacitors [case_edit garbled "C14 PS VSS 30f" "C14 PS VSS 30x"]
} -returnCodes error -match glob -result {wiring: *garbled.spice:18: capacitor value '30x' is not a number}

test wiring-nan-value {a capacitor value of NaN fails like any other garbled value} -body {
    leymo::wiring::capacitors [case_edit nan "C14 PS VSS 30f" "C14 PS VSS NaN"]
} -returnCodes error -match glob -result {wiring: *nan.spice:18: capacitor value 'NaN' is not a number}

test wiring-infinite-value {a capacitor value that is not finite fails, with or without a scale letter} -body {
    set messages {}
    foreach {name value} {inf Inf overflow 1e400f} {
        catch {leymo::wiring::capacitors [case_edit $name "C14 PS VSS 30f" "C14 PS VSS $value"]} message
        lappend messages [regsub {^wiring: .*?:18: } $message {}]
    }
    set messages
} -result {{capacitor value 'Inf' is not a number} {capacitor value '1e400f' is not a number}}

test wiring-short-line {a capacitor without its value fails with its file and line} -body {
    leymo::wiring::capacitors [case_edit short "C15 QS VSS 6f" "C15 QS VSS"]
} -returnCodes error -match glob -result {wiring: *short.spice:19: a capacitor needs two nets and a value}

test wiring-missing-net {a netlist without a needed net fails and names the net and its field} -body {
    leymo::wiring::fields [leymo::wiring::capacitors [case_edit no_sclkb "C24 SCLKB VSS 9f" ""]]
} -returnCodes error -result {wiring: the extracted netlist has no net sclkb for routing_sclkb_ff}

test wiring-report-wells {the report takes the wells of Cb and Cs off the top plates} -body {
    set design [leymo::size::run sky130]
    set well [dict get $design spec well_ff_per_ff]
    set report [leymo::wiring::report sky130 $head]
    regexp -line {routing_p_ff\s+(\S+)} $report -> top
    regexp -line {routing_ps_ff\s+(\S+)} $report -> share_top
    regexp -line {routing_g_ff\s+(\S+)} $report -> gate
    list [expr {$well > 0}] [expr {$top == round(50 - $well * [dict get $design cb_ff])}] \
        [expr {$share_top == round(30 - $well * [dict get $design cs_ff])}] $gate
} -result {1 1 1 18}

test wiring-report-well-past-top {a top plate just below its well estimate fails and names its field, just above it reads} -body {
    set design [leymo::size::run sky130]
    set well [dict get $design spec well_ff_per_ff]
    set top [expr {$well * [dict get $design cb_ff]}]
    set share_top [expr {$well * [dict get $design cs_ff]}]
    set results {}
    foreach {name from plate} [list p "C6 P VSS 50f" $top ps "C14 PS VSS 30f" $share_top] {
        set under [case_edit ${name}_under $from [format "%s %.3ff" [lrange $from 0 2] [expr {$plate - 0.4}]]]
        set over [case_edit ${name}_over $from [format "%s %.3ff" [lrange $from 0 2] [expr {$plate + 0.4}]]]
        lappend results [catch {leymo::wiring::report sky130 $under} message] \
            [string match "wiring: routing_${name}_ff: the well of * fF exceeds the * fF extracted*" $message]
        lappend results [regexp -line "^    routing_${name}_ff\\s+(\\S+)$" [leymo::wiring::report sky130 $over] -> value] $value
    }
    set results
} -result {1 1 1 0 1 1 1 0}

test wiring-command {bin/leymo wiring prints the fields, and fails in one line on a missing netlist} -body {
    lassign [run_leymo wiring sky130 $head] status output
    lassign [run_leymo wiring sky130 [file join $faulty absent.spice]] missing_status missing
    list $status [regexp -line {^    routing_trk_ff\s+42$} $output] $missing_status [llength [split $missing \n]]
} -result {0 1 1 1}

cleanupTests
