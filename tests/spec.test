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
} -returnCodes error -result "spec: cannot read [file join $folder absent.tcl]"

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
} -returnCodes error -result "spec: [file join $folder script.tcl]: missing close-brace"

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
} -returnCodes error -result {spec: sky130: field 'vdd' is 1.2, the kit's supply is 1.8}

test spec-kit-overrides-common {a kit block may set a field of the common block again} -body {
    list [dict get [leymo::spec::design sky130] boost_fraction] [dict get [leymo::spec::design sg13g2] boost_fraction]
} -result {0.85 0.86}

test spec-duplicate-field {a field given twice in a kit block fails, whichever value comes first} -body {
    set lower [spec_copy twice_lower {replace "    routing_a_ff       41\n" "    routing_a_ff       41\n    routing_a_ff       40\n"}]
    set higher [spec_copy twice_higher {replace "    routing_a_ff       41\n" "    routing_a_ff       41\n    routing_a_ff       42\n"}]
    list [catch {leymo::spec::design sky130 $lower} message] $message [catch {leymo::spec::design sky130 $higher} message] $message
} -result [list 1 "spec: [file join $folder twice_lower.tcl]: duplicated field 'routing_a_ff' in block 'sky130'" \
    1 "spec: [file join $folder twice_higher.tcl]: duplicated field 'routing_a_ff' in block 'sky130'"]

test spec-duplicate-common-field {a field given twice in the common block fails} -body {
    leymo::spec::design sky130 [spec_copy twice_common {replace "    load_pf            1\n" "    load_pf            1\n    load_pf            2\n"}]
} -returnCodes error -result "spec: [file join $folder twice_common.tcl]: duplicated field 'load_pf' in block 'common'"

test spec-duplicate-other-kit {a field given twice in the block of the other kit fails too} -body {
    leymo::spec::design sky130 [spec_copy twice_other {replace "    routing_ohm        170\n" "    routing_ohm        170\n    routing_ohm        180\n"}]
} -returnCodes error -result "spec: [file join $folder twice_other.tcl]: duplicated field 'routing_ohm' in block 'sg13g2'"

test spec-duplicate-block {a second block of a kit or a second common block fails} -body {
    set kit_twice [spec_copy block_kit {apply {{text} {return "$text\nkit sg13g2 \{\n    vdd 1.2\n\}\n"}}}]
    set common_twice [spec_copy block_common {apply {{text} {return "$text\ncommon \{\n    load_pf 1\n\}\n"}}}]
    list [catch {leymo::spec::design sg13g2 $kit_twice} message] $message [catch {leymo::spec::design sky130 $common_twice} message] $message
} -result [list 1 "spec: [file join $folder block_kit.tcl]: duplicated block 'sg13g2'" \
    1 "spec: [file join $folder block_common.tcl]: duplicated block 'common'"]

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
} -returnCodes error -result "spec: [file join $folder norow.toml]: row 'bandwidth' has no numeric min"

test spec-limits-wrong-kit {a limits file of the other kit fails} -body {
    leymo::spec::limits sky130 [file join $::test_root signoff head_sg13g2.limits.toml]
} -returnCodes error -result "spec: [file join $::test_root signoff head_sg13g2.limits.toml]: kit is not 'sky130'"

proc limits_copy {name edit} {
    set handle [open [file join $::test_root signoff head_sky130.limits.toml]]
    set text [read $handle]
    close $handle
    return [write_text [file join $::folder $name.toml] [{*}$edit $text]]
}

# Line number of the first line holding the text
proc line_of {path needle} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [llength [split [string range $text 0 [string first $needle $text]] \n]]
}

test spec-limits-duplicate-row {a second bandwidth row fails, whether its minimum is lower or higher} -body {
    set row "\[\[spec\]\]\nname = \"bandwidth\"\nfigure = \"track.bw_ghz\"\nunit = \"GHz\"\n"
    set lower [limits_copy row_lower [list apply {{row text} {return "$text\n${row}min = 0.9\n"}} $row]]
    set higher [limits_copy row_higher [list apply {{row text} {return "$text\n${row}min = 1.1\n"}} $row]]
    list [catch {leymo::spec::limits sky130 $lower} message] $message [catch {leymo::spec::limits sky130 $higher} message] $message
} -result [list 1 "spec: [file join $folder row_lower.toml]: duplicated row 'bandwidth'" \
    1 "spec: [file join $folder row_higher.toml]: duplicated row 'bandwidth'"]

# the second bound sits on the line after the committed bound of the noise row
set noise_bound [expr {[line_of [file join $test_root signoff head_sky130.limits.toml] "max = 0.5\nunit = \"mV\""] + 1}]

test spec-limits-duplicate-key {a bound given twice in a row fails with its line, whichever value comes first} -body {
    set lower [limits_copy key_lower {replace "max = 0.5\nunit = \"mV\"" "max = 0.5\nmax = 0.4\nunit = \"mV\""}]
    set higher [limits_copy key_higher {replace "max = 0.5\nunit = \"mV\"" "max = 0.5\nmax = 0.6\nunit = \"mV\""}]
    list [catch {leymo::spec::limits sky130 $lower} message] $message [catch {leymo::spec::limits sky130 $higher} message] $message
} -result [list 1 "toml: [file join $folder key_lower.toml] line $noise_bound: duplicated key 'max' in \[\[spec\]\]" \
    1 "toml: [file join $folder key_higher.toml] line $noise_bound: duplicated key 'max' in \[\[spec\]\]"]

test spec-limits-nameless-row {a spec row without a name fails} -body {
    leymo::spec::limits sky130 [limits_copy nameless {replace "name = \"noise\"\n" ""}]
} -returnCodes error -result "spec: [file join $folder nameless.toml]: a spec row has no name"

test spec-limits-duplicate-corner {two corners of one name fail} -body {
    leymo::spec::limits sky130 [limits_copy corner_twice {replace "name = \"ff_hot\"" "name = \"tt\""}]
} -returnCodes error -result "spec: [file join $folder corner_twice.toml]: duplicated corner 'tt'"

test toml-garbled {an unparsed TOML line fails with its number} -body {
    leymo::toml::parse "kind = \"analog\"\nthis is not toml\n"
} -returnCodes error -result {toml: text line 2: cannot parse 'this is not toml'}

test toml-values {strings, numbers, arrays, inline tables and arrays of tables} -body {
    set table [leymo::toml::parse "a = \"x # y\" # note\nb = -0.3\nc = \[\"tt\", \"ss\"\]\nd = {temp = 125}\n\[\[spec\]\]\nname = \"n\"\n\[\[spec\]\]\nname = \"m\"\n"]
    list [dict get $table a] [dict get $table b] [dict get $table c] [dict get $table d temp] [llength [dict get $table spec]] [dict get [lindex [dict get $table spec] 1] name]
} -result {{x # y} -0.3 {tt ss} 125 2 m}

test toml-unbalanced {an array without its closing bracket fails, as does one with an unclosed inner array} -body {
    list [catch {leymo::toml::parse "c = \[\"tt\", \"ss\"\n"} message] $message \
        [catch {leymo::toml::parse "c = \[\[\"tt\"\]\n"} message] $message
} -result {1 {toml: text line 1: bad value '["tt", "ss"'} 1 {toml: text line 1: unbalanced '["tt"'}}

test toml-duplicate-key {a top-level key given twice fails with its line} -body {
    leymo::toml::parse "kind = \"analog\"\nkit = \"sky130\"\nkind = \"digital\"\n"
} -returnCodes error -result {toml: text line 3: duplicated key 'kind'}

test toml-duplicate-table-key {a key given twice in a table fails, whichever value comes first} -body {
    list [catch {leymo::toml::parse "\[library\]\nparasitics = \"rc\"\ncells = 1\nparasitics = \"c\"\n"} message] $message \
        [catch {leymo::toml::parse "\[library\]\nparasitics = \"c\"\nparasitics = \"rc\"\n"} message] $message
} -result {1 {toml: text line 4: duplicated key 'parasitics' in [library]} 1 {toml: text line 3: duplicated key 'parasitics' in [library]}}

test toml-duplicate-array-key {a key given twice in one array-of-tables entry fails, the same key in two entries reads} -body {
    set two [leymo::toml::parse "\[\[spec\]\]\nname = \"a\"\nmax = 1\n\[\[spec\]\]\nname = \"b\"\nmax = 2\n"]
    list [lmap row [dict get $two spec] {dict get $row max}] \
        [catch {leymo::toml::parse "\[\[spec\]\]\nname = \"a\"\nmax = 1\nmax = 2\n"} message] $message
} -result {{1 2} 1 {toml: text line 4: duplicated key 'max' in [[spec]]}}

test toml-duplicate-table {a table header given twice fails} -body {
    leymo::toml::parse "\[library\]\ncells = 1\n\[bench\]\nname = 2\n\[library\]\nlayout = 3\n"
} -returnCodes error -result {toml: text line 5: duplicated table [library]}

test toml-table-over-key {a table or array of tables named as an earlier key or table fails} -body {
    list [catch {leymo::toml::parse "library = 1\n\[library\]\ncells = 1\n"} message] $message \
        [catch {leymo::toml::parse "corner = \[1\]\n\[\[corner\]\]\nname = \"tt\"\n"} message] $message \
        [catch {leymo::toml::parse "\[corner\]\nname = \"tt\"\n\[\[corner\]\]\nname = \"ss\"\n"} message] $message \
        [catch {leymo::toml::parse "\[\[corner\]\]\nname = \"tt\"\n\[corner\]\nname = \"ss\"\n"} message] $message
} -result {1 {toml: text line 2: duplicated key 'library'} 1 {toml: text line 2: duplicated key 'corner'} 1 {toml: text line 3: duplicated key 'corner'} 1 {toml: text line 3: duplicated key 'corner'}}

test toml-duplicate-inline {a key given twice in an inline table fails} -body {
    leymo::toml::parse "d = {temp = 125, vdd = 1.8, temp = 27}\n"
} -returnCodes error -result {toml: text line 1: duplicated key 'temp' in inline table}

test toml-duplicate-file {a duplicated key read from a file names the file} -body {
    set path [write_text [file join $folder twice.toml] "kind = \"analog\"\n\n\[\[corner\]\]\nname = \"tt\"\nname = \"ss\"\n"]
    leymo::toml::read_file $path
} -returnCodes error -result "toml: [file join $folder twice.toml] line 5: duplicated key 'name' in \[\[corner\]\]"

test toml-missing-file {a missing file fails} -body {
    leymo::toml::read_file [file join $folder absent.toml]
} -returnCodes error -result "toml: cannot read [file join $folder absent.toml]"

test toml-committed {every committed configuration and limits file reads} -body {
    set read {}
    foreach path [lsort [glob -directory [file join $::test_root signoff] *.toml]] {
        set table [leymo::toml::read_file $path]
        lappend read [file tail $path] [dict exists $table kit] [dict exists $table include]
    }
    set read
} -result {head_sg13g2.limits.toml 1 0 head_sg13g2.toml 0 1 head_sky130.limits.toml 1 0 head_sky130.toml 0 1 rf_sg13g2.limits.toml 1 0 rf_sky130.limits.toml 1 0}

cleanupTests
