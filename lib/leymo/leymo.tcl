# leymo package loader

namespace eval leymo {
    variable library [file dirname [file normalize [info script]]]
}
namespace eval leymo::spec {
    variable project_root [file dirname [file dirname $::leymo::library]]
}

foreach part {kit toml spec characterise timing size netlist layout fit bench transfer area_check wiring clocked stretch} {
    set path [file join $::leymo::library $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset part path

package provide leymo 0.1
