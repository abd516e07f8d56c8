# Clocked requirements on the track runs (lib/leymo/clocked.tcl)
source [file join [file dirname [file normalize [info script]]] common.tcl]

set met [file join $test_root tests cases clocked met]
set scratch [test_scratch clocked]
set no_rows [write_text [file join $scratch no_rows.pending] "leymo:miss:*  a listed miss\n"]

# Copy of the met runs, to be edited by one test
proc runs_copy {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy $::met $folder
    return $folder
}

proc log_path {runs kit corner} {
    file join $runs head_$kit spec track $corner command.log
}

proc read_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split [string trimright $text \n] \n]
}

# Sets each named figure of one command.log; an empty value drops its line
proc set_figures {runs kit corner changes} {
    set path [log_path $runs $kit $corner]
    set lines [read_lines $path]
    foreach {name value} $changes {
        set index [lsearch -regexp $lines "^$name = "]
        if {$index < 0} {
            error "set_figures: no $name in $path"
        }
        if {$value eq ""} {
            set lines [lreplace $lines $index $index]
        } else {
            lset lines $index "$name = $value"
        }
    }
    write_text $path [join $lines \n]\n
}

# Replaces the line of one figure with any text
proc replace_line {runs kit corner name text} {
    set path [log_path $runs $kit $corner]
    set lines [read_lines $path]
    set index [lsearch -regexp $lines "^$name = "]
    if {$index < 0} {
        error "replace_line: no $name in $path"
    }
    lset lines $index $text
    write_text $path [join $lines \n]\n
}

# Drops every line whose name matches the pattern
proc drop_lines {runs kit corner pattern} {
    set path [log_path $runs $kit $corner]
    set lines [lsearch -all -inline -not -regexp [read_lines $path] $pattern]
    write_text $path [join $lines \n]\n
}

proc add_lines {runs kit corner lines} {
    set path [log_path $runs $kit $corner]
    write_text $path [join [concat [read_lines $path] $lines] \n]\n
}

proc pending_file {name text} {
    write_text [file join $::scratch $name.pending] $text
}

proc check {runs args} {
    leymo::clocked::run --runs $runs --pending $::no_rows {*}$args
}

# Corner, level, printed figure and result of one row
proc row {result kit requirement} {
    foreach row [dict get $result rows] {
        if {[dict get $row kit] eq $kit && [dict get $row requirement] eq $requirement} {
            return [list [dict get $row corner] [dict get $row level] [dict get $row text] [dict get $row result]]
        }
    }
    error "no row $kit $requirement"
}

proc last_line {output} {
    lindex [split $output \n] end
}

# Met runs

test clocked-met {every requirement met on both kits, table and closing line} -body {
    lassign [run_leymo check-clocked --runs [runs_copy met] --pending $no_rows] status output
    puts $output
    set lines [split $output \n]
    list $status [llength $lines] [lindex $lines 0] \
        [expr {"| sky130 | track_error | ss_cold | 7 (2.1 V) | track_error_pct_7 = 0.419 | at most 1.0 | met |" in $lines}] \
        [expr {"| sg13g2 | track_error | ss_cold | 1 (-0.3 V) | track_error_pct_1 = 0.513 | at most 1.0 | met |" in $lines}] \
        [last_line $output]
} -result {0 11 {| Kit | Requirement | Worst corner | Level | Figure | Limit | Result |} 1 1 {check-clocked: 8 met, 0 pending, 0 failed}}

test clocked-one-kit {a kit named on the command line is the only one checked} -body {
    lassign [run_leymo check-clocked --runs [runs_copy one_kit] --pending $no_rows sky130] status output
    list $status [regexp {sg13g2} $output] [last_line $output]
} -result {0 0 {check-clocked: 4 met, 0 pending, 0 failed}}

test clocked-default-pending {without --pending the rows come from signoff/pending} -body {
    set result [leymo::clocked::run --runs [runs_copy default_pending]]
    expr {[dict get $result pending_file] eq [file join $test_root signoff pending]}
} -result 1

test clocked-no-summary {runs without summary lines are checked from their levels} -body {
    set runs [runs_copy no_summary]
    foreach corner {tt ff_hot ss_cold} {
        drop_lines $runs sky130 $corner {^[a-z_]+[a-z] = }
    }
    set result [check $runs sky130]
    list [dict get $result met] [row $result sky130 gate_rise]
} -result {4 {ss_cold 7 0.214 met}}

# Limits

test clocked-gate-rise-over {g_rise_fraction 0.334 against 1/3 fails} -body {
    set runs [runs_copy gate_rise_over]
    set_figures $runs sky130 tt {g_rise_fraction_3 0.334 g_rise_fraction 0.334}
    lassign [run_leymo check-clocked --runs $runs --pending $no_rows] status output
    list $status [expr {"| sky130 | gate_rise | tt | 3 (0.5 V) | g_rise_fraction_3 = 0.334 | at most 1/3 | NOT MET |" in [split $output \n]}] \
        [last_line $output]
} -result {1 1 {check-clocked: 7 met, 0 pending, 1 failed}}

test clocked-gate-rise-at {g_rise_fraction 0.333 against 1/3 passes} -body {
    set runs [runs_copy gate_rise_at]
    set_figures $runs sky130 tt {g_rise_fraction_3 0.333 g_rise_fraction 0.333}
    lassign [run_leymo check-clocked --runs $runs --pending $no_rows] status output
    list $status [row [check $runs] sky130 gate_rise] [last_line $output]
} -result {0 {tt 3 0.333 met} {check-clocked: 8 met, 0 pending, 0 failed}}

test clocked-track-error-over {track_error_pct 1.01 fails} -body {
    set runs [runs_copy track_error_over]
    set_figures $runs sg13g2 ff_hot {track_error_pct_5 1.01 track_error_pct 1.01}
    lassign [run_leymo check-clocked --runs $runs --pending $no_rows] status output
    list $status [row [check $runs] sg13g2 track_error] [last_line $output]
} -result {1 {ff_hot 5 1.01 {NOT MET}} {check-clocked: 7 met, 0 pending, 1 failed}}

test clocked-track-error-at {track_error_pct 1.00 passes} -body {
    set runs [runs_copy track_error_at]
    set_figures $runs sg13g2 ff_hot {track_error_pct_5 1.00 track_error_pct 1.00}
    lassign [run_leymo check-clocked --runs $runs --pending $no_rows] status output
    list $status [row [check $runs] sg13g2 track_error] [last_line $output]
} -result {0 {ff_hot 5 1.00 met} {check-clocked: 8 met, 0 pending, 0 failed}}

test clocked-share-error-over {share_error_pct 1.01 fails} -body {
    set runs [runs_copy share_error_over]
    set_figures $runs sky130 ss_cold {share_error_pct_7 1.01 share_error_pct 1.01}
    lassign [run_leymo check-clocked --runs $runs --pending $no_rows] status output
    list $status [row [check $runs] sky130 share_error] [last_line $output]
} -result {1 {ss_cold 7 1.01 {NOT MET}} {check-clocked: 7 met, 0 pending, 1 failed}}

test clocked-share-error-at {share_error_pct 1.00 passes} -body {
    set runs [runs_copy share_error_at]
    set_figures $runs sky130 ss_cold {share_error_pct_7 1.00 share_error_pct 1.00}
    lassign [run_leymo check-clocked --runs $runs --pending $no_rows] status output
    list $status [row [check $runs] sky130 share_error] [last_line $output]
} -result {0 {ss_cold 7 1.00 met} {check-clocked: 8 met, 0 pending, 0 failed}}

test clocked-gate-drive-under {a least drive just under 0.8 VDD fails, at 0.8 VDD passes} -body {
    set under [runs_copy gate_drive_under]
    set_figures $under sg13g2 tt {boost_3_v 0.959 boost_min_v 0.959}
    set at [runs_copy gate_drive_at]
    set_figures $at sg13g2 tt {boost_3_v 0.96 boost_min_v 0.96}
    lassign [run_leymo check-clocked --runs $under --pending $no_rows sg13g2] status output
    list $status [expr {"| sg13g2 | gate_drive | tt | 3 (0.3 V) | boost_3_v = 0.959 | at least 0.8 VDD = 0.96 V | NOT MET |" in [split $output \n]}] \
        [row [check $at sg13g2] sg13g2 gate_drive]
} -result {1 1 {tt 3 0.96 met}}

test clocked-gate-drive-least-level-2 {the least drive at level 2 under a larger level 6} -body {
    set runs [runs_copy gate_drive_level_2]
    set_figures $runs sky130 tt {boost_2_v 1.441 boost_6_v 1.442 boost_min_v 1.441}
    row [check $runs sky130] sky130 gate_drive
} -result {tt 2 1.441 met}

test clocked-gate-drive-least-level-6 {the least drive at level 6 under a larger level 2} -body {
    set runs [runs_copy gate_drive_level_6]
    set_figures $runs sky130 tt {boost_2_v 1.442 boost_6_v 1.441 boost_min_v 1.441}
    row [check $runs sky130] sky130 gate_drive
} -result {tt 6 1.441 met}

test clocked-gate-drive-least-corner {the least drive over the corners, either order} -body {
    set first [runs_copy gate_drive_first]
    set_figures $first sky130 ff_hot {boost_4_v 1.441 boost_min_v 1.441}
    set_figures $first sky130 ss_cold {boost_4_v 1.442 boost_min_v 1.442}
    set last [runs_copy gate_drive_last]
    set_figures $last sky130 ff_hot {boost_4_v 1.442 boost_min_v 1.442}
    set_figures $last sky130 ss_cold {boost_4_v 1.441 boost_min_v 1.441}
    list [row [check $first sky130] sky130 gate_drive] [row [check $last sky130] sky130 gate_drive]
} -result {{ff_hot 4 1.441 met} {ss_cold 4 1.441 met}}

test clocked-gate-drive-missing {a missing drive figure fails, naming it} -body {
    set runs [runs_copy gate_drive_missing]
    set_figures $runs sky130 tt {boost_5_v {}}
    check $runs sky130
} -returnCodes error -match glob -result {clocked: *head_sky130/spec/track/tt/command.log has no boost_5_v}

test clocked-gate-drive-summary-disagrees {a least drive summary that disagrees with the levels fails} -body {
    set runs [runs_copy gate_drive_summary]
    set_figures $runs sky130 tt {boost_min_v 1.2}
    check $runs sky130
} -returnCodes error -match glob -result {clocked: *line *: boost_min_v = 1.2 but level * gives *, so the bench and this check disagree}

test clocked-limit-vdd {a bound in VDD takes the kit's supply; a garbled one fails} -body {
    list [leymo::clocked::limit {0.8 VDD} 1.8] [catch {leymo::clocked::limit {x VDD} 1.8}] [catch {leymo::clocked::limit {0.8 VDD} ""}]
} -result {1.44 1 1}

# Worst level and corner

test clocked-worst-level-2 {worst at level 2 over a smaller level 6} -body {
    set runs [runs_copy worst_level_2]
    set_figures $runs sky130 tt {track_error_pct_2 0.9 track_error_pct_6 0.8 track_error_pct 0.9
        g_rise_fraction_2 0.31 g_rise_fraction_6 0.30 g_rise_fraction 0.31}
    set result [check $runs sky130]
    list [row $result sky130 track_error] [row $result sky130 gate_rise]
} -result {{tt 2 0.9 met} {tt 2 0.31 met}}

test clocked-worst-level-6 {worst at level 6 over a smaller level 2} -body {
    set runs [runs_copy worst_level_6]
    set_figures $runs sky130 tt {track_error_pct_2 0.8 track_error_pct_6 0.9 track_error_pct 0.9
        g_rise_fraction_2 0.30 g_rise_fraction_6 0.31 g_rise_fraction 0.31}
    set result [check $runs sky130]
    list [row $result sky130 track_error] [row $result sky130 gate_rise]
} -result {{tt 6 0.9 met} {tt 6 0.31 met}}

test clocked-worst-corner-first {worst at ff_hot over a smaller ss_cold} -body {
    set runs [runs_copy worst_corner_first]
    set_figures $runs sky130 ff_hot {track_error_pct_4 0.9 track_error_pct 0.9 g_rise_fraction_4 0.31 g_rise_fraction 0.31}
    set_figures $runs sky130 ss_cold {track_error_pct_5 0.8 track_error_pct 0.8 g_rise_fraction_5 0.30 g_rise_fraction 0.30}
    set result [check $runs sky130]
    list [row $result sky130 track_error] [row $result sky130 gate_rise]
} -result {{ff_hot 4 0.9 met} {ff_hot 4 0.31 met}}

test clocked-worst-corner-last {worst at ss_cold over a smaller ff_hot} -body {
    set runs [runs_copy worst_corner_last]
    set_figures $runs sky130 ff_hot {track_error_pct_4 0.8 track_error_pct 0.8 g_rise_fraction_4 0.30 g_rise_fraction 0.30}
    set_figures $runs sky130 ss_cold {track_error_pct_5 0.9 track_error_pct 0.9 g_rise_fraction_5 0.31 g_rise_fraction 0.31}
    set result [check $runs sky130]
    list [row $result sky130 track_error] [row $result sky130 gate_rise]
} -result {{ss_cold 5 0.9 met} {ss_cold 5 0.31 met}}

test clocked-worst-level-voltage {the table gives the worst level's input voltage} -body {
    set runs [runs_copy level_voltage]
    set_figures $runs sg13g2 tt {track_error_pct_4 0.95 track_error_pct 0.95}
    lassign [run_leymo check-clocked --runs $runs --pending $no_rows sg13g2] status output
    expr {"| sg13g2 | track_error | tt | 4 (0.6 V) | track_error_pct_4 = 0.95 | at most 1.0 | met |" in [split $output \n]}
} -result 1

# Inputs that stop the check

test clocked-missing-folder {a missing run folder fails, naming it} -body {
    check [file join $scratch absent] sky130
} -returnCodes error -match glob -result {clocked: no track runs of sky130 in */absent/head_sky130/spec/track}

test clocked-missing-corner {a missing corner fails, naming it} -body {
    set runs [runs_copy missing_corner]
    file delete -force [file dirname [log_path $runs sky130 ff_hot]]
    check $runs sky130
} -returnCodes error -match glob -result {clocked: no run of corner ff_hot in */head_sky130/spec/track}

test clocked-missing-log {a corner without command.log fails} -body {
    set runs [runs_copy missing_log]
    file delete [log_path $runs sg13g2 ss_cold]
    check $runs sg13g2
} -returnCodes error -match glob -result {clocked: no command.log in */head_sg13g2/spec/track/ss_cold}

test clocked-missing-figure {a missing per-level figure fails, naming it} -body {
    set runs [runs_copy missing_figure]
    set_figures $runs sky130 tt {track_error_pct_4 ""}
    check $runs sky130
} -returnCodes error -match glob -result {clocked: */tt/command.log has no track_error_pct_4}

test clocked-missing-level-voltage {a missing level voltage fails, naming it} -body {
    set runs [runs_copy missing_level_voltage]
    set_figures $runs sky130 ff_hot {level_5_v ""}
    check $runs sky130
} -returnCodes error -match glob -result {clocked: */ff_hot/command.log has no level_5_v}

test clocked-six-levels {six levels fail} -body {
    set runs [runs_copy six_levels]
    drop_lines $runs sky130 tt {^[a-z_]+_7(_v)? = }
    check $runs sky130
} -returnCodes error -match glob -result {clocked: */tt/command.log has 6 levels, expected 7}

test clocked-eight-levels {eight levels fail} -body {
    set runs [runs_copy eight_levels]
    add_lines $runs sky130 tt {{level_8_v = 2.5} {g_rise_fraction_8 = 0.2} {track_error_pct_8 = 0.3}}
    check $runs sky130
} -returnCodes error -match glob -result {clocked: */tt/command.log has 8 levels, expected 7}

test clocked-garbled-line {a line that is not name = number fails, naming file and line} -body {
    set runs [runs_copy garbled]
    replace_line $runs sky130 tt bw_ghz_2 "bw_ghz_2 2.41"
    check $runs sky130
} -returnCodes error -match glob -result {clocked: */head_sky130/spec/track/tt/command.log line 13: not 'name = number': bw_ghz_2 2.41}

test clocked-garbled-number {a value that is not a decimal number fails} -body {
    set runs [runs_copy garbled_number]
    set_figures $runs sky130 tt {track_ps_1 0x3a0}
    check $runs sky130
} -returnCodes error -match glob -result {clocked: */tt/command.log line 8: not 'name = number': track_ps_1 = 0x3a0}

test clocked-non-finite {nan, inf and an overflowing number fail, naming file and line} -body {
    set messages {}
    foreach value {nan -Inf 1e999} {
        set runs [runs_copy non_finite]
        set_figures $runs sky130 tt [list track_error_pct_2 $value]
        catch {check $runs sky130} message
        lappend messages [string match "clocked: */tt/command.log line 17: track_error_pct_2 is not a finite number ('$value')" $message]
    }
    set messages
} -result {1 1 1}

test clocked-repeated-figure {a figure given twice fails} -body {
    set runs [runs_copy repeated]
    add_lines $runs sky130 tt {{g_rise_fraction_2 = 0.1}}
    check $runs sky130
} -returnCodes error -match glob -result {clocked: */tt/command.log line 90: g_rise_fraction_2 repeats line 15}

test clocked-summary-disagrees {a summary that disagrees with the worst level fails} -body {
    set runs [runs_copy summary_disagrees]
    set_figures $runs sky130 ss_cold {track_error_pct 0.2}
    check $runs sky130
} -returnCodes error -match glob -result {clocked: */ss_cold/command.log line 82: track_error_pct = 0.2 but level 7 gives 0.419, so the bench and this check disagree}

test clocked-summary-rounding {a summary within the last printed digit agrees} -body {
    set runs [runs_copy summary_rounding]
    set_figures $runs sky130 ss_cold {track_error_pct 0.4192}
    dict get [check $runs sky130] met
} -result 4

test clocked-unknown-kit {an unknown kit fails in one line} -body {
    lassign [run_leymo check-clocked --runs [runs_copy unknown_kit] --pending $no_rows nokit] status output
    list $status $output
} -result {1 {leymo: clocked: unknown kit 'nokit' (known: sg13g2, sky130)}}

test clocked-unknown-option {an unknown option fails in one line} -body {
    lassign [run_leymo check-clocked --run [runs_copy unknown_option]] status output
    list $status $output
} -result {1 {leymo: clocked: unknown option '--run' (known: --runs, --pending)}}

# Pending rows

test clocked-pending-listed-failing {a listed miss is pending and passes} -body {
    set runs [runs_copy pending_failing]
    set_figures $runs sky130 tt {g_rise_fraction_3 0.334 g_rise_fraction 0.334}
    set pending [pending_file listed_failing "leymo:clocked:sky130_gate_rise  0.334 at tt, level 3\n"]
    lassign [run_leymo check-clocked --runs $runs --pending $pending] status output
    list $status [expr {"| sky130 | gate_rise | tt | 3 (0.5 V) | g_rise_fraction_3 = 0.334 | at most 1/3 | pending |" in [split $output \n]}] \
        [last_line $output]
} -result {0 1 {check-clocked: 7 met, 1 pending, 0 failed}}

test clocked-pending-listed-met {a listed row met at every corner fails and asks for its removal} -body {
    set pending [pending_file listed_met "leymo:clocked:sg13g2_track_error  1.2 at ss_cold, level 1\n"]
    lassign [run_leymo check-clocked --runs [runs_copy pending_met] --pending $pending] status output
    set lines [split $output \n]
    list $status [lsearch -inline $lines "| sg13g2 | track_error |*"] \
        [string match "problem: leymo:clocked:sg13g2_track_error is listed in *listed_met.pending but met at every corner; remove its row" [lindex $lines end-1]] \
        [last_line $output]
} -result {1 {| sg13g2 | track_error | ss_cold | 1 (-0.3 V) | track_error_pct_1 = 0.513 | at most 1.0 | met, row listed |} 1 {check-clocked: 7 met, 0 pending, 1 failed}}

test clocked-pending-unknown-requirement {a row naming an unknown requirement fails} -body {
    set pending [pending_file unknown_requirement "# open items\n\nleymo:clocked:sky130_gate_fall  0.4 at ss_cold\n"]
    lassign [run_leymo check-clocked --runs [runs_copy pending_requirement] --pending $pending] status output
    list $status [string match "leymo: clocked: *unknown_requirement.pending line 3: unknown requirement in leymo:clocked:sky130_gate_fall (known: gate_rise, gate_drive, track_error, share_error)" $output]
} -result {1 1}

test clocked-pending-unknown-kit {a row naming an unknown kit fails} -body {
    set pending [pending_file unknown_kit "leymo:clocked:nokit_track_error  1.2 at tt\n"]
    check [runs_copy pending_kit] --pending $pending
} -returnCodes error -match glob -result {clocked: *unknown_kit.pending line 1: unknown kit in leymo:clocked:nokit_track_error}

test clocked-pending-other-kit {a row of a kit not checked is left alone} -body {
    set pending [pending_file other_kit "leymo:clocked:sg13g2_gate_rise  0.41 at ss_cold, level 7\n"]
    set result [check [runs_copy pending_other] sky130 --pending $pending]
    list [dict get $result met] [dict get $result failed]
} -result {4 0}

test clocked-pending-project {the project's own pending file has no bad clocked rows} -body {
    leymo::clocked::pending_rows [file join $test_root signoff pending]
    return ok
} -result ok

cleanupTests
