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
