# Sign-off configurations for benches and studies

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval config {}

# line without its comment
proc config::strip {line} {
    set out ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            append out $char
            if {$char eq "\\"} {
                incr i
                append out [string index $line $i]
            } elseif {$char eq "\""} {
                set quoted 0
            }
            continue
        }
        if {$char eq "#"} break
        if {$char eq "\""} { set quoted 1 }
        append out $char
    }
    if {$quoted} {
        error "a string is not closed"
    }
    return [string trim $out]
}

proc config::depth {text} {
    set depth 0
    set quoted 0
    foreach char [split $text ""] {
        if {$quoted} {
            if {$char eq "\""} { set quoted 0 }
            continue
        }
        switch -- $char {
            "\"" { set quoted 1 }
            "[" - "\{" { incr depth }
            "]" - "\}" { incr depth -1 }
        }
    }
    return $depth
}

# leading value and the rest
proc config::value {text} {
    set text [string trimleft $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> body rest]} {
        return [list [string map {\\" \" \\\\ \\} $body] $rest]
    }
    if {[regexp {^(true|false)(.*)$} $text -> word rest]} {
        return [list [expr {$word eq "true"}] $rest]
    }
    if {[regexp {^([-+]?[0-9][0-9_]*(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)(.*)$} $text -> number rest]} {
        return [list [string map {_ ""} [string trimleft $number +]] $rest]
    }
    switch -- [string index $text 0] {
        "\[" { return [sequence [string range $text 1 end] "\]" array] }
        "\{" { return [sequence [string range $text 1 end] "\}" table] }
    }
    error "no value at '$text'"
}

# items of an array or an inline table, up to its closing character
proc config::sequence {text close type} {
    set items {}
    set rest [string trimleft $text]
    while {[string index $rest 0] ne $close} {
        if {$type eq "table"} {
            if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $rest -> key rest]} {
                error "an inline table holds no 'key = value' at '$rest'"
            }
            if {[dict exists $items $key]} {
                error "an inline table gives key '$key' twice"
            }
        }
        lassign [value $rest] item rest
        if {$type eq "table"} {
            dict set items $key $item
        } else {
            lappend items $item
        }
        set rest [string trimleft $rest]
        if {[string index $rest 0] eq ","} {
            set rest [string trimleft [string range $rest 1 end]]
        } elseif {[string index $rest 0] ne $close} {
            error "an $type item is not followed by a comma or '$close'"
        }
    }
    return [list $items [string range $rest 1 end]]
}

# TOML as a dict, [[arrays]] as lists of dicts
proc config::parse {path text {arrays_name ""}} {
    if {$arrays_name ne ""} {
        upvar 1 $arrays_name arrays
    }
    set arrays {}
    set result [dict create]
    set where {}
    set pending ""
    set start 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[catch {strip $line} line]} {
            error "$path:$number: $line"
        }
        if {$pending ne ""} {
            append pending " " $line
            if {[depth $pending] > 0} continue
            set line $pending
            set pending ""
        } else {
            set start $number
        }
        if {$line eq ""} continue

        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $line -> name]} {
            if {[dict exists $result $name] && $name ni $arrays} {
                error "$path:$number: \[\[$name\]\] was given as a key or a table before"
            }
            lappend arrays $name
            dict lappend result $name [dict create]
            set where [list array $name]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $line -> name]} {
            if {[dict exists $result $name]} {
                error "$path:$number: table \[$name\] is given twice"
            }
            dict set result $name [dict create]
            set where [list table $name]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key body]} {
            error "$path:$start: unreadable line '$line'"
        }
        if {[depth $body] > 0} {
            set pending $line
            continue
        }
        if {[catch {value $body} parsed]} {
            error "$path:$start: $parsed"
        }
        lassign $parsed item rest
        if {[string trim $rest] ne ""} {
            error "$path:$start: '[string trim $rest]' after the value of $key"
        }

        lassign $where type name
        switch $type {
            "" { set entry $result }
            table { set entry [dict get $result $name] }
            array { set entry [lindex [dict get $result $name] end] }
        }
        if {[dict exists $entry $key]} {
            error "$path:$start: key '$key' is given twice"
        }
        dict set entry $key $item
        switch $type {
            "" { set result $entry }
            table { dict set result $name $entry }
            array {
                set entries [dict get $result $name]
                lset entries end $entry
                dict set result $name $entries
            }
        }
    }
    if {$pending ne ""} {
        error "$path:$start: a value is never closed"
    }
    return $result
}

# Arrays of the included limits add up, and a key given in both files stops, as in signoff.
proc config::load {path} {
    set own [parse $path [files::read $path] own_arrays]
    if {![dict exists $own include]} {
        return $own
    }
    set limits [dict get $own include]
    set included [parse $limits [files::read $limits] included_arrays]
    dict unset own include
    dict for {key item} $own {
        if {![dict exists $included $key]} {
            dict set included $key $item
        } elseif {$key in $own_arrays && $key in $included_arrays} {
            dict set included $key [concat [dict get $included $key] $item]
        } else {
            error "$path: '$key' is given there and in $limits"
        }
    }
    return $included
}

# entries of an array
proc config::entries {config array} {
    if {![dict exists $config $array]} {
        error "the configuration has no \[\[$array\]\]"
    }
    return [dict get $config $array]
}

# entry by name
proc config::entry {config array name} {
    set found {}
    foreach entry [entries $config $array] {
        if {[dict exists $entry name] && [dict get $entry name] eq $name} {
            lappend found $entry
        }
    }
    if {[llength $found] != 1} {
        error "the configuration has [llength $found] \[\[$array\]\] named '$name', not one"
    }
    return [lindex $found 0]
}

# required key
proc config::get {entry key} {
    if {![dict exists $entry $key]} {
        set name [expr {[dict exists $entry name] ? "'[dict get $entry name]'" : "an entry"}]
        error "$name has no '$key'"
    }
    return [dict get $entry $key]
}

# corner names in order
proc config::corner_names {config} {
    return [lmap corner [entries $config corner] {get $corner name}]
}
