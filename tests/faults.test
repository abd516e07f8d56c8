# Planted faults of the sign-off configurations
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Copy of lib/ with a fault patch applied; returns {status output folder}
proc patched_lib {name} {
    set folder [test_scratch faults/$name]
    file copy [file join $::test_root lib] [file join $folder lib]
    set patch [file join $::test_root tests faults $name.patch]
    set status [catch {exec patch -p1 --batch --forward -d $folder -i $patch 2>@1} output]
    return [list $status $output $folder]
}

# Sizes each kit with the patched package in its own tclsh, against the project's kit tables and
# specification. Prints one dict per kit: the capacitor cards of the netlist, the capacitor
# records of the layout script and the sized figures.
set sizing_script {
    lassign $argv library root
    lappend auto_path $library
    package require leymo
    set ::leymo::spec::project_root $root
    foreach kit {sky130 sg13g2} {
        set design [leymo::size::run $kit]
        set cards [lsearch -all -inline -regexp [split [leymo::netlist::head_text $design] \n] {^XC}]
        set records [regexp -all -inline {name C\w* kind mim pins \{[^\}]*\}} [leymo::layout::script $design]]
        puts [list $kit [dict create cards $cards records $records \
            vbias_v [dict get $design vbias_v] c1_ff [dict get $design c1_ff] c1_units [dict get $design c1_units] \
            gain [dict get $design gain] settling_a [dict get $design settling_a] c2_units [dict get $design c2_units]]]
    }
}

lassign [patched_lib c2_removed] c2_status c2_output c2_folder
set c2_sized {}
if {$c2_status == 0} {
    set script [write_text [file join $c2_folder sizing.tcl] $sizing_script]
    set c2_sized [exec [info nameofexecutable] $script [file join $c2_folder lib] $test_root]
}

test faults-c2-applies {the C2 patch applies to a copy of lib/} -body {
    list $c2_status [regexp -all {patching file} $c2_output]
} -result {0 3}

test faults-c2-netlist {the patched sizing writes no C2 card on either kit, and C1 and C3 stay} -body {
    set result {}
    foreach kit {sky130 sg13g2} {
        set cards [dict get $c2_sized $kit cards]
        lappend result $kit [llength [lsearch -all -regexp $cards {^XC2 }]] \
            [llength [lsearch -all -regexp $cards {^XC1 A VSS }]] [llength [lsearch -all -regexp $cards {^XC3 }]]
    }
    set result
} -result {sky130 0 1 1 sg13g2 0 1 1}

test faults-c2-layout {the patched layout script carries C1 and no C2 record} -body {
    set result {}
    foreach kit {sky130 sg13g2} {
        set records [dict get $c2_sized $kit records]
        lappend result $kit [llength [lsearch -all $records {name C2 *}]] [llength [lsearch -all $records {name C1 *}]]
    }
    set result
} -result {sky130 0 1 sg13g2 0 1}

test faults-c2-sizing {the patched head keeps the C1, VBIAS, gain and settling that the sizing gives with C2} -body {
    set result {}
    foreach kit {sky130 sg13g2} {
        set design [leymo::size::run $kit]
        set patched [dict get $c2_sized $kit]
        set same 1
        foreach key {vbias_v c1_ff c1_units gain settling_a} {
            if {abs([dict get $patched $key] - [dict get $design $key]) > 1e-9} {
                set same 0
            }
        }
        lappend result $kit [expr {[dict get $design c2_units] > 0}] [dict get $patched c2_units] $same
    }
    set result
} -result {sky130 1 0 1 sg13g2 1 0 1}

cleanupTests
