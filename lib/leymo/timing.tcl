# Clocked timing of the head: bootstrap rise and the phase generator

namespace eval leymo::timing {
    # parts of the rise budget given to the three steps of a bootstrap turning on
    variable start_share 0.15
    variable lift_steps 16
    variable grid_points 13
}

proc leymo::timing::fact {tables name corner} {
    if {![dict exists $tables fact $name $corner]} {
        error "timing: kit table has no fact $name at $corner"
    }
    return [dict get $tables fact $name $corner]
}

proc leymo::timing::lookup {tables name corner x} {
    if {![dict exists $tables table $name $corner]} {
        error "timing: kit table has no table $name at $corner"
    }
    return [leymo::characterise::lookup $tables $name $corner $x]
}

# Capacitance of the bootstrap nodes, fF. Widths are those of the devices of netlist::bootstrap;
# gate_um is the gate width that the boosted gate drives. Gates whose channel sits at the reference,
# or at a rail and turns off as the gate rises (the switches, MBI, MBH1, MBP), are kept apart
# (channel) from what the gate sees to ground through junctions and wires (gate): only the latter is
# lifted with the reference. The junctions of MBT sit in the well on P and move with it.
proc leymo::timing::bootstrap_loads {tables corner widths gate_um routing cj_n cj_p capacitor} {
    set cgate [fact $tables cgate_ff_um $corner]
    set well [dict get $routing well]
    set fixed [expr {$cj_p * ([dict get $widths charge_p] + [dict get $widths release]) + [dict get $routing top]}]
    dict with widths {}
    return [dict create \
        gate [expr {$cj_n * $pull + [dict get $routing gate]}] \
        channel [expr {$cgate * ($gate_um + $input + $hold + $charge_p)}] \
        top [expr {$fixed + $well * $capacitor}] top_fixed $fixed well $well \
        bottom [expr {$cj_n * ($input + $bottom + $hold + $start) + [dict get $routing bottom]}] \
        hold [expr {$cgate * $top + $cj_n * ($hold + $start) + $cj_p * $release + [dict get $routing hold]}]]
}

# Gate minus reference once the bottom plate has reached the reference, by charge sharing. The
# capacitance to ground is lifted by the reference; the channel side holds no charge in hold.
proc leymo::timing::boost_level {vdd reference capacitor loads} {
    set level [precharged $vdd $loads]
    set ground [expr {[dict get $loads top] + [dict get $loads gate]}]
    set total [expr {$capacitor + $ground + [dict get $loads channel]}]
    return [expr {($level * ($capacitor + [dict get $loads top]) - $reference * $ground) / $total}]
}

# Voltage on the capacitor at the end of the precharge: VDD unless the loads carry a lower level
proc leymo::timing::precharged {vdd loads} {
    if {[dict exists $loads level]} {
        return [dict get $loads level]
    }
    return $vdd
}

# Level that the precharge reaches from cycle to cycle: each turn-off leaves the capacitor at about
# the boost that it held, and the precharge closes the rest with its time constant within the window
proc leymo::timing::precharge_level {vdd reference capacitor loads tau_ps window_ps} {
    set remain [expr {exp(-$window_ps / $tau_ps)}]
    set level $vdd
    for {set pass 0} {$pass < 20} {incr pass} {
        dict set loads level $level
        set after [expr {[boost_level $vdd $reference $capacitor $loads] \
            + $reference * [dict get $loads top] / ($capacitor + [dict get $loads top])}]
        set level [expr {$vdd - ($vdd - min($vdd, $after)) * $remain}]
    }
    return $level
}

# Least capacitor that holds the gate drive at the given fraction of VDD with the reference at its top
# The capacitor's own well loads the top plate in proportion to the capacitor, which the closed form
# takes out of the capacitor's share; a well too heavy for any capacitor gives Inf.
proc leymo::timing::capacitor_for {vdd reference fraction loads} {
    set level [precharged $vdd $loads]
    set top [dict get $loads top_fixed]
    set ground [expr {$top + [dict get $loads gate]}]
    set need [expr {$reference * $ground + $fraction * $vdd * ($ground + [dict get $loads channel]) - $level * $top}]
    set share [expr {$level - $fraction * $vdd - [dict get $loads well] * ($reference + $fraction * $vdd - $level)}]
    if {$share <= 0} {
        return Inf
    }
    return [expr {max(0.0, $need / $share)}]
}

# Rise of the boosted gate after its phase edge: the hold node falls through MBH2 while the phase
# net still rises, MBT connects the gate to the top plate as the hold node falls, then MBI lifts the
# whole stack to the reference. MBI's gate lags the stack by the drop across MBT that charging the
# gate costs, so its drive is solved at each step of the lift. Times in ps; edge_ps is the 50% delay
# of the stage that drives the phase net.
proc leymo::timing::gate_rise {tables corner vdd reference drive capacitor widths loads edge_ps} {
    variable lift_steps
    set idsat_n [fact $tables idsat_nmos_ua_um $corner]
    set idsat_p [fact $tables idsat_pmos_ua_um $corner]
    set start_ps [expr {[dict get $loads hold] * 0.5 * $vdd / ($idsat_n * [dict get $widths start]) * 1e3 + 0.5 * $edge_ps}]
    set gate [expr {[dict get $loads gate] + [dict get $loads channel]}]
    set top_ps [expr {$gate * 0.5 * $vdd / ($idsat_p * [dict get $widths top]) * 1e3 + 0.5 * $start_ps}]

    # the stack lifts until the gate stands drive * VDD above the reference
    set boost [boost_level $vdd $reference $capacitor $loads]
    set result [dict create start_ps $start_ps top_ps $top_ps boost_v $boost lift_ps 0.0 total_ps Inf]
    if {$boost <= $drive * $vdd} {
        dict set result lift_ps Inf
        return $result
    }
    set lifted [expr {[dict get $loads gate] + 0.5 * [dict get $loads channel]}]
    set stack [expr {[dict get $loads bottom] + ([dict get $loads top] + $lifted) \
        * $capacitor / ($capacitor + [dict get $loads top] + $lifted)}]
    set share [expr {$lifted / $stack}]
    set ron_top [expr {[lookup $tables ron_pmos_ohm_um $corner $vdd] / [dict get $widths top]}]
    set table_drive [fact $tables boost_drive_v $corner]
    set vth_table [dict get $tables table vth_nmos_v $corner]
    set vth_top [lindex $vth_table end-1]
    set end [expr {$reference - ($boost - $drive * $vdd)}]

    # the bottom plate starts at VSS; below that the gate already stands high enough
    set lift 0.0
    if {$end > 1e-6} {
        set step [expr {$end / $lift_steps}]
        for {set index 0} {$index < $lift_steps} {incr index} {
            set level [expr {($index + 0.5) * $step}]
            set threshold [lookup $tables vth_nmos_v $corner [expr {min($level, $vth_top)}]]
            set stacked [boost_level $vdd $level $capacitor $loads]
            set saturated [expr {[lookup $tables isat_boost_ua_um $corner $level] * 1e-6 * [dict get $widths input]}]
            set triode [expr {($reference - $level) / [lookup $tables ron_boost_ohm_um $corner $level] \
                * [dict get $widths input]}]
            set current [expr {min($saturated, $triode)}]
            for {set pass 0} {$pass < 8} {incr pass} {
                set overdrive [expr {$stacked - $current * $share * $ron_top - $threshold}]
                if {$overdrive <= 0.01} {
                    set overdrive 0.01
                }
                set scale [expr {pow($overdrive / ($table_drive - $threshold), 1.3)}]
                set current [expr {0.5 * $current + 0.5 * min($saturated * $scale, $triode * $overdrive / ($table_drive - $threshold))}]
            }
            set lift [expr {$lift + $stack * 1e-15 * abs($step) / $current}]
        }
    }
    dict set result lift_ps [expr {$lift * 1e12}]
    dict set result total_ps [expr {$start_ps + $top_ps + $lift * 1e12}]
    return $result
}

# Bootstrap devices and capacitor for a rise budget at the worst corner and reference. MBT and MBI
# are searched on a grid of widths: the least total width that meets the budget, or where none does,
# the least within 5% of the fastest. The rest follow from them: the capacitor holds the gate drive
# at the boost fraction (or is a given multiple of the gate load), MBH2 pulls the hold node down
# within its part of the budget, the pull-down pair beats MBT and MBHP beats MBH1 by the turn-off
# ratio, and the precharge pair recharges the capacitor with the given time constant.
proc leymo::timing::size_bootstrap {tables corner vdd reference drive fraction capacitor_ratio budget_ps \
        gate_um routing wmin grid cj_n cj_p precharge_ps turn_off_ratio edge_ps cost_model widest} {
    variable grid_points
    set step [expr {pow($widest / $wmin, 1.0 / ($grid_points - 1))}]
    set candidates {}
    set fastest Inf
    for {set i 0} {$i < $grid_points} {incr i} {
        for {set j 0} {$j < $grid_points} {incr j} {
            set widths [dict create top [expr {$wmin * pow($step, $i)}] input [expr {$wmin * pow($step, $j)}]]
            set candidate [complete_bootstrap $tables $corner $vdd $reference $drive $fraction $capacitor_ratio \
                $budget_ps $gate_um $routing $wmin $grid $cj_n $cj_p $precharge_ps $turn_off_ratio $edge_ps $widths \
                $cost_model $widest]
            lappend candidates $candidate
            set fastest [expr {min($fastest, [dict get $candidate rise total_ps])}]
        }
    }
    set limit [expr {$fastest <= $budget_ps ? $budget_ps : 1.05 * $fastest}]
    set best ""
    foreach candidate $candidates {
        if {[dict get $candidate rise total_ps] > $limit} {
            continue
        }
        if {$best eq "" || [dict get $candidate cost] < [dict get $best cost]} {
            set best $candidate
        }
    }
    dict set best meets [expr {[dict get $best rise total_ps] <= $budget_ps}]
    return $best
}

proc leymo::timing::complete_bootstrap {tables corner vdd reference drive fraction capacitor_ratio budget_ps \
        gate_um routing wmin grid cj_n cj_p precharge_ps turn_off_ratio edge_ps given cost_model widest} {
    variable start_share
    set idsat_n [fact $tables idsat_nmos_ua_um $corner]
    set idsat_p [fact $tables idsat_pmos_ua_um $corner]
    set ron_n [lookup $tables ron_boost_ohm_um $corner 0]
    set ron_p [lookup $tables ron_pmos_ohm_um $corner $vdd]
    set widths [dict merge [dict create charge_p $wmin bottom $wmin hold $wmin start $wmin release $wmin \
        pull $wmin] $given]
    set top [dict get $given top]
    set capacitor 0.0
    set level $vdd
    for {set pass 0} {$pass < 5} {incr pass} {
        set loads [bootstrap_loads $tables $corner $widths $gate_um $routing $cj_n $cj_p $capacitor]
        dict set loads level $level
        set capacitor [bootstrap_capacitor $vdd $reference $fraction $capacitor_ratio $loads]
        if {$capacitor == Inf} {
            set capacitor 1e5
        }
        set start_budget [expr {max(0.05 * $budget_ps, $start_share * $budget_ps - 0.5 * $edge_ps)}]
        set start [expr {[dict get $loads hold] * 0.5 * $vdd / ($idsat_n * $start_budget * 1e-3)}]

        # MBH2 turns off at the sampling edge with the bottom plate tied to VIN, and its channel and
        # overlap charge kicks the source resistance; the widest MBH2 keeps that kick within its limit
        if {[dict exists $cost_model start_widest]} {
            set start [expr {min($start, [dict get $cost_model start_widest])}]
        }
        set pull [expr {2.0 * $turn_off_ratio * $top * $idsat_p / $idsat_n}]
        # MBHP lifts the hold node at turn-off within half the rise budget, so that MBT lets go of the
        # top plate before the precharge starts
        set release [expr {max($turn_off_ratio * $wmin * $idsat_n / $idsat_p, \
            [dict get $loads hold] * 0.5 * $vdd / ($idsat_p * 0.5 * $budget_ps * 1e-3))}]

        # MBHP starts to lift the hold node while TRK falls, so it kicks VIN as MBH2 does
        if {[dict exists $cost_model start_widest]} {
            set release [expr {min($release, [dict get $cost_model start_widest])}]
        }

        # precharge resistance split about as the square root of the two devices' resistance
        # two precharge PMOS in series where the top plate is guarded
        set series [expr {[dict get $cost_model guard] ? 2.0 : 1.0}]
        set charge_p [expr {$series * $ron_p * 1.5 * $capacitor * 1e-15 / ($precharge_ps * 1e-12)}]
        set bottom [expr {$ron_n * 3.0 * $capacitor * 1e-15 / ($precharge_ps * 1e-12)}]
        foreach name {start pull release charge_p bottom} {
            dict set widths $name [{*}[dict get $cost_model fold] [expr {min($widest, max($wmin, [set $name]))}]]
        }
        foreach name {top input} {
            dict set widths $name [{*}[dict get $cost_model fold] [dict get $given $name]]
        }
        if {$capacitor < 1e5} {
            set tau [expr {($series * $ron_p / [dict get $widths charge_p] + $ron_n / [dict get $widths bottom]) \
                * $capacitor * 1e-3}]
            set level [precharge_level $vdd $reference $capacitor $loads $tau [dict get $cost_model window_ps]]
        }
    }
    set loads [bootstrap_loads $tables $corner $widths $gate_um $routing $cj_n $cj_p $capacitor]
    dict set loads level $level
    set capacitor [bootstrap_capacitor $vdd $reference $fraction $capacitor_ratio $loads]
    if {$capacitor == Inf} {
        set capacitor 1e5
    }
    set loads [bootstrap_loads $tables $corner $widths $gate_um $routing $cj_n $cj_p $capacitor]
    dict set loads level $level
    if {$capacitor_ratio > 0} {
        set drive [expr {min($drive, 0.9 * [boost_level $vdd $reference $capacitor $loads] / $vdd)}]
    }
    set rise [gate_rise $tables $corner $vdd $reference $drive $capacitor $widths $loads $edge_ps]
    # cost: the sizing's area estimate of the devices and the capacitor
    set cost [expr {$capacitor * [dict get $cost_model per_ff]}]
    dict for {name width} $widths {
        set count [expr {$name eq "pull" || ($name eq "charge_p" && [dict get $cost_model guard]) ? 2 : 1}]
        set cost [expr {$cost + $count * ($width + 1.0) * [dict get $cost_model per_um]}]
    }
    return [dict create widths $widths capacitor_ff $capacitor loads $loads rise $rise cost $cost drive $drive]
}

proc leymo::timing::bootstrap_capacitor {vdd reference fraction capacitor_ratio loads} {
    if {$capacitor_ratio > 0} {
        return [expr {$capacitor_ratio * ([dict get $loads gate] + [dict get $loads channel])}]
    }
    return [capacitor_for $vdd $reference $fraction $loads]
}

# Phase generator: inverter PI on SCLK and PD after it (SCLKD, the track side's clock, late by two
# stages so that track and share come out about equally long), NANDs PNT and PNS, drivers PT1, PT2,
# PS1 and PS2. Each stage drives its load with the given stage effort; loads are fF, widths um.
proc leymo::timing::size_phases {tables corner first_n first_p loads effort wmin fold} {
    set cgate [fact $tables cgate_ff_um $corner]
    set ratio [expr {$first_p / $first_n}]
    set nand [expr {(2.0 + $ratio) / (1.0 + $ratio)}]
    set input [dict create]
    foreach name {PI PD PT1 PT2 PS1 PS2 PNT PNS} {
        dict set input $name 0.0
    }
    for {set pass 0} {$pass < 6} {incr pass} {
        set trkb [expr {[dict get $loads TRKB] + [dict get $input PNS]}]
        set shrb [expr {[dict get $loads SHRB] + [dict get $input PNT]}]
        dict set input PT2 [expr {$trkb / $effort}]
        dict set input PS2 [expr {$shrb / $effort}]
        dict set input PT1 [expr {([dict get $loads TRK] + [dict get $input PT2]) / $effort}]
        dict set input PS1 [expr {([dict get $loads SHR] + [dict get $input PS2]) / $effort}]
        dict set input PNT [expr {$nand * ([dict get $loads T0] + [dict get $input PT1]) / $effort}]
        dict set input PNS [expr {$nand * ([dict get $loads S0] + [dict get $input PS1]) / $effort}]
        dict set input PD [expr {([dict get $loads SCLKD] + [dict get $input PNT]) / $effort}]
        dict set input PI [expr {([dict get $loads SCLKB] + [dict get $input PNS] + [dict get $input PD]) / $effort}]
    }
    set sizes [dict create]
    foreach name {PI PD PT1 PT2 PS1 PS2} {
        set unit [expr {max($first_n, [dict get $input $name] / ($cgate * (1.0 + $ratio)))}]
        dict set sizes $name [list [{*}$fold $unit] [{*}$fold [expr {$ratio * $unit}]]]
    }
    foreach name {PNT PNS} {
        set unit [expr {max($first_n / 2.0, [dict get $input $name] / ($cgate * (2.0 + $ratio)))}]
        dict set sizes $name [list [{*}$fold [expr {2.0 * $unit}]] [{*}$fold [expr {$ratio * $unit}]]]
    }
    return $sizes
}

# Input capacitance of each stage and the load it drives, fF
proc leymo::timing::phase_capacitance {tables corner sizes loads cj_n cj_p} {
    set cgate [fact $tables cgate_ff_um $corner]
    set input [dict create]
    set self [dict create]
    dict for {name size} $sizes {
        lassign $size width_n width_p
        dict set input $name [expr {$cgate * ($width_n + $width_p)}]

        # a NAND's output carries one NMOS drain and both PMOS drains
        set drains [expr {[string match PN* $name] ? 2 : 1}]
        dict set self $name [expr {$cj_n * $width_n + $drains * $cj_p * $width_p}]
    }
    set driven [dict create \
        PI [expr {[dict get $loads SCLKB] + [dict get $input PNS] + [dict get $input PD]}] \
        PD [expr {[dict get $loads SCLKD] + [dict get $input PNT]}] \
        PNT [expr {[dict get $loads T0] + [dict get $input PT1]}] \
        PNS [expr {[dict get $loads S0] + [dict get $input PS1]}] \
        PT1 [expr {[dict get $loads TRK] + [dict get $input PT2]}] \
        PT2 [expr {[dict get $loads TRKB] + [dict get $input PNS]}] \
        PS1 [expr {[dict get $loads SHR] + [dict get $input PS2]}] \
        PS2 [expr {[dict get $loads SHRB] + [dict get $input PNT]}]]
    dict for {name value} $driven {
        dict set driven $name [expr {$value + [dict get $self $name]}]
    }
    return $driven
}

# Stage delays, ps, as the mean of the rise and fall of a half swing at saturation current; the
# NAND stacks two NMOS of twice the unit width, so its pull-down is that of one unit
proc leymo::timing::phase_delays {tables corner vdd sizes driven edge_ps} {
    set idsat_n [fact $tables idsat_nmos_ua_um $corner]
    set idsat_p [fact $tables idsat_pmos_ua_um $corner]
    set delays [dict create]
    dict for {name size} $sizes {
        lassign $size width_n width_p
        if {[string match PN* $name]} {
            set width_n [expr {$width_n / 2.0}]
        }
        set charge [expr {[dict get $driven $name] * 0.5 * $vdd}]
        set fall [expr {$charge / ($idsat_n * $width_n)}]
        set rise [expr {$charge / ($idsat_p * $width_p)}]
        dict set delays $name [expr {0.5 * ($fall + $rise) * 1e3}]
    }

    # half the delay of the stage before, for the slope of the edge it hands on
    set slope [dict create PI $edge_ps PD PI PNT PS2 PNS PT2 PT1 PNT PT2 PT1 PS1 PNS PS2 PS1]
    set result [dict create]
    dict for {name before} $slope {
        set previous [expr {[string is double -strict $before] ? $before : [dict get $delays $before]}]
        dict set result $name [expr {[dict get $delays $name] + 0.5 * $previous}]
    }
    return $result
}

# Phase lengths and gaps at the head's TRK and SHR nets from the stage delays
proc leymo::timing::phases {half_period_ps delays} {
    dict with delays {}
    return [dict create \
        track_ps [expr {$half_period_ps + $PI + $PD - ($PI + $PNS + $PS1 + $PS2)}] \
        share_ps [expr {$half_period_ps + $PI - ($PI + $PD + $PNT + $PT1 + $PT2)}] \
        gap_track_share_ps [expr {$PT2 + $PNS + $PS1}] \
        gap_share_track_ps [expr {$PS2 + $PNT + $PT1}]]
}
