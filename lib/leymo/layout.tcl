# Magic layout script of the sampling head and its follower

namespace eval leymo::layout {
    variable design_keys {kit vdd limits s1_width s1_length gates unit_side c1_units c2_units cb_mos cs_mos bootstrap share_bootstrap logic amp}
    # kit of the draw procedures when they are called here rather than in Magic
    variable current sky130

    # Kit tables. A draw procedure names a kit value as [kit NAME] (one word) or {*}[kit NAME] (words
    # in place), and the writer puts the value itself into the script. Rules are in Magic internal
    # units of 5 nm; link_apart is the 8 um reach of the extracted sidewall coupling.
    # On SG13G2 the Metal1 pads are 0.42 um tall for the 0.09 um2 area rule, so tracks are 0.6 um apart
    # and a via1 pad sits 0.26 um above a narrow contact, and the gate strap is kept under the poly
    # contacts, so that a 0.15 um device keeps 0.18 um of Metal1 between gate and diffusion. There is no
    # local interconnect, so its layers fall on Metal1.
    variable kits [dict create \
        sky130 [dict create \
            magicrc sky130A/libs.tech/magic/sky130A.magicrc \
            rules {
        finger_max 2.5 amp_finger_max 5.0
        bar 52 bar_offset 96 pitch_gap 96
        via1 52 via1_m1 64 via1_m2 64
        via2 56 via2_m2 74 track 68 track_pitch 128 track_end 40 track_min 160
        via3 64 m4_stub 66 stub_clear 86 stub_pad 74 m3_space 60
        tap 100 tap_contact 34 tap_reach 2400 ring_band 200 ring_margin 100
        row_gap 60 group_gap 300 link_apart 1600
    } \
            generator sky130:: \
            nmos sky130_fd_pr__nfet_01v8 \
            pmos sky130_fd_pr__pfet_01v8 \
            mos_options {guard 0} \
            strap_low 6 \
            strap_high 6 \
            pad_rise 12 \
            local li \
            local_contact mcon \
            well_gap 2.0] \
        sg13g2 [dict create \
            magicrc ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
            rules {
        finger_max 2.5 amp_finger_max 5.0
        bar 48 bar_offset 100 pitch_gap 100
        via1 44 via1_m1 84 via1_m2 84
        via2 44 via2_m2 132 track 60 track_pitch 120 track_end 40 track_min 160
        via3 44 m4_stub 84 stub_clear 86 stub_pad 60 m3_space 60
        tap 100 tap_contact 32 tap_reach 3200 ring_band 200 ring_margin 100
        row_gap 60 group_gap 300 link_apart 1600
        via4 44 via5 124 tm1 328 mim_margin 120
    } \
            generator sg13g2:: \
            nmos sg13_lv_nmos \
            pmos sg13_lv_pmos \
            mos_options {guard 0 viasrc 0 viadrn 0 viagate 0} \
            strap_low 14 \
            strap_high -14 \
            pad_rise 52 \
            local m1 \
            local_contact m1 \
            well_gap 2.4]]
}

namespace eval leymo::layout::draw {
    namespace path ::leymo::layout
}

# Widest finger of a switch device, um
proc leymo::layout::finger_max {kit} {
    variable kits
    return [dict get [dict get $kits $kit rules] finger_max]
}

proc leymo::layout::kit {name} {
    variable kits
    variable current
    return [dict get $kits $current $name]
}

proc leymo::layout::check {design} {
    variable design_keys
    variable kits
    foreach key $design_keys {
        if {![dict exists $design $key]} {
            error "layout: design has no '$key'"
        }
    }
    set kit [dict get $design kit]
    if {![dict exists $kits $kit]} {
        error "layout: no layout writer for kit '$kit'"
    }
    if {![dict exists $design limits area] || ![string is double -strict [dict get $design limits area]]
            || [dict get $design limits area] <= 0} {
        error "layout: design has no area limit"
    }
}

proc leymo::layout::write {design folder} {
    check $design
    if {[catch {leymo::netlist::head_elements $design; leymo::netlist::amp_elements $design} message]} {
        if {[regexp {key "([^"]+)" not known} $message -> key]} {
            error "layout: design has no '$key'"
        }
        error "layout: [lindex [split $message \n] 0]"
    }
    file mkdir $folder
    set path [file join $folder sampling_head.tcl]
    set handle [open $path w]
    puts -nonewline $handle [script $design]
    close $handle
    return $path
}

# Element records as Tcl lists, one to a line
proc leymo::layout::records {elements} {
    set lines {}
    foreach element $elements {
        foreach key {width length} {
            dict set element $key [format %g [expr {round([dict get $element $key] * 200.0) / 200.0}]]
        }
        lappend lines "    [list $element]"
    }
    return "\{\n[join $lines \n]\n\}"
}

# Kit values put in place of [kit NAME] and {*}[kit NAME] in a procedure body
proc leymo::layout::inline {kit body} {
    variable kits
    set table [dict get $kits $kit]
    set text ""
    while {[regexp -indices {(\{\*\})?\[kit (\w+)\]} $body whole expand name]} {
        lassign $whole start end
        set key [string range $body {*}$name]
        if {![dict exists $table $key]} {
            error "layout: kit $kit has no '$key'"
        }
        set value [dict get $table $key]
        append text [string range $body 0 [expr {$start - 1}]]
        if {[lindex $expand 0] >= 0 || [list $value] eq $value} {
            append text $value
        } else {
            append text "\{$value\}"
        }
        set body [string range $body [expr {$end + 1}] end]
    }
    return $text$body
}

proc leymo::layout::script {design} {
    variable kits
    set kit [dict get $design kit]
    set head [leymo::netlist::head_elements $design]
    set amp [leymo::netlist::amp_elements $design]
    set text "# Generated by bin/leymo layout $kit; do not edit\n"
    append text "# Sampling head and follower, drawn with Magic's device generators and written as GDS.\n"
    append text "# Run from build/$kit: magic -dnull -noconsole -rcfile \$PDK_ROOT/[dict get $kits $kit magicrc] ../../layout/$kit/sampling_head.tcl\n\n"
    append text "namespace eval head {}\n\n"
    set procs [dict create]
    foreach name [info procs ::leymo::layout::draw::*] {
        dict set procs [namespace tail $name] $name
    }
    if {[namespace exists ::leymo::layout::draw::$kit]} {
        foreach name [info procs ::leymo::layout::draw::${kit}::*] {
            dict set procs [namespace tail $name] $name
        }
    }
    foreach tail [lsort [dict keys $procs]] {
        set name [dict get $procs $tail]
        set arguments {}
        foreach argument [info args $name] {
            if {[info default $name $argument value]} {
                lappend arguments [list $argument $value]
            } else {
                lappend arguments $argument
            }
        }
        append text "proc head::$tail [list $arguments] \{[inline $kit [info body $name]]\}\n\n"
    }
    append text "# elements\n"
    append text "set head::head_elements [records $head]\n\n"
    append text "set head::amp_elements [records $amp]\n\n"
    append text "# Magic keeps reading commands after an error, so a failure ends the run here.\n"
    append text "# area limit of the specification, um2\n"
    append text "set head::area_limit [dict get $design limits area]\n\n"
    append text "if {\[catch {head::main \$head::head_elements \$head::amp_elements \$head::area_limit} message\]} {\n"
    append text "    puts stderr \"head_layout: \$message\"\n"
    append text "    exit 1\n"
    append text "}\n"
    append text "quit -noprompt\n"
    return $text
}

# ---------------------------------------------------------------------------
# Procedures below run inside Magic. Lengths are in Magic internal units of
# 5 nm, so every coordinate stays an integer on the manufacturing grid.

proc leymo::layout::draw::rule {name} {
    set rules [kit rules]
    return [dict get $rules $name]
}

proc leymo::layout::draw::to_grid {um} {
    return [expr {int(round($um * 200.0))}]
}

proc leymo::layout::draw::draw_rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# A device from the kit's generator, in a cell of its own. Magic names a generated cell by a 30-bit
# hash of its parameter values, and two devices can hash alike (3 fingers of 2.145 um and 4 of 2.285
# um), when Magic would draw the second into the first one's cell. We hash a taken name again with a
# count added, so that every parameter set keeps its own cell.
proc leymo::layout::draw::make_cell {generator args} {
    variable made
    set library [namespace qualifiers $generator]
    set device [namespace tail $generator]
    set parameters [magic::gencell_defaults $device $library $args]
    set values $parameters
    set count 0
    while 1 {
        set name ${device}_[magic::get_gencell_hash $values]
        if {[info exists made($name)]} {
            if {$made($name) eq $parameters} {
                return $name
            }
        } elseif {[cellname list exists $name] eq "0"} {
            break
        }
        dict set values copy [incr count]
    }

    magic::suspendall
    cellname create $name
    magic::pushstack $name
    if {[catch {${library}::${device}_draw $parameters} message]} {
        magic::popstack
        magic::resumeall
        error "cell $name of $device: $message"
    }
    property library $library
    property gencell $device
    property parameters $parameters
    magic::popstack
    magic::resumeall
    set made($name) $parameters
    return $name
}

# Geometry of a generated cell, read back from its saved .mag file
proc leymo::layout::draw::cell_geometry {cell} {
    variable geometry
    if {[info exists geometry($cell)]} {
        return $geometry($cell)
    }
    load $cell
    file delete $cell.mag
    save
    set handle [open $cell.mag r]
    set text [read $handle]
    close $handle
    set layers [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        }
    }
    set geometry($cell) $layers
    return $layers
}

proc leymo::layout::draw::bounds {rects} {
    set x1 1e9
    set y1 1e9
    set x2 -1e9
    set y2 -1e9
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

proc leymo::layout::draw::all_rects {layers} {
    set rects {}
    dict for {layer list} $layers {
        if {$layer in {checkpaint properties labels}} {
            continue
        }
        lappend rects {*}$list
    }
    return $rects
}

# Fingers of one element: count and width on the 5 nm grid
proc leymo::layout::draw::folding {width multiplier {limit 0}} {
    set width [expr {double($width)}]
    if {$limit == 0} {
        set limit [rule finger_max]
    }
    set least [expr {int(ceil($width / $limit - 1e-9))}]
    # a width that no nearby count divides on the grid is rounded at the least count, because every
    # extra finger adds a column and its wiring (7.61 um once came out as 16 fingers)
    set count $least
    foreach trial [list $least [expr {$least + 1}]] {
        if {abs(round($width / $trial * 200.0) - $width / $trial * 200.0) <= 1e-6} {
            set count $trial
            break
        }
    }
    return [list [expr {$count * $multiplier}] [expr {round($width / $count * 200.0) / 200.0}]]
}

# One MOS element as a row item: generated cell, gate bar and straps, via1 pads
proc leymo::layout::draw::mos_item {element side {limit 0}} {
    dict with element {}
    lassign $pins drain gate source bulk
    lassign [folding $width $multiplier $limit] fingers finger_width
    if {$kind eq "nmos"} {
        set device [kit nmos]
        set diffc ndiffc
    } else {
        set device [kit pmos]
        set diffc pdiffc
    }
    # gate contacts on the side away from the channel
    if {$side eq "lower"} {
        set contacts {topc 0 botc 1}
    } else {
        set contacts {topc 1 botc 0}
    }
    set cell [make_cell [kit generator]$device w $finger_width l $length nf $fingers {*}[kit mos_options] {*}$contacts]
    set layers [cell_geometry $cell]
    set columns [lsort -integer -index 0 [dict get $layers $diffc]]
    set gates [dict get $layers polycont]
    set box [bounds [all_rects $layers]]

    # columns and bar
    set first [lindex $columns 0]
    set bar_x [expr {[rule bar] / 2}]
    set origin_x [expr {$bar_x + [rule bar_offset] - ([lindex $first 0] + [lindex $first 2]) / 2}]
    set diff_low [lindex [bounds $columns] 1]
    set diff_high [lindex [bounds $columns] 3]
    set low {}
    set high {}
    foreach rect $gates {
        if {[lindex $rect 3] <= $diff_low} {
            lappend low $rect
        } else {
            lappend high $rect
        }
    }
    # straps of an upper item are the mirror image of those of a lower one
    if {$side eq "lower"} {
        set below [kit strap_low]
        set above [kit strap_high]
    } else {
        set below [kit strap_high]
        set above [kit strap_low]
    }
    set straps {}
    foreach group [list $low $high] {
        if {[llength $group] == 0} {
            continue
        }
        lassign [bounds $group] gx1 gy1 gx2 gy2
        lappend straps [list 0 [expr {$gy1 - $below}] [expr {$gx2 + 12 + $origin_x}] [expr {$gy2 + $above}]]
    }
    lassign [bounds $straps] sx1 sy1 sx2 sy2
    set floor [expr {min([lindex $box 1], $sy1)}]
    set ceiling [expr {max([lindex $box 3], $sy2)}]

    # via1 pads of the columns, which may stand past the cell on the channel side
    set heights {}
    foreach column $columns {
        lassign $column x1 y1 x2 y2
        set middle [expr {($y1 + $y2) / 2}]
        if {$side eq "lower"} {
            set y [expr {max($middle, $y2 + [kit pad_rise] - [rule via1_m1] / 2)}]
        } else {
            set y [expr {min($middle, $y1 - [kit pad_rise] + [rule via1_m1] / 2)}]
        }
        lappend heights $y
        set floor [expr {min($floor, $y - [rule via1_m1] / 2)}]
        set ceiling [expr {max($ceiling, $y + [rule via1_m1] / 2)}]
    }
    set origin_y [expr {-$floor}]

    set ops [list [list cell $cell $origin_x $origin_y $name]]
    foreach strap $straps {
        lassign $strap x1 y1 x2 y2
        lappend ops [list rect m1 $x1 [expr {$y1 + $origin_y}] $x2 [expr {$y2 + $origin_y}]]
    }
    lappend ops [list rect m1 0 [expr {$sy1 + $origin_y}] [rule bar] [expr {$sy2 + $origin_y}]]

    # pins facing the channel
    set pin_list {}
    if {$side eq "lower"} {
        set strap [lindex [lsort -integer -index 3 $straps] end]
    } else {
        set strap [lindex [lsort -integer -index 1 $straps] 0]
    }
    set gate_y [expr {([lindex $strap 1] + [lindex $strap 3]) / 2 + $origin_y}]
    lappend pin_list [list $gate $bar_x $gate_y]
    lappend ops [list via1 $bar_x $gate_y]
    set index 0
    set pads {}
    foreach column $columns y $heights {
        lassign $column x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2 + $origin_x}]
        set net [expr {$index % 2 == 0 ? $drain : $source}]
        lappend pads [list $net $x [expr {$y + $origin_y}]]
        lappend ops [list via1 $x [expr {$y + $origin_y}]]
        incr index
    }

    # MOS capacitor: its columns are joined on met2 over the device and leave by the first one
    if {$drain eq $source && [llength $pads] > 1} {
        lassign [lindex $pads 0] net x1 y
        set x2 [lindex $pads end 1]
        set half [expr {[rule via1] / 2}]
        set tall [expr {[rule via1_m2] / 2}]
        lappend ops [list rect m2 [expr {$x1 - $half}] [expr {$y - $tall}] [expr {$x2 + $half}] [expr {$y + $tall}]]
        set pads [lrange $pads 0 0]
        set strap [list $x1 $x2 $y]
    }
    lappend pin_list {*}$pads
    set last [lindex $columns end]
    set width [expr {([lindex $last 0] + [lindex $last 2]) / 2 + $origin_x + [rule pitch_gap] - $bar_x}]
    set item [dict create name $name width $width height [expr {$ceiling - $floor}] pins $pin_list ops $ops]
    if {[info exists strap]} {
        dict set item strap $strap
    }
    if {[dict exists $layers nwell]} {
        lassign [bounds [dict get $layers nwell]] wx1 wy1 wx2 wy2
        dict set item well [list [expr {$wx1 + $origin_x}] [expr {$wy1 + $origin_y}] [expr {$wx2 + $origin_x}] [expr {$wy2 + $origin_y}]]
    }
    return $item
}

# A tap strip's pin column: the strip itself is drawn with the row
proc leymo::layout::draw::strip_item {net} {
    return [dict create name strip_$net width [rule pitch_gap] height 0 pins {} ops {} strip $net]
}

proc leymo::layout::draw::shift_ops {ops dx dy} {
    set moved {}
    foreach op $ops {
        switch -- [lindex $op 0] {
            cell {
                lassign $op kind cell x y name
                lappend moved [list cell $cell [expr {$x + $dx}] [expr {$y + $dy}] $name]
            }
            rect - erase {
                lassign $op kind layer x1 y1 x2 y2
                lappend moved [list $kind $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
            }
            via1 - via2 - via3 {
                lassign $op kind x y
                lappend moved [lreplace $op 1 2 [expr {$x + $dx}] [expr {$y + $dy}]]
            }
            label {
                lassign $op kind text layer x1 y1 x2 y2 port
                lappend moved [list label $text $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}] $port]
            }
        }
    }
    return $moved
}

proc leymo::layout::draw::shift_pins {pins dx dy} {
    set moved {}
    foreach pin $pins {
        lassign $pin net x y
        lappend moved [list $net [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    return $moved
}

proc leymo::layout::draw::run_ops {ops} {
    foreach op $ops {
        switch -- [lindex $op 0] {
            cell {
                lassign $op kind cell x y name
                box values 0 0 0 0
                getcell $cell child 0 0 parent $x $y
                identify $name
            }
            rect {
                draw_rect {*}[lrange $op 1 end]
            }
            erase {
                lassign $op kind layer x1 y1 x2 y2
                box values $x1 $y1 $x2 $y2
                erase $layer
            }
            via1 {
                lassign $op kind x y reach
                set half [expr {[rule via1] / 2}]
                set wide [expr {[rule via1_m1] / 2}]
                if {$reach eq ""} {
                    set reach [expr {[rule via1_m2] / 2}]
                }
                draw_rect m1 [expr {$x - $half}] [expr {$y - $wide}] [expr {$x + $half}] [expr {$y + $wide}]
                draw_rect m2 [expr {$x - $half}] [expr {$y - $reach}] [expr {$x + $half}] [expr {$y + $reach}]
                draw_rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            }
            via2 {
                lassign $op kind x y tall
                set half [expr {[rule via2] / 2}]
                if {$tall eq ""} {
                    set tall [expr {[rule via2_m2] / 2}]
                }
                set track [expr {[rule track] / 2}]
                draw_rect m2 [expr {$x - $half}] [expr {$y - $tall}] [expr {$x + $half}] [expr {$y + $tall}]
                draw_rect m3 [expr {$x - $half - 6}] [expr {$y - $track}] [expr {$x + $half + 6}] [expr {$y + $track}]
                draw_rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            }
            via3 {
                lassign $op kind x y
                set half [expr {[rule via3] / 2}]
                set stub [expr {[rule m4_stub] / 2}]
                set track [expr {[rule track] / 2}]
                draw_rect m3 [expr {$x - $half - 6}] [expr {$y - $track}] [expr {$x + $half + 6}] [expr {$y + $track}]
                draw_rect m4 [expr {$x - $stub}] [expr {$y - $stub}] [expr {$x + $stub}] [expr {$y + $stub}]
                draw_rect via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            }
            label {
                lassign $op kind text layer x1 y1 x2 y2 port
                box values $x1 $y1 $x2 $y2
                label $text FreeSans 0.2um 0 0 0 c $layer
                if {$port ne ""} {
                    port make $port
                }
            }
        }
    }
}

# Row placement from the left: items abut at their declared widths
proc leymo::layout::draw::place_row {items start gaps} {
    set x $start
    set placed {}
    set index 0
    foreach item $items {
        if {[dict exists $gaps $index]} {
            set x [expr {$x + [dict get $gaps $index]}]
        }
        dict set item x $x
        lappend placed $item
        set x [expr {$x + [dict get $item width]}]
        incr index
    }
    return $placed
}

# Channel tracks by the left-edge rule; each pin is {net x ...}
proc leymo::layout::draw::assign_tracks {pins} {
    set span [dict create]
    foreach pin $pins {
        lassign $pin net x
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    dict for {net range} $span {
        lassign $range low high
        set low [expr {$low - [rule track_end]}]
        set high [expr {$high + [rule track_end]}]
        if {$high - $low < [rule track_min]} {
            set high [expr {$low + [rule track_min]}]
        }
        dict set span $net [list $low $high]
    }
    set level [dict create]
    set count 0
    while {[dict size $level] < [dict size $span]} {
        set ready {}
        dict for {net range} $span {
            if {![dict exists $level $net]} {
                lappend ready [list $net {*}$range]
            }
        }
        set edge -1e9
        foreach entry [lsort -integer -index 1 $ready] {
            lassign $entry net low high
            if {$low >= $edge + [rule m3_space]} {
                dict set level $net $count
                set edge $high
            }
        }
        incr count
    }
    return [dict create span $span level $level count $count]
}

# Held signals and the phases that would kick them through the wiring; the rest is quiet. Magic's
# extraction couples facing edges up to 8 um apart unless a shape lies between them, so an empty slot
# parts two tracks hardly at all and only a track between does.
proc leymo::layout::draw::net_class {net} {
    switch -- [string trimright $net +] {
        A - M - N - B - C - G {return sensitive}
        TRK - TRKB - SHR - SHRB - T0 - S0 - SCLKB - SCLKD - GS - SCLK {return switching}
    }
    return quiet
}

proc leymo::layout::draw::clash {first second} {
    return [expr {[lsort [list [net_class $first] [net_class $second]]] eq {sensitive switching}}]
}

# Tracks on two layers: in each slot met1 takes nets of this channel alone, met3 the rest.
# Nets in fixed land on met3, where the via3 of a link or a plate can reach them. Each pair {a b}
# in below puts a's slot under b's, far enough for the via pads of their stubs to clear. A net
# never goes over one of the other kind on met1 in its slot.
proc leymo::layout::draw::assign_layers {pins fixed {below {}}} {
    set span [dict get [assign_tracks $pins] span]
    set remaining [lsort [dict keys $span]]
    set separation [stub_slots]
    set level [dict create]
    set layer [dict create]
    set slot 0
    while {[llength $remaining] > 0} {
        set ready {}
        set waiting {}
        foreach net $remaining {
            set free 1
            foreach pair $below {
                lassign $pair first second
                if {$second eq $net && (![dict exists $level $first] || [dict get $level $first] > $slot - $separation)} {
                    set free 0
                    break
                }
            }
            if {$free} {
                lappend ready $net
            } else {
                lappend waiting $net
            }
        }
        if {$slot > [dict size $span] * ($separation + 1)} {
            error "layout: stubs block each other in a channel"
        }
        set under {}
        foreach metal {m1 m3} {
            set entries {}
            foreach net $ready {
                lappend entries [list $net {*}[dict get $span $net]]
            }
            set left {}
            set edge -1000000
            foreach entry [lsort -integer -index 1 $entries] {
                lassign $entry net low high
                if {($metal eq "m1" && $net in $fixed) || $low < $edge + [rule m3_space]} {
                    lappend left $net
                    continue
                }
                set stacked 0
                foreach other $under {
                    lassign $other name first last
                    if {[clash $net $name] && $low < $last && $first < $high} {
                        set stacked 1
                    }
                }
                if {$stacked} {
                    lappend left $net
                    continue
                }
                dict set level $net $slot
                dict set layer $net $metal
                if {$metal eq "m1"} {
                    lappend under $entry
                }
                set edge $high
            }
            set ready $left
        }
        set remaining [concat $ready $waiting]
        incr slot
    }
    return [dict create span $span level $level layer $layer count $slot]
}

# Slots between the tracks of a lower stub and an upper stub that pass each other
proc leymo::layout::draw::stub_slots {} {
    set space [expr {[rule stub_clear] - [rule via1]}]
    set pad [expr {min([rule stub_pad], max([rule via2_m2], [rule via1_m2]))}]
    return [expr {int(ceil(double($pad + $space) / [rule track_pitch]))}]
}

# Pairs {a b}: a stub of net a rising from the lower row passes close to one of net b dropping from
# the upper row, so a's track must lie under b's
proc leymo::layout::draw::stub_pairs {lower upper} {
    set pairs {}
    foreach pin $lower {
        lassign $pin first x
        foreach other $upper {
            lassign $other second y
            if {$first ne $second && abs($x - $y) < [rule stub_clear]} {
                lappend pairs [list $first $second]
            }
        }
    }
    return [lsort -unique $pairs]
}

# Nets on the cycles of the pairs, or none when the pairs leave an order of the nets
proc leymo::layout::draw::cycle_nets {pairs} {
    set nets {}
    foreach pair $pairs {
        lappend nets {*}$pair
    }
    set nets [lsort -unique $nets]
    foreach direction {0 1} {
        set changed 1
        while {$changed} {
            set changed 0
            set linked [dict create]
            foreach pair $pairs {
                dict set linked [lindex $pair [expr {1 - $direction}]] 1
            }
            set kept {}
            foreach net $nets {
                if {[dict exists $linked $net]} {
                    lappend kept $net
                } else {
                    set changed 1
                }
            }
            set nets $kept
            set pairs [lmap pair $pairs {
                if {[lindex $pair 0] ni $nets || [lindex $pair 1] ni $nets} continue
                set pair
            }]
        }
    }
    return $nets
}

# Upper pins renamed NET+ for each net that gets a second track, so that no two stubs block each
# other; the lightest net on a cycle goes first. Returns the upper pins, the pairs and the nets split.
proc leymo::layout::draw::split_nets {lower upper} {
    set split {}
    while {1} {
        set pairs [stub_pairs $lower $upper]
        set knot [cycle_nets $pairs]
        if {[llength $knot] == 0} {
            break
        }
        set best ""
        foreach net $knot {
            set weight [net_weight $net]
            if {$best eq "" || $weight < [lindex $best 1]} {
                set best [list $net $weight]
            }
        }
        set net [lindex $best 0]
        set upper [lmap pin $upper {
            if {[lindex $pin 0] eq $net} {
                lset pin 0 $net+
            }
            set pin
        }]
        lappend split $net
    }
    return [list $upper $pairs $split]
}

proc leymo::layout::draw::track_layer {tracks net} {
    if {[dict exists $tracks layer $net]} {
        return [dict get $tracks layer $net]
    }
    return m3
}

# Via at the track end of a stub and the half height of its met2
proc leymo::layout::draw::stub_via {tracks net} {
    if {[track_layer $tracks $net] eq "m1"} {
        return [list via1 [expr {min([rule stub_pad], [rule via1_m2]) / 2}]]
    }
    return [list via2 [expr {min([rule stub_pad], [rule via2_m2]) / 2}]]
}

# Channel drawing once the tracks are known
proc leymo::layout::draw::channel_ops {tracks base lower upper top side labels} {
    set ops {}
    set pitch [rule track_pitch]
    set half [expr {[rule track] / 2}]
    set centre [dict create]
    dict for {net level} [dict get $tracks level] {
        set y [expr {$base + [rule row_gap] + $half + $level * $pitch}]
        dict set centre $net $y
        set metal [track_layer $tracks $net]
        lassign [dict get $tracks span $net] x1 x2
        lappend ops [list rect $metal $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
        if {[dict exists $labels $net]} {
            lappend ops [list label $net $metal $x1 [expr {$y - $half}] [expr {$x1 + 2 * $half}] [expr {$y + $half}] [dict get $labels $net]]
        }
    }
    # A stub end needs only the via's own enclosure where the stub itself meets the area rule. A stub
    # that meets a stub of its net from the other row shares that one's via, because two vias would
    # stand too close.
    set stub [expr {[rule via1] / 2}]
    set least [expr {max([rule via2_m2], [rule via1_m2])}]
    set most [expr {[rule track_pitch] - [rule stub_clear] + [rule via1] - [rule stub_pad] / 2}]
    set vias [dict create]
    foreach pin [concat [lmap pin $lower {list lower {*}$pin}] [lmap pin $upper {list upper {*}$pin}]] {
        lassign $pin row net x y
        set track [dict get $centre $net]
        lassign [stub_via $tracks $net] via reach
        if {$row eq "lower"} {
            set end [expr {$y - [rule via1_m2] / 2}]
        } else {
            set end [expr {$y + [rule via1_m2] / 2}]
        }
        set reach [expr {max($reach, min($most, $least - abs($track - $end)))}]
        set near [expr {$track + ($row eq "lower" ? $reach : -$reach)}]
        lappend ops [list rect m2 [expr {$x - $stub}] [expr {min($end, $near)}] [expr {$x + $stub}] [expr {max($end, $near)}]]
        set shared ""
        if {[dict exists $vias $net]} {
            foreach other [dict get $vias $net] {
                if {abs($other - $x) < [rule stub_clear]} {
                    set shared $other
                }
            }
        }
        if {$shared eq ""} {
            lappend ops [list $via $x $track $reach]
            dict lappend vias $net $x
        } else {
            lappend ops [list rect m2 [expr {min($x, $shared) - $stub}] [expr {$track - $reach}] [expr {max($x, $shared) + $stub}] [expr {$track + $reach}]]
        }
    }
    set wide [expr {[rule m4_stub] / 2}]
    foreach pin $top {
        lassign $pin net x y
        set track [dict get $centre $net]
        lappend ops [list rect m4 [expr {$x - $wide}] [expr {$track - $wide}] [expr {$x + $wide}] $y]
        lappend ops [list via3 $x $track]
    }
    foreach pin $side {
        lassign $pin net x
        set track [dict get $centre $net]
        lappend ops [list via1 $x $track]
        lappend ops [list via2 $x $track]
    }
    return [list $ops [channel_top $tracks $base]]
}

proc leymo::layout::draw::channel_top {tracks base} {
    return [expr {$base + 2 * [rule row_gap] + [dict get $tracks count] * [rule track_pitch] - ([rule track_pitch] - [rule track])}]
}

# Tap strip: diffusion, contacts, local interconnect and metal1 along a row
proc leymo::layout::draw::strip_ops {type contact x1 x2 y} {
    set half [expr {[rule tap] / 2}]
    set cut [expr {[rule tap_contact] / 2}]
    set ops {}
    lappend ops [list rect $type $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
    lappend ops [list rect $contact [expr {$x1 + 24}] [expr {$y - $cut}] [expr {$x2 - 24}] [expr {$y + $cut}]]
    lappend ops [list rect [kit local] [expr {$x1 + 8}] [expr {$y - $cut - 16}] [expr {$x2 - 8}] [expr {$y + $cut + 16}]]
    lappend ops [list rect [kit local_contact] [expr {$x1 + 24}] [expr {$y - $cut}] [expr {$x2 - 24}] [expr {$y + $cut}]]
    lappend ops [list rect m1 [expr {$x1 + 12}] [expr {$y - $cut - 12}] [expr {$x2 - 12}] [expr {$y + $cut + 12}]]
    return $ops
}

# Room of the tap column after a bare capacitor: a 0.32 um gap, the column and a pitch gap
proc leymo::layout::draw::column_width {} {
    return [expr {64 + [rule tap] + [rule pitch_gap]}]
}

# Tap column: strip_ops turned upright, from y1 to y2 around x
proc leymo::layout::draw::column_ops {type contact x y1 y2} {
    set half [expr {[rule tap] / 2}]
    set cut [expr {[rule tap_contact] / 2}]
    set ops {}
    lappend ops [list rect $type [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
    lappend ops [list rect $contact [expr {$x - $cut}] [expr {$y1 + 24}] [expr {$x + $cut}] [expr {$y2 - 24}]]
    lappend ops [list rect [kit local] [expr {$x - $cut - 16}] [expr {$y1 + 8}] [expr {$x + $cut + 16}] [expr {$y2 - 8}]]
    lappend ops [list rect [kit local_contact] [expr {$x - $cut}] [expr {$y1 + 24}] [expr {$x + $cut}] [expr {$y2 - 24}]]
    lappend ops [list rect m1 [expr {$x - $cut - 12}] [expr {$y1 + 12}] [expr {$x + $cut + 12}] [expr {$y2 - 12}]]
    return $ops
}

# Closed tap ring on the centre line of a rectangle
proc leymo::layout::draw::ring_ops {type contact x1 y1 x2 y2} {
    set ops {}
    set half [expr {[rule tap] / 2}]
    foreach {layer grow} [list $type $half [kit local] [expr {[rule tap_contact] / 2 + 16}] m1 [expr {[rule tap_contact] / 2 + 12}] $contact [expr {[rule tap_contact] / 2}] [kit local_contact] [expr {[rule tap_contact] / 2}]] {
        lappend ops [list rect $layer [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y1 + $grow}]]
        lappend ops [list rect $layer [expr {$x1 - $grow}] [expr {$y2 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]]
        lappend ops [list rect $layer [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x1 + $grow}] [expr {$y2 + $grow}]]
        lappend ops [list rect $layer [expr {$x2 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]]
    }
    return $ops
}

# Lower row: items bottom-aligned at zero, pins rise to the channel
proc leymo::layout::draw::row_geometry {items base} {
    set ops {}
    set pins {}
    set top $base
    foreach item $items {
        set x [dict get $item x]
        lappend ops {*}[shift_ops [dict get $item ops] $x $base]
        lappend pins {*}[shift_pins [dict get $item pins] $x $base]
        set top [expr {max($top, $base + [dict get $item height])}]
    }
    return [list $ops $pins $top]
}

# Every MOS element of a list as row items, lower or upper
proc leymo::layout::draw::mos_items {elements side {limit 0}} {
    set items {}
    foreach element $elements {
        lappend items [mos_item $element $side $limit]
    }
    return $items
}

proc leymo::layout::draw::find_element {elements name} {
    foreach element $elements {
        if {[dict get $element name] eq $name} {
            return $element
        }
    }
    error "layout: no element $name"
}

# ---------------------------------------------------------------------------
# Follower cell

proc leymo::layout::draw::build_amp {elements} {
    set items [list [strip_item VSS] {*}[mos_items $elements lower [rule amp_finger_max]]]
    load head_amp
    set row [place_row $items 0 {}]
    set strip_y [expr {[rule tap] / 2}]
    set base [expr {[rule tap] + [rule row_gap] * 2}]
    set last [lindex $row end]
    set end [expr {[dict get $last x] + [dict get $last width]}]

    # port exits to the right of the devices, rising to the cell top
    set exits {}
    set x [expr {$end + [rule pitch_gap]}]
    foreach net {IN IBIAS OUT VDD VSS} {
        lappend exits [list $net $x 0]
        incr x [rule pitch_gap]
    }
    set ports [dict create IN 1 IBIAS 2 OUT 3 VDD 4 VSS 5]
    lassign [row_geometry $row $base] row_ops row_pins row_top
    lappend row_pins [list VSS [expr {[rule bar] / 2}] $strip_y]
    set tracks [assign_layers [concat $row_pins $exits] {}]
    lassign [channel_ops $tracks $row_top {} {} {} {} {}] unused channel_top
    set exit_pins {}
    foreach pin $exits {
        lassign $pin net x
        lappend exit_pins [list $net $x [expr {$channel_top - [rule via1_m2] / 2}]]
    }
    lassign [channel_ops $tracks $row_top $row_pins $exit_pins {} {} $ports] channel_ops channel_top
    set ops [concat $row_ops $channel_ops]
    lappend ops {*}[strip_ops psd psc 0 [expr {$end - [rule pitch_gap]}] $strip_y]
    lappend ops [list via1 [expr {[rule bar] / 2}] $strip_y]
    run_ops $ops
    return [dict create width $x top $channel_top exits $exits]
}

# ---------------------------------------------------------------------------
# Capacitor block: common-centroid array of C1 and C2 with a dummy ring, then the single plates

# Point-symmetric pattern of rows x columns sites, 1 for C1 and 2 for C2
proc leymo::layout::draw::pattern {rows columns first second} {
    set pairs {}
    set centre ""
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set mirror_row [expr {$rows - 1 - $row}]
            set mirror_column [expr {$columns - 1 - $column}]
            set here [expr {$row * $columns + $column}]
            set there [expr {$mirror_row * $columns + $mirror_column}]
            if {$here < $there} {
                lappend pairs [list $here $there]
            } elseif {$here == $there} {
                set centre $here
            }
        }
    }
    set sites [lrepeat [expr {$rows * $columns}] 0]
    if {$first % 2 == 1} {
        lset sites $centre 1
    } elseif {$second % 2 == 1} {
        lset sites $centre 2
    }
    set pair_first [expr {$first / 2}]
    set pair_second [expr {$second / 2}]
    set total [expr {$pair_first + $pair_second}]
    set index 0
    set given 0
    foreach pair [lrange $pairs 0 [expr {$total - 1}]] {
        set due [expr {int(floor(($index + 1) * double($pair_first) / $total + 1e-9))}]
        if {$due > $given} {
            set value 1
            incr given
        } else {
            set value 2
        }
        foreach site $pair {
            lset sites $site $value
        }
        incr index
    }
    return $sites
}

proc leymo::layout::draw::array_shape {count} {
    set best ""
    for {set rows 1} {$rows <= $count} {incr rows} {
        set columns [expr {int(ceil(double($count) / $rows))}]
        set waste [expr {$rows * $columns - $count}]
        if {$waste % 2 == 1 && ($rows * $columns) % 2 == 0} {
            continue
        }
        set score [expr {$waste * 4 + abs($columns - $rows)}]
        if {$best eq "" || $score < [lindex $best 2]} {
            set best [list $rows $columns $score]
        }
    }
    return [lrange $best 0 1]
}

# MIM unit geometry relative to its cell origin
proc leymo::layout::draw::mim_geometry {width length} {
    set cell [make_cell sky130::sky130_fd_pr__cap_mim_m3_1 w $width l $length]
    set layers [cell_geometry $cell]
    set cap [bounds [dict get $layers mimcap]]
    set plate [bounds [dict get $layers metal3]]
    set contact [bounds [dict get $layers via3]]
    set top {}
    set strip {}
    foreach rect [dict get $layers metal4] {
        if {[lindex $rect 0] >= [lindex $contact 0] - 40} {
            lappend strip $rect
        } else {
            lappend top $rect
        }
    }
    return [dict create cell $cell cap $cap plate $plate contact [bounds $strip] top [bounds $top]]
}

# Capacitor block ops with its bottom-left at (x0, y0); returns ops, pins down on met4 and extent
proc leymo::layout::draw::capacitors {elements x0 y0} {
    set c1 [find_element $elements C1]
    set c2 [find_element $elements C2]
    set side [dict get $c1 width]
    set unit [mim_geometry $side [dict get $c1 length]]
    set first [dict get $c1 multiplier]
    set second [dict get $c2 multiplier]
    lassign [array_shape [expr {$first + $second}]] rows columns
    set sites [pattern $rows $columns $first $second]
    lassign [dict get $unit cap] cx1 cy1 cx2 cy2
    lassign [dict get $unit plate] px1 py1 px2 py2
    lassign [dict get $unit contact] kx1 ky1 kx2 ky2
    lassign [dict get $unit top] tx1 ty1 tx2 ty2
    set inset [expr {$tx1 - $cx1}]
    set pitch_x [expr {$kx2 + 90 + $inset - $cx1}]
    # two met4 tracks between rows: A above each row, B below it
    set track [rule m4_stub]
    set lane_low [expr {max($ky2 + 60, $ty2 + 80) - $cy2}]
    set lane_high [expr {$lane_low + $track + 60}]
    set gap [expr {max($lane_high + $track + 60 + ($cy1 - $ky1), $lane_high + $track + 80 + ($cy1 - $ty1))}]
    set gap [expr {max($gap, 168)}]
    set pitch_y [expr {$cy2 - $cy1 + $gap}]
    set all_rows [expr {$rows + 2}]
    set all_columns [expr {$columns + 2}]

    # A bar on the left, B bar on the right
    set bar_a [expr {$x0 + $track / 2}]
    set left [expr {$bar_a + $track / 2 + 80 - ($tx1 - $cx1) - $cx1}]
    set origin_x [expr {$left}]
    set origin_y [expr {$y0 - $py1 + 200}]
    set ops {}
    set a_y {}
    set b_y {}
    for {set row 0} {$row < $all_rows} {incr row} {
        for {set column 0} {$column < $all_columns} {incr column} {
            set x [expr {$origin_x + $column * $pitch_x}]
            set y [expr {$origin_y + $row * $pitch_y}]
            set value 0
            if {$row > 0 && $row <= $rows && $column > 0 && $column <= $columns} {
                set value [lindex $sites [expr {($row - 1) * $columns + $column - 1}]]
            }
            set name [expr {$value == 1 ? "C1" : ($value == 2 ? "C2" : "CD")}]
            lappend ops [list cell [dict get $unit cell] $x $y ${name}_${row}_$column]
            set mid [expr {$x + ($tx1 + $tx2) / 2}]
            if {$value == 0} {
                lappend ops [list rect m4 [expr {$x + $tx2 - 20}] [expr {$y + ($ty1 + $ty2) / 2 - 100}] [expr {$x + $kx1 + 20}] [expr {$y + ($ty1 + $ty2) / 2 + 100}]]
            } elseif {$value == 1} {
                set lane [expr {$y + $cy2 + $lane_low + $track / 2}]
                lappend ops [list rect m4 [expr {$mid - $track / 2}] [expr {$y + $ty2 - 20}] [expr {$mid + $track / 2}] [expr {$lane + $track / 2}]]
                dict lappend a_y $lane $mid
            } else {
                set lane [expr {$y + $cy1 - $gap + $lane_high + $track / 2}]
                lappend ops [list rect m4 [expr {$mid - $track / 2}] $lane [expr {$mid + $track / 2}] [expr {$y + $ty1 + 20}]]
                dict lappend b_y $lane $mid
            }
        }
    }
    set right [expr {$origin_x + ($all_columns - 1) * $pitch_x + $kx2 + 80 + $track / 2}]
    set bar_b $right
    set block_top [expr {$origin_y + ($all_rows - 1) * $pitch_y + $py2}]
    foreach {lane xs} $a_y {
        lappend ops [list rect m4 [expr {$bar_a - $track / 2}] [expr {$lane - $track / 2}] [expr {[tcl::mathfunc::max {*}$xs] + $track / 2}] [expr {$lane + $track / 2}]]
    }
    foreach {lane xs} $b_y {
        lappend ops [list rect m4 [expr {[tcl::mathfunc::min {*}$xs] - $track / 2}] [expr {$lane - $track / 2}] [expr {$bar_b + $track / 2}] [expr {$lane + $track / 2}]]
    }
    set a_top [tcl::mathfunc::max {*}[dict keys $a_y]]
    set b_top [tcl::mathfunc::max {*}[dict keys $b_y]]
    lappend ops [list rect m4 [expr {$bar_a - $track / 2}] $y0 [expr {$bar_a + $track / 2}] [expr {$a_top + $track / 2}]]
    lappend ops [list rect m4 [expr {$bar_b - $track / 2}] $y0 [expr {$bar_b + $track / 2}] [expr {$b_top + $track / 2}]]

    # bottom plates on one met3 sheet
    set sheet_x1 [expr {$origin_x + $px1}]
    set sheet_x2 [expr {$origin_x + ($all_columns - 1) * $pitch_x + $px2}]
    set sheet_y1 [expr {$origin_y + $py1}]
    lappend ops [list rect m3 $sheet_x1 $sheet_y1 $sheet_x2 $block_top]
    set middle [expr {$origin_x + ($all_columns / 2) * $pitch_x + ($kx1 + $kx2) / 2}]
    lappend ops [list rect m4 [expr {$middle - $track / 2}] $y0 [expr {$middle + $track / 2}] [expr {$origin_y + $ky1 + 20}]]
    set pins [list [list A $bar_a $y0] [list B $bar_b $y0] [list VSS $middle $y0]]

    # single plates beside the array: grounded ones share the sheet, the others stand clear of it
    set grounded {}
    set floating {}
    foreach element $elements {
        if {[dict get $element kind] ne "mim" || [dict get $element name] in {C1 C2}} {
            continue
        }
        if {[lindex [dict get $element pins] 1] eq "VSS"} {
            lappend grounded $element
        } else {
            lappend floating $element
        }
    }
    set edge [expr {$bar_b + $track / 2 + 80 + 40}]
    set plates_x1 $edge
    set plates_top $y0
    set sheet_end $sheet_x2
    foreach element [concat $grounded $floating] {
        lassign [dict get $element pins] top_net bottom_net
        set plate [mim_geometry [dict get $element width] [dict get $element length]]
        lassign [dict get $plate plate] qx1 qy1 qx2 qy2
        lassign [dict get $plate top] ux1 uy1 ux2 uy2
        lassign [dict get $plate contact] vx1 vy1 vx2 vy2
        set x [expr {$edge - $qx1}]
        set y [expr {$y0 + 200 - $qy1}]
        lappend ops [list cell [dict get $plate cell] $x $y [dict get $element name]]
        set middle [expr {$x + ($ux1 + $ux2) / 2}]
        lappend ops [list rect m4 [expr {$middle - $track / 2}] $y0 [expr {$middle + $track / 2}] [expr {$y + $uy1 + 20}]]
        lappend pins [list $top_net $middle $y0]
        if {$bottom_net eq "VSS"} {
            lappend ops [list rect m3 [expr {$sheet_end - 10}] $sheet_y1 [expr {$x + $qx1 + 10}] [expr {$sheet_y1 + 400}]]
            set sheet_end [expr {$x + $qx2}]
        } else {
            set contact [expr {$x + ($vx1 + $vx2) / 2}]
            lappend ops [list rect m4 [expr {$contact - $track / 2}] $y0 [expr {$contact + $track / 2}] [expr {$y + $vy1 + 20}]]
            lappend pins [list $bottom_net $contact $y0]
        }
        set block_top [expr {max($block_top, $y + $qy2)}]
        set plates_top [expr {max($plates_top, $y + $qy2)}]
        # met3 of one plate keeps 1.34 um from the next MIM, which sits 0.2 um inside its own met3
        set edge [expr {$x + $qx2 + 300}]
    }
    set block_right [expr {$edge - 300}]
    return [dict create ops $ops pins $pins top $block_top right $block_right \
        array [list $sheet_x1 $sheet_y1 $sheet_x2 [expr {$origin_y + ($all_rows - 1) * $pitch_y + $py2}]] \
        plates [list $plates_x1 [expr {$y0 + 200}] $block_right $plates_top]]
}

# ---------------------------------------------------------------------------
# Sampling head

# N-well ring item around the input devices
proc leymo::layout::draw::nring_item {inner} {
    set band [rule ring_band]
    set margin [rule ring_margin]
    set start [expr {$band + $margin}]
    set row [place_row [list [strip_item VSS] {*}$inner] $start {}]
    set last [lindex $row end]
    set inner_right [expr {[dict get $last x] + [dict get $last width] - [rule pitch_gap] + [rule bar] / 2 + 60 + $margin}]
    set strip_y [expr {$start + [rule tap] / 2}]
    set lift [expr {$start + [rule tap] + 2 * [rule row_gap]}]
    lassign [row_geometry $row $lift] ops pins top
    set inner_top [expr {$top + $margin}]
    set width [expr {$inner_right + $band}]
    set centre [expr {$band / 2}]

    # well ring first: nwell painted over a tap would turn it into an n-tap
    set ops [concat [list [list rect nwell 0 0 $width [expr {$inner_top + $band}]] \
        [list erase nwell $band $band $inner_right $inner_top]] $ops]
    lappend ops {*}[strip_ops psd psc $start [expr {$inner_right - $margin}] $strip_y]
    lappend pins [list VSS [expr {$start + [rule bar] / 2}] $strip_y]
    lappend ops [list via1 [expr {$start + [rule bar] / 2}] $strip_y]
    lappend ops {*}[ring_ops nsd nsc $centre $centre [expr {$width - $centre}] [expr {$inner_top + $centre}]]
    lappend pins [list VDD $centre [expr {$inner_top + $centre}]]
    lappend ops [list via1 $centre [expr {$inner_top + $centre}]]
    return [dict create name nring width [expr {$width + [rule pitch_gap] + [rule bar] / 2}] height [expr {$inner_top + $band}] pins $pins ops $ops]
}

proc leymo::layout::draw::main {head_elements amp_elements area_limit} {
    units internal
    snap internal
    drc off

    # follower
    cellname create head_amp
    set amp [build_amp $amp_elements]
    gds write head_amp.gds

    cellname create sampling_head
    set search [plans $head_elements $amp]
    set caps [dict get $search caps]
    set labels [dict get $search labels]
    load sampling_head

    # The plan with the least wiring cost times the square root of its area over the least area wins,
    # so that a larger plan has to save wiring for its size, among the plans within the area limit;
    # with none within it, the least area wins. The search places links roughly, the drawing with
    # care, which grew the box by 0.9% on the SKY130 head, so a rough plan is held 2% under the limit.
    set best [choose_plan [dict get $search plans] [expr {$area_limit * 0.98 * 40000}]]
    set best [stack_layout [dict get $best bands] $caps $labels]

    run_ops [dict get $best ops]
    lassign [dict get $best ring] rx1 ry1 rx2 ry2
    run_ops [ring_ops psd psc $rx1 $ry1 $rx2 $ry2]
    set width [expr {($rx2 - $rx1 + [rule tap]) / 200.0}]
    set height [expr {($ry2 - $ry1 + [rule tap]) / 200.0}]
    puts "head_layout: [dict get $best rows] bands, tracks [join [dict get $best tracks] { }], [dict get $best links] links"
    puts "head_layout: bbox $width x $height um, [format %.0f [expr {$width * $height}]] um2"
    foreach {key value} [dict get $best areas] {
        puts "head_layout: $key $value um2"
    }
    gds write sampling_head.gds
}

# Plan to draw: the least wiring cost times the square root of the area over the least area, among
# the plans of area at most limit (internal units squared); the least area where none is within it.
proc leymo::layout::draw::choose_plan {plans limit} {
    if {[llength $plans] == 0} {
        error "no plan to draw"
    }
    foreach plan $plans {
        foreach key {area cost} {
            if {![dict exists $plan $key]} {
                error "layout: plan [dict get $plan name] has no $key"
            }
        }
    }
    set least [tcl::mathfunc::min {*}[lmap plan $plans {dict get $plan area}]]
    if {$least > $limit} {
        foreach plan $plans {
            if {[dict get $plan area] == $least} {
                return $plan
            }
        }
    }
    set best ""
    foreach plan $plans {
        if {[dict get $plan area] > $limit} {
            continue
        }
        set score [expr {[dict get $plan cost] * sqrt([dict get $plan area] / double($least))}]
        if {$best eq "" || $score < [lindex $best 0]} {
            set best [list $score $plan]
        }
    }
    return [lindex $best 1]
}

# Plans: the switches under or over the track bootstrap, the phase generator and the switches either
# way round, at band widths up to half as wide again as the capacitors. Returns the capacitor block,
# the port labels and every plan undrawn, each with its bands.
proc leymo::layout::draw::plans {head_elements amp} {
    set amp_item [dict create name amp width [expr {[dict get $amp width] + [rule pitch_gap]}] height [dict get $amp top] \
        pins {} ops [list [list cell head_amp 0 0 Xamp]]]
    set amp_nets [dict create IN C IBIAS IBIAS OUT VOUT VDD VDD VSS VSS]
    foreach exit [dict get $amp exits] {
        lassign $exit net x
        dict lappend amp_item pins [list [dict get $amp_nets $net] $x [dict get $amp top]]
    }
    set blocks [head_blocks $head_elements $amp_item]
    set caps [capacitors $head_elements 0 0]

    set labels [dict create VIN 1 VBIAS 2 VCLAMP 3 IBIAS 4 SCLK 5 VOUT 6 VDD 7 VSS 8 \
        A "" B "" C "" M "" N "" G "" P "" Q "" H "" TRK "" TRKB "" SHR "" SHRB "" GS ""]
    set widest 0
    set total 0
    foreach block $blocks {
        foreach side {lower upper} {
            foreach unit [dict get $block $side] {
                foreach item [dict get $unit items] {
                    set widest [expr {max($widest, [dict get $item width])}]
                    incr total [expr {[dict get $item width] + [rule pitch_gap]}]
                }
            }
        }
    }

    set plans {}
    set limit [expr {min($total / 2, 3 * [dict get $caps right] / 2)}]
    set named [dict create]
    foreach block $blocks {
        dict set named [dict get $block name] $block
    }
    foreach order {{share phase switch track hold amp} {share phase track switch hold amp}} {
        foreach flips {{} phase switch {phase switch}} {
            set arranged {}
            foreach name $order {
                if {![dict exists $named $name]} {
                    continue
                }
                set block [dict get $named $name]
                if {$name in $flips} {
                    set block [flip_block $block]
                }
                lappend arranged $block
            }
            set seen [dict create]
            for {set width [expr {$widest + 600}]} {$width <= max($limit, $widest + 600)} {incr width 200} {
                set bands [fill_bands $arranged $width]
                set key [band_key $bands]
                if {[dict exists $seen $key]} {
                    continue
                }
                dict set seen $key 1
                set plan [stack_layout $bands $caps $labels 0]
                dict set plan bands $bands
                lappend plans $plan
            }
        }
    }
    return [dict create caps $caps labels $labels plans $plans]
}

# Device blocks: share bootstrap, phase generator, switches, track bootstrap with the input ring, C3
# and the follower. Each block puts its NMOS in a lower row and its PMOS, with the bootstrap
# capacitor in their well, in an upper row, and both rows face one channel.
proc leymo::layout::draw::head_blocks {elements amp_item} {
    # a gate's NMOS and PMOS take the same place along their rows
    set sequence {
        S1a MBI S1b MBH1 MBH2 MBD1 MBD2 MBQ MBP MBT MBHP Cb
        MSI MSH1 MSH2 MSD1 MSD2 MSQ MSP MST MSHP Cs
        PS2n PS2p PS1n PS1p PNSna PNSnb PNSpa PNSpb PIn PIp PNTna PNTnb PNTpa PNTpb PT1n PT1p PT2n PT2p
        S3n S3p S4n S4p S2bn S2bp S6n S6p S5n S2an
    }
    set rank [dict create]
    set index 0
    foreach name $sequence {
        dict set rank $name $index
        incr index
    }
    set listed {}
    foreach element $elements {
        set name [dict get $element name]
        lappend listed [list [expr {[dict exists $rank $name] ? [dict get $rank $name] : 1000 + $index}] $element]
        incr index
    }

    set groups [dict create share {} phase {} switch {} track {} hold {}]
    set input {}
    foreach entry [lsort -integer -index 0 $listed] {
        set element [lindex $entry 1]
        lassign [dict get $element pins] drain gate source bulk
        set kind [dict get $element kind]
        set name [dict get $element name]
        if {$kind eq "mim"} {
            continue
        }
        if {$kind eq "nmos" && "VIN" in [list $drain $source]} {
            lappend input $element
            continue
        }
        if {[regexp {^(MB|Cb$)} $name] || $gate eq "G"} {
            set group track
        } elseif {[regexp {^(MS|Cs$)} $name]} {
            set group share
        } elseif {[regexp {^S} $name]} {
            set group switch
        } elseif {$drain eq $source} {
            set group hold
        } else {
            set group phase
        }
        dict lappend groups $group $element
    }

    set blocks {}
    dict for {group list} $groups {
        set rows [dict create lower {} upper {}]
        if {$group eq "track" && [llength $input] > 0} {
            dict lappend rows lower [dict create type special bulk VSS items [list [nring_item [mos_items $input lower]]]]
        }
        foreach kind {nmos pmos} side {lower upper} {
            set by_bulk [dict create]
            set capacitors [dict create]
            foreach element $list {
                if {[dict get $element kind] ne $kind} {
                    continue
                }
                # MOS capacitors keep their fingers whole
                lassign [dict get $element pins] drain gate source bulk
                if {$drain eq $source} {
                    set limit [expr {max([rule finger_max], [dict get $element width])}]
                    set item [mos_item $element $side $limit]
                    # a long capacitor goes in pieces, each with its own tap column
                    set pieces [expr {int(ceil(double([dict get $item width]) / (2 * [rule tap_reach])))}]
                    set fingers [dict get $element multiplier]
                    if {$pieces > 1 && $fingers >= $pieces} {
                        for {set piece 0} {$piece < $pieces} {incr piece} {
                            set share [expr {($piece + 1) * $fingers / $pieces - $piece * $fingers / $pieces}]
                            set part [dict replace $element name [dict get $element name]_[expr {$piece + 1}] multiplier $share]
                            dict lappend capacitors $bulk [mos_item $part $side $limit]
                        }
                    } else {
                        dict lappend capacitors $bulk $item
                    }
                } else {
                    dict lappend by_bulk $bulk [mos_item $element $side]
                }
            }
            set type [expr {$kind eq "nmos" ? "n" : "p"}]
            dict for {bulk items} $by_bulk {
                dict lappend rows $side [dict create type $type bulk $bulk items $items]
                # a capacitor in the well of its own devices needs no tap strip of its own
                if {[dict exists $capacitors $bulk] && $type eq "p"} {
                    dict lappend rows $side [dict create type $type bulk $bulk items [dict get $capacitors $bulk] bare 1]
                    dict unset capacitors $bulk
                }
            }
            dict for {bulk items} $capacitors {
                dict lappend rows $side [dict create type $type bulk $bulk items $items]
            }
        }
        if {[llength [dict get $rows lower]] + [llength [dict get $rows upper]] == 0} {
            continue
        }
        set block [dict create name $group {*}$rows]
        if {$group eq "hold"} {
            dict set block filler 1
        }
        lappend blocks $block
    }
    lappend blocks [dict create name amp lower [list [dict create type special bulk VSS items [list $amp_item]]] upper {}]
    return $blocks
}

# A block the other way round: groups and items in reverse
proc leymo::layout::draw::flip_block {block} {
    foreach side {lower upper} {
        set units {}
        foreach unit [lreverse [dict get $block $side]] {
            dict set unit items [lreverse [dict get $unit items]]
            lappend units $unit
        }
        dict set block $side $units
    }
    return $block
}

# Items and starts of bands, the same for bands that draw the same
proc leymo::layout::draw::band_key {bands} {
    set key {}
    foreach band $bands {
        foreach side {lower upper} {
            foreach segment [dict get $band $side] {
                lappend key $side [expr {[dict exists $segment start] ? [dict get $segment start] : ""}] \
                    [lmap item [dict get $segment items] {dict get $item name}]
            }
        }
        lappend key |
    }
    return $key
}

# Gap between groups given as TYPE/BULK: the wells of two PMOS groups on one net merge, those on
# different nets, or a PMOS group and the input ring, keep the well spacing
proc leymo::layout::draw::segment_gap {previous next} {
    lassign [split $previous /] before before_bulk
    lassign [split $next /] type bulk
    if {$before eq "p" && $type eq "p" && $before_bulk eq $bulk} {
        return 0
    }
    if {"p" in [list $before $type] && $before ne "n" && $type ne "n"} {
        return [to_grid [kit well_gap]]
    }
    return [to_grid 1.0]
}

# Rows of at most width: each a list of segments {type bulk items}; groups split where a row ends
proc leymo::layout::draw::fill_rows {units width} {
    set rows {}
    set row {}
    set x [rule ring_margin]
    set previous ""
    foreach unit $units {
        set type [dict get $unit type]
        set bulk [dict get $unit bulk]
        set segment {}
        foreach item [dict get $unit items] {
            if {![dict exists $item width]} {
                error "layout: row item [dict get $item name] has no width"
            }
            set need [dict get $item width]
            if {[llength $segment] == 0} {
                if {$type ne "special"} {
                    incr need [rule pitch_gap]
                }
                if {$previous ne ""} {
                    incr need [segment_gap $previous $type/$bulk]
                }
            }
            if {$x + $need > $width && ([llength $row] > 0 || [llength $segment] > 0)} {
                if {[llength $segment] > 0} {
                    lappend row [dict create type $type bulk $bulk items $segment]
                }
                lappend rows $row
                set row {}
                set segment {}
                set previous ""
                set x [rule ring_margin]
                set need [dict get $item width]
                if {$type ne "special"} {
                    incr need [rule pitch_gap]
                }
            }
            lappend segment $item
            set x [expr {$x + $need}]
            if {$type eq "special"} {
                lappend row [dict create type $type bulk $bulk items $segment]
                set segment {}
                set previous $type/$bulk
            }
        }
        if {[llength $segment] > 0} {
            lappend row [dict create type $type bulk $bulk items $segment]
            set previous $type/$bulk
        }
    }
    if {[llength $row] > 0} {
        lappend rows $row
    }
    return $rows
}

# Width of units side by side in one row, with the gaps between them
proc leymo::layout::draw::units_width {units} {
    set width 0
    set previous ""
    foreach unit $units {
        set type [dict get $unit type]
        if {$previous ne ""} {
            incr width [segment_gap $previous $type/[dict get $unit bulk]]
        }
        if {$type ne "special" && ![dict exists $unit bare]} {
            incr width [rule pitch_gap]
        }
        foreach item [dict get $unit items] {
            incr width [dict get $item width]
            if {[dict exists $unit bare] && [dict exists $item strap]} {
                incr width [column_width]
            }
        }
        set previous $type/[dict get $unit bulk]
    }
    return $width
}

proc leymo::layout::draw::empty_band {} {
    set margin [rule ring_margin]
    return [dict create lower {} upper {} lower_x $margin upper_x $margin lower_type "" upper_type ""]
}

# Left ends of a block in a band as {lower X upper X}, the same in both rows where that fits, or ""
proc leymo::layout::draw::band_fit {band block width} {
    set starts [dict create]
    foreach side {lower upper} {
        set units [dict get $block $side]
        if {[llength $units] == 0} {
            continue
        }
        set start [dict get $band ${side}_x]
        set previous [dict get $band ${side}_type]
        if {$previous ne ""} {
            set first [lindex $units 0]
            incr start [segment_gap $previous [dict get $first type]/[dict get $first bulk]]
        }
        dict set starts $side $start
    }
    set aligned [dict create]
    dict for {side start} $starts {
        dict set aligned $side [tcl::mathfunc::max {*}[dict values $starts]]
    }
    foreach choice [list $aligned $starts] {
        set fits 1
        dict for {side start} $choice {
            if {$start + [units_width [dict get $block $side]] > $width} {
                set fits 0
            }
        }
        if {$fits} {
            return $choice
        }
    }
    return ""
}

proc leymo::layout::draw::band_add {band block starts} {
    dict for {side x} $starts {
        set units [dict get $block $side]
        set first [lindex $units 0]
        dict set first start $x
        dict lappend band $side $first {*}[lrange $units 1 end]
        dict set band ${side}_x [expr {$x + [units_width $units]}]
        set final [lindex $units end]
        dict set band ${side}_type [dict get $final type]/[dict get $final bulk]
    }
    return $band
}

# Bands of at most width, each a lower and an upper row around one channel. A block goes whole into
# the last band where both its rows fit, in line where it can, or else opens a new one; a filler
# block takes the first band with room. A block wider than a band is split where its rows end.
proc leymo::layout::draw::fill_bands {blocks width} {
    set bands {}
    foreach block $blocks {
        set first [expr {[dict exists $block filler] ? 0 : max(0, [llength $bands] - 1)}]
        set placed 0
        for {set index $first} {$index < [llength $bands]} {incr index} {
            set starts [band_fit [lindex $bands $index] $block $width]
            if {$starts ne ""} {
                lset bands $index [band_add [lindex $bands $index] $block $starts]
                set placed 1
                break
            }
        }
        if {$placed} {
            continue
        }
        set starts [band_fit [empty_band] $block $width]
        if {$starts ne ""} {
            lappend bands [band_add [empty_band] $block $starts]
            continue
        }
        set lower [fill_rows [dict get $block lower] $width]
        set upper [fill_rows [dict get $block upper] $width]
        for {set index 0} {$index < max([llength $lower], [llength $upper])} {incr index} {
            set band [empty_band]
            foreach side {lower upper} {
                set segments [lindex [set $side] $index]
                if {[llength $segments] > 0} {
                    dict set band $side $segments
                    dict set band ${side}_x [expr {[rule ring_margin] + [units_width $segments]}]
                    set final [lindex $segments end]
                    dict set band ${side}_type [dict get $final type]/[dict get $final bulk]
                }
            }
            lappend bands $band
        }
    }
    return $bands
}

# One row at height base: tap strip under every group, n-well over the PMOS ones, pins up
proc leymo::layout::draw::row_build {segments base {draw 1}} {
    set ops {}
    set wells {}
    set pins {}
    set x [rule ring_margin]
    set strip_y [expr {$base + 60 + [rule tap] / 2}]
    set lift [expr {$base + 60 + [rule tap] + 2 * [rule row_gap]}]

    # devices hang from the row top, next to the channel, however tall the row
    set top $base
    foreach segment $segments {
        foreach item [dict get $segment items] {
            set floor [expr {[dict get $segment type] eq "special" ? $base : $lift}]
            set top [expr {max($top, $floor + [dict get $item height])}]
        }
    }
    set previous ""
    foreach segment $segments {
        set type [dict get $segment type]
        if {$previous ne ""} {
            incr x [segment_gap $previous $type/[dict get $segment bulk]]
        }
        if {[dict exists $segment start]} {
            set x [expr {max($x, [dict get $segment start])}]
        }
        set previous $type/[dict get $segment bulk]
        if {$type eq "special"} {
            foreach item [dict get $segment items] {
                if {$draw} {
                    lappend ops {*}[shift_ops [dict get $item ops] $x $base]
                }
                lappend pins {*}[shift_pins [dict get $item pins] $x $base]
                set top [expr {max($top, $base + [dict get $item height])}]
                incr x [dict get $item width]
            }
            continue
        }
        set bulk [dict get $segment bulk]
        set start $x
        lappend pins [list $bulk [expr {$x + [rule bar] / 2}] $strip_y]
        lappend ops [list via1 [expr {$x + [rule bar] / 2}] $strip_y]
        incr x [rule pitch_gap]
        set well_right 0
        set well_top [expr {$strip_y + [rule tap] / 2 + 60}]
        foreach item [dict get $segment items] {
            set y [expr {$top - [dict get $item height]}]
            if {$draw} {
                lappend ops {*}[shift_ops [dict get $item ops] $x $y]
            }
            lappend pins {*}[shift_pins [dict get $item pins] $x $y]
            if {[dict exists $item well]} {
                lassign [dict get $item well] wx1 wy1 wx2 wy2
                set well_right [expr {max($well_right, $x + $wx2)}]
                set well_top [expr {max($well_top, $y + $wy2)}]
            }
            incr x [dict get $item width]
        }
        if {$type eq "n"} {
            lappend ops {*}[strip_ops psd psc $start [expr {$x - [rule pitch_gap]}] $strip_y]
        } else {
            # well first: nwell painted over a tap would turn it into an n-tap
            set right [expr {max($x - [rule pitch_gap] + 80, $well_right)}]
            lappend wells [list rect nwell [expr {$start - 100}] $base $right $well_top]
            lappend ops {*}[strip_ops nsd nsc $start [expr {$x - [rule pitch_gap]}] $strip_y]
            set top [expr {max($top, $well_top)}]
        }
    }
    return [dict create ops [concat $wells $ops] pins $pins top $top right $x]
}

# Upper row at height base: its items hang over the channel below, each group's tap strip just
# above the group. A bare group has no strip and lies in the well of the group before it.
proc leymo::layout::draw::upper_build {segments base {draw 1}} {
    set ops {}
    set wells {}
    set pins {}
    set top $base
    set x [rule ring_margin]
    set previous ""
    foreach segment $segments {
        set type [dict get $segment type]
        if {$previous ne ""} {
            incr x [segment_gap $previous $type/[dict get $segment bulk]]
        }
        if {[dict exists $segment start]} {
            set x [expr {max($x, [dict get $segment start])}]
        }
        set previous $type/[dict get $segment bulk]
        set bulk [dict get $segment bulk]
        set bare [dict exists $segment bare]
        set start $x
        set height 0
        foreach item [dict get $segment items] {
            set height [expr {max($height, [dict get $item height])}]
        }
        set strip_y [expr {$base + $height + 2 * [rule row_gap] + [rule tap] / 2}]
        if {!$bare} {
            lappend pins [list $bulk [expr {$x + [rule bar] / 2}] $strip_y]
            lappend ops [list via1 [expr {$x + [rule bar] / 2}] $strip_y]
            incr x [rule pitch_gap]
        }
        set well_right 0
        set well_top $base
        foreach item [dict get $segment items] {
            if {$draw} {
                lappend ops {*}[shift_ops [dict get $item ops] $x $base]
            }
            lappend pins {*}[shift_pins [dict get $item pins] $x $base]
            if {[dict exists $item well]} {
                lassign [dict get $item well] wx1 wy1 wx2 wy2
                set well_right [expr {max($well_right, $x + $wx2)}]
                set well_top [expr {max($well_top, $base + $wy2)}]
            }
            incr x [dict get $item width]

            # a bare capacitor ends in a tap column on its met2 strap, for the latch-up distance
            if {$bare && [dict exists $item strap]} {
                lassign [dict get $item strap] x1 x2 y
                set column [expr {$x + [column_width] - [rule tap] / 2 - [rule pitch_gap]}]
                lappend ops {*}[column_ops nsd nsc $column [expr {$base + 80}] [expr {$base + $y + 300}]]
                lappend ops [list via1 $column [expr {$base + $y}]]
                lappend ops [list rect m2 [expr {$x - [dict get $item width] + $x2}] [expr {$base + $y - [rule via1_m2] / 2}] \
                    $column [expr {$base + $y + [rule via1_m2] / 2}]]
                incr x [column_width]
            }
        }
        set right [expr {max($x - [rule pitch_gap] + 80, $well_right)}]
        if {$bare} {
            lappend wells [list rect nwell [expr {$start - 100}] $base $right $well_top]
            set top [expr {max($top, $well_top)}]
        } elseif {$type eq "n"} {
            lappend ops {*}[strip_ops psd psc $start [expr {$x - [rule pitch_gap]}] $strip_y]
            set top [expr {max($top, $strip_y + [rule tap] / 2 + 60)}]
        } else {
            set strip_top [expr {$strip_y + [rule tap] / 2 + 60}]
            lappend wells [list rect nwell [expr {$start - 100}] $base $right $strip_top]
            lappend ops {*}[strip_ops nsd nsc $start [expr {$x - [rule pitch_gap]}] $strip_y]
            set top [expr {max($top, $strip_top)}]
        }
    }
    return [dict create ops [concat $wells $ops] pins $pins top $top right $x]
}

# Weight of a net's wiring in the cost of a plan, the order of its slots and links and its splits
proc leymo::layout::draw::net_weight {net} {
    switch -- [string trimright $net +] {
        G {return 10}
        P - Q - H - A - M {return 6}
        TRK - TRKB - SHR - SHRB - T0 - S0 - B - C - N {return 3}
        GS - PS - QS - HS {return 2}
    }
    return 1
}

# Slots of a channel reordered so that a slot whose nets pull more towards the lower row sits nearer to
# it, as far as the pairs of stubs allow; the pull of a net is its weight for each pin below less its
# weight for each pin above. The clashes between sensitive and switching nets come before the pull, and
# VSS shields part the tracks of the two kinds that the order leaves facing each other. Each pass is
# {net x up}, {net x down} or {net x NET}, an m4 line leaving the track of net at x towards the band
# above, the band below or the track of NET.
proc leymo::layout::draw::order_slots {tracks lower upper pairs {passes {}}} {
    set count [dict get $tracks count]
    set pull [lrepeat $count 0]
    foreach pin $lower {
        set net [lindex $pin 0]
        set slot [dict get $tracks level $net]
        lset pull $slot [expr {[lindex $pull $slot] + [net_weight $net]}]
    }
    foreach pin $upper {
        set net [lindex $pin 0]
        set slot [dict get $tracks level $net]
        lset pull $slot [expr {[lindex $pull $slot] - [net_weight $net]}]
    }
    set before [lrepeat $count {}]
    set bounds {}
    foreach pair $pairs {
        lassign $pair first second
        set from [dict get $tracks level $first]
        set to [dict get $tracks level $second]
        lset before $to [lsort -unique [concat [lindex $before $to] $from]]
        lappend bounds [list $from $to]
    }

    # ready slot with the strongest pull first
    set place [dict create]
    set next 0
    while {$next < $count} {
        set best ""
        for {set slot 0} {$slot < $count} {incr slot} {
            if {[dict exists $place $slot]} {
                continue
            }
            set free 1
            foreach from [lindex $before $slot] {
                if {![dict exists $place $from]} {
                    set free 0
                }
            }
            if {$free && ($best eq "" || [lindex $pull $slot] > [lindex $pull $best])} {
                set best $slot
            }
        }
        dict set place $best $next
        incr next
    }
    set order [lrepeat $count 0]
    dict for {slot position} $place {
        lset order $position $slot
    }
    if {![slots_apart $order $bounds]} {
        set order [lsort -integer [dict keys $place]]
    }

    # then the clashes, taking the best move of one slot while that helps
    set clashes [clashes $tracks $lower $upper $passes]
    if {[llength [concat {*}[dict values $clashes]]] > 0} {
        set score [order_score $order $clashes $pull]
        while {1} {
            set best ""
            for {set from 0} {$from < $count} {incr from} {
                for {set to 0} {$to < $count} {incr to} {
                    if {$to == $from} {
                        continue
                    }
                    set trial [linsert [lreplace $order $from $from] $to [lindex $order $from]]
                    if {![slots_apart $trial $bounds]} {
                        continue
                    }
                    set trial_score [order_score $trial $clashes $pull]
                    if {[score_less $trial_score [expr {$best eq "" ? $score : [lindex $best 1]}]]} {
                        set best [list $trial $trial_score]
                    }
                }
            }
            if {$best eq ""} {
                break
            }
            lassign $best order score
        }
    }

    set position [dict create]
    set index 0
    foreach slot $order {
        dict set position $slot $index
        incr index
    }
    set level [dict create]
    dict for {net slot} [dict get $tracks level] {
        dict set level $net [dict get $position $slot]
    }
    dict set tracks level $level
    return [shield_slots $tracks]
}

# Whether an order of slots keeps the stubs of each pair of slots {from to} apart
proc leymo::layout::draw::slots_apart {order bounds} {
    foreach bound $bounds {
        lassign $bound from to
        if {[lsearch -exact $order $to] - [lsearch -exact $order $from] < [stub_slots]} {
            return 0
        }
    }
    return 1
}

# Clashes of a channel, by slot. Facing: a sensitive and a switching track that overlap along the
# channel, with the other tracks that could part them: on their layer where they share one, on either
# where they do not (those pairs count only within two slots). Crossings: a stub or m4 line of one kind
# over a track of the other, as {from bound over count}, where the line runs from the track in slot
# from towards bound (lower, upper or a slot). Edges: pins of a row under a track of the other kind,
# as {row slot covers count}. Runs: stubs of the two kinds side by side in a row, as
# {row first second between weight}.
proc leymo::layout::draw::clashes {tracks lower upper passes} {
    set nets [lsort [dict keys [dict get $tracks level]]]
    set facing {}
    foreach first $nets {
        if {[net_class $first] ne "sensitive"} {
            continue
        }
        lassign [dict get $tracks span $first] a1 a2
        set first_layer [track_layer $tracks $first]
        foreach second $nets {
            if {[net_class $second] ne "switching"} {
                continue
            }
            lassign [dict get $tracks span $second] b1 b2
            set low [expr {max($a1, $b1)}]
            set high [expr {min($a2, $b2)}]
            if {$low >= $high} {
                continue
            }
            set same [expr {$first_layer eq [track_layer $tracks $second]}]
            set covers {}
            foreach net $nets {
                if {$net in [list $first $second] || ($same && [track_layer $tracks $net] ne $first_layer)} {
                    continue
                }
                lassign [dict get $tracks span $net] c1 c2
                set c1 [expr {max($c1, $low)}]
                set c2 [expr {min($c2, $high)}]
                if {$c1 < $c2} {
                    lappend covers [list [dict get $tracks level $net] $c1 $c2]
                }
            }
            lappend facing [list [dict get $tracks level $first] [dict get $tracks level $second] $low $high \
                [expr {$same ? $first_layer : "both"}] $covers]
        }
    }
    set lines {}
    foreach pin $lower {
        lappend lines [list {*}[lrange $pin 0 1] lower]
    }
    foreach pin $upper {
        lappend lines [list {*}[lrange $pin 0 1] upper]
    }
    foreach pass $passes {
        lassign $pass net x bound
        if {$bound eq "up"} {
            set bound upper
        } elseif {$bound eq "down"} {
            set bound lower
        } else {
            set bound [dict get $tracks level $bound]
        }
        lappend lines [list $net $x $bound]
    }
    set crossings {}
    foreach line $lines {
        lassign $line net x bound
        if {[net_class $net] eq "quiet"} {
            continue
        }
        foreach other $nets {
            lassign [dict get $tracks span $other] low high
            if {[clash $net $other] && $x > $low && $x < $high} {
                lappend crossings [list [dict get $tracks level $net] $bound [dict get $tracks level $other]]
            }
        }
    }

    # pins of a row under a track of the other kind, and the tracks that could lie between
    set edges {}
    foreach row {lower upper} {
        foreach pin [set $row] {
            lassign $pin net x
            if {[net_class $net] eq "quiet"} {
                continue
            }
            set over {}
            set covers {}
            foreach other $nets {
                lassign [dict get $tracks span $other] low high
                if {$x > $low && $x < $high} {
                    if {[clash $net $other]} {
                        lappend over [dict get $tracks level $other]
                    } else {
                        lappend covers [dict get $tracks level $other]
                    }
                }
            }
            foreach slot $over {
                lappend edges [list $row $slot $covers]
            }
        }
    }

    # stubs of a row near each other run side by side up to the nearer of their two tracks, less the
    # height where a stub between them stands in the way; closer ones count more
    set runs {}
    set reach [expr {4 * [rule pitch_gap]}]
    foreach row {lower upper} {
        set sorted [lsort -integer -index 1 [set $row]]
        set index 0
        foreach pin $sorted {
            lassign $pin net x
            incr index
            if {[net_class $net] eq "quiet"} {
                continue
            }
            set between {}
            foreach other [lrange $sorted $index end] {
                lassign $other name where
                if {$where - $x >= $reach} {
                    break
                }
                if {[clash $net $name]} {
                    lappend runs [list $row [dict get $tracks level $net] [dict get $tracks level $name] $between \
                        [expr {double([rule pitch_gap]) / max($where - $x, 1)}]]
                }
                lappend between [dict get $tracks level $name]
            }
        }
    }

    # the same clash from several pins counts once, with its weight
    set merged [dict create]
    foreach key {crossings edges} {
        set counts [dict create]
        foreach entry [set $key] {
            dict incr counts $entry
        }
        dict set merged $key [lmap {entry count} $counts {list {*}$entry $count}]
    }
    set weights [dict create]
    foreach run $runs {
        set entry [lrange $run 0 end-1]
        if {![dict exists $weights $entry]} {
            dict set weights $entry 0.0
        }
        dict set weights $entry [expr {[dict get $weights $entry] + [lindex $run end]}]
    }
    dict set merged runs [lmap {entry weight} $weights {list {*}$entry $weight}]
    return [dict create facing $facing {*}$merged]
}

# Facing pairs that no track between parts, at the given positions of the slots, each as
# {low high layer end}: the positions of its two slots, the layer a shield needs, its far end
proc leymo::layout::draw::open_pairs {position facing} {
    set open {}
    foreach pair $facing {
        lassign $pair first second low high layer covers
        set a [lindex $position $first]
        set b [lindex $position $second]
        set bottom [expr {min($a, $b)}]
        set top [expr {max($a, $b)}]
        if {$layer eq "both" && $top - $bottom > 2} {
            continue
        }
        if {[covered $position $pair] < $high - $low} {
            lappend open [list $bottom $top [expr {$layer eq "m1" ? "m1" : "m3"}] $high]
        }
    }
    return $open
}

# Length of a pair {first second low high layer covers} that the tracks between its slots cover
proc leymo::layout::draw::covered {position pair} {
    lassign $pair first second low high layer covers
    set bottom [expr {min([lindex $position $first], [lindex $position $second])}]
    set top [expr {max([lindex $position $first], [lindex $position $second])}]
    set intervals {}
    foreach cover $covers {
        lassign $cover slot c1 c2
        set c [lindex $position $slot]
        if {$c > $bottom && $c < $top} {
            if {$c1 == $low && $c2 == $high} {
                return [expr {$high - $low}]
            }
            lappend intervals [list $c1 $c2]
        }
    }
    set length 0
    set edge $low
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval c1 c2
        if {$c2 > $edge} {
            incr length [expr {$c2 - max($c1, $edge)}]
            set edge $c2
        }
    }
    return $length
}

# Gaps that part every open pair, fewest first: a shield in gap g lies between positions g - 1 and g
proc leymo::layout::draw::shield_gaps {open} {
    set gaps {}
    set gap -1
    foreach pair [lsort -integer -index 1 $open] {
        lassign $pair bottom top
        if {$top == $bottom} {
            continue
        }
        if {!($gap > $bottom && $gap <= $top)} {
            set gap $top
            lappend gaps $gap
        }
    }
    return $gaps
}

# Score of an order: its clashes, then its pull (low when slots that pull down sit low). The clashes
# count the crossings, pins under a track of the other kind and slots of side by side stubs, and ten
# for each shield the order needs, as a shield slot costs area
proc leymo::layout::draw::order_score {order clashes pull} {
    set position [lrepeat [llength $order] 0]
    set index 0
    foreach slot $order {
        lset position $slot $index
        incr index
    }
    set shields [llength [shield_gaps [open_pairs $position [dict get $clashes facing]]]]
    set crossed 0
    foreach crossing [dict get $clashes crossings] {
        lassign $crossing from bound over count
        set a [lindex $position $from]
        set c [lindex $position $over]
        if {$bound eq "lower"} {
            set hit [expr {$c < $a}]
        } elseif {$bound eq "upper"} {
            set hit [expr {$c > $a}]
        } else {
            set b [lindex $position $bound]
            set hit [expr {$c > min($a, $b) && $c < max($a, $b)}]
        }
        incr crossed [expr {$hit * $count}]
    }
    foreach edge [dict get $clashes edges] {
        lassign $edge row slot covers count
        set a [lindex $position $slot]
        set places [lmap cover $covers {lindex $position $cover}]
        if {[llength $places] == 0} {
            incr crossed $count
        } elseif {$row eq "lower" ? [tcl::mathfunc::min {*}$places] > $a : [tcl::mathfunc::max {*}$places] < $a} {
            incr crossed $count
        }
    }
    # a stub from the lower row to position p passes p + 1 slots, one from the upper row last - p + 1
    set last [expr {[llength $order] - 1}]
    foreach run [dict get $clashes runs] {
        lassign $run row first second between weight
        set a [lindex $position $first]
        set b [lindex $position $second]
        set places [lmap slot $between {lindex $position $slot}]
        if {$row eq "lower"} {
            set length [expr {min($a, $b) + 1}]
            if {[llength $places] > 0} {
                set length [expr {$length - [tcl::mathfunc::max {*}$places] - 1}]
            }
        } else {
            set length [expr {$last - max($a, $b) + 1}]
            if {[llength $places] > 0} {
                set length [expr {$length - ($last - [tcl::mathfunc::min {*}$places] + 1)}]
            }
        }
        if {$length > 0} {
            set crossed [expr {$crossed + $weight * $length}]
        }
    }
    set weight 0
    set index 0
    foreach slot $order {
        incr weight [expr {[lindex $pull $slot] * $index}]
        incr index
    }
    return [list [expr {10 * $shields + $crossed}] $weight]
}

proc leymo::layout::draw::score_less {first second} {
    foreach a $first b $second {
        if {$a != $b} {
            return [expr {$a < $b}]
        }
    }
    return 0
}

# VSS shields in the gaps that part the open pairs, each in a slot of its own on met3, or on met1
# where the tracks of a pair both are, from the ring, where it meets VSS, to the far end of the pairs
proc leymo::layout::draw::shield_slots {tracks} {
    set count [dict get $tracks count]
    set position {}
    for {set slot 0} {$slot < $count} {incr slot} {
        lappend position $slot
    }
    set open [open_pairs $position [dict get [clashes $tracks {} {} {}] facing]]
    set gaps [shield_gaps $open]
    if {[llength $gaps] == 0} {
        return $tracks
    }
    set start [expr {[dict exists $tracks span VSS] ? [lindex [dict get $tracks span VSS] 0] : 0}]
    set shields 0
    foreach gap [lsort -integer -decreasing $gaps] {
        set end $start
        set layers {}
        foreach pair $open {
            lassign $pair bottom top layer high
            if {$bottom < $gap && $top >= $gap} {
                set end [expr {max($end, $high)}]
                lappend layers $layer
            }
        }
        set level [dict create]
        dict for {net slot} [dict get $tracks level] {
            dict set level $net [expr {$slot >= $gap ? $slot + 1 : $slot}]
        }
        foreach metal [lsort -unique $layers] {
            incr shields
            dict set level VSS/$shields $gap
            dict set tracks layer VSS/$shields $metal
            dict set tracks span VSS/$shields [list $start [expr {$end + [rule track_end]}]]
        }
        dict set tracks level $level
        dict incr tracks count
    }
    return $tracks
}

# Gap under a band: an n-well at the foot of its lower row keeps the well spacing from the band below
proc leymo::layout::draw::band_gap {segments} {
    foreach segment $segments {
        if {[dict get $segment type] eq "p"} {
            return [to_grid [kit well_gap]]
        }
        foreach item [dict get $segment items] {
            if {[dict get $item name] eq "nring"} {
                return [to_grid [kit well_gap]]
            }
        }
    }
    return [rule ring_margin]
}

# Bands stacked with one channel each, nets in several channels joined on met4 and VSS through the
# outer ring, the capacitor block on top with its plates dropping to the last channel. The cost sums
# the weighted lengths of tracks, stubs and links; without draw the plan has no ops.
proc leymo::layout::draw::stack_layout {bands caps labels {draw 1}} {
    set margin [expr {[rule ring_margin] + [rule tap] / 2}]
    set ring_x [expr {-$margin - 40}]
    set count [llength $bands]
    set last [expr {$count - 1}]
    set cap_pins [dict get $caps pins]

    # pins of each channel from both rows
    set channel_pins {}
    set channel_lower {}
    set channel_upper {}
    set pairs {}
    set splits {}
    set index 0
    foreach band $bands {
        set lower [dict get [row_build [dict get $band lower] 0 0] pins]
        lassign [split_nets $lower [dict get [upper_build [dict get $band upper] 0 0] pins]] upper found split
        lappend channel_lower $lower
        lappend channel_upper $upper
        lappend pairs $found
        lappend splits $split
        set pins [concat $lower $upper]
        lappend pins [list VSS $ring_x]
        if {$index == $last} {
            lappend pins {*}$cap_pins
        }
        lappend channel_pins $pins
        incr index
    }
    set where [dict create]
    set spans {}
    set index 0
    foreach pins $channel_pins {
        set span [dict get [assign_tracks $pins] span]
        lappend spans $span
        foreach net [dict keys $span] {
            if {![string match *+ $net]} {
                dict lappend where $net $index
            }
        }
        incr index
    }

    # jumpers between the two tracks of a split net, then links between channels
    set taken {}
    foreach pin $cap_pins {
        lappend taken [lindex $pin 1]
    }
    set jumpers {}
    set index 0
    foreach split $splits {
        set span [lindex $spans $index]
        foreach net $split {
            lassign [dict get $span $net] a1 a2
            lassign [dict get $span $net+] b1 b2
            set low [expr {max($a1, $b1)}]
            set high [expr {min($a2, $b2)}]
            if {$low + 80 <= $high} {
                set x [link_x [expr {$low + 40}] [expr {$high - 40}] $taken $draw]
            } else {
                set x [link_x $high $low $taken $draw]
            }
            lappend taken $x
            lappend jumpers [list $net $x $index]
        }
        incr index
    }
    # every channel reaches the ring with its VSS track, so VSS needs no link but as a shield; weighty
    # nets go first
    set links {}
    set order [lsort -integer -decreasing -index 0 [lmap net [lsort [dict keys $where]] {list [net_weight $net] $net}]]
    foreach net [lmap entry $order {lindex $entry 1}] {
        set list [dict get $where $net]
        if {[llength $list] < 2 || $net eq "VSS"} {
            continue
        }
        set low -1000000
        set high 1000000
        foreach index $list {
            lassign [dict get [lindex $spans $index] $net] a b
            set low [expr {max($low, $a)}]
            set high [expr {min($high, $b)}]
        }
        set apart [link_rivals $net $list $links]
        if {$low + 80 <= $high} {
            set x [link_x [expr {$low + 40}] [expr {$high - 40}] $taken $draw $apart]
        } else {
            set x [link_x $high $low $taken $draw $apart]
        }
        lappend taken $x
        lappend links [list [lrepeat [llength $list] $net] $x $list]
    }
    set lines $links
    foreach jumper $jumpers {
        lassign $jumper net x index
        lappend lines [list [list $net $net+] $x [list $index $index]]
    }
    foreach pin $cap_pins {
        lappend lines [list [lindex $pin 0] [lindex $pin 1] $count]
    }
    lappend links {*}[link_shields $links $lines]
    set tracks {}
    set index 0
    foreach pins $channel_pins {
        set fixed VSS
        if {$index == $last} {
            foreach pin $cap_pins {
                lappend fixed [lindex $pin 0]
            }
        }
        foreach link $links {
            lassign $link nets x list
            if {$index in $list} {
                lappend pins [list [lindex $nets 0] $x]
                lappend fixed [lindex $nets 0]
            }
        }
        foreach jumper $jumpers {
            lassign $jumper net x channel
            if {$channel == $index} {
                lappend pins [list $net $x] [list $net+ $x]
                lappend fixed $net $net+
            }
        }
        lappend tracks [assign_layers $pins $fixed [lindex $pairs $index]]
        incr index
    }

    # bands upwards: lower row, channel, upper row
    set ops {}
    set base 0
    set right 0
    set centres {}
    set counts {}
    set cost 0.0
    set index 0
    foreach band $bands {
        set lower [row_build [dict get $band lower] $base $draw]
        lappend ops {*}[dict get $lower ops]
        set right [expr {max($right, [dict get $lower right])}]
        set row_top [dict get $lower top]
        set passes {}
        foreach link $links {
            lassign $link nets x list
            set at [lsearch -exact $list $index]
            if {$at < 0} {
                continue
            }
            if {$index < [lindex $list end]} {
                lappend passes [list [lindex $nets $at] $x up]
            }
            if {$index > [lindex $list 0]} {
                lappend passes [list [lindex $nets $at] $x down]
            }
        }
        foreach jumper $jumpers {
            lassign $jumper net x channel
            if {$channel == $index} {
                lappend passes [list $net $x $net+]
            }
        }
        if {$index == $last} {
            foreach pin $cap_pins {
                lappend passes [list {*}[lrange $pin 0 1] up]
            }
        }
        set channel [order_slots [lindex $tracks $index] [lindex $channel_lower $index] [lindex $channel_upper $index] \
            [lindex $pairs $index] $passes]
        set named [dict create]
        dict for {net port} $labels {
            if {[dict exists $channel level $net]} {
                dict set named $net $port
                dict unset labels $net
            }
        }
        set side {}
        foreach net [dict keys [dict get $channel level]] {
            if {$net eq "VSS" || [string match VSS/* $net]} {
                lappend side [list $net $ring_x]
            }
        }
        set channel_top [channel_top $channel $row_top]
        set upper_pins {}
        if {[llength [dict get $band upper]] > 0} {
            if {[band_gap [dict get $band lower]] > [rule ring_margin]} {
                set channel_top [expr {max($channel_top, $row_top + [to_grid [kit well_gap]])}]
            }
            set upper [upper_build [dict get $band upper] $channel_top $draw]
            lappend ops {*}[dict get $upper ops]
            foreach pin [dict get $upper pins] renamed [lindex $channel_upper $index] {
                lappend upper_pins [lreplace $pin 0 0 [lindex $renamed 0]]
            }
            set right [expr {max($right, [dict get $upper right])}]
            set band_top [dict get $upper top]
        } else {
            set band_top $channel_top
        }
        set top {}
        if {$index == $last} {
            set top [shift_pins $cap_pins 0 $band_top]
        }
        if {$draw} {
            lappend ops {*}[lindex [channel_ops $channel $row_top [dict get $lower pins] $upper_pins $top $side $named] 0]
        }
        set centre [track_centres $channel $row_top]
        lappend centres $centre
        lappend counts [dict get $channel count]
        dict for {net range} [dict get $channel span] {
            set right [expr {max($right, [lindex $range 1])}]
            set cost [expr {$cost + [net_weight $net] * ([lindex $range 1] - [lindex $range 0])}]
        }
        foreach pin [concat [dict get $lower pins] $upper_pins $top] {
            lassign $pin net x y
            set cost [expr {$cost + [net_weight $net] * abs($y - [dict get $centre $net])}]
        }
        set base $band_top
        if {$index < $last && [llength [dict get $band upper]] > 0} {
            incr base [band_gap [dict get [lindex $bands [expr {$index + 1}]] lower]]
        }
        incr index
    }
    if {[dict size $labels] > 0} {
        error "layout: no track for [join [dict keys $labels] {, }]"
    }
    set wide [expr {[rule m4_stub] / 2}]
    foreach jumper $jumpers {
        lassign $jumper net x index
        lappend links [list [list $net $net+] $x [list $index $index]]
    }
    foreach link $links {
        lassign $link nets x list
        set ys {}
        foreach index $list net $nets {
            set y [dict get [lindex $centres $index] $net]
            lappend ys $y
            lappend ops [list via3 $x $y]
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        lappend ops [list rect m4 [expr {$x - $wide}] [expr {$low - $wide}] [expr {$x + $wide}] [expr {$high + $wide}]]
        set cost [expr {$cost + [net_weight [lindex $nets 0]] * ($high - $low)}]
    }
    if {!$draw} {
        set ops {}
    }

    # capacitors
    set cap_base $base
    if {$draw} {
        lappend ops {*}[shift_ops [dict get $caps ops] 0 $cap_base]
    }
    set right [expr {max($right, [dict get $caps right])}]
    set ring [list $ring_x [expr {-$margin}] [expr {$right + $margin}] [expr {[dict get $caps top] + $cap_base + $margin}]]
    lassign $ring rx1 ry1 rx2 ry2
    set area [expr {($rx2 - $rx1 + [rule tap]) * ($ry2 - $ry1 + [rule tap])}]
    set areas {}
    lassign [dict get $caps array] ax1 ay1 ax2 ay2
    lappend areas array [format %.1f [expr {($ax2 - $ax1) * ($ay2 - $ay1) / 40000.0}]]
    lassign [dict get $caps plates] ax1 ay1 ax2 ay2
    lappend areas plates [format %.1f [expr {($ax2 - $ax1) * ($ay2 - $ay1) / 40000.0}]]
    lappend areas devices [format %.1f [expr {$right * $cap_base / 40000.0}]]
    return [dict create ops $ops ring $ring area $area areas $areas rows $count tracks $counts links [llength $links] cost $cost]
}

# m4 link position for a net in several channels, clear of every other met4 line. With spread, the
# spot inside the window from low to high farthest from the other lines wins, up to three spacings,
# because long links side by side couple. Otherwise, or where the window has no room, the free spot
# nearest its middle wins. Lines in apart are links of the other kind beside this one: a spot out of
# their reach comes first, then one that leaves room for a shield between.
proc leymo::layout::draw::link_x {low high taken {spread 1} {apart {}}} {
    set clear [expr {[rule m4_stub] + 60}]
    set middle [expr {($low + $high) / 2}]
    set best ""
    for {set x [expr {min($low, $high)}]} {$spread && $x <= max($low, $high)} {incr x 24} {
        set room [expr {3 * $clear}]
        foreach other $taken {
            set room [expr {min($room, abs($other - $x))}]
        }
        if {$room < $clear} {
            continue
        }
        set score [list [link_reach $x $apart] $room [expr {-abs($x - $middle)}]]
        if {$best eq "" || [score_less [lindex $best 1] $score]} {
            set best [list $x $score]
        }
    }
    if {$best ne "" && ([llength $apart] == 0 || [lindex $best 1 0] > 0)} {
        return [lindex $best 0]
    }
    set first ""
    for {set step 0} {$step < 2000} {incr step} {
        set offset [expr {($step % 2 == 0 ? 1 : -1) * (($step + 1) / 2) * 24}]
        set x [expr {$middle + $offset}]
        set free 1
        foreach other $taken {
            if {abs($other - $x) < $clear} {
                set free 0
                break
            }
        }
        if {!$free} {
            continue
        }
        if {[link_reach $x $apart] > 0} {
            return $x
        }
        if {$first eq ""} {
            set first $x
        }
        if {abs($offset) > [rule link_apart]} {
            break
        }
    }
    if {$first ne ""} {
        return $first
    }
    error "layout: no room for a met4 link"
}

# 2 where a line at x is out of reach of every line in apart, 1 where a shield fits between, else 0
proc leymo::layout::draw::link_reach {x apart} {
    set clear [expr {[rule m4_stub] + 60}]
    set near [rule link_apart]
    foreach other $apart {
        set near [expr {min($near, abs($other - $x))}]
    }
    if {$near >= [rule link_apart]} {
        return 2
    }
    return [expr {$near >= 2 * $clear}]
}

# Lines of links of the other kind that share a stretch between channels with one over list
proc leymo::layout::draw::link_rivals {net list links} {
    set rivals {}
    foreach link $links {
        lassign $link nets x other
        if {[clash $net [lindex $nets 0]]
                && max([lindex $list 0], [lindex $other 0]) < min([lindex $list end], [lindex $other end])} {
            lappend rivals $x
        }
    }
    return $rivals
}

# VSS links between links of the two kinds that run side by side within reach with no met4 line
# between, each over the channels the two share. Each line is {nets x channels}, and a shield keeps
# clear of those that reach its channels.
proc leymo::layout::draw::link_shields {links lines} {
    set clear [expr {[rule m4_stub] + 60}]
    set shields {}
    foreach link $links {
        lassign $link nets x list
        if {[net_class [lindex $nets 0]] ne "sensitive"} {
            continue
        }
        foreach other $links {
            lassign $other names y others
            set first [expr {max([lindex $list 0], [lindex $others 0])}]
            set last [expr {min([lindex $list end], [lindex $others end])}]
            if {![clash [lindex $nets 0] [lindex $names 0]] || $first >= $last || abs($x - $y) >= [rule link_apart]} {
                continue
            }
            set low [expr {min($x, $y)}]
            set high [expr {max($x, $y)}]
            set parted 0
            foreach line [concat $links $shields] {
                lassign $line line_nets line_x span
                if {$line_x > $low && $line_x < $high && max($first, [lindex $span 0]) < min($last, [lindex $span end])} {
                    set parted 1
                }
            }
            if {$parted} {
                continue
            }
            set spot ""
            for {set z [expr {$low + $clear}]} {$z <= $high - $clear} {incr z 24} {
                set free 1
                foreach line [concat $lines $shields] {
                    lassign $line line_nets line_x span
                    if {abs($line_x - $z) < $clear && max($first, [lindex $span 0]) <= min($last, [lindex $span end])} {
                        set free 0
                    }
                }
                if {$free && ($spot eq "" || abs($z - ($low + $high) / 2) < abs($spot - ($low + $high) / 2))} {
                    set spot $z
                }
            }
            if {$spot eq ""} {
                continue
            }
            set span {}
            for {set index $first} {$index <= $last} {incr index} {
                lappend span $index
            }
            lappend shields [list [lrepeat [llength $span] VSS] $spot $span]
        }
    }
    return $shields
}

proc leymo::layout::draw::track_centres {tracks base} {
    set centre [dict create]
    dict for {net level} [dict get $tracks level] {
        dict set centre $net [expr {$base + [rule row_gap] + [rule track] / 2 + $level * [rule track_pitch]}]
    }
    return $centre
}

# ---------------------------------------------------------------------------
# SG13G2: the MIM sits between Metal5 and TopMetal1, and Magic may save a cell in lambda units.
# Procedures of draw::KIT take the place of those of the same name for that kit alone.

namespace eval leymo::layout::draw::sg13g2 {
    namespace path {::leymo::layout::draw ::leymo::layout}
}

# Geometry of a generated cell in internal units, whatever scale its .mag file was saved at
proc leymo::layout::draw::sg13g2::cell_geometry {cell} {
    variable geometry
    if {[info exists geometry($cell)]} {
        return $geometry($cell)
    }
    load $cell
    file delete $cell.mag
    save
    set handle [open $cell.mag r]
    set text [read $handle]
    close $handle
    set scale 2
    set layers [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> up down]} {
            set scale [expr {2 * $up / $down}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    set geometry($cell) $layers
    return $layers
}

# MIM unit: the cap, its Metal5 plate and the contact field that TopMetal1 covers
proc leymo::layout::draw::sg13g2::mim_geometry {width length} {
    set cell [make_cell sg13g2::cap_cmim w $width l $length]
    set layers [cell_geometry $cell]
    set contact [bounds [dict get $layers mimcapcontact]]
    set cap [bounds [concat [dict get $layers mimcap] [dict get $layers mimcapcontact]]]
    set plate [bounds [dict get $layers metal5]]
    return [dict create cell $cell cap $cap plate $plate contact $contact]
}

proc leymo::layout::draw::sg13g2::via5_ops {x y} {
    set half [expr {[rule via5] / 2}]
    set cover [expr {[rule tm1] / 2}]
    return [list [list rect m6 [expr {$x - $cover}] [expr {$y - $cover}] [expr {$x + $cover}] [expr {$y + $cover}]] \
        [list rect m5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]] \
        [list rect via5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]]
}

# Metal5 pad with a via4 at (x, y) and a Metal4 stub down to y0
proc leymo::layout::draw::sg13g2::drop_ops {x y y0} {
    set half [expr {[rule via4] / 2}]
    set wide [expr {[rule m4_stub] / 2}]
    return [list [list rect m4 [expr {$x - $wide}] $y0 [expr {$x + $wide}] [expr {$y + $wide}]] \
        [list rect m5 [expr {$x - $wide}] [expr {$y - $wide}] [expr {$x + $wide}] [expr {$y + $wide}]] \
        [list rect via4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]]
}

# Capacitor block with its bottom-left at (x0, y0). TopMetal1 needs 1.64 um of width and space, so each
# gap between unit rows carries one lane, A and B in turn, and every active unit reaches the lane of its
# net above or below it. Dummies tie their tops to the Metal5 sheet through TopVia1 on the outside.
proc leymo::layout::draw::sg13g2::capacitors {elements x0 y0} {
    set c1 [find_element $elements C1]
    set c2 [find_element $elements C2]
    set unit [mim_geometry [dict get $c1 width] [dict get $c1 length]]
    set first [dict get $c1 multiplier]
    set second [dict get $c2 multiplier]
    lassign [array_shape [expr {$first + $second}]] rows columns
    set sites [pattern $rows $columns $first $second]
    lassign [dict get $unit cap] cx1 cy1 cx2 cy2
    lassign [dict get $unit contact] kx1 ky1 kx2 ky2
    set space [rule tm1]
    set margin [rule mim_margin]
    set via [rule via5]
    set cover [expr {$space / 2}]
    set half_x [expr {max($kx2 - $kx1, $space) / 2}]
    set half_y [expr {max($ky2 - $ky1, $space) / 2}]
    set mid_x [expr {($kx1 + $kx2) / 2}]
    set mid_y [expr {($ky1 + $ky2) / 2}]
    set pitch_x [expr {max(2 * $half_x + $space, $cx2 - $cx1 + $margin)}]
    set pitch_y [expr {2 * $half_y + 3 * $space}]
    set all_rows [expr {$rows + 2}]
    set all_columns [expr {$columns + 2}]
    # TopVia1 of a dummy: its centre beyond the cap edge
    set reach [expr {$margin + $via / 2}]
    set outside [expr {$reach + 2 * $cover + $space}]

    # bars outside the dummy tabs
    set bar_a [expr {$x0 + $cover}]
    set origin_x [expr {$bar_a + $outside - $cx1}]
    set sheet_low [expr {$reach + $via / 2 + 40}]
    set origin_y [expr {$y0 + 240 + $sheet_low - $cy1}]
    set bar_b [expr {$origin_x + ($all_columns - 1) * $pitch_x + $cx2 + $outside}]
    set ops {}
    set lanes [dict create]
    for {set row 0} {$row < $all_rows} {incr row} {
        for {set column 0} {$column < $all_columns} {incr column} {
            set x [expr {$origin_x + $column * $pitch_x}]
            set y [expr {$origin_y + $row * $pitch_y}]
            set value 0
            if {$row > 0 && $row <= $rows && $column > 0 && $column <= $columns} {
                set value [lindex $sites [expr {($row - 1) * $columns + $column - 1}]]
            }
            set name [expr {$value == 1 ? "C1" : ($value == 2 ? "C2" : "CD")}]
            lappend ops [list cell [dict get $unit cell] $x $y ${name}_${row}_$column]
            set centre_x [expr {$x + $mid_x}]
            set centre_y [expr {$y + $mid_y}]
            lappend ops [list rect m6 [expr {$centre_x - $half_x}] [expr {$centre_y - $half_y}] [expr {$centre_x + $half_x}] [expr {$centre_y + $half_y}]]
            if {$value == 0} {
                if {$row == 0} {
                    set via_x $centre_x
                    set via_y [expr {$y + $cy1 - $reach}]
                } elseif {$row == $all_rows - 1} {
                    set via_x $centre_x
                    set via_y [expr {$y + $cy2 + $reach}]
                } elseif {$column == 0} {
                    set via_x [expr {$x + $cx1 - $reach}]
                    set via_y $centre_y
                } else {
                    set via_x [expr {$x + $cx2 + $reach}]
                    set via_y $centre_y
                }
                lappend ops {*}[via5_ops $via_x $via_y]
                lappend ops [list rect m6 [expr {min($via_x, $centre_x) - $cover}] [expr {min($via_y, $centre_y) - $cover}] \
                    [expr {max($via_x, $centre_x) + $cover}] [expr {max($via_y, $centre_y) + $cover}]]
                continue
            }
            # gap k lies above row k and carries A for even k, B for odd k
            set net [expr {$value == 1 ? "A" : "B"}]
            set below [expr {$row - 1}]
            if {($below % 2 == 0) == ($net eq "A")} {
                set gap $below
                set lane [expr {$centre_y - $pitch_y / 2}]
            } else {
                set gap $row
                set lane [expr {$centre_y + $pitch_y / 2}]
            }
            lappend ops [list rect m6 [expr {$centre_x - $half_x}] [expr {min($lane, $centre_y)}] [expr {$centre_x + $half_x}] [expr {max($lane, $centre_y)}]]
            dict lappend lanes $lane [list $net $centre_x]
        }
    }
    set a_top 0
    set b_top 0
    foreach lane [lsort -integer [dict keys $lanes]] {
        set taps [dict get $lanes $lane]
        set net [lindex $taps 0 0]
        set xs [lmap tap $taps {lindex $tap 1}]
        if {$net eq "A"} {
            lappend ops [list rect m6 [expr {$bar_a - $cover}] [expr {$lane - $cover}] [expr {[tcl::mathfunc::max {*}$xs] + $half_x}] [expr {$lane + $cover}]]
            set a_top [expr {$lane + $cover}]
        } else {
            lappend ops [list rect m6 [expr {[tcl::mathfunc::min {*}$xs] - $half_x}] [expr {$lane - $cover}] [expr {$bar_b + $cover}] [expr {$lane + $cover}]]
            set b_top [expr {$lane + $cover}]
        }
    }

    # bars drop through TopVia1, Metal5 and via4 to Metal4 pins
    set drop_y [expr {$y0 + 120 + $cover}]
    foreach {bar top} [list $bar_a $a_top $bar_b $b_top] {
        lappend ops [list rect m6 [expr {$bar - $cover}] [expr {$drop_y - $cover}] [expr {$bar + $cover}] $top]
        lappend ops {*}[via5_ops $bar $drop_y]
        lappend ops {*}[drop_ops $bar $drop_y $y0]
    }

    # bottom plates on one Metal5 sheet, down to VSS between the middle columns
    set sheet_x1 [expr {$origin_x + $cx1 - $sheet_low}]
    set sheet_x2 [expr {$origin_x + ($all_columns - 1) * $pitch_x + $cx2 + $sheet_low}]
    set sheet_y1 [expr {$origin_y + $cy1 - $sheet_low}]
    set sheet_y2 [expr {$origin_y + ($all_rows - 1) * $pitch_y + $cy2 + $sheet_low}]
    lappend ops [list rect m5 $sheet_x1 $sheet_y1 $sheet_x2 $sheet_y2]
    set ground [expr {$origin_x + ($all_columns / 2) * $pitch_x + ($cx1 + $cx2 - $pitch_x) / 2}]
    lappend ops {*}[drop_ops $ground [expr {$sheet_y1 + 60}] $y0]
    set pins [list [list A $bar_a $y0] [list B $bar_b $y0] [list VSS $ground $y0]]
    set block_top $sheet_y2
    set array [list [expr {$bar_a - $cover}] $y0 [expr {$bar_b + $cover}] $sheet_y2]

    # single plates beside the array, each top dropping below its own plate
    set edge [expr {$bar_b + $cover + $space}]
    set plates_x1 $edge
    set plates_top $y0
    set sheet_end $sheet_x2
    foreach element $elements {
        if {[dict get $element kind] ne "mim" || [dict get $element name] in {C1 C2}} {
            continue
        }
        lassign [dict get $element pins] top_net bottom_net
        if {$bottom_net ne "VSS"} {
            error "layout: plate [dict get $element name] has its bottom off VSS"
        }
        set plate [mim_geometry [dict get $element width] [dict get $element length]]
        lassign [dict get $plate cap] qx1 qy1 qx2 qy2
        lassign [dict get $plate plate] px1 py1 px2 py2
        lassign [dict get $plate contact] ux1 uy1 ux2 uy2
        set x [expr {$edge - $ux1}]
        set drop [expr {$y0 + 120 + $cover}]
        set y [expr {$drop + $via / 2 + 42 - $py1}]
        lappend ops [list cell [dict get $plate cell] $x $y [dict get $element name]]
        set middle [expr {$x + ($ux1 + $ux2) / 2}]
        lappend ops [list rect m6 [expr {$middle - $cover}] [expr {$drop - $cover}] [expr {$middle + $cover}] [expr {$y + $uy2}]]
        lappend ops {*}[via5_ops $middle $drop]
        lappend ops {*}[drop_ops $middle $drop $y0]
        lappend pins [list $top_net $middle $y0]
        set strap_y [expr {max($sheet_y1, $y + $py1) + 60}]
        lappend ops [list rect m5 [expr {$sheet_end - 10}] $strap_y [expr {$x + $px1 + 10}] [expr {$strap_y + 400}]]
        set sheet_end [expr {$x + $px2}]
        set block_top [expr {max($block_top, $y + $py2)}]
        set plates_top [expr {max($plates_top, $y + $py2)}]
        set edge [expr {$x + $px2 + $space}]
    }
    set block_right [expr {$edge - $space}]
    return [dict create ops $ops pins $pins top $block_top right $block_right array $array \
        plates [list $plates_x1 $y0 $block_right $plates_top]]
}
