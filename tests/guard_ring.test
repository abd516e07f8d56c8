# Guard-ring layout check (lib/leymo/guard_ring.py)

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
} else {
    set python /opt/eda/bin/python
}
set checker [file join $root lib leymo guard_ring.py]
set generator [file join $root tests cases guard_ring make_cases.py]
set cases [file join $root build tests guard_ring]
set real [file join $root build sky130 sampling_head.gds]

file mkdir $cases
exec $python $generator cases $cases

# Exit code and output of one run
proc run_check {args} {
    global python checker
    set status [catch {exec $python $checker {*}$args 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return -code error $output
    }
    return [list [lindex $code 2] $output]
}

# Exit code, then each check as "NAME pass|FAIL", then the verdict
proc summary {result} {
    lassign $result code output
    set lines [list $code]
    foreach line [split $output \n] {
        if {[regexp {^guard_ring: (\w+ (?:closed|on \w+)) FAIL:} $line -> name]} {
            lappend lines "$name FAIL"
        } elseif {[regexp {^guard_ring: (\w+ (?:closed|on \w+)).* pass$} $line -> name]} {
            lappend lines "$name pass"
        } elseif {[regexp {^guard_ring: (PASS|FAIL)$} $line -> verdict]} {
            lappend lines $verdict
        }
    }
    return $lines
}

proc check_case {name args} {
    global cases
    summary [run_check --kit sky130 --gds [file join $cases $name.gds] --cell sampling_head {*}$args]
}

proc require_real {} {
    global real
    if {![file exists $real]} {
        error "missing $real, the Makefile builds it before the tests"
    }
}

set all_pass {0 {p_ring closed pass} {p_ring on VSS pass} {n_ring closed pass} {n_ring on VDD pass} PASS}

# Passing layouts

test guard_ring-good {NMOS in an N-well ring, all inside a P+ ring on VSS} -body {
    check_case good
} -result $all_pass

test guard_ring-p_abut {P+ ring sides that only abut still close} -body {
    check_case p_abut
} -result $all_pass

test guard_ring-mim_inside {MIM plate 5 nm inside the P+ ring} -body {
    check_case mim_inside_5nm
} -result $all_pass

test guard_ring-inner_first {inner P+ loop drawn before the outer one} -body {
    check_case inner_loop_first
} -result $all_pass

test guard_ring-inner_last {inner P+ loop drawn after the outer one} -body {
    check_case inner_loop_last
} -result $all_pass

# P+ ring closure

test guard_ring-p_gap {1 um gap in the P+ ring} -body {
    check_case p_gap
} -result {1 {p_ring closed FAIL} {p_ring on VSS FAIL} {n_ring closed pass} {n_ring on VDD pass} FAIL}

test guard_ring-p_gap_5nm {5 nm gap in the P+ ring} -body {
    check_case p_gap_5nm
} -result {1 {p_ring closed FAIL} {p_ring on VSS FAIL} {n_ring closed pass} {n_ring on VDD pass} FAIL}

test guard_ring-device_outside {NMOS outside the P+ ring} -body {
    check_case device_outside
} -result {1 {p_ring closed FAIL} {p_ring on VSS FAIL} {n_ring closed pass} {n_ring on VDD pass} FAIL}

test guard_ring-mim_outside {MIM plate outside the P+ ring} -body {
    check_case mim_outside
} -result {1 {p_ring closed FAIL} {p_ring on VSS FAIL} {n_ring closed pass} {n_ring on VDD pass} FAIL}

test guard_ring-mim_over {MIM plate 5 nm over the P+ ring} -body {
    check_case mim_over_5nm
} -result {1 {p_ring closed FAIL} {p_ring on VSS FAIL} {n_ring closed pass} {n_ring on VDD pass} FAIL}

# P+ ring net

test guard_ring-p_on_vdd {P+ ring contacted to a net labelled VDD} -body {
    check_case p_on_vdd
} -result {1 {p_ring closed pass} {p_ring on VSS FAIL} {n_ring closed pass} {n_ring on VDD pass} FAIL}

test guard_ring-p_no_contact {P+ ring without contacts} -body {
    check_case p_no_contact
} -result {1 {p_ring closed pass} {p_ring on VSS FAIL} {n_ring closed pass} {n_ring on VDD pass} FAIL}

test guard_ring-p_unlabelled {P+ ring on a net without a label} -body {
    check_case p_unlabelled
} -result {1 {p_ring closed pass} {p_ring on VSS FAIL} {n_ring closed pass} {n_ring on VDD pass} FAIL}

test guard_ring-p_shorted {P+ ring on a net labelled both VSS and VDD} -body {
    check_case p_shorted_vdd
} -result {1 {p_ring closed pass} {p_ring on VSS FAIL} {n_ring closed pass} {n_ring on VDD pass} FAIL}

# N-well ring

test guard_ring-n_gap {gap in the N-well ring} -body {
    check_case n_gap
} -result {1 {p_ring closed pass} {p_ring on VSS pass} {n_ring closed FAIL} {n_ring on VDD FAIL} FAIL}

test guard_ring-s1a_outside {S1a outside the N-well ring} -body {
    check_case s1a_outside
} -result {1 {p_ring closed pass} {p_ring on VSS pass} {n_ring closed FAIL} {n_ring on VDD FAIL} FAIL}

test guard_ring-s1a_finger {one S1a finger outside the N-well ring} -body {
    check_case s1a_finger_outside
} -result {1 {p_ring closed pass} {p_ring on VSS pass} {n_ring closed FAIL} {n_ring on VDD FAIL} FAIL}

test guard_ring-n_on_vss {N-well ring on VSS} -body {
    check_case n_on_vss
} -result {1 {p_ring closed pass} {p_ring on VSS pass} {n_ring closed pass} {n_ring on VDD FAIL} FAIL}

test guard_ring-n_no_contact {N-well ring without contacts} -body {
    check_case n_no_contact
} -result {1 {p_ring closed pass} {p_ring on VSS pass} {n_ring closed pass} {n_ring on VDD FAIL} FAIL}

# Cannot run

test guard_ring-missing_gds {missing layout file} -body {
    run_check --kit sky130 --gds [file join $cases no_such_file.gds] --cell sampling_head
} -match glob -result {2 *cannot run: no layout file*}

test guard_ring-garbled_gds {garbled layout file} -body {
    check_case garbled
} -result 2

test guard_ring-missing_cell {missing cell} -body {
    run_check --kit sky130 --gds [file join $cases good.gds] --cell no_such_cell
} -match glob -result {2 *cannot run: no cell no_such_cell*}

test guard_ring-nokit {unknown kit} -body {
    run_check --kit nokit --gds [file join $cases good.gds] --cell sampling_head
} -match glob -result {2 *cannot run: unknown kit nokit*}

test guard_ring-no_vss {no VSS label} -body {
    run_check --kit sky130 --gds [file join $cases no_vss.gds] --cell sampling_head
} -match glob -result {2 *cannot run: no label VSS*}

test guard_ring-no_s1a {no NMOS between VIN and M} -body {
    run_check --kit sky130 --gds [file join $cases no_s1a.gds] --cell sampling_head
} -match glob -result {2 *cannot run: no S1a*}

# Generated heads of both kits

foreach kit {sky130 sg13g2} {
    set real [file join $root build $kit sampling_head.gds]
    set suffix [expr {$kit eq "sky130" ? "" : "-$kit"}]

    test guard_ring-real$suffix "generated $kit head passes" -body {
        require_real
        summary [run_check --kit $kit --gds $real --cell sampling_head]
    } -result $all_pass

    test guard_ring-real-cut$suffix "generated $kit head with a 2 um slice cut from the P+ ring" -body {
        require_real
        set copy [file join $cases real_cut_$kit.gds]
        exec $python $generator cut $real $copy sampling_head $kit
        set result [summary [run_check --kit $kit --gds $copy --cell sampling_head]]
        list [lindex $result 0] [lsearch -inline $result {p_ring closed *}] [lindex $result end]
    } -result {1 {p_ring closed FAIL} FAIL}

    test guard_ring-real-relabel$suffix "generated $kit head with its VSS net renamed" -body {
        require_real
        set copy [file join $cases real_relabel_$kit.gds]
        exec $python $generator relabel $real $copy sampling_head $kit
        set result [summary [run_check --kit $kit --gds $copy --cell sampling_head]]
        list [lindex $result 0] [lsearch -inline $result {p_ring on *}] [lindex $result end]
    } -result {1 {p_ring on VSS FAIL} FAIL}

    test guard_ring-real-missing$suffix "a missing $kit head GDS cannot be checked" -body {
        lindex [run_check --kit $kit --gds [file join $cases absent_$kit.gds] --cell sampling_head] 0
    } -result 2
}

cleanupTests
