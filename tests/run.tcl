#!/usr/bin/env tclsh
# Unit tests of the project's own code

package require tcltest 2.5

namespace eval harness {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable failed {}
}
source [file join $harness::root lib files.tcl]
cd $harness::root

# A missing tool would fail every test that runs it, each with its own trace, so we stop at once
foreach tool {magic ngspice make} {
    if {[auto_execok $tool] eq ""} {
        puts "make test needs $tool on PATH, and it is missing"
        exit 2
    }
}

# Scratch folder, removed at the end
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cuapair-tests-[pid]]
file delete -force $scratch
file mkdir $scratch
tcltest::configure -verbose {body error} -tmpdir $scratch

# Tests that remember their failures
proc named_test {name description args} {
    set before $tcltest::numTests(Failed)
    uplevel 1 [list tcltest::test $name $description {*}$args]
    if {$tcltest::numTests(Failed) > $before} {
        lappend harness::failed $name
    }
}

# Listed misses of signoff/pending
proc harness::listed {} {
    set listed {}
    foreach line [split [files::read signoff/pending] \n] {
        if {[regexp {^tests:(\S+)\s} "$line " -> name]} {
            lappend listed $name
        }
    }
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
