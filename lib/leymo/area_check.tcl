# Predicted area of the sampling head against its layout

namespace eval leymo::area {
    variable parts {array plates devices rings}
    variable limit_pct 15.0
    variable helper_seconds 300
}

# Percent difference of the layout from the prediction, and whether it is within the limit
proc leymo::area::compare {predicted measured {limit_pct 15.0}} {
    foreach {name value} [list predicted $predicted layout $measured limit $limit_pct] {
        if {![string is double -strict $value]} {
            error "area: $name area '$value' is not a number"
        }
    }
    if {$predicted <= 0} {
        error "area: predicted area $predicted is not positive"
    }
    if {$measured < 0} {
        error "area: layout area $measured is negative"
    }
    set difference [expr {100.0 * ($measured - $predicted) / $predicted}]
    return [dict create difference_pct $difference within [expr {abs($difference) <= $limit_pct}]]
}

proc leymo::area::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return /opt/eda/bin/python
}

# Layout areas read from the GDS: cell size, outer ring size and each part or the reason it has none
proc leymo::area::measure {kit gds {cell sampling_head}} {
    variable parts
    variable helper_seconds
    if {![file isfile $gds]} {
        error "area: no layout $gds (build it with make first)"
    }
    set helper [file join $::leymo::library area_check.py]
    if {[catch {exec timeout $helper_seconds [python] $helper --kit $kit --gds $gds --cell $cell 2>@1} output options]} {
        if {[regexp -line {^area_check: cannot run: (.+)$} $output -> reason]} {
            error "area: $reason"
        }
        set line [lindex [split [string trim $output] \n] end]
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            error "area: layout reader timed out after $helper_seconds s"
        }
        error "area: layout reader failed: $line"
    }

    set result [dict create parts {}]
    foreach line [split [string trim $output] \n] {
        if {[regexp {^area_check: (cell|ring) (\S+) (\S+)$} $line -> what width height]
                && [string is double -strict $width] && [string is double -strict $height]} {
            dict set result $what [list $width $height]
        } elseif {[regexp {^area_check: part (\w+) none (.+)$} $line -> part reason] && $part in $parts} {
            dict set result parts $part [dict create area "" measure "not measured: $reason"]
        } elseif {[regexp {^area_check: part (\w+) (\S+) (.+)$} $line -> part area how]
                && $part in $parts && [string is double -strict $area]} {
            dict set result parts $part [dict create area $area measure $how]
        } else {
            error "area: unparsed line from the layout reader: $line"
        }
    }
    if {![dict exists $result cell]} {
        error "area: layout reader gave no cell size"
    }
    foreach part $parts {
        if {![dict exists $result parts $part]} {
            error "area: layout reader gave nothing for $part"
        }
    }
    return $result
}

proc leymo::area::run {kit {gds ""}} {
    variable parts
    variable limit_pct
    set design [leymo::size::run $kit]
    if {![dict exists $design area]} {
        error "area: $kit has no area table"
    }
    set predicted [dict get $design area]
    if {$gds eq ""} {
        set gds [file join $::leymo::spec::project_root build $kit sampling_head.gds]
    }
    set layout [measure $kit $gds]

    set rows {}
    foreach part $parts {
        set measured [dict get $layout parts $part]
        set row [dict create part $part predicted [dict get $predicted $part] \
            layout [dict get $measured area] measure [dict get $measured measure] difference_pct ""]
        if {[dict get $measured area] ne ""} {
            dict set row difference_pct [dict get [compare [dict get $predicted $part] [dict get $measured area]] difference_pct]
        }
        lappend rows $row
    }
    lassign [dict get $layout cell] width height
    set whole [expr {$width * $height}]
    set decision [compare [dict get $predicted total] $whole $limit_pct]
    lappend rows [dict create part total predicted [dict get $predicted total] layout $whole \
        measure "bbox of sampling_head, $width x $height um" difference_pct [dict get $decision difference_pct]]
    return [dict create kit $kit gds $gds rows $rows limit_pct $limit_pct \
        difference_pct [dict get $decision difference_pct] within [dict get $decision within]]
}

proc leymo::area::report {result} {
    set lines {}
    lappend lines "Area of the sampling head, [string toupper [dict get $result kit]], predicted against [dict get $result gds]"
    lappend lines ""
    lappend lines "| Part | Predicted um2 | Layout um2 | Difference % | Layout measure |"
    lappend lines "|---|---|---|---|---|"
    foreach row [dict get $result rows] {
        if {[dict get $row layout] eq ""} {
            lappend lines [format "| %s | %.1f | not measured | | %s |" [dict get $row part] [dict get $row predicted] [dict get $row measure]]
        } else {
            lappend lines [format "| %s | %.1f | %.1f | %+.1f | %s |" [dict get $row part] [dict get $row predicted] \
                [dict get $row layout] [dict get $row difference_pct] [dict get $row measure]]
        }
    }
    lappend lines ""
    lappend lines [format "%-34s %+.1f %% (limit %.0f %% either way, %s)" "total, layout against prediction" \
        [dict get $result difference_pct] [dict get $result limit_pct] [expr {[dict get $result within] ? "met" : "NOT MET"}]]
    return [join $lines \n]
}
