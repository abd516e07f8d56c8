# Predicted area of the sampling head against its layout

namespace eval leymo::area {
    variable parts {array plates devices rings}
    # parts held to the limit besides the total
    variable held {rings}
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

# Layout areas read from the GDS: cell size, outer ring size and each part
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
        } elseif {[regexp {^area_check: part (\w+) (\S+) (.+)$} $line -> part area how]
                && $part in $parts && [string is double -strict $area]} {
            dict set result parts $part [dict create area $area measure $how]
        } else {
            error "area: unparsed line from the layout reader: $line"
        }
    }
    foreach {what name} {cell "cell size" ring "outer ring size"} {
        if {![dict exists $result $what]} {
            error "area: layout reader gave no $name"
        }
    }
    foreach part $parts {
        if {![dict exists $result parts $part]} {
            error "area: layout reader gave nothing for $part"
        }
    }
    return $result
}

proc leymo::area::run {kit {gds ""}} {
    set design [leymo::size::run $kit]
    if {![dict exists $design area]} {
        error "area: $kit has no area table"
    }
    if {$gds eq ""} {
        set gds [file join $::leymo::spec::project_root build $kit sampling_head.gds]
    }
    set result [judge [dict get $design area] [measure $kit $gds]]
    return [dict merge [dict create kit $kit gds $gds] $result]
}

# Area table against the measured layout; the held parts and the total must be within the limit
proc leymo::area::judge {predicted layout} {
    variable parts
    variable held
    variable limit_pct

    # parts
    set rows {}
    foreach part $parts {
        set measured [dict get $layout parts $part]
        set row [dict create part $part predicted [dict get $predicted $part] layout [dict get $measured area] \
            measure [dict get $measured measure] difference_pct "" within ""]
        if {$part in $held} {
            set decision [compare [dict get $predicted $part] [dict get $measured area] $limit_pct]
            dict set row difference_pct [dict get $decision difference_pct]
            dict set row within [dict get $decision within]
        } elseif {[dict get $predicted $part] > 0} {
            dict set row difference_pct [dict get [compare [dict get $predicted $part] [dict get $measured area]] difference_pct]
        }
        lappend rows $row
    }

    # whole cell
    lassign [dict get $layout cell] width height
    set whole [expr {$width * $height}]
    set decision [compare [dict get $predicted total] $whole $limit_pct]
    lappend rows [dict create part total predicted [dict get $predicted total] layout $whole \
        measure "bbox of sampling_head, $width x $height um" \
        difference_pct [dict get $decision difference_pct] within [dict get $decision within]]

    set within 1
    foreach row $rows {
        if {[dict get $row within] eq "0"} {
            set within 0
        }
    }
    return [dict create rows $rows limit_pct $limit_pct difference_pct [dict get $decision difference_pct] within $within]
}

# One line for each held row outside the limit
proc leymo::area::problems {result} {
    set lines {}
    foreach row [dict get $result rows] {
        if {[dict get $row within] eq "0"} {
            lappend lines [format "%s differs from the prediction by %+.1f %%, over the %.0f %% limit" \
                [dict get $row part] [dict get $row difference_pct] [dict get $result limit_pct]]
        }
    }
    return $lines
}

proc leymo::area::report {result} {
    set lines {}
    lappend lines "Area of the sampling head, [string toupper [dict get $result kit]], predicted against [dict get $result gds]"
    lappend lines ""
    lappend lines "| Part | Predicted um2 | Layout um2 | Difference % | State | Layout measure |"
    lappend lines "|---|---|---|---|---|---|"
    foreach row [dict get $result rows] {
        set difference [dict get $row difference_pct]
        if {$difference ne ""} {
            set difference [format %+.1f $difference]
        }
        set state [dict get {"" "not held" 0 "NOT MET" 1 met} [dict get $row within]]
        lappend lines [format "| %s | %.1f | %.1f | %s | %s | %s |" [dict get $row part] [dict get $row predicted] \
            [dict get $row layout] $difference $state [dict get $row measure]]
    }
    lappend lines ""
    foreach row [dict get $result rows] {
        if {[dict get $row within] eq ""} {
            continue
        }
        lappend lines [format "%-34s %+.1f %% (limit %.0f %% either way, %s)" "[dict get $row part], layout against prediction" \
            [dict get $row difference_pct] [dict get $result limit_pct] [expr {[dict get $row within] ? "met" : "NOT MET"}]]
    }
    return [join $lines \n]
}
