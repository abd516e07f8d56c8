# Transfer bench on the extracted heads: the gain spread of eight samples at tt, at the bench's step and at half of it
source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [test_scratch transfer_step]
set seeds {1 2 3 4 5 6 7 8}

proc core_count {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# Runs the half-step samples side by side; returns {seed gain ...}
proc half_step_gains {kit samples} {
    set step [expr {$leymo::transfer::max_step_s / 2}]
    set vdd [leymo::kit::get $kit vdd]
    set gains {}
    set waiting $::seeds
    while {[llength $waiting]} {
        set running {}
        while {[llength $waiting] && [llength $running] < [core_count]} {
            set waiting [lassign $waiting seed]
            set folder [file join $samples tt_sample_$seed]
            set dir [file join $::scratch $kit $seed]
            file mkdir $dir
            set command [list env SIGNOFF_SEED=$seed tclsh [file join $::test_root bin leymo] bench transfer \
                --kit $kit --step $step --header [file join $folder header.spice] \
                --netlist [file join $folder cells.spice] --dir $dir --vdd $vdd]
            lappend running $seed [open |[list {*}$command 2>@1] r]
        }
        foreach {seed channel} $running {
            set log [write_text [file join $::scratch $kit $seed figures.log] [read $channel]]
            if {[catch {close $channel} message]} {
                error "$kit sample $seed at half the step: $message (see $log)"
            }
            lappend gains $seed [dict get [leymo::transfer::logged_figures $log] gain]
        }
    }
    return $gains
}

# sign-off extracts the head and runs the samples at the bench's own step; the same headers and
# cells then run again at half the step. signoff sim exits non-zero when a row is missed, so its
# status is not read; a sample that it did not run has no gain in its log, and that fails.
proc step_comparison {kit} {
    set config [file join signoff head_$kit.toml]
    set log [file join $::scratch sim_$kit.log]
    set runs [file join $::test_root build signoff head_$kit.sim.transfer]
    file delete -force $runs
    catch {exec sh -c {cd "$1" && signoff sim "$2" transfer --corner tt --samples "$3" > "$4" 2>&1} \
        sh $::test_root $config [llength $::seeds] $log}
    set samples [file join $runs spec transfer]
    set coarse {}
    foreach seed $::seeds {
        set sample [file join $samples tt_sample_$seed command.log]
        if {[catch {dict get [leymo::transfer::logged_figures $sample] gain} gain]} {
            error "signoff sim of $kit left no gain for sample $seed: $gain (see $log)"
        }
        lappend coarse $gain
    }
    set fine [dict values [half_step_gains $kit $samples]]
    set limit_pct [expr {100.0 * [dict get [leymo::spec::limits $kit] gain_mismatch] / 10}]
    set spread [leymo::transfer::step_spread $coarse $fine $limit_pct]
    set report [format "%s: sigma/mean %.3f%% at %g ps, %.3f%% at %g ps, change %.3f%% sample to sample (shift %.3f%%), limit %.3f%%" \
        $kit [dict get $spread coarse_pct] [expr {$leymo::transfer::max_step_s * 1e12}] [dict get $spread fine_pct] \
        [expr {$leymo::transfer::max_step_s * 0.5e12}] [dict get $spread change_pct] [dict get $spread shift_pct] $limit_pct]
    puts $report
    return [list [dict get $spread agrees] $report]
}

test transfer-step-no-signoff {without the signoff command the comparison fails, naming the sample it lacks} -setup {
    set saved_path $::env(PATH)
    set ::env(PATH) /usr/bin:/bin
} -body {
    step_comparison sg13g2
} -cleanup {
    set ::env(PATH) $saved_path
} -returnCodes error -match glob -result {signoff sim of sg13g2 left no gain for sample 1: transfer: cannot read transfer run *}

test transfer-step-sky130 {SKY130: the gain spread of eight samples at tt holds when the step halves} -body {
    lindex [step_comparison sky130] 0
} -result 1

test transfer-step-sg13g2 {SG13G2: the gain spread of eight samples at tt holds when the step halves} -body {
    lindex [step_comparison sg13g2] 0
} -result 1

cleanupTests
