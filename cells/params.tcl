# Reading and checking dicts

namespace eval params {}

proc params::load {path} {
    if {![file exists $path]} {
        error "no params file $path"
    }
    set body {}
    foreach line [split [files::read $path] \n] {
        if {[string match "#*" [string trim $line]]} continue
        append body $line \n
    }
    if {[catch {llength $body} length] || $length % 2 != 0} {
        error "$path is not a dict of key and value pairs"
    }
    if {$length == 0} {
        error "$path is empty"
    }
    set seen {}
    foreach {key value} $body {
        if {$key in $seen} {
            error "$path: key '$key' is given twice"
        }
        lappend seen $key
    }
    return $body
}

proc params::number {params key} {
    set value [dict get $params $key]
    if {![string is double -strict $value] || $value <= 0} {
        error "$key '$value' is not a positive number"
    }
    set steps [expr {$value / $rules::grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$key $value is off the $rules::grid um manufacturing grid"
    }
    return $value
}

# Tcl's expr reads 010 as octal and takes 0x10 or 2e0 as numbers, so only digits with an
# optional fraction are taken, and each is returned without leading or trailing zeros.
proc params::decimal {key value} {
    if {![regexp {^([0-9]+)(?:\.([0-9]+))?$} $value -> whole fraction]} {
        error "$key '$value' is not a plain decimal number (digits with an optional fraction, such as 7.5)"
    }
    set whole [string trimleft $whole 0]
    set fraction [string trimright $fraction 0]
    if {$whole eq ""} { set whole 0 }
    if {$fraction eq ""} { return $whole }
    return $whole.$fraction
}

proc params::kit_device {device} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so device '$device' cannot be looked up in the kit"
    }
    set models [glob -nocomplain [file join $::env(PDK_ROOT) $rules::tech libs.ref sky130_fd_pr spice sky130_fd_pr__${device}.*]]
    return [expr {[llength $models] > 0}]
}

# Keys, defaults and limits of the kind
proc params::check {params stem} {
    if {![dict exists $params kind]} {
        error "key 'kind' is missing (one of: [generate::kinds])"
    }
    set kind [generate::kind [dict get $params kind]]
    set defaults [::${kind}::defaults]
    foreach key [dict keys $params] {
        if {![dict exists $defaults $key]} {
            error "unknown key '$key' for kind $kind (keys: [dict keys $defaults])"
        }
    }
    set full [dict merge $defaults $params]
    dict for {key value} $full {
        if {$value eq ""} {
            error "key '$key' is missing for kind $kind"
        }
    }

    # numbers in written form
    dict for {key type} [::${kind}::numbers] {
        if {$type ni {length count}} {
            error "cells/$kind.tcl gives key '$key' the number type '$type' (length or count)"
        }
        set value [decimal $key [dict get $full $key]]
        if {$type eq "count" && ![string is digit $value]} {
            error "$key '[dict get $full $key]' is not a whole number"
        }
        dict set full $key $value
    }

    set name [dict get $full name]
    if {$name ne $stem} {
        error "name '$name' differs from its params file '$stem'"
    }
    if {![string match cuapair_* $name]} {
        error "name '$name' lacks the cuapair_ prefix"
    }

    ::${kind}::check $full
    return $full
}

# Exchange and partners of a cell. A bare none is the default and stands for a missing key, so
# a matched cell must name its move, or none with a reason. A common-centroid cell puts each
# device on both sides of any mirror line, where a mirror would join a net to its partner, so
# it takes the rotation.
proc params::exchange {params ports matched} {
    set exchange [dict get $params exchange]
    set partners [dict get $params partners]
    if {[catch {llength $exchange}] || [catch {llength $partners}]} {
        error "exchange '$exchange' or partners '$partners' is not a Tcl list"
    }
    set move [lindex $exchange 0]
    if {$move ni {rotation horizontal vertical none}} {
        error "exchange '$exchange' is not one of: rotation, horizontal, vertical, none with a reason"
    }
    if {!$matched} {
        if {$move ne "none" || $partners ne "none"} {
            error "exchange and partners name the move of matched devices, and this cell holds one device alone"
        }
        return
    }
    if {$exchange eq "none"} {
        error "key 'exchange' is missing: a matched cell names its move (rotation) or none with a reason"
    }
    if {$move eq "none"} {
        return
    }
    if {[llength $exchange] != 1} {
        error "exchange '$exchange' takes no words after the move"
    }
    if {$move ne "rotation"} {
        error "exchange '$move' cannot serve a common-centroid cell, whose devices lie on both sides of any mirror line; use rotation"
    }

    if {$partners eq "none" || [llength $partners] == 0 || [llength $partners] % 2} {
        error "partners '$partners' must list the swapped nets in pairs, such as {GA GB}"
    }
    set seen {}
    foreach {first second} $partners {
        if {$first eq $second} {
            error "partners pairs $first with itself"
        }
        foreach net [list $first $second] {
            if {$net ni $ports} {
                error "partners names $net, which is not a port of the cell (ports: $ports)"
            }
            if {$net in $seen} {
                error "partners names $net twice"
            }
            lappend seen $net
        }
    }
}
