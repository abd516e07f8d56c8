# Kit tables against the kits' documented capacitances

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Every figure must lie within 0.7 to 1.4 of its hand estimate, so that a factor of 2 either way
# fails. The estimates use the test devices of the tables: 5 um wide, junctions at zero bias.
proc figure_check {name value estimate} {
    foreach {what number} [list $name $value "$name estimate" $estimate] {
        if {![string is double -strict $number] || $number != $number} {
            error "kit figure $what: '$number' is not a number"
        }
    }
    if {$estimate <= 0} {
        error "kit figure $name: estimate $estimate is not positive"
    }
    set ratio [expr {$value / double($estimate)}]
    if {$ratio < 0.7 || $ratio > 1.4} {
        error [format "kit figure %s: %.4g against a hand estimate of %.4g, ratio %.3f outside 0.7 to 1.4" \
            $name $value $estimate $ratio]
    }
    return ok
}

# Junction of one diffusion per um of width: bottom over the diffusion extent, sidewall along the
# field edge (perimeter less the gate edge), gate-edge sidewall, and the gate overlap, because the
# tables' devices hold the gate at AC ground.
proc junction_estimate {figures extent} {
    set width $leymo::characterise::width
    dict with figures {
        return [expr {$area * $extent + $sidewall * (1.0 + 2.0 * $extent / $width) + $gate_edge + $overlap}]
    }
}

# Gate oxide capacitance in fF/um2 from a thickness in nm
proc oxide_density {thickness} {
    return [expr {3.9 * 8.854e-3 / ($thickness * 1e-3)}]
}

# SKY130, from the nfet_01v8 and pfet_01v8 model cards of the kit's combined ngspice library with
# its typical-corner parameters (cjs, cjsws, cjswgs, cgdo, toxe). The SkyWater SKY130 PDK
# documentation gives no junction or oxide figures for these devices.
set documented(sky130) {
    nmos {area 1.35 sidewall 0.0367 gate_edge 0.2382 overlap 0.2449}
    pmos {area 0.7408 sidewall 0.0989 gate_edge 0.2392 overlap 0.0525}
    nmos_oxide_nm 4.148
    pmos_oxide_nm 4.23
    mim_area 2.0
}
# MIM: SkyWater SKY130 PDK documentation, Device Details, MiM Capacitor (CMIMA, 1.8 to 2.2 fF/um2)

# SG13G2 bottom junctions, MIM and oxide from the SG13G2 Process Specification Rev. 1.2: section
# 2.1 NMOS (CJUNCTIONN), 2.2 PMOS (CJUNCTIONP), 2.12 MIM Capacitor (CMIMA, 1.35 to 1.65 fF/um2) and
# 2.16 Layer Thickness Values (TGOXPW for the NMOS, TGOXNW for the PMOS). The sidewalls and the
# overlap come from the sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp model cards (CJORSTI, CJORGAT,
# LOV over TOXOVO) at mos_tt, because the specification gives no sidewall figure. Its Miller
# capacitance (CMILLERN 0.36, CMILLERP 0.35 fF/um) lies below the cards' overlap of 0.45 and
# 0.44 fF/um. The diffusion extent is the 0.34 um that the sg13_lv_nmos and sg13_lv_pmos
# subcircuits take when none is given.
set documented(sg13g2) {
    nmos {area 0.95 sidewall 0.0253 gate_edge 0.030 overlap 0.453}
    pmos {area 0.85 sidewall 0.0319 gate_edge 0.0275 overlap 0.443}
    nmos_oxide_nm 2.65
    pmos_oxide_nm 2.45
    mim_area 1.5
}
set extent(sky130) [dict get $leymo::characterise::diffusion sky130]
set extent(sg13g2) 0.34

# Hand checks

foreach kit {sky130 sg13g2} {
    test kit-figures-cj-nmos-$kit "$kit NMOS junction per width at zero bias against the documented figures" -body {
        set tables [leymo::characterise::load $kit]
        figure_check cj_nmos_ff_um [leymo::characterise::lookup $tables cj_nmos_ff_um tt 0] \
            [junction_estimate [dict get $documented($kit) nmos] $extent($kit)]
    } -result ok

    # The PMOS bulk is at VDD, so its junction has no bias with the diffusion at VDD.
    test kit-figures-cj-pmos-$kit "$kit PMOS junction per width at zero bias against the documented figures" -body {
        set tables [leymo::characterise::load $kit]
        set vdd [dict get [leymo::spec::design $kit] vdd]
        figure_check cj_pmos_ff_um [leymo::characterise::lookup $tables cj_pmos_ff_um tt $vdd] \
            [junction_estimate [dict get $documented($kit) pmos] $extent($kit)]
    } -result ok

    test kit-figures-mim-$kit "$kit MIM area density against the documented figure" -body {
        set tables [leymo::characterise::load $kit]
        figure_check mim_area_ff_um2 [dict get $tables fact mim_area_ff_um2 tt] [dict get $documented($kit) mim_area]
    } -result ok

    test kit-figures-moscap-$kit "$kit NMOS capacitor density against the documented gate oxide" -body {
        set tables [leymo::characterise::load $kit]
        figure_check moscap_ff_um2 [dict get $tables fact moscap_ff_um2 tt] \
            [oxide_density [dict get $documented($kit) nmos_oxide_nm]]
    } -result ok

    test kit-figures-pmoscap-$kit "$kit PMOS capacitor density against the documented gate oxide" -body {
        set tables [leymo::characterise::load $kit]
        figure_check pmoscap_ff_um2 [dict get $tables fact pmoscap_ff_um2 tt] \
            [oxide_density [dict get $documented($kit) pmos_oxide_nm]]
    } -result ok
}

# The check itself

test kit-figures-check-high-inside "a ratio just inside 1.4 passes" -body {
    figure_check cj 1.39 1.0
} -result ok

test kit-figures-check-high-past "a ratio just past 1.4 fails" -body {
    figure_check cj 1.41 1.0
} -returnCodes error -result "kit figure cj: 1.41 against a hand estimate of 1, ratio 1.410 outside 0.7 to 1.4"

test kit-figures-check-low-inside "a ratio just inside 0.7 passes" -body {
    figure_check cj 0.71 1.0
} -result ok

test kit-figures-check-low-past "a ratio just past 0.7 fails" -body {
    figure_check cj 0.69 1.0
} -returnCodes error -result "kit figure cj: 0.69 against a hand estimate of 1, ratio 0.690 outside 0.7 to 1.4"

test kit-figures-check-garbled "a figure run into a unit fails" -body {
    figure_check cj 0.9fF 1.0
} -returnCodes error -result "kit figure cj: '0.9fF' is not a number"

test kit-figures-check-estimate "an estimate of zero fails" -body {
    figure_check cj 0.9 0
} -returnCodes error -result "kit figure cj: estimate 0 is not positive"

test kit-figures-missing-table "a kit table without the junction table fails the hand check" -body {
    set tables [dict create fact {} table [dict create cj_pmos_ff_um [dict create tt {0 1 1 1}]]]
    figure_check cj_nmos_ff_um [leymo::characterise::lookup $tables cj_nmos_ff_um tt 0] 1.0
} -returnCodes error -result "characterise: no table cj_nmos_ff_um at corner tt"

test kit-figures-oxide-hand "a 4 nm oxide gives 8.63 fF/um2" -body {
    format %.2f [oxide_density 4.0]
} -result 8.63

cleanupTests
