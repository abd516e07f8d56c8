# Stretch rows of sign-off's reports against the open-items list (lib/leymo/stretch.tcl)
source [file join [file dirname [file normalize [info script]]] common.tcl]

set real [file join $test_root tests cases stretch]
set scratch [test_scratch stretch]
set no_rows [write_text [file join $scratch no_rows.pending] "leymo:miss:*  a listed miss\n"]

proc reports_copy {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach kit {sky130 sg13g2} {
        file copy [file join $::real head_$kit] [file join $folder head_$kit]
    }
    return $folder
}

proc report_path {reports kit} {
    file join $reports head_$kit report.json
}

proc read_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split [string trimright $text \n] \n]
}

proc json_quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# Sets the note of one stretch row; an empty text drops it
proc set_note {reports kit row text} {
    set path [report_path $reports $kit]
    set lines [read_lines $path]
    set index [lsearch -regexp $lines "^\\s*\"stretch row $row, "]
    if {$index < 0} {
        error "set_note: no note of $row in $path"
    }
    if {$text eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        lset lines $index "    [json_quote $text],"
    }
    write_text $path [join $lines \n]\n
}

proc met_notes {reports kits} {
    foreach kit $kits {
        set_note $reports $kit noise_total "stretch row noise_total, met: 0.41 mV (at most 0.5) at ss_cold; 3 values from 0.33 to 0.41"
        set_note $reports $kit bandwidth_stretch "stretch row bandwidth_stretch, met: 6.412 GHz (at least 6.4) at ss_cold; 3 values from 6.412 to 7.3"
        set_note $reports $kit droop "stretch row droop, met: 0.998 mV (at most 1) at ff_hot"
    }
}

proc missed_bandwidth {reports kit} {
    set_note $reports $kit bandwidth_stretch \
        "stretch row bandwidth_stretch, missed: 6.398 GHz (at least 6.4) at ss_cold; 3 values from 6.398 to 7.3, 1 outside"
}

proc edit_report {reports kit from to} {
    set path [report_path $reports $kit]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "edit_report: '$from' not in $path"
    }
    write_text $path [string map [list $from $to] $text]
}

proc pending_file {name text} {
    write_text [file join $::scratch $name.pending] $text
}

proc check {reports args} {
    leymo::stretch::run --reports $reports --pending $::no_rows {*}$args
}

# Cells and result of one row
proc row {result name} {
    foreach row [dict get $result rows] {
        if {[dict get $row name] eq $name} {
            return [list {*}[dict get $row cells] [dict get $row result]]
        }
    }
    error "no row $name"
}

proc counts {result} {
    list [dict get $result met] [dict get $result pending] [dict get $result failed]
}

proc last_line {output} {
    lindex [split $output \n] end
}

# Met and listed

test stretch-met-unlisted {every stretch row met on both kits and none listed passes} -body {
    set reports [reports_copy met_unlisted]
    met_notes $reports {sky130 sg13g2}
    lassign [run_leymo check-stretch --reports $reports --pending $no_rows sky130 sg13g2] status output
    set lines [split $output \n]
    list $status [llength $lines] [lindex $lines 0] [lindex $lines 1] \
        [expr {"| droop | met: 0.998 mV (at most 1) at ff_hot | met: 0.998 mV (at most 1) at ff_hot | no | met |" in $lines}] \
        [last_line $output]
} -result {0 6 {| Row | SKY130 | SG13G2 | Listed | Result |} |---|---|---|---|---| 1 {check-stretch: 3 met, 0 pending, 0 failed}}

test stretch-met-listed {a listed row met on both kits fails and asks for its removal} -body {
    set reports [reports_copy met_listed]
    met_notes $reports {sky130 sg13g2}
    set pending [pending_file met_listed "# open items\n\nleymo:stretch:droop  not measured on either kit\n"]
    lassign [run_leymo check-stretch --reports $reports --pending $pending sky130 sg13g2] status output
    set lines [split $output \n]
    list $status [lsearch -inline $lines "| droop |*"] \
        [string match "problem: leymo:stretch:droop is listed in *met_listed.pending but met on every kit; remove its row" [lindex $lines end-1]] \
        [last_line $output]
} -result {1 {| droop | met: 0.998 mV (at most 1) at ff_hot | met: 0.998 mV (at most 1) at ff_hot | yes | met, row listed |} 1 {check-stretch: 2 met, 0 pending, 1 failed}}

test stretch-missed-second-listed {met on SKY130 and missed on SG13G2, listed, is pending} -body {
    set reports [reports_copy missed_second_listed]
    met_notes $reports {sky130 sg13g2}
    missed_bandwidth $reports sg13g2
    set pending [pending_file missed_second "leymo:stretch:bandwidth_stretch  6.398 GHz at ss_cold on SG13G2 against 6.4 GHz\n"]
    lassign [run_leymo check-stretch --reports $reports --pending $pending sky130 sg13g2] status output
    list $status [lsearch -inline [split $output \n] "| bandwidth_stretch |*"] [last_line $output]
} -result {0 {| bandwidth_stretch | met: 6.412 GHz (at least 6.4) at ss_cold | missed: 6.398 GHz (at least 6.4) at ss_cold | yes | pending |} {check-stretch: 2 met, 1 pending, 0 failed}}

test stretch-missed-first-listed {missed on SKY130 and met on SG13G2, listed, is pending} -body {
    set reports [reports_copy missed_first_listed]
    met_notes $reports {sky130 sg13g2}
    missed_bandwidth $reports sky130
    set pending [pending_file missed_first "leymo:stretch:bandwidth_stretch  6.398 GHz at ss_cold on SKY130 against 6.4 GHz\n"]
    set result [leymo::stretch::run --reports $reports --pending $pending sky130 sg13g2]
    list [row $result bandwidth_stretch] [counts $result]
} -result {{{missed: 6.398 GHz (at least 6.4) at ss_cold} {met: 6.412 GHz (at least 6.4) at ss_cold} pending} {2 1 0}}

test stretch-missed-second-unlisted {met on SKY130 and missed on SG13G2, unlisted, fails and asks for a row} -body {
    set reports [reports_copy missed_second_unlisted]
    met_notes $reports {sky130 sg13g2}
    missed_bandwidth $reports sg13g2
    lassign [run_leymo check-stretch --reports $reports --pending $no_rows sky130 sg13g2] status output
    set lines [split $output \n]
    list $status [lsearch -inline $lines "| bandwidth_stretch |*"] \
        [string match "problem: stretch row bandwidth_stretch is missed on sg13g2, but *no_rows.pending has no leymo:stretch:bandwidth_stretch; list it" [lindex $lines end-1]] \
        [last_line $output]
} -result {1 {| bandwidth_stretch | met: 6.412 GHz (at least 6.4) at ss_cold | missed: 6.398 GHz (at least 6.4) at ss_cold | no | NOT MET |} 1 {check-stretch: 2 met, 0 pending, 1 failed}}

test stretch-missed-first-unlisted {missed on SKY130 and met on SG13G2, unlisted, fails and asks for a row} -body {
    set reports [reports_copy missed_first_unlisted]
    met_notes $reports {sky130 sg13g2}
    missed_bandwidth $reports sky130
    set result [check $reports sky130 sg13g2]
    list [row $result bandwidth_stretch] [counts $result] \
        [string match "stretch row bandwidth_stretch is missed on sky130, but *; list it" [dict get [lindex [dict get $result rows] 1] problem]]
} -result {{{missed: 6.398 GHz (at least 6.4) at ss_cold} {met: 6.412 GHz (at least 6.4) at ss_cold} {NOT MET}} {2 0 1} 1}

test stretch-not-measured-listed {a row not measured on both kits and listed is pending} -body {
    set reports [reports_copy not_measured_listed]
    met_notes $reports {sky130 sg13g2}
    set_note $reports sky130 droop "stretch row droop, not measured: there is no \[\[bench\]\] named droop yet"
    set_note $reports sg13g2 droop "stretch row droop, not measured: there is no \[\[bench\]\] named droop yet"
    set pending [pending_file not_measured "leymo:stretch:droop  the droop bench is not built yet\n"]
    lassign [run_leymo check-stretch --reports $reports --pending $pending] status output
    list $status [lsearch -inline [split $output \n] "| droop |*"] [last_line $output]
} -result {0 {| droop | not measured | not measured | yes | pending |} {check-stretch: 2 met, 1 pending, 0 failed}}

test stretch-not-measured-unlisted {a row not measured on one kit and unlisted fails} -body {
    set reports [reports_copy not_measured_unlisted]
    met_notes $reports {sky130 sg13g2}
    set_note $reports sky130 noise_total "stretch row noise_total, not measured: there is no \[\[bench\]\] named noise yet"
    missed_bandwidth $reports sg13g2
    set result [check $reports sky130 sg13g2]
    list [row $result noise_total] [counts $result] \
        [string match "stretch row noise_total is not measured on sky130, but *; list it" [dict get [lindex [dict get $result rows] 0] problem]]
} -result {{{not measured} {met: 0.41 mV (at most 0.5) at ss_cold} {NOT MET}} {1 0 2} 1}

test stretch-missed-and-not-measured {a row missed on one kit and not measured on the other names both} -body {
    set reports [reports_copy missed_and_not_measured]
    met_notes $reports {sky130 sg13g2}
    missed_bandwidth $reports sky130
    set_note $reports sg13g2 bandwidth_stretch "stretch row bandwidth_stretch, not measured: bench track: ngspice stopped"
    set result [check $reports sky130 sg13g2]
    string match "stretch row bandwidth_stretch is missed on sky130 and not measured on sg13g2, but *; list it" \
        [dict get [lindex [dict get $result rows] 1] problem]
} -result 1

test stretch-one-kit {a kit named alone is the only column} -body {
    set reports [reports_copy one_kit]
    met_notes $reports sky130
    lassign [run_leymo check-stretch --reports $reports --pending $no_rows sky130] status output
    list $status [lindex [split $output \n] 0] [last_line $output]
} -result {0 {| Row | SKY130 | Listed | Result |} {check-stretch: 3 met, 0 pending, 0 failed}}

test stretch-default-paths {without options the reports come from build/signoff and the rows from signoff/pending} -body {
    set reports [file join $test_root build signoff]
    if {[catch {leymo::stretch::run sky130} result]} {
        string match "stretch: no report of sky130 at $reports/head_sky130/report.json" $result
    } else {
        expr {[dict get $result reports] eq $reports && [dict get $result pending_file] eq [file join $test_root signoff pending]}
    }
} -result 1

# Real reports

test stretch-real-case-rows {the copied reports with the rows of the case folder: 0 met, 3 pending} -body {
    lassign [run_leymo check-stretch --reports $real --pending [file join $real pending] sky130 sg13g2] status output
    list $status [lsearch -inline [split $output \n] "| bandwidth_stretch |*"] [last_line $output]
} -result {0 {| bandwidth_stretch | missed: 2.805 GHz (at least 6.4) at ff_hot | missed: 2.536 GHz (at least 6.4) at ss_cold | yes | pending |} {check-stretch: 0 met, 3 pending, 0 failed}}

test stretch-real-project-rows {the copied reports with the project's signoff/pending: 0 met, 3 pending} -body {
    lassign [run_leymo check-stretch --reports $real sky130 sg13g2] status output
    list $status [last_line $output]
} -result {0 {check-stretch: 0 met, 3 pending, 0 failed}}

test stretch-real-unlisted {the copied reports with no rows fail on all three} -body {
    lassign [run_leymo check-stretch --reports $real --pending $no_rows sky130 sg13g2] status output
    list $status [llength [lsearch -all [split $output \n] "problem: *; list it"]] [last_line $output]
} -result {1 3 {check-stretch: 0 met, 0 pending, 3 failed}}

# Pending rows

test stretch-pending-unknown-row {a row naming no stretch row of the limits fails} -body {
    set pending [pending_file unknown_row "leymo:stretch:droop  not built\nleymo:stretch:bandwidth  2.8 GHz\n"]
    lassign [run_leymo check-stretch --reports [reports_copy unknown_row] --pending $pending sky130 sg13g2] status output
    list $status [string match "leymo: stretch: *unknown_row.pending line 2: leymo:stretch:bandwidth names no stretch row of the limits (known: noise_total, bandwidth_stretch, droop)" $output]
} -result {1 1}

test stretch-pending-no-reason {a row without a reason fails} -body {
    set pending [pending_file no_reason "leymo:stretch:droop\n"]
    check [reports_copy no_reason] --pending $pending
} -returnCodes error -match glob -result {stretch: *no_reason.pending line 1: not 'leymo:stretch:NAME  reason': leymo:stretch:droop}

test stretch-pending-repeated {a row given twice fails} -body {
    set pending [pending_file repeated "leymo:stretch:droop  not built\n\nleymo:stretch:droop  not built either\n"]
    check [reports_copy repeated] --pending $pending
} -returnCodes error -match glob -result {stretch: *repeated.pending line 3: leymo:stretch:droop repeats line 1}

test stretch-pending-missing {a missing pending file fails} -body {
    check [reports_copy pending_missing] --pending [file join $scratch absent.pending]
} -returnCodes error -match glob -result {stretch: cannot read pending file */absent.pending}

test stretch-pending-project {the project's own pending file has no bad stretch rows} -body {
    leymo::stretch::pending_rows [file join $test_root signoff pending]
    return ok
} -result ok

# Reports that stop the check

test stretch-missing-report {a missing report fails, naming it} -body {
    set reports [reports_copy missing_report]
    file delete [report_path $reports sg13g2]
    lassign [run_leymo check-stretch --reports $reports --pending $no_rows sky130 sg13g2] status output
    list $status [string match "leymo: stretch: no report of sg13g2 at */missing_report/head_sg13g2/report.json" $output]
} -result {1 1}

test stretch-garbled-note {a stretch note without its comma fails, quoting it} -body {
    set reports [reports_copy garbled_note]
    set_note $reports sky130 bandwidth_stretch "stretch row bandwidth_stretch missed: 2.805 GHz (at least 6.4) at ff_hot"
    check $reports
} -returnCodes error -match glob -result {stretch: */head_sky130/report.json: unparsed stretch note 'stretch row bandwidth_stretch missed: 2.805 GHz (at least 6.4) at ff_hot'}

test stretch-unknown-status {a stretch note with another status word fails} -body {
    set reports [reports_copy unknown_status]
    set_note $reports sg13g2 droop "stretch row droop, measured: 0.2 mV at ff_hot"
    check $reports
} -returnCodes error -match glob -result {stretch: */head_sg13g2/report.json: stretch row droop has status 'measured' (known: met, missed, not measured)}

test stretch-no-figure {a met note without a figure fails} -body {
    set reports [reports_copy no_figure]
    set_note $reports sky130 droop "stretch row droop, met: at ff_hot"
    check $reports
} -returnCodes error -match glob -result {stretch: */head_sky130/report.json: stretch row droop is met without a figure: 'stretch row droop, met: at ff_hot'}

test stretch-row-without-note {a stretch row of the limits with no note fails} -body {
    set reports [reports_copy row_without_note]
    set_note $reports sg13g2 noise_total ""
    check $reports
} -returnCodes error -match glob -result {stretch: */head_sg13g2/report.json has no note of stretch row noise_total}

test stretch-note-of-binding-row {a stretch note of a row that the limits do not mark stretch fails} -body {
    set reports [reports_copy binding_row]
    edit_report $reports sky130 {"stretch row droop, not measured} {"stretch row bandwidth, met: 2.805 GHz (at least 1) at ff_hot",
    "stretch row droop, not measured}
    check $reports
} -returnCodes error -match glob -result {stretch: */head_sky130/report.json has a note of stretch row bandwidth, which head_sky130.limits.toml does not mark stretch}

test stretch-two-notes {two notes of one row fail} -body {
    set reports [reports_copy two_notes]
    edit_report $reports sky130 {"stretch row droop, not measured} {"stretch row droop, met: 0.2 mV (at most 1) at ff_hot",
    "stretch row droop, not measured}
    check $reports
} -returnCodes error -match glob -result {stretch: */head_sky130/report.json: stretch row droop has two notes}

test stretch-no-spec-notes {a report whose spec check has no notes fails} -body {
    set reports [reports_copy no_spec_notes]
    edit_report $reports sg13g2 {"notes": [
    "stretch row} {"remarks": [
    "stretch row}
    check $reports
} -returnCodes error -match glob -result {stretch: */head_sg13g2/report.json has no spec notes (checks, spec, notes)}

test stretch-no-spec-check {a report without the spec check fails, even with notes elsewhere} -body {
    set reports [reports_copy no_spec_check]
    edit_report $reports sky130 {"spec": } {"spec_old": }
    check $reports
} -returnCodes error -match glob -result {stretch: */head_sky130/report.json has no spec notes (checks, spec, notes)}

test stretch-notes-not-list {spec notes that are not a list fail} -body {
    set reports [reports_copy notes_not_list]
    write_text [report_path $reports sky130] {{"name": "head_sky130", "checks": {"spec": {"notes": "stretch row droop, met: 0.2 mV"}}}}
    check $reports
} -returnCodes error -match glob -result {stretch: */head_sky130/report.json has no spec notes (checks, spec, notes)}

test stretch-truncated-report {a report cut short fails as not JSON} -body {
    set reports [reports_copy truncated]
    set path [report_path $reports sky130]
    set text [join [read_lines $path] \n]
    write_text $path [string range $text 0 [expr {[string first "stretch row droop" $text] + 5}]]
    check $reports
} -returnCodes error -match glob -result {stretch: */head_sky130/report.json is not JSON: bad string at character *}

test stretch-empty-report {an empty report fails as not JSON} -body {
    set reports [reports_copy empty]
    write_text [report_path $reports sg13g2] ""
    check $reports
} -returnCodes error -match glob -result {stretch: */head_sg13g2/report.json is not JSON: text ends at character 0}

test stretch-other-head {the report of the other head fails} -body {
    set reports [reports_copy other_head]
    file copy -force [report_path $reports sg13g2] [report_path $reports sky130]
    check $reports
} -returnCodes error -match glob -result {stretch: */head_sky130/report.json is the report of head_sg13g2, not head_sky130}

test stretch-unknown-kit {an unknown kit fails in one line} -body {
    lassign [run_leymo check-stretch --reports [reports_copy unknown_kit] --pending $no_rows nokit] status output
    list $status $output
} -result {1 {leymo: stretch: unknown kit 'nokit' (known: sg13g2, sky130)}}

test stretch-unknown-option {an unknown option fails in one line} -body {
    lassign [run_leymo check-stretch --report [reports_copy unknown_option]] status output
    list $status $output
} -result {1 {leymo: stretch: unknown option '--report' (known: --reports, --pending)}}

test stretch-option-no-value {an option without its value fails} -body {
    check [reports_copy option_no_value] --pending
} -returnCodes error -result {stretch: option '--pending' has no value}

# Limits files

test stretch-limits-one-kit {a stretch row in one kit's limits only is judged on that kit} -body {
    set limits [file join $scratch one_kit_limits]
    file mkdir $limits
    foreach kit {sky130 sg13g2} {
        file copy -force [file join $test_root signoff head_$kit.limits.toml] $limits
    }
    set path [file join $limits head_sg13g2.limits.toml]
    set text [join [read_lines $path] \n]
    write_text $path [string map {"stretch = true\ncorners" "stretch = false\ncorners"} $text]
    set reports [reports_copy limits_one_kit]
    met_notes $reports {sky130 sg13g2}
    set_note $reports sg13g2 droop ""
    set leymo::stretch::limits_folder $limits
    set result [check $reports sky130 sg13g2]
    list [row $result droop] [counts $result]
} -cleanup {
    set leymo::stretch::limits_folder ""
} -result {{{met: 0.998 mV (at most 1) at ff_hot} {no row} met} {3 0 0}}

test stretch-limits-no-name {a stretch row without a name fails} -body {
    set limits [file join $scratch no_name_limits]
    write_text [file join $limits head_sky130.limits.toml] "kit = \"sky130\"\n\[\[spec\]\]\nfigure = \"droop.droop_mv\"\nstretch = true\n"
    set leymo::stretch::limits_folder $limits
    check [reports_copy limits_no_name] sky130
} -cleanup {
    set leymo::stretch::limits_folder ""
} -returnCodes error -match glob -result {stretch: */no_name_limits/head_sky130.limits.toml: a stretch row has no name}

test stretch-limits-missing {a missing limits file fails} -body {
    set leymo::stretch::limits_folder [file join $scratch absent_limits]
    check [reports_copy limits_missing] sky130
} -cleanup {
    set leymo::stretch::limits_folder ""
} -returnCodes error -match glob -result {toml: cannot read */absent_limits/head_sky130.limits.toml}

# JSON reader

test stretch-json-values {strings with escapes, numbers, literals and empty containers} -body {
    leymo::stretch::json_parse {{"a": "x\"\\\/\n\u00b5[$y]", "b": [], "c": {}, "d": -1.5e3, "e": [true, null, NaN, -Infinity]}}
} -result [list object [dict create a [list string "x\"\\/\n\u00b5\[\$y\]"] b {array {}} c {object {}} d {number -1.5e3} \
    e {array {{literal true} {literal null} {literal NaN} {literal -Infinity}}}]]

test stretch-json-garbled {garbled JSON fails, naming the character} -body {
    lmap text {{{"a": 1,}} {[1 2]} {{"a" 1}} {01} {[1]x} "\"a\tb\"" {"\x41"}} {
        catch {leymo::stretch::json_parse $text} message
        set message
    }
} -result {{no key at character 8} {no ',' or ']' at character 3} {no ':' at character 5} {text after the value at character 1} {text after the value at character 3} {bad string at character 0} {bad string at character 0}}

cleanupTests
