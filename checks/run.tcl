# Runs the layout checks of each named cell on build/checks/NAME.flat, writes build/checks/NAME.txt
# and exits non-zero when any check misses: tclsh checks/run.tcl NAME ...
# Every path is taken from the project root above this script, so it may run from any folder.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach part {flat centroid dummies ring} {
    source [file join $here $part.tcl]
}
source [file join $root cells params.tcl]

# checks that apply to each kind of primitive built so far, and the namespace of each check
set applies {
    swpair {centroid dummies ring}
    ring   {ring}
}
set namespaces {centroid centroid dummies dummies ring closure}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh checks/run.tcl NAME ..."
    exit 2
}
set checks [file join $root build checks]
file mkdir $checks
set failed {}
foreach name $argv {
    set lines {}
    if {[catch {
        set kind [dict get [params::load [file join $root params $name.tcl]] kind]
        if {![dict exists $applies $kind]} {
            error "no layout checks are set for kind '$kind'"
        }
        set layout [flat::read [file join $checks $name.flat]]
        foreach check [dict get $applies $kind] {
            lassign [[dict get $namespaces $check]::check $layout] verdict report
            lappend lines {*}$report
            if {$verdict ne "pass"} { lappend failed "$name:$check" }
        }
    } message]} {
        lappend lines "checks: fail, $message"
        lappend failed "$name:run"
    }
    set channel [open [file join $checks $name.txt] w]
    puts $channel [join $lines \n]
    close $channel
    # the verdicts, and every line of a check that missed
    set missed {}
    foreach entry $failed {
        if {[string match "$name:*" $entry]} { lappend missed [lindex [split $entry :] 1] }
    }
    foreach line $lines {
        set check [lindex [split $line :] 0]
        if {[regexp {^\S+: (pass|fail)} $line] || $check in $missed || "run" in $missed} {
            puts "$name $line"
        }
    }
}
if {[llength $failed]} {
    puts "layout checks failed: [join $failed {, }]"
    exit 1
}
puts "layout checks passed on [llength $argv] cells"
