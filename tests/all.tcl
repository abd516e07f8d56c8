# Runs every tcltest suite in its own tclsh and counts the cases.
# A failing case listed as leymo:miss:NAME in signoff/pending is a listed miss;
# a listed case that passes is a failure, since its row must then be removed.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set misses {}
set handle [open [file join $root signoff pending]]
foreach line [split [read $handle] \n] {
    if {[regexp {^leymo:miss:(\S+)} $line -> name] && $name ne "*"} {
        lappend misses $name
    }
}
close $handle

set passed 0
set failed 0
set missed {}
set problems {}
set seen {}
set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name}]
}
# suites run side by side, one for each core that the process may use, and are read in order
set jobs 1
if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 1} {
    set jobs $count
}

proc start_suite {file} {
    set channel [open |[list [info nameofexecutable] $file -verbose pe 2>@1] r]
    fconfigure $channel -blocking 0
    set ::outputs($file) ""
    fileevent $channel readable [list collect_suite $channel $file]
    incr ::running
}

proc collect_suite {channel file} {
    append ::outputs($file) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    incr ::running -1
    set ::finished($file) 1
}

set running 0
set waiting $files
while {[llength $waiting] || $running} {
    while {[llength $waiting] && $running < $jobs} {
        set waiting [lassign $waiting file]
        start_suite $file
    }
    vwait ::running
}

foreach file $files {
    set name [file tail $file]
    puts "== $name"
    set output [string trimright $outputs($file) \n]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr failed
        lappend problems "$name: no tcltest summary (crash or exit)"
        continue
    }
    if {$skip > 0} {
        lappend problems "$name: $skip cases skipped"
        incr failed $skip
    }
    incr passed $pass
    foreach {-> test} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        lappend seen $test
        if {$test in $misses} {
            lappend missed $test
        } else {
            incr failed
            lappend problems "$name: $test failed"
        }
    }
    foreach test $misses {
        if {[regexp -line "^\\+\\+\\+\\+ $test PASSED" $output]} {
            incr failed
            lappend problems "$name: $test is listed as a miss but passed; remove its row"
        }
    }
}

foreach problem $problems {
    puts "problem: $problem"
}
foreach test $missed {
    puts "listed miss: $test"
}
file mkdir [file join $root build tests]
set counts [open [file join $root build tests counts] w]
puts $counts "$passed $failed [llength $missed]"
close $counts
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
