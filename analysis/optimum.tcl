# Grid search for the least of a function of several axes, each range extended by a step at a time
# while the least lies on its edge and a bound allows it

namespace eval optimum {
    # rounds of extension before the search gives up
    variable most_rounds 40
}

proc optimum::number {value what} {
    if {![string is double -strict $value]} {
        error "$what '$value' is not a number"
    }
    return $value
}

# the values of an axis, as printed, so that the cache keys and the report agree
proc optimum::value {x} {
    return [format %.6g $x]
}

# points of a grid, the last axis fastest
proc optimum::grid {names ranges} {
    set points [list [dict create]]
    foreach name $names {
        set next {}
        foreach point $points {
            foreach value [dict get $ranges $name] {
                lappend next [dict replace $point $name $value]
            }
        }
        set points $next
    }
    return $points
}

# Axes are a dict of name -> {values step floor ceiling}: the first values, the step by which the
# range is extended, and the bounds that no value may pass ("" for none). The evaluator is a
# command prefix called with a point dict that returns the value to be made least (inf allowed).
# The result holds the point, its value, where each axis stands (inside, floor or ceiling, when
# the least lies on an edge that a bound stops), the final values of each axis and the count of
# points evaluated. Of equal values the first in grid order wins.
proc optimum::search {evaluate axes} {
    variable most_rounds
    if {[dict size $axes] == 0} {
        error "the search has no axes"
    }
    set names [dict keys $axes]
    set ranges [dict create]
    set steps [dict create]
    set bounds [dict create]
    foreach name $names {
        set axis [dict get $axes $name]
        if {[llength $axis] != 4} {
            error "axis $name is '$axis', not values, a step, a floor and a ceiling"
        }
        lassign $axis values step floor ceiling
        if {[llength $values] == 0} {
            error "axis $name has no values"
        }
        number $step "the step of axis $name"
        if {$step <= 0.0} {
            error "the step of axis $name is $step, not above zero"
        }
        foreach bound [list $floor $ceiling] {
            if {$bound ne ""} {
                number $bound "a bound of axis $name"
            }
        }
        set sorted [lsort -real [lmap x $values {number $x "a value of axis $name"}]]
        foreach x $sorted {
            if {($floor ne "" && $x < $floor) || ($ceiling ne "" && $x > $ceiling)} {
                error "axis $name starts at $x, outside its bounds $floor to $ceiling"
            }
        }
        dict set ranges $name [lmap x $sorted {value $x}]
        dict set steps $name $step
        dict set bounds $name [list $floor $ceiling]
    }

    set cache [dict create]
    for {set round 0} {$round <= $most_rounds} {incr round} {
        set best ""
        foreach point [grid $names $ranges] {
            set key [lmap name $names {dict get $point $name}]
            if {![dict exists $cache $key]} {
                set result [{*}$evaluate $point]
                if {[catch {expr {$result == $result}} same] || !$same} {
                    error "the point $point gives '$result', not a number"
                }
                dict set cache $key $result
            }
            set result [dict get $cache $key]
            if {$best eq "" || $result < [lindex $best 1]} {
                set best [list $point $result]
            }
        }
        lassign $best point least
        if {$least == inf} {
            error "every point of the grid gives inf"
        }
        set extended 0
        set places [dict create]
        foreach name $names {
            set values [dict get $ranges $name]
            set x [dict get $point $name]
            set step [dict get $steps $name]
            lassign [dict get $bounds $name] floor ceiling
            set place inside
            if {$x == [lindex $values 0]} {
                set next [expr {$x - $step}]
                if {$floor eq "" || $next >= $floor - 1e-9 * max(1.0, abs($floor))} {
                    dict set ranges $name [linsert $values 0 [value $next]]
                    set extended 1
                } else {
                    set place floor
                }
            }
            set values [dict get $ranges $name]
            if {$x == [lindex $values end]} {
                set next [expr {$x + $step}]
                if {$ceiling eq "" || $next <= $ceiling + 1e-9 * max(1.0, abs($ceiling))} {
                    dict set ranges $name [concat $values [list [value $next]]]
                    set extended 1
                } else {
                    set place ceiling
                }
            }
            dict set places $name $place
        }
        if {!$extended} {
            return [dict create point $point value $least places $places ranges $ranges \
                evaluated [dict size $cache] rounds $round]
        }
    }
    error "the least still lies on an edge of the grid after $most_rounds extensions"
}
