# made-up kind of two met1 plates, A on the left and B on the right, for tests/kinds.test

namespace eval plate {}

proc plate::defaults {} {
    return {kind plate name "" w "" h 1}
}

proc plate::numbers {} {
    return {w length h length}
}

proc plate::check {params} {
    params::number $params w
    params::number $params h
}

proc plate::checks {params} {
    return {ring}
}

proc plate::ports {params} {
    return {A B}
}

proc plate::devices {params} {
    return [list "C1 A B 1f"]
}

proc plate::draw {params} {
    set w [shapes::nm [dict get $params w]]
    set h [shapes::nm [dict get $params h]]
    foreach {net x} [list A 0 B [expr {2 * $w}]] {
        shapes::rect m1 $x 0 [expr {$x + $w}] $h $net
        shapes::label $net m1 $x 0 [expr {$x + $w}] $h
    }
}
