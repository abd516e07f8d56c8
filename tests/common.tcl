# Shared set-up of the tcltest suites

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set test_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $test_root lib]
package require leymo
set env(PDK_ROOT) [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
if {![info exists env(PYTHON_EXE)]} {
    set env(PYTHON_EXE) /opt/eda/bin/python
}

proc test_scratch {name} {
    set folder [file join $::test_root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Runs the leymo command and returns {exit-code output}
proc run_leymo {args} {
    set status [catch {exec tclsh [file join $::test_root bin leymo] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}
