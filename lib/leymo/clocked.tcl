# Clocked requirements held on the track bench's sign-off runs

namespace eval leymo::clocked {
    variable level_count 7

    # requirement, per-level figure (% for the level), summary figure, sense, bound. gate_drive is the
    # least V(G) - V(VIN) from a third of the track phase to its end.
    variable requirements {
        gate_rise    g_rise_fraction_%  g_rise_fraction  most   1/3
        gate_drive   boost_%_v          boost_min_v      least  {0.8 VDD}
        track_error  track_error_pct_%  track_error_pct  most   1.0
        share_error  share_error_pct_%  share_error_pct  most   1.0
    }
}

proc leymo::clocked::requirement_names {} {
    variable requirements
    set names {}
    foreach {requirement figure summary sense bound} $requirements {
        lappend names $requirement
    }
    return $names
}

# Bound as a number: a fraction, a number, or a number times VDD
proc leymo::clocked::limit {text {vdd ""}} {
    if {[regexp {^(\d+)/(\d+)$} $text -> numerator denominator] && $denominator > 0} {
        return [expr {double($numerator) / $denominator}]
    }
    if {[regexp {^(\S+) VDD$} $text -> factor]} {
        if {![string is double -strict $factor] || ![string is double -strict $vdd]} {
            error "clocked: limit '$text' with VDD '$vdd' is not a number"
        }
        # rounded to 1 nV, so that a figure printed at the bound meets it
        return [expr {round($factor * $vdd * 1e9) / 1e9}]
    }
    if {![string is double -strict $text]} {
        error "clocked: limit '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Whether a value is worse than another in a sense
proc leymo::clocked::worse {value other sense} {
    expr {$sense eq "most" ? $value > $other : $value < $other}
}

# Figures of one command.log as name -> {value line text}
proc leymo::clocked::read_log {path} {
    if {![file isfile $path]} {
        error "clocked: no command.log in [file dirname $path]"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]} {
            error "clocked: $path line $number: not 'name = number': $line"
        }
        if {[regexp -nocase {^[-+]?(nan|inf|infinity)$} $value]} {
            error "clocked: $path line $number: $name is not a finite number ('$value')"
        }
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "clocked: $path line $number: not 'name = number': $line"
        }

        # Tcl reads 08 as a bad octal and 007 as octal, so every number goes through scan.
        set parsed [scan $value %g]
        if {abs($parsed) > 1.7976931348623157e308} {
            error "clocked: $path line $number: $name is not a finite number ('$value')"
        }
        if {[dict exists $figures $name]} {
            error "clocked: $path line $number: $name repeats line [lindex [dict get $figures $name] 1]"
        }
        dict set figures $name [list $parsed $number $value]
    }
    return $figures
}

# Worst level of each requirement in one corner's figures, as requirement -> {value level text}
proc leymo::clocked::corner_worst {path figures} {
    variable level_count
    variable requirements

    # level count
    set patterns [list {^level_(\d+)_v$}]
    foreach {requirement figure summary sense bound} $requirements {
        lappend patterns "^[string map {% {(\d+)}} $figure]\$"
    }
    set levels {}
    foreach name [dict keys $figures] {
        foreach pattern $patterns {
            if {[regexp $pattern $name -> level] && [scan $level %d] ni $levels} {
                lappend levels [scan $level %d]
            }
        }
    }
    if {[llength $levels] != $level_count} {
        error "clocked: $path has [llength $levels] levels, expected $level_count"
    }

    # worst level of each figure
    set result [dict create]
    for {set level 1} {$level <= $level_count} {incr level} {
        if {![dict exists $figures level_${level}_v]} {
            error "clocked: $path has no level_${level}_v"
        }
    }
    foreach {requirement figure summary sense bound} $requirements {
        set worst ""
        for {set level 1} {$level <= $level_count} {incr level} {
            set name [string map [list % $level] $figure]
            if {![dict exists $figures $name]} {
                error "clocked: $path has no $name"
            }
            lassign [dict get $figures $name] value line text
            if {$worst eq "" || [worse $value [lindex $worst 0] $sense]} {
                set worst [list $value $level $text]
            }
        }

        # The bench prints four significant figures, so a summary within one part
        # in a thousand of the worst level is rounding, not disagreement.
        if {[dict exists $figures $summary]} {
            lassign [dict get $figures $summary] given line given_text
            lassign $worst value level text
            if {abs($given - $value) > 1e-3 * max(abs($value), 1e-3)} {
                error "clocked: $path line $line: $summary = $given_text but level $level gives $text, so the bench and this check disagree"
            }
        }
        dict set result $requirement $worst
    }
    return $result
}

# Rows leymo:clocked:KIT_REQUIREMENT of a pending file, as kit -> requirement -> reason
proc leymo::clocked::pending_rows {path} {
    if {![file readable $path]} {
        error "clocked: cannot read pending file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set rows [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^leymo:clocked:(\S+)\s*(.*)$} $line -> item reason]} {
            continue
        }
        set kit ""
        set requirement ""
        regexp {^([^_]+)_(.+)$} $item -> kit requirement
        if {$kit ni [leymo::kit::names]} {
            error "clocked: $path line $number: unknown kit in leymo:clocked:$item"
        }
        if {$requirement ni [requirement_names]} {
            error "clocked: $path line $number: unknown requirement in leymo:clocked:$item (known: [join [requirement_names] {, }])"
        }
        dict set rows $kit $requirement [string trim $reason]
    }
    return $rows
}

# Worst corner and level of every requirement for each kit, and its verdict
proc leymo::clocked::run {args} {
    variable requirements
    set root $::leymo::spec::project_root
    lassign [leymo::kit::command_line clocked [dict create runs [file join $root build signoff] \
        pending [file join $root signoff pending]] $args] options kits
    set runs [dict get $options runs]
    set pending [dict get $options pending]
    set listed [pending_rows $pending]
    set table {}
    foreach {requirement figure summary sense bound} $requirements {
        lappend table [list $requirement $figure $summary $sense $bound]
    }

    # worst over corners
    set rows {}
    foreach kit $kits {
        set folder [file join $runs head_$kit spec track]
        if {![file isdirectory $folder]} {
            error "clocked: no track runs of $kit in $folder"
        }
        set worst [dict create]
        foreach corner [dict get [leymo::spec::limits $kit] corners] {
            set name [dict get $corner name]
            if {![file isdirectory [file join $folder $name]]} {
                error "clocked: no run of corner $name in $folder"
            }
            set path [file join $folder $name command.log]
            set figures [read_log $path]
            dict for {requirement found} [corner_worst $path $figures] {
                lassign $found value level text
                set sense [lindex [lsearch -inline -exact -index 0 $table $requirement] 3]
                if {![dict exists $worst $requirement] || [worse $value [dict get $worst $requirement value] $sense]} {
                    dict set worst $requirement [dict create corner $name level $level value $value text $text \
                        level_v [lindex [dict get $figures level_${level}_v] 2]]
                }
            }
        }

        # verdict
        set vdd [dict get [leymo::spec::design $kit] vdd]
        foreach {requirement figure summary sense bound} $requirements {
            set level [dict get $worst $requirement level]
            set value [limit $bound $vdd]
            set words [expr {$sense eq "most" ? "at most" : "at least"}]
            set shown [expr {[string match "* VDD" $bound] ? "$bound = [format %g $value] V" : $bound}]
            set row [dict merge [dict get $worst $requirement] \
                [dict create kit $kit requirement $requirement figure [string map [list % $level] $figure] \
                    limit "$words $shown"]]
            set met [expr {[worse [dict get $row value] $value $sense] ? 0 : 1}]
            set is_listed [dict exists $listed $kit $requirement]
            if {$met && $is_listed} {
                dict set row result "met, row listed"
                dict set row problem "leymo:clocked:${kit}_$requirement is listed in $pending but met at every corner; remove its row"
            } elseif {$met} {
                dict set row result met
            } elseif {$is_listed} {
                dict set row result pending
            } else {
                dict set row result "NOT MET"
            }
            lappend rows $row
        }
    }

    set counts [dict create met 0 pending 0 failed 0]
    foreach row $rows {
        switch -- [dict get $row result] {
            met {dict incr counts met}
            pending {dict incr counts pending}
            default {dict incr counts failed}
        }
    }
    return [dict merge $counts [dict create rows $rows runs $runs pending_file $pending]]
}

proc leymo::clocked::report {result} {
    set lines {}
    lappend lines "| Kit | Requirement | Worst corner | Level | Figure | Limit | Result |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach row [dict get $result rows] {
        lappend lines [format "| %s | %s | %s | %d (%s V) | %s = %s | %s | %s |" \
            [dict get $row kit] [dict get $row requirement] [dict get $row corner] \
            [dict get $row level] [dict get $row level_v] [dict get $row figure] \
            [dict get $row text] [dict get $row limit] [dict get $row result]]
    }
    foreach row [dict get $result rows] {
        if {[dict exists $row problem]} {
            lappend lines "problem: [dict get $row problem]"
        }
    }
    lappend lines [format "check-clocked: %d met, %d pending, %d failed" \
        [dict get $result met] [dict get $result pending] [dict get $result failed]]
    return [join $lines \n]
}
