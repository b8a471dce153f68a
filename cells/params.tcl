# Reading and checking a primitive's dict

namespace eval params {
    variable kinds {swpair diffpair mirror mimarray ring}
    variable built {swpair ring}

    # keys of each kind, with their defaults ("" for required)
    variable keys {
        swpair {kind "" name "" device nfet_01v8_lvt w "" l 0.15 fingers "" pattern "" dummies 1 ring p}
        ring   {kind "" name "" w "" h "" ring p}
    }

    # met2 buses over a switch-pair row need two tracks of via1
    variable swpair_wmin 0.8
}

proc params::load {path} {
    if {![file exists $path]} {
        error "no params file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set body {}
    foreach line [split $text \n] {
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

proc params::kit_device {device} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so device '$device' cannot be looked up in the kit"
    }
    set models [glob -nocomplain [file join $::env(PDK_ROOT) $rules::tech libs.ref sky130_fd_pr spice sky130_fd_pr__${device}.*]]
    return [expr {[llength $models] > 0}]
}

# Check a dict against its kind and fill in defaults. stem is the params file's name.
proc params::check {params stem} {
    variable kinds
    variable built
    variable keys

    if {![dict exists $params kind]} {
        error "key 'kind' is missing (one of: $kinds)"
    }
    set kind [dict get $params kind]
    if {$kind ni $kinds} {
        error "kind '$kind' is not one of: $kinds"
    }
    if {$kind ni $built} {
        error "kind '$kind' is not built yet (built: $built)"
    }
    set defaults [dict get $keys $kind]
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

    set name [dict get $full name]
    if {$name ne $stem} {
        error "name '$name' differs from its params file '$stem'"
    }
    if {![string match cuapair_* $name]} {
        error "name '$name' lacks the cuapair_ prefix"
    }

    check_$kind $full
    return $full
}

proc params::check_swpair {params} {
    variable swpair_wmin
    set device [dict get $params device]
    if {![kit_device $device]} {
        error "device '$device' is not a device of the kit (no sky130_fd_pr__$device model under PDK_ROOT)"
    }
    if {![dict exists $rules::devices $device] || [dict get $rules::devices $device type] ne "n"} {
        error "device '$device' cannot be drawn as a switch pair (allowed: nfet_01v8_lvt nfet_01v8)"
    }
    set limits [dict get $rules::devices $device]

    set w [number $params w]
    set l [number $params l]
    if {$w < [dict get $limits wmin] - 1e-9} {
        error "w $w um is below the $device model's least width of [dict get $limits wmin] um"
    }
    if {$w < $swpair_wmin - 1e-9} {
        error "w $w um is below $swpair_wmin um, which a switch pair needs for its D and S buses over each row"
    }
    if {$l < [dict get $limits lmin] - 1e-9} {
        error "l $l um is below the $device model's least length of [dict get $limits lmin] um"
    }

    set fingers [dict get $params fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "fingers '$fingers' is not a positive integer"
    }
    set dummies [dict get $params dummies]
    if {![string is integer -strict $dummies] || $dummies < 1} {
        error "dummies '$dummies' must be an integer of at least 1, so that every row ends in a dummy"
    }

    set pattern [dict get $params pattern]
    if {![regexp {^[AB]+(/[AB]+)*$} $pattern]} {
        error "pattern '$pattern' may hold only the letters A and B, rows split by /"
    }
    set rows [split $pattern /]
    set length [string length [lindex $rows 0]]
    foreach row $rows {
        if {[string length $row] != $length} {
            error "pattern '$pattern' has rows of different lengths"
        }
    }
    if {[llength $rows] > 1 && [llength $rows] % 2} {
        error "pattern '$pattern' has [llength $rows] rows; a 2D common centroid needs an even row count"
    }
    foreach letter {A B} {
        set count [regexp -all $letter $pattern]
        if {$count != $fingers} {
            error "pattern '$pattern' has $count fingers of $letter, but fingers is $fingers"
        }
    }

    set ring [dict get $params ring]
    if {$ring ni {p pn}} {
        error "ring '$ring' leaves the nfet bodies without a p+ tap (allowed: p pn)"
    }
}

proc params::check_ring {params} {
    number $params w
    number $params h
    set least [expr {(2 * $ring::corner_clear + [shapes::nm $rules::licon_1]) / 1000.0}]
    foreach key {w h} {
        if {[dict get $params $key] < $least - 1e-9} {
            error "$key [dict get $params $key] um is below $least um, the least inside of a contacted ring"
        }
    }
    set ring [dict get $params ring]
    if {$ring ni {p n pn}} {
        error "ring '$ring' is not one of: p n pn"
    }
}
