#!/usr/bin/env tclsh
# Unit tests of the project's own code; the last line is "N passed, N failed"

package require tcltest 2.5

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
tcltest::configure -verbose {body error}

namespace eval harness {
    variable failed {}
}

# A tcltest test whose name is kept when it fails, so that listed misses can be told apart
proc named_test {name description args} {
    set before $tcltest::numTests(Failed)
    uplevel 1 [list tcltest::test $name $description {*}$args]
    if {$tcltest::numTests(Failed) > $before} {
        lappend harness::failed $name
    }
}

# Rows "tests:NAME reason" of signoff/pending: cases known to fail
proc harness::listed {} {
    set listed {}
    set channel [open signoff/pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests:(\S+)\s} "$line " -> name]} {
            lappend listed $name
        }
    }
    close $channel
    return $listed
}

set files [lsort [glob -nocomplain tests/*.test]]
if {[llength $files] == 0} {
    puts "no test files in tests/"
    puts "0 passed, 1 failed"
    exit 1
}
foreach file $files {
    source $file
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
set status 0
set listed [harness::listed]
foreach name $harness::failed {
    if {$name in $listed} {
        puts "listed miss: $name"
    } else {
        puts "FAILED: $name"
        set status 1
    }
}
foreach name $listed {
    if {$name ni $harness::failed} {
        puts "tests:$name is listed in signoff/pending but did not fail; remove the row"
        set status 1
    }
}
if {$skipped > 0} {
    puts "$skipped tests were skipped: [array get tcltest::skippedBecause]"
    set status 1
}
puts "$passed passed, $failed failed"
exit $status
