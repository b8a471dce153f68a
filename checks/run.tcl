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

# The balance check reads signoff's extracted netlist rather than the flat layout, and it runs
# on every matched cell (one with the centroid check) whatever its kind lists.
proc matched {params kind} {
    return [expr {"centroid" in [::${kind}::checks $params]}]
}

# The dict's partners, as nets taken two at a time ({TA TB BA BB}) or as a list of pairs
# ({{TA TB} {BA BB}}). A bare none stands for a missing key.
proc partners {params kind name} {
    set full [dict merge [::${kind}::defaults] $params]
    if {![dict exists $full partners] || [dict get $full partners] in {{} none}} {
        error "params/$name.tcl gives no partners (the swapped nets in pairs, such as {GA GB}), which the balance check of a matched cell needs"
    }
    set value [dict get $full partners]
    if {[llength [lindex $value 0]] == 1 && [llength $value] % 2 == 0} {
        return [lmap {a b} $value { list $a $b }]
    }
    return $value
}

proc balance {name params kind} {
    global root
    if {[catch {partners $params $kind $name} pairs]} {
        return [list fail [list "balance: fail, $pairs"]]
    }
    return [balance::check [file join $root build extracted $name.spice] $pairs]
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh checks/run.tcl NAME ... | tclsh checks/run.tcl --matched NAME ..."
    exit 2
}

# matched cells, whose netlists make extracts first
if {[lindex $argv 0] eq "--matched"} {
    foreach name [lrange $argv 1 end] {
        if {![catch {
            set params [params::load [file join $root params $name.tcl]]
            matched $params [generate::kind [dict get $params kind]]
        } yes] && $yes} {
            puts $name
        }
    }
    exit 0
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
        if {[matched $params $kind]} {
            lassign [balance $name $params $kind] verdict report
            lappend lines {*}$report
            if {$verdict ne "pass"} { lappend failed "$name:balance" }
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
