# Area table against the layout (lib/leymo/area_check.tcl)
source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [test_scratch area_check]
set cases [file join $scratch cases]
exec $env(PYTHON_EXE) [file join $test_root tests cases area_check make_cases.py] $cases

proc require_real {kit} {
    foreach name {sampling_head.gds magic.log} {
        set path [file join $::test_root build $kit $name]
        if {![file exists $path]} {
            error "missing $path, make builds it before the tests"
        }
    }
    return [file join $::test_root build $kit sampling_head.gds]
}

# W and H of the bbox line that the Magic run logs
proc logged_bbox {kit} {
    set log [file join $::test_root build $kit magic.log]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp -line {^head_layout: bbox (\S+) x (\S+) um, \S+ um2$} $text -> width height]} {
        error "no bbox line in $log"
    }
    return [list $width $height]
}

# Parts of a measured layout as part and um2 pairs
proc part_areas {measured} {
    set areas {}
    dict for {part values} [dict get $measured parts] {
        lappend areas $part [dict get $values area]
    }
    return $areas
}

# Outer ring and inner rings of the rings row, um2
proc ring_split {measure} {
    if {![regexp {^outer tap ring (\S+) um2 and (\d+) inner rings? (\S+) um2$} $measure -> outer count inner]} {
        error "no ring split in '$measure'"
    }
    return [list $outer $count $inner]
}

# Error message of a measurement and its line count
proc measure_error {kit gds} {
    if {![catch {leymo::area::measure $kit $gds} message]} {
        error "measured $gds with the $kit table"
    }
    list [llength [split $message \n]] $message
}

# Area table and layout for the decision tests, um2
proc table {rings total} {
    dict create array 64.0 plates 20.0 devices 560.0 rings $rings total $total
}

proc layout_of {rings total} {
    set side [expr {sqrt($total)}]
    dict create cell [list $side $side] ring [list $side $side] parts [dict create \
        array {area 64.0 measure units} plates {area 20.0 measure plate} devices {area 560.0 measure rows} \
        rings [dict create area $rings measure rings]]
}

proc row_of {result part} {
    foreach row [dict get $result rows] {
        if {[dict get $row part] eq $part} {
            return $row
        }
    }
    error "no row $part"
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

test area-rings-under-outside {rings 15.1 % under fail the check with the total inside} -body {
    set result [leymo::area::judge [table 100.0 1000.0] [layout_of 84.9 1000.0]]
    list [dict get $result within] [dict get [row_of $result rings] within] [dict get [row_of $result total] within] \
        [leymo::area::problems $result]
} -result {0 0 1 {{rings differs from the prediction by -15.1 %, over the 15 % limit}}}

test area-rings-over-outside {rings 15.1 % over fail the check with the total inside} -body {
    set result [leymo::area::judge [table 100.0 1000.0] [layout_of 115.1 1000.0]]
    list [dict get $result within] [leymo::area::problems $result]
} -result {0 {{rings differs from the prediction by +15.1 %, over the 15 % limit}}}

test area-total-outside-rings-inside {the total 15.1 % over fails the check with the rings inside} -body {
    set result [leymo::area::judge [table 100.0 1000.0] [layout_of 114.9 1151.0]]
    list [dict get $result within] [dict get [row_of $result rings] within] [leymo::area::problems $result]
} -result {0 1 {{total differs from the prediction by +15.1 %, over the 15 % limit}}}

test area-rings-total-inside {rings and total 14.9 % off pass} -body {
    set result [leymo::area::judge [table 100.0 1000.0] [layout_of 85.1 1149.0]]
    list [dict get $result within] [leymo::area::problems $result]
} -result {1 {}}

test area-plates-none {a head without plates, as predicted, reads 0 um2 and is not held} -body {
    set layout [layout_of 100.0 1000.0]
    dict set layout parts plates {area 0.000 measure {no MIM plate besides the array}}
    set predicted [table 100.0 1000.0]
    dict set predicted plates 0.0
    set row [row_of [leymo::area::judge $predicted $layout] plates]
    list [dict get $row layout] [dict get $row difference_pct] [dict get $row within]
} -result {0.000 {} {}}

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

test area-reader-no-ring {a reader that gives no outer ring fails} -setup {
    set saved $env(PYTHON_EXE)
    set fake [write_text [file join $scratch no_ring_reader.sh] \
        "#!/bin/sh\nprintf 'area_check: %s\\n' 'cell 40.000 30.000' 'part array 64.000 units' 'part plates 20.000 plate' 'part devices 560.000 rows' 'part rings 101.000 rings'\n"]
    file attributes $fake -permissions 0755
    set env(PYTHON_EXE) $fake
} -body {
    leymo::area::measure sky130 [write_text [file join $scratch any.gds] ""]
} -cleanup {
    set env(PYTHON_EXE) $saved
} -returnCodes error -result {area: layout reader gave no outer ring size}

test area-reader-no-rings {a reader that gives no rings part fails} -setup {
    set saved $env(PYTHON_EXE)
    set fake [write_text [file join $scratch no_rings_reader.sh] \
        "#!/bin/sh\nprintf 'area_check: %s\\n' 'cell 40.000 30.000' 'part array 64.000 units' 'part plates 20.000 plate' 'part devices 560.000 rows' 'ring 40.000 30.000'\n"]
    file attributes $fake -permissions 0755
    set env(PYTHON_EXE) $fake
} -body {
    leymo::area::measure sky130 [write_text [file join $scratch any.gds] ""]
} -cleanup {
    set env(PYTHON_EXE) $saved
} -returnCodes error -result {area: layout reader gave nothing for rings}

test area-reader-not-measured {a part the reader calls not measured fails} -setup {
    set saved $env(PYTHON_EXE)
    set fake [write_text [file join $scratch none_reader.sh] \
        "#!/bin/sh\necho 'area_check: cell 40.000 30.000'\necho 'area_check: part rings none kit has no tap layer'\n"]
    file attributes $fake -permissions 0755
    set env(PYTHON_EXE) $fake
} -body {
    leymo::area::measure sg13g2 [write_text [file join $scratch any.gds] ""]
} -cleanup {
    set env(PYTHON_EXE) $saved
} -returnCodes error -result {area: unparsed line from the layout reader: area_check: part rings none kit has no tap layer}

test area-nokit {a kit without an area table fails with one line} -body {
    lassign [run_leymo area nokit] status output
    list $status [llength [split $output \n]] [string match "leymo: kit: unknown kit 'nokit'*" $output]
} -result {1 1 1}

# Cases with figures known by hand (tests/cases/area_check/make_cases.py)

foreach kit {sky130 sg13g2} {
    test area-case-$kit "every part of the $kit case as drawn" -body {
        set measured [leymo::area::measure $kit [file join $cases ${kit}_head.gds]]
        list [dict get $measured cell] [dict get $measured ring] [part_areas $measured] \
            [ring_split [dict get $measured parts rings measure]]
    } -result {{40.000 30.000} {40.000 30.000} {array 64.000 plates 20.000 devices 560.000 rings 101.000} {69.000 1 32.000}}

    foreach order {first last} {
        test area-case-$kit-small-ring-$order "the larger of two tap rings is the outer one, small ring written $order" -body {
            set measured [leymo::area::measure $kit [file join $cases ${kit}_small_ring_$order.gds]]
            list [dict get $measured ring] [ring_split [dict get $measured parts rings measure]]
        } -result {{40.000 30.000} {69.000 2 40.000}}
    }
}

test area-case-no-mim {a head without MIM fails on its array} -body {
    measure_error sky130 [file join $cases sky130_no_mim.gds]
} -result {1 {area: array: no MIM shapes on 89/44 in sampling_head}}

test area-case-eight-units {eight MIM units of one size are no array} -body {
    measure_error sg13g2 [file join $cases sg13g2_eight_units.gds]
} -result {1 {area: array: no 9 MIM units of one size in sampling_head, at most 8}}

test area-case-no-devices {a head without device shapes fails on its devices} -body {
    measure_error sg13g2 [file join $cases sg13g2_no_devices.gds]
} -result {1 {area: devices: no device shapes on 5/0, 31/0 in sampling_head}}

test area-case-open-ring {a head whose tap ring is open fails on its rings} -body {
    measure_error sg13g2 [file join $cases sg13g2_open_ring.gds]
} -result {1 {area: rings: no closed tap ring on 1/0 under 14/0 or in 31/0 in sampling_head}}

test area-case-ring-aside {a closed tap ring beside the devices is no outer ring} -body {
    measure_error sky130 [file join $cases sky130_small_ring_only.gds]
} -result {1 {area: rings: no tap ring on 65/44 around the devices and the MIM in sampling_head}}

test area-case-sky130-taps {SKY130 taps read with the SG13G2 table leave the rings unmeasured, which fails} -body {
    measure_error sg13g2 [file join $cases mixed.gds]
} -result {1 {area: rings: no closed tap ring on 1/0 under 14/0 or in 31/0 in sampling_head}}

test area-case-run-fails {the check stops on a part it cannot measure} -body {
    lassign [measure_error sky130 [file join $cases sky130_open_ring.gds]] count message
    catch {leymo::area::run sky130 [file join $cases sky130_open_ring.gds]} run_message
    list $count [expr {$run_message eq $message}] $run_message
} -result {1 1 {area: rings: no closed tap ring on 65/44 in sampling_head}}

# Real heads

# The SKY130 GDS has no layer 36/0, so the SG13G2 table finds no MIM in it.
test area-sky130-read-as-sg13g2 {the SKY130 head read with the SG13G2 table fails on its array} -body {
    measure_error sg13g2 [require_real sky130]
} -result {1 {area: array: no MIM shapes on 36/0 in sampling_head}}

test area-sg13g2-read-as-sky130 {the SG13G2 head read with the SKY130 table fails on its array} -body {
    measure_error sky130 [require_real sg13g2]
} -result {1 {area: array: no MIM shapes on 89/44 in sampling_head}}

# Magic's log gives the outline of the drawn tap ring. The GDS adds the implant around it, 0.125 um
# of P+ on SKY130 and 0.03 um of pSD on SG13G2 on every side, and the tap is 0.5 um wide, so the
# outer ring is the grown outline less the outline shrunk by 0.5 um on every side.
set implant {sky130 0.125 sg13g2 0.03}

foreach kit {sky130 sg13g2} {
    test area-$kit-bbox-log "bbox of sampling_head equals the bbox in the $kit magic.log grown by the ring's implant" -body {
        set measured [leymo::area::measure $kit [require_real $kit]]
        lassign [dict get $measured cell] width height
        lassign [logged_bbox $kit] log_width log_height
        set grow [expr {2.0 * [dict get $implant $kit]}]
        set read_um2 [expr {$width * $height}]
        set log_um2 [expr {($log_width + $grow) * ($log_height + $grow)}]
        puts [format "area-$kit-bbox-log: GDS %.3f x %.3f = %.3f um2, magic.log %s x %s grown = %.3f um2" \
            $width $height $read_um2 $log_width $log_height $log_um2]
        expr {abs($read_um2 - $log_um2) <= 0.01}
    } -result 1

    test area-$kit-ring-log "outer tap ring read from the $kit GDS equals the bbox in magic.log" -body {
        set measured [leymo::area::measure $kit [require_real $kit]]
        lassign [dict get $measured ring] width height
        lassign [logged_bbox $kit] log_width log_height
        expr {abs($width * $height - $log_width * $log_height) <= 0.01}
    } -result 1

    test area-$kit-ring-hand "outer ring of the $kit head by hand from magic.log, and the N-well ring inside" -body {
        set measured [leymo::area::measure $kit [require_real $kit]]
        lassign [ring_split [dict get $measured parts rings measure]] outer count inner
        lassign [logged_bbox $kit] log_width log_height
        set grow [expr {2.0 * [dict get $implant $kit]}]
        set hand [expr {($log_width + $grow) * ($log_height + $grow) - ($log_width - 1.0) * ($log_height - 1.0)}]
        puts [format "area-$kit-ring-hand: outer ring %.3f um2 read, %.3f um2 by hand; %d inner ring %.3f um2" \
            $outer $hand $count $inner]
        list [expr {abs($outer - $hand) <= 0.01}] $count [expr {$inner > 0}]
    } -result {1 1 1}

    test area-$kit-total "whole $kit head within 15 % of the prediction" -body {
        set result [leymo::area::run $kit [require_real $kit]]
        set total [row_of $result total]
        puts [format "area-$kit-total: predicted %.1f um2, layout %.1f um2, %+.1f %%" \
            [dict get $total predicted] [dict get $total layout] [dict get $total difference_pct]]
        dict get $total within
    } -result 1

    test area-$kit-rings "rings of the $kit head within 15 % of the area table, and bin/leymo area passes" -body {
        require_real $kit
        lassign [run_leymo area $kit] status output
        puts $output
        set rings [row_of [leymo::area::run $kit] rings]
        puts [format "area-$kit-rings: predicted %.1f um2, layout %.1f um2, %+.1f %%" \
            [dict get $rings predicted] [dict get $rings layout] [dict get $rings difference_pct]]
        list $status [dict get $rings within]
    } -result {0 1}
}

cleanupTests
