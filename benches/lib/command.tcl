# Command testbenches of the primitives, run by signoff at each corner and sample

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib files.tcl]

namespace eval command {}

# Figures of an ngspice log, in the order of names
proc command::read_log {text names} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && $name in $names} {
            if {[dict exists $values $name]} {
                error "$name is printed twice"
            }
            if {![string is double -strict $value]} {
                error "$name = $value is not a number"
            }
            dict set values $name $value
        }
    }
    set lines {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ngspice printed no $name"
        }
        lappend lines "$name = [dict get $values $name]"
    }
    return $lines
}

# The bench NAME: its cells from signoff's netlist, its deck in the run folder, and its figures.
# The namespace NAME holds cells, deck and figures.
proc command::main {name} {
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($variable)]} {
            error "$variable is not set; signoff sets it for a command bench"
        }
    }
    # the header is read here only so that a missing one stops the bench by name
    files::read $::env(SIGNOFF_HEADER)
    set cells [${name}::cells $::env(SIGNOFF_NETLIST)]

    set deck [file join $::env(SIGNOFF_DIR) $name.sp]
    set log [file join $::env(SIGNOFF_DIR) $name.log]
    files::write $deck [${name}::deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $cells]
    if {[catch {exec ngspice -b $deck > $log 2>@1}]} {
        error "ngspice failed on $deck, see $log"
    }
    foreach line [read_log [files::read $log] [${name}::figures $cells]] {
        puts $line
    }
}

# the bench as a script, exiting 1 with its name on any error
proc command::script {name} {
    if {[catch {main $name} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}
