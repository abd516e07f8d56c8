# Specification reader and limits
source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [test_scratch spec]
proc spec_copy {name edit} {
    set handle [open [file join $::test_root specs head.tcl]]
    set text [read $handle]
    close $handle
    set text [{*}$edit $text]
    return [write_text [file join $::folder $name.tcl] $text]
}
proc replace {from to text} {
    return [string map [list $from $to] $text]
}

# Drops the first line of a field in the SKY130 block, whatever its value
proc drop_field {field text} {
    set start [string first "kit sky130" $text]
    regexp -indices -start $start -line "^\\s*$field\\s+\\S+\n" $text where
    return [string replace $text [lindex $where 0] [lindex $where 1]]
}

test spec-reads-both {the committed specification reads for both kits} -body {
    list [dict get [leymo::spec::design sky130] vdd] [dict get [leymo::spec::design sg13g2] vdd]
} -result {1.8 1.2}

test spec-nokit {an unknown kit fails} -body {
    leymo::spec::design nokit
} -returnCodes error -result {spec: unknown kit 'nokit'}

test spec-missing-file {a missing specification file fails} -body {
    leymo::spec::design sky130 [file join $folder absent.tcl]
} -returnCodes error -match glob -result {spec: cannot read *}

test spec-negative-capacitance {a negative capacitance target names its field} -body {
    leymo::spec::design sky130 [spec_copy negative {replace "routing_a_ff       41" "routing_a_ff       -4"}]
} -returnCodes error -result {spec: sky130: field 'routing_a_ff' must not be negative (-4)}

test spec-zero-load {a zero load names its field} -body {
    leymo::spec::design sky130 [spec_copy zero {replace "load_pf            1" "load_pf            0"}]
} -returnCodes error -result {spec: sky130: field 'load_pf' must be above zero (0)}

test spec-missing-field {a missing field is named} -body {
    leymo::spec::design sky130 [spec_copy missing {replace "dwell_cycles       32" ""}]
} -returnCodes error -result {spec: sky130: missing field 'dwell_cycles'}

test spec-unknown-field {an unknown field is named} -body {
    leymo::spec::design sky130 [spec_copy unknown {replace "dwell_cycles       32" "dwell_cycles 32 dwel_cycles 32"}]
} -returnCodes error -result {spec: sky130: unknown field 'dwel_cycles'}

test spec-not-a-number {a field that is not a number is named} -body {
    leymo::spec::design sky130 [spec_copy garbled {replace "clock_mhz          500" "clock_mhz          fast"}]
} -returnCodes error -result {spec: sky130: field 'clock_mhz' is not a number ('fast')}

test spec-garbled-script {a file that is not a specification script fails} -body {
    leymo::spec::design sky130 [spec_copy script {replace "common \{" "common \{\{"}]
} -returnCodes error -match glob -result {spec: *}

test spec-settling-a {a settling coefficient at its maximum fails} -body {
    leymo::spec::design sky130 [spec_copy settling {replace "settling_a         0.6" "settling_a         0.8"}]
} -returnCodes error -result {spec: sky130: field 'settling_a' must lie below settling_a_max}

test spec-drive-at-boost {a gate drive fraction at the kit's boost fraction fails, just below it reads} -body {
    # the SKY130 block sets its own boost fraction, 0.85, over the common 0.82
    set below [leymo::spec::design sky130 [spec_copy drive_below {replace "gate_drive_fraction 0.8" "gate_drive_fraction 0.849"}]]
    list [dict get $below gate_drive_fraction] \
        [catch {leymo::spec::design sky130 [spec_copy drive_at {replace "gate_drive_fraction 0.8" "gate_drive_fraction 0.85"}]} message] $message
} -result {0.849 1 {spec: sky130: field 'gate_drive_fraction' must lie below boost_fraction}}

test spec-margin-past-one {a rise margin just past 1 fails as a fraction} -body {
    leymo::spec::design sky130 [spec_copy margin {replace "rise_margin        0.8" "rise_margin        1.01"}]
} -returnCodes error -result {spec: sky130: field 'rise_margin' is a fraction and must not exceed 1}

# Sets the first line of a field in the SKY130 block to a value, whatever its value was
proc set_field {field value text} {
    set start [string first "kit sky130" $text]
    regexp -indices -start $start -line "^\\s*$field\\s+\\S+\n" $text where
    return [string replace $text [lindex $where 0] [lindex $where 1] "    $field $value\n"]
}

test spec-measured-zero {measured phases may be zero until measured, never negative} -body {
    set zero [leymo::spec::design sky130 [spec_copy measured-zero {set_field measured_gap_ps 0}]]
    list [dict get $zero measured_gap_ps] \
        [catch {leymo::spec::design sky130 [spec_copy measured {set_field measured_gap_ps -1}]} message] $message
} -result {0 1 {spec: sky130: field 'measured_gap_ps' must not be negative (-1)}}

test spec-missing-well {a kit block without the well of its bootstrap capacitors names the field} -body {
    leymo::spec::design sky130 [spec_copy well {replace "    well_ff_per_ff     0.028\n" ""}]
} -returnCodes error -result {spec: sky130: missing field 'well_ff_per_ff'}

test spec-missing-sclkd {a kit block without the wiring of SCLKD names the field} -body {
    leymo::spec::design sky130 [spec_copy sclkd {drop_field routing_sclkd_ff}]
} -returnCodes error -result {spec: sky130: missing field 'routing_sclkd_ff'}

test spec-zero-kick {a kick limit of zero fails, a small one reads} -body {
    set small [leymo::spec::design sky130 [spec_copy kick_small {replace "kick_mv            0.85" "kick_mv            0.01"}]]
    list [dict get $small kick_mv] \
        [catch {leymo::spec::design sky130 [spec_copy kick_zero {replace "kick_mv            0.85" "kick_mv            0"}]} message] $message
} -result {0.01 1 {spec: sky130: field 'kick_mv' must be above zero (0)}}

test spec-wrong-vdd {a supply that is not the kit's fails} -body {
    leymo::spec::design sky130 [spec_copy supply {replace "vdd                1.8" "vdd                1.2"}]
} -returnCodes error -match glob -result {spec: sky130: field 'vdd' is 1.2*}

test spec-limits-sky130 {the locked table of SKY130 is read} -body {
    set limits [leymo::spec::limits sky130]
    list [dict get $limits span_low] [dict get $limits span_high] [dict get $limits bandwidth] \
        [dict get $limits noise] [dict get $limits area] [llength [dict get $limits corners]]
} -result {-0.3 2.1 1.0 0.5 4000 3}

test spec-limits-sg13g2 {the locked table of SG13G2 is read} -body {
    set limits [leymo::spec::limits sg13g2]
    list [dict get $limits span_high] [dict get $limits bandwidth] [dict get $limits area]
} -result {1.5 2.0 2500}

test spec-limits-missing-row {a limits file without the bandwidth row fails} -body {
    set handle [open [file join $::test_root signoff head_sky130.limits.toml]]
    set text [read $handle]
    close $handle
    set text [string map {{name = "bandwidth"} {name = "width"}} $text]
    leymo::spec::limits sky130 [write_text [file join $folder norow.toml] $text]
} -returnCodes error -match glob -result {*row 'bandwidth' has no numeric min}

test spec-limits-wrong-kit {a limits file of the other kit fails} -body {
    leymo::spec::limits sky130 [file join $::test_root signoff head_sg13g2.limits.toml]
} -returnCodes error -match glob -result {*kit is not 'sky130'}

test toml-garbled {an unparsed TOML line fails with its number} -body {
    leymo::toml::parse "kind = \"analog\"\nthis is not toml\n"
} -returnCodes error -result {toml: text line 2: cannot parse 'this is not toml'}

test toml-values {strings, numbers, arrays, inline tables and arrays of tables} -body {
    set table [leymo::toml::parse "a = \"x # y\" # note\nb = -0.3\nc = \[\"tt\", \"ss\"\]\nd = {temp = 125}\n\[\[spec\]\]\nname = \"n\"\n\[\[spec\]\]\nname = \"m\"\n"]
    list [dict get $table a] [dict get $table b] [dict get $table c] [dict get $table d temp] [llength [dict get $table spec]] [dict get [lindex [dict get $table spec] 1] name]
} -result {{x # y} -0.3 {tt ss} 125 2 m}

test toml-unbalanced {an unbalanced array fails} -body {
    leymo::toml::parse "c = \[\"tt\", \"ss\"\n"
} -returnCodes error -match glob -result {toml: *}

cleanupTests
