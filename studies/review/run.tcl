#!/usr/bin/env tclsh
# Short ngspice runs on three review cases of the sampling head
# usage: tclsh studies/review/run.tcl ?case1|case2|case3 ...? ?sky130|sg13g2 ...?

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require leymo

namespace eval review {
    variable root $::root
    variable build [file join $::root build studies review]
    variable jobs_at_once 2
    variable running 0
    variable waiting {}
    variable failures {}
    variable head_ports {VIN VBIAS VCLAMP IBIAS SCLK VOUT VDD VSS}
    variable vin_nets {VIN M A Q}
    variable period 2e-9
    variable edge 30e-12
    variable source_ohm 50
    variable bias_ohm 200
    variable clamp_ohm 200
    variable ibias 10e-6
    variable load 1e-12
}

# Netlists

proc review::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc review::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Committed netlists where they exist, otherwise written from the sizing
proc review::netlists {kit} {
    variable root
    set folder [file join $root designs $kit]
    set head [file join $folder sampling_head.spice]
    set amp [file join $folder head_amp.spice]
    if {[file exists $head] && [file exists $amp]} {
        return [dict create head [read_text $head] amp [read_text $amp] source "designs/$kit"]
    }
    set design [leymo::size::run $kit]
    return [dict create head [leymo::netlist::head_text $design] amp [leymo::netlist::amp_text $design] \
        source "bin/leymo size $kit"]
}

proc review::card_name {line} {
    set first [lindex [split [string trim $line]] 0]
    if {[string index $first 0] ni {X x}} {
        return ""
    }
    return [string range $first 1 end]
}

proc review::find_card {text name} {
    foreach line [split $text \n] {
        if {[string equal -nocase [card_name $line] $name]} {
            return $line
        }
    }
    error "review: no element $name in the netlist"
}

# MOS card: kind, pins, width and length in um, multiplier
proc review::parse_card {kit line} {
    set words [regexp -all -inline {\S+} $line]
    set model [lindex $words 5]
    if {$model eq [leymo::kit::get $kit nmos]} {
        set kind nmos
    } elseif {$model eq [leymo::kit::get $kit pmos]} {
        set kind pmos
    } else {
        error "review: '$line' is no MOS card of $kit"
    }
    set card [dict create kind $kind pins [lrange $words 1 4] multiplier 1]
    foreach word [lrange $words 6 end] {
        if {[regexp -nocase {^(ad|as|pd|ps)=} $word]} {
            continue
        }
        if {![regexp -nocase {^(w|l|m)=([0-9.eE+-]+)u?$} $word -> key value]} {
            error "review: unparsed size '$word' in '$line'"
        }
        dict set card [dict get {w width l length m multiplier W width L length M multiplier} $key] $value
    }
    return $card
}

proc review::mos_card {kit name kind pins width length {multiplier 1}} {
    return [leymo::kit::device_card $kit $kind $name $pins $width $length $multiplier]
}

# Edits: replace NAME CARD, drop NAME, add CARD; inside sampling_head or the named subcircuit
proc review::edit {text edits {subckt sampling_head}} {
    set output {}
    set inside 0
    set added {}
    foreach line [split $text \n] {
        set words [string tolower [string trim $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $subckt]} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            foreach edit $edits {
                if {[lindex $edit 0] eq "add"} {
                    lappend output [lindex $edit 1]
                }
            }
            set inside 0
        } elseif {$inside} {
            set name [card_name $line]
            set kept 1
            foreach edit $edits {
                lassign $edit action target card
                if {$action in {replace drop} && $name ne "" && [string equal -nocase $name $target]} {
                    set kept 0
                    if {$action eq "replace"} {
                        lappend output $card
                    }
                }
            }
            if {!$kept} {
                continue
            }
        }
        lappend output $line
    }
    return [join $output \n]
}

# Same card with its size scaled
proc review::scaled {kit text name width_factor length_factor} {
    set card [parse_card $kit [find_card $text $name]]
    dict with card {
        return [list replace $name [mos_card $kit $name $kind $pins \
            [format %.3f [expr {$width * $width_factor}]] [format %.3f [expr {$length * $length_factor}]] $multiplier]]
    }
}

# Same card with one pin moved to another net
proc review::repinned {kit text name position net} {
    set card [parse_card $kit [find_card $text $name]]
    dict set card pins [lreplace [dict get $card pins] $position $position $net]
    dict with card {
        return [list replace $name [mos_card $kit $name $kind $pins $width $length $multiplier]]
    }
}

# MOS devices of sampling_head: name and pins
proc review::devices {kit text} {
    set result {}
    set inside 0
    foreach line [split $text \n] {
        set words [string tolower [string trim $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "sampling_head"} {
            set inside 1
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [card_name $line] ne "" && ![catch {parse_card $kit $line} card]} {
            lappend result [card_name $line] [dict get $card pins]
        }
    }
    return $result
}

# Bench parts

proc review::sizing {kit} {
    variable sizings
    if {![info exists sizings($kit)]} {
        set sizings($kit) [leymo::size::run $kit]
    }
    return $sizings($kit)
}

# VBIAS and VCLAMP from the sizing, or 0.75 VDD while the kit tables are incomplete
proc review::bias_levels {kit vdd} {
    if {[catch {sizing $kit} design]} {
        return [list [expr {0.75 * $vdd}] [expr {0.75 * $vdd}] "0.75 VDD"]
    }
    return [list [dict get $design vbias_v] [dict get $design vclamp_v] "bin/leymo size $kit"]
}

proc review::number {value} {
    return [format %.9g $value]
}

proc review::corner {kit name} {
    set limits [leymo::spec::limits $kit]
    set corner [leymo::spec::corner $limits $name]
    dict set corner passives [leymo::kit::corner_passives $kit $corner]
    return $corner
}

proc review::header_lines {title kit corner} {
    set lines [list "* $title" "* generated by tclsh studies/review/run.tcl"]
    lappend lines {*}[leymo::kit::model_lines $kit [dict get $corner process] [dict get $corner passives]]
    lappend lines ".temp [dict get $corner temp]"
    return $lines
}

# SCLK high is track; the last fall leaves the head in share, or a last rise holds it in track
proc review::clock_pwl {vdd cycles ending} {
    variable period
    variable edge
    set points [list 0 0]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set rise [expr {$cycle * $period + $period / 2.0}]
        set fall [expr {($cycle + 1) * $period}]
        lappend points [number $rise] 0 [number [expr {$rise + $edge}]] [number $vdd] \
            [number $fall] [number $vdd] [number [expr {$fall + $edge}]] 0
    }
    if {$ending eq "track"} {
        set rise [expr {$cycles * $period + $period / 2.0}]
        lappend points [number $rise] 0 [number [expr {$rise + $edge}]] [number $vdd]
    }
    return "PWL([join $points])"
}

proc review::head_lines {kit vdd cycles ending levels} {
    variable source_ohm
    variable bias_ohm
    variable clamp_ohm
    variable ibias
    variable load
    lassign [bias_levels $kit $vdd] bias clamp
    set lines [list "Vdd vdd 0 [number $vdd]" "Vbias vbias 0 [number $bias]" "Vclamp vclamp 0 [number $clamp]" \
        "Vclock sclk 0 [clock_pwl $vdd $cycles $ending]"]
    set index 0
    foreach level $levels {
        lappend lines "" "* input [number $level] V" \
            "Vin$index vin_source$index 0 DC [number $level]" \
            "Rsource$index vin_source$index vin$index $source_ohm" \
            "Rbias$index vbias vbias$index $bias_ohm" \
            "Rclamp$index vclamp vclamp$index $clamp_ohm" \
            "Ibias$index vdd ibias$index [number $ibias]" \
            "Cload$index vout$index 0 [number $load]" \
            "Xdut$index vin$index vbias$index vclamp$index ibias$index sclk vout$index vdd 0 sampling_head"
        incr index
    }
    return $lines
}

# Vector of one head net in instance index; VSS is ground and has none
proc review::net_vector {net index} {
    variable head_ports
    set port [lsearch -exact $head_ports [string toupper $net]]
    if {$port >= 0} {
        set top [lindex {vin vbias vclamp ibias sclk vout vdd 0} $port]
        if {$top eq "0"} {
            return ""
        }
        if {$top in {sclk vdd}} {
            return "v($top)"
        }
        return "v($top$index)"
    }
    return "v(xdut$index.[string tolower $net])"
}

proc review::control_lines {data vectors stop step} {
    return [list "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save [join [lsort -unique $vectors]]" "tran [number $step] [number $stop] 0 [number $step]" \
        "wrdata $data [join [lsort -unique $vectors]]" ".endc" ".end"]
}

# Runs, at most jobs_at_once ngspice processes at a time

proc review::submit {folder deck} {
    variable waiting
    lappend waiting [list $folder $deck]
}

proc review::run_all {} {
    variable waiting
    variable running
    variable jobs_at_once
    while {[llength $waiting] || $running} {
        while {$running < $jobs_at_once && [llength $waiting]} {
            set waiting [lassign $waiting job]
            start {*}$job
        }
        vwait ::review::running
    }
}

proc review::start {folder deck} {
    variable running
    foreach line [leymo::kit::spiceinit_lines [file tail [file dirname $folder]]] {
        append init $line\n
    }
    write_text [file join $folder .spiceinit] $init
    set script {cd "$1" && SPICE_USERINIT_DIR="$1" ngspice -b "$2" > "$2.log" 2>&1; echo "status $?"}
    set pipe [open [list |sh -c $script sh $folder $deck] r]
    fconfigure $pipe -blocking 0
    incr running
    fileevent $pipe readable [list ::review::finish $pipe $folder $deck]
}

proc review::finish {pipe folder deck} {
    variable running
    variable failures
    append ::review::output($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    catch {close $pipe}
    set text $::review::output($pipe)
    unset ::review::output($pipe)
    set log [read_text [file join $folder $deck.log]]
    if {![regexp {status 0} $text] || [regexp -nocase {timestep too small|aborted|\nerror} $log]} {
        lappend failures "$folder/$deck"
    }
    incr running -1
}

proc review::columns {path} {
    if {![file readable $path]} {
        error "review: no data file $path"
    }
    set handle [open $path]
    gets $handle header
    set names [string tolower [regexp -all -inline {\S+} $header]]
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set width [llength $names]
    while {[gets $handle line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            close $handle
            error "review: [file tail $path]: unparsed line '$line'"
        }
        foreach name $names value $values {
            dict lappend data $name $value
        }
    }
    close $handle
    if {[llength [dict get $data [lindex $names 0]]] < 2} {
        error "review: [file tail $path] holds no data"
    }
    return $data
}

proc review::column {data vector} {
    if {$vector eq ""} {
        return ""
    }
    set key [string tolower $vector]
    if {![dict exists $data $key]} {
        error "review: vector $vector is missing"
    }
    return [dict get $data $key]
}

# Waveform helpers

proc review::value_at {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0} {
        return [lindex $values 0]
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Times where values cross level, rising or falling
proc review::crossings {times values level direction} {
    set result {}
    set previous_t ""
    foreach t $times v $values {
        if {$previous_t ne ""} {
            set up [expr {$previous_v < $level && $v >= $level}]
            set down [expr {$previous_v > $level && $v <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend result [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# Time constant of the approach of values to final between two fractions of the first distance
proc review::decay_tau {times values start stop final high low} {
    set first [expr {abs([value_at $times $values $start] - $final)}]
    if {$first <= 0} {
        error "review: no distance to settle"
    }
    set sums {0 0 0 0 0}
    foreach t $times v $values {
        if {$t < $start || $t > $stop} {
            continue
        }
        set distance [expr {abs($v - $final) / $first}]
        if {$distance > $high || $distance < $low} {
            continue
        }
        set y [expr {log($distance)}]
        set x [expr {$t - $start}]
        lassign $sums n sx sy sxx sxy
        set sums [list [expr {$n + 1}] [expr {$sx + $x}] [expr {$sy + $y}] [expr {$sxx + $x * $x}] [expr {$sxy + $x * $y}]]
    }
    lassign $sums n sx sy sxx sxy
    if {$n < 3} {
        error "review: too few points for a time constant"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    if {$slope >= 0} {
        error "review: no decay"
    }
    return [expr {-1.0 / $slope}]
}

# Largest terminal-pair voltages of every device from start on
proc review::stress {kit text data index start vdd} {
    variable vin_nets
    set times [column $data time]
    set first [lsearch -sorted -real -bisect $times $start]
    set result {}
    foreach {name pins} [devices $kit $text] {
        lassign $pins drain gate source bulk
        set pairs [list gs $gate $source gd $gate $drain ds $drain $source gb $gate $bulk]
        foreach {pair one two} $pairs {
            set a [column $data [net_vector $one $index]]
            set b [column $data [net_vector $two $index]]
            set largest 0
            for {set k [expr {max(0, $first)}]} {$k < [llength $times]} {incr k} {
                set va [expr {$a eq "" ? 0 : [lindex $a $k]}]
                set vb [expr {$b eq "" ? 0 : [lindex $b $k]}]
                set largest [expr {max($largest, abs($va - $vb))}]
            }
            set tied [expr {[string toupper $one] in $vin_nets || [string toupper $two] in $vin_nets}]
            set limit [expr {$tied ? $vdd + 0.3 : 1.1 * $vdd}]
            dict set result $name $pair [list $largest $limit]
        }
    }
    return $result
}

proc review::stress_vectors {kit text index} {
    set vectors {}
    foreach {name pins} [devices $kit $text] {
        foreach net $pins {
            set vector [net_vector $net $index]
            if {$vector ne ""} {
                lappend vectors $vector
            }
        }
    }
    return $vectors
}

proc review::report {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# Worst device pair over a list of devices: value, limit, device and pair
proc review::worst {stress names} {
    set worst ""
    foreach name $names {
        foreach key [dict keys [dict get $stress $name]] {
            lassign [dict get $stress $name $key] value limit
            set ratio [expr {$value / $limit}]
            if {$worst eq "" || $ratio > [lindex $worst 4]} {
                set worst [list $value $limit $name $key $ratio]
            }
        }
    }
    return $worst
}

# Case 1: S2a leakage against share settling

proc review::case1_variants {} {
    return {base {} wide {wide} long {long} plain {plain} plain_wide {plain wide}}
}

proc review::case1_stage {kit text stage} {
    switch -- $stage {
        wide {
            set edits {}
            foreach name {S2bn S2bp S4n S4p} {
                lappend edits [scaled $kit $text $name 3 1]
            }
            return $edits
        }
        long {
            return [list [scaled $kit $text S2an 0.5 2]]
        }
        plain {
            # plain transmission gates on SHR and SHRB, as first planned
            set edits {}
            foreach name {S2an S5n S2bn S4n} {
                lappend edits [repinned $kit $text $name 1 SHR]
            }
            foreach {name left right} {S2a A N S5 M VCLAMP} {
                set card [parse_card $kit [find_card $text ${name}n]]
                lappend edits [list add [mos_card $kit ${name}p pmos [list $left SHRB $right VDD] \
                    [expr {2 * [dict get $card width]}] [dict get $card length]]]
            }
            return $edits
        }
    }
    error "review: unknown stage '$stage'"
}

# Probes in series with the A pins of S2a and the M pins of S5
proc review::leak_probes {kit text} {
    set edits {}
    foreach {name pins} [devices $kit $text] {
        if {[string match -nocase S2a* $name] && [string equal -nocase [lindex $pins 0] A]} {
            lappend edits [repinned $kit $text $name 0 A_probe]
        }
        if {[string match -nocase S5* $name] && [string equal -nocase [lindex $pins 0] M]} {
            lappend edits [repinned $kit $text $name 0 M_probe]
        }
    }
    lappend edits {add "Vprobe_a A A_probe 0"} {add "Vprobe_m M M_probe 0"}
    return $edits
}

proc review::case1_decks {kit nets} {
    variable build
    variable period
    set vdd [leymo::kit::get $kit vdd]
    set levels [list -0.3 [expr {$vdd + 0.3}]]
    set jobs {}
    dict for {variant stages} [case1_variants] {
        set text [dict get $nets head]
        foreach stage $stages {
            set text [edit $text [case1_stage $kit $text $stage]]
        }
        set cycles 30
        set stop [expr {$cycles * $period + 20e-9}]
        set folder [file join $build $kit case1_share_$variant]
        write_text [file join $folder sampling_head.spice] $text\n
        write_text [file join $folder head_amp.spice] [dict get $nets amp]\n
        set lines [header_lines "case 1, share settling, $variant, ss_cold" $kit [corner $kit ss_cold]]
        lappend lines ".include sampling_head.spice" ".include head_amp.spice" ""
        lappend lines {*}[head_lines $kit $vdd $cycles share $levels]
        set vectors {}
        foreach index {0 1} {
            lappend vectors {*}[stress_vectors $kit $text $index] v(xdut$index.shr) v(xdut$index.a) \
                v(xdut$index.b) v(xdut$index.c)
        }
        lappend lines {*}[control_lines share.txt $vectors $stop 5e-12]
        write_text [file join $folder deck.cir] [join $lines \n]\n
        submit $folder deck.cir
        lappend jobs [list share $variant $folder $text $levels]

        set text [edit $text [leak_probes $kit $text]]
        set cycles 6
        set stop [expr {$cycles * $period + $period / 2.0 + 20e-9}]
        set folder [file join $build $kit case1_leak_$variant]
        write_text [file join $folder sampling_head.spice] $text\n
        write_text [file join $folder head_amp.spice] [dict get $nets amp]\n
        set lines [header_lines "case 1, track leakage, $variant, ff_hot" $kit [corner $kit ff_hot]]
        lappend lines ".include sampling_head.spice" ".include head_amp.spice" ""
        lappend lines {*}[head_lines $kit $vdd $cycles track $levels]
        set vectors {}
        foreach index {0 1} {
            lappend vectors {*}[stress_vectors $kit $text $index] v(vin_source$index) v(xdut$index.a) \
                v(xdut$index.n) i(v.xdut$index.vprobe_a) i(v.xdut$index.vprobe_m)
        }
        lappend lines {*}[control_lines leak.txt $vectors $stop 5e-12]
        write_text [file join $folder deck.cir] [join $lines \n]\n
        submit $folder deck.cir
        lappend jobs [list leak $variant $folder $text $levels]
    }
    return $jobs
}

proc review::case1_measure {kit jobs} {
    variable period
    set vdd [leymo::kit::get $kit vdd]
    set focus {S2an S2ap S2bn S2bp S4n S4p S5n S5p}
    foreach job $jobs {
        lassign $job kind variant folder text levels
        set prefix "case1.$kit.$variant"
        if {$kind eq "share"} {
            set data [columns [file join $folder share.txt]]
            set times [column $data time]
            foreach index {0 1} side {low high} {
                set shr [column $data v(xdut$index.shr)]
                set rises [crossings $times $shr [expr {$vdd / 2}] rise]
                set falls [crossings $times $shr [expr {$vdd / 2}] fall]
                set length [expr {[lindex $falls end] - [lindex $rises end-1]}]
                set start [lindex $rises end]
                set finish [expr {$start + $length}]
                set a [column $data v(xdut$index.a)]
                set b [column $data v(xdut$index.b)]
                set c [column $data v(xdut$index.c)]
                set a0 [value_at $times $a $start]
                set a1 [value_at $times $a $finish]
                set final_a [lindex $a end]
                set final_c [lindex $c end]
                set tau [decay_tau $times $a $start [lindex $times end] $final_a 0.5 0.01]
                set c_drift [expr {[value_at $times $c [lindex $falls end]] - [value_at $times $c [lindex $falls end-1]]}]
                report $prefix.ss_cold.${side}.share_ns [expr {$length * 1e9}]
                report $prefix.ss_cold.${side}.tau_a_ns [expr {$tau * 1e9}]
                report $prefix.ss_cold.${side}.a_moved [expr {($a0 - $a1) / ($a0 - $final_a)}]
                report $prefix.ss_cold.${side}.b_moved [expr {([value_at $times $b $start] - [value_at $times $b $finish]) / ([value_at $times $b $start] - [lindex $b end])}]
                report $prefix.ss_cold.${side}.c_short_mv [expr {([value_at $times $c $finish] - $final_c) * 1e3}]
                report $prefix.ss_cold.${side}.c_last_cycle_mv [expr {$c_drift * 1e3}]
                report $prefix.ss_cold.${side}.v3_v [value_at $times $c $finish]
                set stress [stress $kit $text $data $index [expr {2 * $period}] $vdd]
                lassign [worst $stress [lsearch -all -inline -regexp [dict keys $stress] {^(S2|S4|S5|MS)}]] value limit device pair
                report $prefix.ss_cold.${side}.switch_stress_v $value
                puts "$prefix.ss_cold.${side}.switch_stress_at = $device $pair limit [format %.2f $limit]"
            }
        } else {
            set data [columns [file join $folder leak.txt]]
            foreach index {0 1} side {low high} {
                set current_a [lindex [column $data i(v.xdut$index.vprobe_a)] end]
                set current_m [lindex [column $data i(v.xdut$index.vprobe_m)] end]
                set shift [expr {[lindex [column $data v(vin_source$index)] end] - [lindex [column $data v(xdut$index.a)] end]}]
                report $prefix.ff_hot.${side}.s2a_ua [expr {$current_a * 1e6}]
                report $prefix.ff_hot.${side}.s5_ua [expr {$current_m * 1e6}]
                report $prefix.ff_hot.${side}.shift_a_mv [expr {$shift * 1e3}]
                set stress [stress $kit $text $data $index [expr {2 * $period}] $vdd]
                lassign [worst $stress [lsearch -all -inline -regexp [dict keys $stress] {^(S2|S4|S5|MS)}]] value limit device pair
                report $prefix.ff_hot.${side}.switch_stress_v $value
                puts "$prefix.ff_hot.${side}.switch_stress_at = $device $pair limit [format %.2f $limit]"
            }
        }
    }
}

# Case 2: follower step across the window

proc review::case2_window {kit nets} {
    variable root
    if {[catch {sizing $kit} design]} {
        return ""
    }
    return [list [dict get $design window_low_v] [dict get $design window_high_v] "bin/leymo size $kit"]
}

proc review::case2_window_decks {kit nets} {
    variable build
    variable ibias
    variable load
    set vdd [leymo::kit::get $kit vdd]
    set jobs {}
    foreach name {tt ff_hot ss_cold} {
        set folder [file join $build $kit case2_window_$name]
        write_text [file join $folder head_amp.spice] [dict get $nets amp]\n
        set lines [header_lines "case 2, follower window, $name" $kit [corner $kit $name]]
        lappend lines ".include head_amp.spice" "" "Vdd vdd 0 [number $vdd]" "Vin in 0 DC 0" \
            "Ibias vdd ibias [number $ibias]" "Cload out 0 [number $load]" "Xamp in ibias out vdd 0 head_amp" \
            "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
            "dc vin 0 [number $vdd] [number [expr {$vdd / 360.0}]]" "wrdata window.txt v(out)" ".endc" ".end"
        write_text [file join $folder deck.cir] [join $lines \n]\n
        submit $folder deck.cir
        lappend jobs $folder
    }
    return $jobs
}

proc review::case2_window_measure {kit folders} {
    set vdd [leymo::kit::get $kit vdd]
    set low -1e9
    set high 1e9
    foreach folder $folders {
        set data [columns [file join $folder window.txt]]
        set names [dict keys $data]
        lassign [leymo::characterise::window [dict get $data [lindex $names 0]] [dict get $data [lindex $names 1]] 0.9] peak corner_low corner_high
        set low [expr {max($low, $corner_low)}]
        set high [expr {min($high, $corner_high, $vdd)}]
    }
    return [list $low $high "DC sweep of head_amp at tt, ff_hot and ss_cold"]
}

proc review::case2_decks {kit nets window} {
    variable build
    variable ibias
    variable load
    set vdd [leymo::kit::get $kit vdd]
    lassign $window low high
    set amp [dict get $nets amp]
    set card [parse_card $kit [find_card $amp MS]]
    set single [edit [string map {"head_amp " "head_amp_single "} $amp] \
        [list [list replace MS [mos_card $kit MS nmos [dict get $card pins] [dict get $card width] [dict get $card length] 1]]] \
        head_amp_single]
    set step_time 2e-9
    set stop [expr {$step_time + 600e-9}]
    set jobs {}
    foreach name {tt ss_cold} {
        set folder [file join $build $kit case2_step_$name]
        write_text [file join $folder head_amp.spice] $amp\n$single\n
        set lines [header_lines "case 2, follower step, $name" $kit [corner $kit $name]]
        lappend lines ".include head_amp.spice" "" "Vdd vdd 0 [number $vdd]" \
            "Vstep step 0 PWL(0 [number $high] [number $step_time] [number $high] [number [expr {$step_time + 30e-12}]] [number $low])" \
            "Vfinal final 0 DC [number $low]"
        foreach {label subckt} {ratio head_amp single head_amp_single} {
            foreach {input tag} {step step final final} {
                lappend lines "Ibias_${label}_$tag vdd ibias_${label}_$tag [number $ibias]" \
                    "Cload_${label}_$tag out_${label}_$tag 0 [number $load]" \
                    "Xamp_${label}_$tag $input ibias_${label}_$tag out_${label}_$tag vdd 0 $subckt"
            }
        }
        set vectors {v(out_ratio_step) v(out_ratio_final) v(out_single_step) v(out_single_final)}
        lappend lines "" ".options reltol=1e-5 vntol=1e-8" {*}[control_lines step.txt $vectors $stop 20e-12]
        write_text [file join $folder deck.cir] [join $lines \n]\n
        submit $folder deck.cir
        lappend jobs [list $name $folder $step_time]
    }
    return $jobs
}

proc review::case2_measure {kit jobs window} {
    lassign $window low high source
    set ratio [dict get [parse_card $kit [find_card [dict get [netlists $kit] amp] MS]] multiplier]
    report case2.$kit.window_low_v $low
    report case2.$kit.window_high_v $high
    puts "case2.$kit.window_from = $source"
    foreach job $jobs {
        lassign $job name folder step_time
        set data [columns [file join $folder step.txt]]
        set times [column $data time]
        foreach {label tag} [list ratio "sink$ratio" single sink1] {
            set output [column $data v(out_${label}_step)]
            set final [lindex [column $data v(out_${label}_final)] end]
            set error [expr {[value_at $times $output [expr {$step_time + 64e-9}]] - $final}]
            set settled ""
            foreach t $times v $output {
                if {$t > $step_time && abs($v - $final) > 1e-4} {
                    set settled ""
                } elseif {$t > $step_time && $settled eq ""} {
                    set settled $t
                }
            }
            report case2.$kit.$name.$tag.error_64ns_mv [expr {$error * 1e3}]
            if {$settled eq ""} {
                puts "case2.$kit.$name.$tag.settle_0p1mv_ns = not settled within [format %.0f [expr {([lindex $times end] - $step_time) * 1e9}]] ns"
            } else {
                report case2.$kit.$name.$tag.settle_0p1mv_ns [expr {($settled - $step_time) * 1e9}]
            }
        }
    }
}

# Case 3: bootstrap device voltages

proc review::case3_variants {kit text} {
    set size [parse_card $kit [find_card $text MBD1]]
    set width [dict get $size width]
    set length [dict get $size length]
    set hold [parse_card $kit [find_card $text MBH1]]
    set pmos_width [dict get $hold width]
    set literal [list \
        [list replace MBD1 [mos_card $kit MBD1 nmos {G H Q VSS} $width $length]] \
        [list drop MBD2]]
    set staged [list \
        [list add [mos_card $kit MBS nmos {G H Q VSS} $width $length]] \
        [list replace MBD2 [mos_card $kit MBD2 nmos {X TFB VSS VSS} $width $length]] \
        [list add [mos_card $kit MBX pmos {X TFB VDD VDD} $pmos_width $length]]]
    return [dict create base {} literal $literal staged $staged]
}

proc review::case3_decks {kit nets} {
    variable build
    variable period
    set vdd [leymo::kit::get $kit vdd]
    set levels [list [expr {$vdd + 0.3}] -0.3]
    set jobs {}
    dict for {variant edits} [case3_variants $kit [dict get $nets head]] {
        set text [edit [dict get $nets head] $edits]
        foreach name {ff_hot ss_cold} {
            set cycles 6
            set stop [expr {$cycles * $period + $period / 2.0 + 2e-9}]
            set folder [file join $build $kit case3_${variant}_$name]
            write_text [file join $folder sampling_head.spice] $text\n
            write_text [file join $folder head_amp.spice] [dict get $nets amp]\n
            set lines [header_lines "case 3, bootstrap voltages, $variant, $name" $kit [corner $kit $name]]
            lappend lines ".include sampling_head.spice" ".include head_amp.spice" ""
            lappend lines {*}[head_lines $kit $vdd $cycles track $levels]
            set vectors {}
            foreach index {0 1} {
                lappend vectors {*}[stress_vectors $kit $text $index] v(xdut$index.trk)
            }
            lappend lines {*}[control_lines boot.txt $vectors $stop 2e-12]
            write_text [file join $folder deck.cir] [join $lines \n]\n
            submit $folder deck.cir
            lappend jobs [list $variant $name $folder $text $levels]
        }
    }
    return $jobs
}

proc review::case3_measure {kit jobs} {
    variable period
    set vdd [leymo::kit::get $kit vdd]
    set names {S1a S1b MBP MBQ MBI MBT MBH1 MBH2 MBHP MBD1 MBD2 MBS MBX MSP MSQ MSI MST MSH1 MSH2 MSHP MSD1 MSD2}
    foreach job $jobs {
        lassign $job variant corner folder text levels
        set data [columns [file join $folder boot.txt]]
        set times [column $data time]
        foreach index {0 1} level $levels {
            set tag [expr {$level > 0 ? "high" : "low"}]
            set prefix "case3.$kit.$variant.$corner.$tag"
            set stress [stress $kit $text $data $index [expr {2 * $period}] $vdd]
            set over {}
            foreach name $names {
                if {![dict exists $stress $name]} {
                    continue
                }
                set row {}
                foreach pair {gs gd ds gb} {
                    lassign [dict get $stress $name $pair] value limit
                    lappend row [format "%s %.2f" $pair $value]
                    if {$value > $limit + 1e-3} {
                        lappend over [format "%s.%s %.2f>%.2f" $name $pair $value $limit]
                    }
                }
                puts "$prefix.$name = [join $row {, }]"
            }
            set gate [column $data [net_vector G $index]]
            set input [column $data [net_vector VIN $index]]
            set held [expr {[lindex $times end] - 0.2e-9}]
            report $prefix.boost_v [expr {[value_at $times $gate $held] - [value_at $times $input $held]}]
            set track [column $data v(xdut$index.trk)]
            set falls [crossings $times $track [expr {$vdd / 2}] fall]
            set gate_hold -1e9
            foreach fall [lrange $falls 1 end] {
                set gate_hold [expr {max($gate_hold, [value_at $times $gate [expr {$fall + 0.3e-9}]] - [value_at $times $input [expr {$fall + 0.3e-9}]])}]
            }
            report $prefix.gate_minus_vin_hold_v $gate_hold
            puts "$prefix.over_limit = [expr {[llength $over] ? [join $over {; }] : {none}}]"
        }
    }
}

# Main

proc review::main {arguments} {
    variable failures
    set cases {}
    set kits {}
    foreach word $arguments {
        if {$word in {case1 case2 case3}} {
            lappend cases $word
        } elseif {$word in [leymo::kit::names]} {
            lappend kits $word
        } else {
            error "review: unknown argument '$word'"
        }
    }
    if {![llength $cases]} {
        set cases {case1 case2 case3}
    }
    if {![llength $kits]} {
        set kits {sky130}
    }

    set plans {}
    foreach kit $kits {
        set nets [netlists $kit]
        puts "netlist.$kit = [dict get $nets source]"
        lassign [bias_levels $kit [leymo::kit::get $kit vdd]] bias clamp source
        puts "vbias.$kit = [format %.4g $bias] V from $source"
        if {"case1" in $cases} {
            lappend plans case1 $kit [case1_decks $kit $nets]
        }
        if {"case3" in $cases} {
            lappend plans case3 $kit [case3_decks $kit $nets]
        }
        if {"case2" in $cases} {
            set window [case2_window $kit $nets]
            if {$window eq ""} {
                set folders [case2_window_decks $kit $nets]
                run_all
                set window [case2_window_measure $kit $folders]
            }
            lappend plans case2 $kit [list $window [case2_decks $kit $nets $window]]
        }
    }
    run_all
    if {[llength $failures]} {
        error "review: ngspice failed on [join $failures {, }]"
    }
    foreach {name kit jobs} $plans {
        switch -- $name {
            case1 {case1_measure $kit $jobs}
            case2 {case2_measure $kit [lindex $jobs 1] [lindex $jobs 0]}
            case3 {case3_measure $kit $jobs}
        }
    }
}

# the tests source this file for its measures and run nothing
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {review::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
