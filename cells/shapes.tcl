# Shape store in integer nm

namespace eval shapes {
    variable rects {}
    variable labels {}
}

proc shapes::reset {} {
    variable rects {}
    variable labels {}
}

# Grid in nm
proc shapes::grid {} {
    return [expr {round($rules::grid * 1000.0)}]
}

proc shapes::nm {um} {
    set value [expr {round($um * 1000.0)}]
    if {$value % [grid] != 0} {
        error "$um um is off the $rules::grid um manufacturing grid"
    }
    return $value
}

proc shapes::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# Rounding to the grid
proc shapes::grid_up {nm} {
    set grid [grid]
    return [expr {int(ceil($nm / double($grid))) * $grid}]
}

proc shapes::grid_down {nm} {
    return [expr {$nm - $nm % [grid]}]
}

proc shapes::rect {layer x1 y1 x2 y2 {net ""}} {
    variable rects
    if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
    if {$y2 < $y1} { lassign [list $y2 $y1] y1 y2 }
    set grid [grid]
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % $grid != 0} {
            error "shape on $layer at ($x1 $y1 $x2 $y2) is off the $grid nm grid"
        }
    }
    if {$x1 == $x2 || $y1 == $y2} {
        error "empty shape on $layer at ($x1 $y1 $x2 $y2)"
    }
    lappend rects [list $layer $x1 $y1 $x2 $y2 $net]
}

proc shapes::label {net layer x1 y1 x2 y2} {
    variable labels
    lappend labels [list $net $layer $x1 $y1 $x2 $y2]
}

proc shapes::bbox {{layers {}}} {
    variable rects
    set box {}
    foreach rect $rects {
        lassign $rect layer x1 y1 x2 y2
        if {[llength $layers] && $layer ni $layers} continue
        if {$box eq ""} {
            set box [list $x1 $y1 $x2 $y2]
        } else {
            lassign $box bx1 by1 bx2 by2
            set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                         [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
        }
    }
    return $box
}

proc shapes::shift {dx dy} {
    variable rects
    variable labels
    set moved {}
    foreach rect $rects {
        lassign $rect layer x1 y1 x2 y2 net
        lappend moved [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                           [expr {$x2 + $dx}] [expr {$y2 + $dy}] $net]
    }
    set rects $moved
    set moved {}
    foreach label $labels {
        lassign $label net layer x1 y1 x2 y2
        lappend moved [list $net $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                           [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    set labels $moved
}
