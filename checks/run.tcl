# Layout checks of the named cells: tclsh checks/run.tcl NAME ...

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root cells generate.tcl]

# every check on disk
foreach path [lsort [glob -directory $here *.tcl]] {
    if {[file rootname [file tail $path]] ni {flat flatten listed run}} {
        source $path
    }
}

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
        set params [params::load [file join $root params $name.tcl]]
        if {![dict exists $params kind]} {
            error "params/$name.tcl has no key 'kind'"
        }
        set kind [generate::kind [dict get $params kind]]
        set applied [::${kind}::checks $params]
        if {[llength $applied] == 0} {
            error "kind '$kind' lists no layout check"
        }
        foreach check $applied {
            if {![dict exists $flat::checks $check]} {
                error "kind '$kind' asks for a layout check '$check', which checks/ does not hold (checks: [dict keys $flat::checks])"
            }
        }
        set layout [flat::read [file join $checks $name.flat]]
        foreach check $applied {
            lassign [[dict get $flat::checks $check]::check $layout] verdict report
            lappend lines {*}$report
            if {$verdict ne "pass"} { lappend failed "$name:$check" }
        }
    } message]} {
        lappend lines "checks: fail, $message"
        lappend failed "$name:run"
    }
    files::write [file join $checks $name.txt] "[join $lines \n]\n"

    # verdicts, and every line of a check that missed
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
