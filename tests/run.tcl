#!/usr/bin/env tclsh
# Unit tests of the project's own code; the last line is "N passed, N failed"

package require tcltest 2.5

namespace eval harness {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable failed {}
}
cd $harness::root

# A missing tool would fail every test that runs it, each with its own trace, so stop at once
foreach tool {magic ngspice make} {
    if {[auto_execok $tool] eq ""} {
        puts "make test needs $tool on PATH, and it is missing"
        exit 2
    }
}

# Every test writes under one temporary folder, which the run removes at its end
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cuapair-tests-[pid]]
file delete -force $scratch
file mkdir $scratch
tcltest::configure -verbose {body error} -tmpdir $scratch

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
cd $harness::root
file delete -force $scratch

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
