# Stretch rows of the specification, from sign-off's notes, against the open-items list

namespace eval leymo::stretch {
    # tests point this at their own limits files
    variable limits_folder ""
    variable statuses {met missed {not measured}}
}

# Names of the rows marked stretch in one kit's limits file
proc leymo::stretch::rows {kit} {
    variable limits_folder
    set folder [expr {$limits_folder eq "" ? [file join $::leymo::spec::project_root signoff] : $limits_folder}]
    set path [file join $folder head_$kit.limits.toml]
    set table [leymo::toml::read_file $path]

    set names {}
    foreach row [expr {[dict exists $table spec] ? [dict get $table spec] : {}}] {
        if {![dict exists $row stretch] || ![string is true -strict [dict get $row stretch]]} {
            continue
        }
        if {![dict exists $row name]} {
            error "stretch: $path: a stretch row has no name"
        }
        lappend names [dict get $row name]
    }
    return $names
}

# JSON reader
#
# Values come back tagged as {object DICT}, {array LIST}, {string TEXT},
# {number TEXT} or {literal WORD}, so that an empty object and an empty
# string stay apart.
proc leymo::stretch::json_parse {text} {
    set index 0
    set value [json_value $text index]
    json_space $text index
    if {$index < [string length $text]} {
        error "text after the value at character $index"
    }
    return $value
}

proc leymo::stretch::json_space {text name} {
    upvar 1 $name index
    regexp -start $index {\A[ \t\r\n]*} $text blank
    incr index [string length $blank]
}

proc leymo::stretch::json_value {text name} {
    upvar 1 $name index
    json_space $text index
    set character [string index $text $index]
    switch -- $character {
        "\{" {
            incr index
            set members [dict create]
            json_space $text index
            if {[string index $text $index] eq "\}"} {
                incr index
                return [list object $members]
            }
            while 1 {
                json_space $text index
                if {[string index $text $index] ne "\""} {
                    error "no key at character $index"
                }
                set key [lindex [json_value $text index] 1]
                json_space $text index
                if {[string index $text $index] ne ":"} {
                    error "no ':' at character $index"
                }
                incr index
                dict set members $key [json_value $text index]
                json_space $text index
                set next [string index $text $index]
                if {$next eq "\}"} {
                    incr index
                    return [list object $members]
                }
                if {$next ne ","} {
                    error "no ',' or '\}' at character $index"
                }
                incr index
            }
        }
        "\[" {
            incr index
            set items {}
            json_space $text index
            if {[string index $text $index] eq "\]"} {
                incr index
                return [list array $items]
            }
            while 1 {
                lappend items [json_value $text index]
                json_space $text index
                set next [string index $text $index]
                if {$next eq "\]"} {
                    incr index
                    return [list array $items]
                }
                if {$next ne ","} {
                    error "no ',' or '\]' at character $index"
                }
                incr index
            }
        }
        "\"" {
            if {![regexp -start $index {\A"((?:[^"\\\u0000-\u001f]|\\["\\/bfnrt]|\\u[0-9a-fA-F]{4})*)"} $text quoted body]} {
                error "bad string at character $index"
            }
            incr index [string length $quoted]

            # The escapes left by the pattern above are all Tcl escapes too.
            return [list string [subst -nocommands -novariables $body]]
        }
        default {
            if {[regexp -start $index {\A-?(?:0|[1-9][0-9]*)(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?} $text number] && $number ne ""} {
                incr index [string length $number]
                return [list number $number]
            }
            # Python writes NaN and Infinity for figures that are not finite.
            if {[regexp -start $index {\A(?:true|false|null|NaN|-?Infinity)\M} $text word]} {
                incr index [string length $word]
                return [list literal $word]
            }
            if {$index >= [string length $text]} {
                error "text ends at character $index"
            }
            error "no value at character $index"
        }
    }
}

# Member of an object, or "" when there is none
proc leymo::stretch::json_member {value key} {
    lassign $value type members
    if {$type ne "object" || ![dict exists $members $key]} {
        return ""
    }
    return [dict get $members $key]
}

# Stretch notes of one report, as row -> {status text}
proc leymo::stretch::read_report {path kit} {
    variable statuses
    if {![file isfile $path]} {
        error "stretch: no report of $kit at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {json_parse $text} report]} {
        error "stretch: $path is not JSON: $report"
    }

    set name [json_member $report name]
    if {$name ne "" && $name ne [list string head_$kit]} {
        error "stretch: $path is the report of [lindex $name 1], not head_$kit"
    }
    set notes [json_member [json_member [json_member $report checks] spec] notes]
    if {[lindex $notes 0] ne "array"} {
        error "stretch: $path has no spec notes (checks, spec, notes)"
    }

    set found [dict create]
    foreach note [lindex $notes 1] {
        lassign $note type line
        if {$type ne "string"} {
            error "stretch: $path: a spec note is not text"
        }
        if {![regexp {^stretch row\M} $line]} {
            continue
        }
        if {![regexp {^stretch row ([A-Za-z0-9_.+-]+), ([a-z ]+): (.+)$} $line -> row status figure]} {
            error "stretch: $path: unparsed stretch note '$line'"
        }
        if {$status ni $statuses} {
            error "stretch: $path: stretch row $row has status '$status' (known: [join $statuses {, }])"
        }
        if {$status ne "not measured" && ![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)? } $figure]} {
            error "stretch: $path: stretch row $row is $status without a figure: '$line'"
        }
        if {[dict exists $found $row]} {
            error "stretch: $path: stretch row $row has two notes"
        }
        dict set found $row [list $status $figure]
    }
    return $found
}

# Rows leymo:stretch:NAME of a pending file, as name -> {line reason}
proc leymo::stretch::pending_rows {path} {
    if {![file readable $path]} {
        error "stretch: cannot read pending file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set rows [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^leymo:stretch:(\S*)\s*(.*)$} $line -> name reason]} {
            continue
        }
        set reason [string trim $reason]
        if {$name eq "" || $reason eq ""} {
            error "stretch: $path line $number: not 'leymo:stretch:NAME  reason': $line"
        }
        if {[dict exists $rows $name]} {
            error "stretch: $path line $number: leymo:stretch:$name repeats line [lindex [dict get $rows $name] 0]"
        }
        dict set rows $name [list $number $reason]
    }
    return $rows
}

# Verdict of every stretch row over the kits
proc leymo::stretch::run {args} {
    set root $::leymo::spec::project_root
    lassign [leymo::kit::command_line stretch [dict create reports [file join $root build signoff] \
        pending [file join $root signoff pending]] $args] options kits
    set reports [dict get $options reports]
    set pending [dict get $options pending]
    set listed [pending_rows $pending]

    # notes of each kit
    set names {}
    set notes [dict create]
    foreach kit $kits {
        set stretch [rows $kit]
        set path [file join $reports head_$kit report.json]
        set found [read_report $path $kit]
        foreach row $stretch {
            if {![dict exists $found $row]} {
                error "stretch: $path has no note of stretch row $row"
            }
            if {$row ni $names} {
                lappend names $row
            }
        }
        foreach row [dict keys $found] {
            if {$row ni $stretch} {
                error "stretch: $path has a note of stretch row $row, which head_$kit.limits.toml does not mark stretch"
            }
        }
        dict set notes $kit $found
    }
    foreach name [dict keys $listed] {
        if {$name ni $names} {
            set line [lindex [dict get $listed $name] 0]
            error "stretch: $pending line $line: leymo:stretch:$name names no stretch row of the limits (known: [join $names {, }])"
        }
    }

    # verdict
    set rows {}
    foreach name $names {
        set row [dict create name $name listed [dict exists $listed $name] cells {}]
        set unmet [dict create]
        foreach kit $kits {
            if {![dict exists $notes $kit $name]} {
                dict lappend row cells "no row"
                continue
            }
            lassign [dict get $notes $kit $name] status figure
            if {$status eq "not measured"} {
                dict lappend row cells $status
            } else {
                dict lappend row cells "$status: [lindex [split $figure \;] 0]"
            }
            if {$status ne "met"} {
                dict lappend unmet $status $kit
            }
        }
        set is_listed [dict get $row listed]
        set where [join [lmap {status missed} $unmet {format "%s on %s" $status [join $missed " and "]}] " and "]
        if {![dict size $unmet] && $is_listed} {
            dict set row result "met, row listed"
            dict set row problem "leymo:stretch:$name is listed in $pending but met on every kit; remove its row"
        } elseif {![dict size $unmet]} {
            dict set row result met
        } elseif {$is_listed} {
            dict set row result pending
        } else {
            dict set row result "NOT MET"
            dict set row problem "stretch row $name is $where, but $pending has no leymo:stretch:$name; list it"
        }
        lappend rows $row
    }

    set counts [dict create met 0 pending 0 failed 0]
    foreach row $rows {
        switch -- [dict get $row result] {
            met {dict incr counts met}
            pending {dict incr counts pending}
            default {dict incr counts failed}
        }
    }
    return [dict merge $counts [dict create kits $kits rows $rows reports $reports pending_file $pending]]
}

proc leymo::stretch::report {result} {
    set kits [dict get $result kits]
    set lines {}
    lappend lines "| Row | [join [lmap kit $kits {string toupper $kit}] { | }] | Listed | Result |"
    lappend lines "|---|[string repeat ---| [llength $kits]]---|---|"
    foreach row [dict get $result rows] {
        lappend lines [format "| %s | %s | %s | %s |" [dict get $row name] [join [dict get $row cells] { | }] \
            [expr {[dict get $row listed] ? "yes" : "no"}] [dict get $row result]]
    }
    foreach row [dict get $result rows] {
        if {[dict exists $row problem]} {
            lappend lines "problem: [dict get $row problem]"
        }
    }
    lappend lines [format "check-stretch: %d met, %d pending, %d failed" \
        [dict get $result met] [dict get $result pending] [dict get $result failed]]
    return [join $lines \n]
}
