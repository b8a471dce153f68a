# Guard rings, also drawn around the other kinds

namespace eval ring {
    variable band 500          ;# tap, li and met1 width of a ring
    variable well_band 1000    ;# n-well width of an n ring
    variable corner_clear 100  ;# contact strip ends short of each corner
    variable pn_gap 300        ;# p+ tap to the n ring's well
}

proc ring::numbers {} {
    return {w length h length}
}

proc ring::defaults {} {
    return {kind ring name "" w "" h "" ring p}
}

# Least inside in nm, one contact long
proc ring::least_inside {} {
    variable corner_clear
    return [expr {2 * $corner_clear + [shapes::nm $rules::licon_1]}]
}

proc ring::check {params} {
    params::number $params w
    params::number $params h
    set least [expr {[least_inside] / 1000.0}]
    foreach key {w h} {
        if {[dict get $params $key] < $least - 1e-9} {
            error "$key [dict get $params $key] um is below $least um, the least inside of a contacted ring"
        }
    }
    set type [dict get $params ring]
    if {$type ni {p n pn}} {
        error "ring '$type' is not one of: p n pn"
    }
}

proc ring::checks {params} {
    return {ring}
}

proc ring::ports {params} {
    return [supplies [dict get $params ring]]
}

proc ring::devices {params} {
    return {}
}

# Supply ports of a type
proc ring::supplies {type} {
    set ports {}
    if {$type in {p pn}} { lappend ports VSS }
    if {$type in {n pn}} { lappend ports VDD }
    return $ports
}

proc ring::draw {params} {
    set inside [list 0 0 [shapes::nm [dict get $params w]] [shapes::nm [dict get $params h]]]
    around [dict get $params ring] $inside
    labels [dict get $params ring] $inside
}

# Band of one side, corners in the left and right bands
proc ring::side {box width side} {
    lassign $box x1 y1 x2 y2
    switch $side {
        left   { return [list [expr {$x1 - $width}] [expr {$y1 - $width}] $x1 [expr {$y2 + $width}]] }
        right  { return [list $x2 [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]] }
        bottom { return [list $x1 [expr {$y1 - $width}] $x2 $y1] }
        top    { return [list $x1 $y2 $x2 [expr {$y2 + $width}]] }
    }
}

# Contact strip of one side
proc ring::strip {box width side} {
    variable corner_clear
    lassign $box x1 y1 x2 y2
    set half [expr {[shapes::nm $rules::licon_1] / 2}]
    set middle [expr {$width / 2}]
    switch $side {
        left   { set x [expr {$x1 - $middle}] }
        right  { set x [expr {$x2 + $middle}] }
        bottom { set y [expr {$y1 - $middle}] }
        top    { set y [expr {$y2 + $middle}] }
    }
    if {$side in {left right}} {
        return [list [expr {$x - $half}] [expr {$y1 + $corner_clear}] [expr {$x + $half}] [expr {$y2 - $corner_clear}]]
    }
    return [list [expr {$x1 + $corner_clear}] [expr {$y - $half}] [expr {$x2 - $corner_clear}] [expr {$y + $half}]]
}

# Tap ring with li and met1
proc ring::tap {box tap contact net} {
    variable band
    foreach side {left right bottom top} {
        foreach layer [list $tap li m1] {
            shapes::rect $layer {*}[side $box $band $side] $net
        }
        foreach layer [list $contact mcon] {
            shapes::rect $layer {*}[strip $box $band $side] $net
        }
    }
}

proc ring::grow {box by} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

# Ring around a box, returning its outer box
proc ring::around {type box} {
    variable band
    variable well_band
    variable pn_gap
    lassign $box x1 y1 x2 y2
    set shortest [expr {min($x2 - $x1, $y2 - $y1)}]
    set needed [least_inside]
    if {$shortest < $needed} {
        error "ring inside of [shapes::um $shortest] um is below [shapes::um $needed] um"
    }
    set outer $box
    if {$type in {p pn}} {
        tap $outer psd psc VSS
        set outer [grow $outer $band]
    }
    if {$type in {n pn}} {
        if {$type eq "pn"} {
            set outer [grow $outer $pn_gap]
        }
        foreach side {left right bottom top} {
            shapes::rect nwell {*}[side $outer $well_band $side] VDD
        }
        set inset [expr {($well_band - $band) / 2}]
        tap [grow $outer $inset] nsd nsc VDD
        set outer [grow $outer $well_band]
    }
    return $outer
}

# Supply labels at the lower left inside corner, and with images also at the upper right, where a
# rotation of the cell by 180 degrees takes the first
proc ring::labels {type inner {images 0}} {
    variable band
    variable well_band
    variable pn_gap
    if {$type in {p pn}} {
        label VSS $inner $band $images
        set inner [grow $inner $band]
    }
    if {$type in {n pn}} {
        if {$type eq "pn"} { set inner [grow $inner $pn_gap] }
        label VDD [grow $inner [expr {($well_band - $band) / 2}]] $band $images
    }
}

proc ring::label {net inner band images} {
    lassign $inner x1 y1 x2 y2
    shapes::label $net m1 [expr {$x1 - $band}] $y1 $x1 [expr {$y1 + $route::label}]
    if {$images} {
        shapes::label $net m1 $x2 [expr {$y2 - $route::label}] [expr {$x2 + $band}] $y2
    }
}
