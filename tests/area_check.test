# Area table against the layout (lib/leymo/area_check.tcl)
source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [test_scratch area_check]
set real [file join $test_root build sky130 sampling_head.gds]
set real_log [file join $test_root build sky130 magic.log]

proc require_real {} {
    foreach path [list $::real $::real_log] {
        if {![file exists $path]} {
            error "missing $path, make builds it before the tests"
        }
    }
}

# W and H of the bbox line that the Magic run logs
proc logged_bbox {} {
    set handle [open $::real_log]
    set text [read $handle]
    close $handle
    if {![regexp -line {^head_layout: bbox (\S+) x (\S+) um, \S+ um2$} $text -> width height]} {
        error "no bbox line in $::real_log"
    }
    return [list $width $height]
}

# GDS whose only cell is not the head
proc write_other_cell {path} {
    set script [write_text [file join $::scratch other_cell.py] [join {
        "import sys"
        "import klayout.db as db"
        "layout = db.Layout()"
        "cell = layout.create_cell('other')"
        "cell.shapes(layout.layer(89, 44)).insert(db.Box(0, 0, 2750, 2750))"
        "layout.write(sys.argv[1])"
    } \n]]
    exec $::env(PYTHON_EXE) $script $path
    return $path
}

proc verdict {predicted measured} {
    dict get [leymo::area::compare $predicted $measured] within
}

# Decision

test area-over-inside {14.9 % over passes} -body {
    verdict 100.0 114.9
} -result 1

test area-under-inside {14.9 % under passes} -body {
    verdict 100.0 85.1
} -result 1

test area-over-outside {15.1 % over fails} -body {
    verdict 100.0 115.1
} -result 0

test area-under-outside {15.1 % under fails} -body {
    verdict 100.0 84.9
} -result 0

test area-difference-sign {difference is signed against the prediction, both orders} -body {
    list [format %.2f [dict get [leymo::area::compare 200.0 230.0] difference_pct]] \
        [format %.2f [dict get [leymo::area::compare 230.0 200.0] difference_pct]]
} -result {15.00 -13.04}

test area-garbled-number {a layout area that is not a number fails} -body {
    leymo::area::compare 100.0 12,5
} -returnCodes error -match glob -result {area: layout area '12,5' is not a number}

test area-zero-prediction {a prediction of zero fails} -body {
    leymo::area::compare 0 100.0
} -returnCodes error -match glob -result {area: predicted area 0 is not positive}

# Inputs that stop the check

test area-missing-layout {a missing GDS fails} -body {
    leymo::area::run sky130 [file join $scratch absent.gds]
} -returnCodes error -match glob -result {area: no layout */absent.gds*}

test area-missing-top-cell {a GDS without sampling_head fails} -body {
    leymo::area::run sky130 [write_other_cell [file join $scratch other_cell.gds]]
} -returnCodes error -match glob -result {area: no cell sampling_head in *}

test area-garbled-layout {a file that is not a layout fails} -body {
    leymo::area::run sky130 [write_text [file join $scratch garbled.gds] "sampling_head 63.71 x 53.25\n"]
} -returnCodes error -match glob -result {area: cannot read *}

test area-unparsed-reader {a reader line the check does not know fails} -setup {
    set saved $env(PYTHON_EXE)
    set fake [write_text [file join $scratch fake_reader.sh] "#!/bin/sh\necho 'area_check: cell 63.71'\n"]
    file attributes $fake -permissions 0755
    set env(PYTHON_EXE) $fake
} -body {
    leymo::area::measure sky130 [write_text [file join $scratch any.gds] ""]
} -cleanup {
    set env(PYTHON_EXE) $saved
} -returnCodes error -result {area: unparsed line from the layout reader: area_check: cell 63.71}

test area-nokit {a kit without an area table fails with one line} -body {
    lassign [run_leymo area nokit] status output
    list $status [llength [split $output \n]] [string match "leymo: kit: unknown kit 'nokit'*" $output]
} -result {1 1 1}

# Real SKY130 head

# Magic's log gives the outline of the drawn tap ring; the GDS adds the P+ implant that Magic
# writes 0.125 um outside it on every side.
test area-sky130-bbox-log {bbox of sampling_head equals the bbox in magic.log grown by the ring's implant} -body {
    require_real
    set measured [leymo::area::measure sky130 $real]
    lassign [dict get $measured cell] width height
    lassign [logged_bbox] log_width log_height
    set read_um2 [expr {$width * $height}]
    set log_um2 [expr {($log_width + 0.25) * ($log_height + 0.25)}]
    puts [format "area-sky130-bbox-log: GDS %.3f x %.3f = %.3f um2, magic.log %s x %s = %.3f um2" \
        $width $height $read_um2 $log_width $log_height $log_um2]
    expr {abs($read_um2 - $log_um2) <= 0.01}
} -result 1

test area-sky130-ring-log {outer tap ring read from the GDS equals the bbox in magic.log} -body {
    require_real
    set measured [leymo::area::measure sky130 $real]
    if {![dict exists $measured ring]} {
        error "no outer tap ring in $real"
    }
    lassign [dict get $measured ring] width height
    lassign [logged_bbox] log_width log_height
    expr {abs($width * $height - $log_width * $log_height) <= 0.01}
} -result 1

test area-sky130-total {whole head within 15 % of the prediction} -body {
    require_real
    lassign [run_leymo area sky130] status output
    puts $output
    set result [leymo::area::run sky130 $real]
    set total [lindex [dict get $result rows] end]
    puts [format "area-sky130-total: predicted %.1f um2, layout %.1f um2, %+.1f %%" \
        [dict get $total predicted] [dict get $total layout] [dict get $total difference_pct]]
    list $status [dict get $result within]
} -result {0 1}

test area-not-measured {a part without its layer is printed as not measured} -body {
    require_real
    set measured [leymo::area::measure sg13g2 $real]
    dict get $measured parts rings
} -result {area {} measure {not measured: kit has no tap layer}}

test area-sg13g2-total {the SG13G2 head's bounding box is read and held to the prediction} -body {
    set layout [file join $::test_root build sg13g2 sampling_head.gds]
    if {![file exists $layout]} {
        error "missing $layout, the Makefile builds it before the tests"
    }
    set result [leymo::area::run sg13g2 $layout]
    set total [lindex [dict get $result rows] end]
    puts [format "area-sg13g2-total: predicted %.1f um2, layout %.1f um2, %+.1f %%" \
        [dict get $total predicted] [dict get $total layout] [dict get $total difference_pct]]
    dict get $result within
} -result 1

cleanupTests
