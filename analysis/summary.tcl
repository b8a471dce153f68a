# Figures and statements of the conductance study

source [file join [file dirname [file normalize [info script]]] conductance.tcl]

namespace eval summary {
    # -30 dBm available, 20 mV peak
    variable available_w [expr {0.02 * 0.02 / (8.0 * $conductance::source_ohm)}]
    # agreement with ngspice
    variable agreement_db 1.5
}

proc summary::number {value} {
    if {![string is double -strict $value]} {
        error "'$value' is not a number"
    }
    return $value
}

# Gate swing through a coupling ratio
proc summary::swing {ratio vdd} {
    number $ratio
    number $vdd
    if {$ratio <= 0.0 || $ratio > 1.0} {
        error "coupling ratio $ratio is outside 0 to 1"
    }
    if {$vdd <= 0.0} {
        error "supply $vdd V is not positive"
    }
    return [expr {$ratio * $vdd}]
}

# Least and greatest
proc summary::span {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set low [number [lindex $values 0]]
    set high $low
    foreach value $values {
        number $value
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    return [list $low $high]
}

# range as text
proc summary::range_text {values format} {
    lassign [span $values] low high
    set low [format $format $low]
    set high [format $format $high]
    # not through expr, which would read "10.00" back as the number 10.0
    if {$low eq $high} {
        return $low
    }
    return "$low to $high"
}

# least point, first of equals
proc summary::least {points key} {
    if {[llength $points] == 0} {
        error "no points to choose from"
    }
    set best ""
    foreach point $points {
        if {![dict exists $point $key]} {
            error "a point has no $key"
        }
        set value [number [dict get $point $key]]
        if {$best eq "" || $value < [dict get $best $key]} {
            set best $point
        }
    }
    return $best
}

# place in a search grid
proc summary::edge {value grid} {
    if {[llength $grid] < 2} {
        error "a grid of [llength $grid] values has no inside"
    }
    lassign [span $grid] low high
    number $value
    set found 0
    foreach step $grid {
        if {abs($step - $value) <= 1e-9 * max(1.0, abs($value))} { set found 1 }
    }
    if {!$found} {
        error "$value is not in the grid $grid"
    }
    if {abs($value - $low) <= 1e-9 * max(1.0, abs($low))} { return lowest }
    if {abs($value - $high) <= 1e-9 * max(1.0, abs($high))} { return highest }
    return inside
}

# The step is rounded to 1e-9, so that 0.1 - 0.05 reads 0.05.
proc summary::step {grid} {
    if {[llength $grid] < 2} {
        error "a grid of [llength $grid] values has no step"
    }
    set sorted [lsort -real [lmap value $grid {number $value}]]
    set step [expr {[lindex $sorted 1] - [lindex $sorted 0]}]
    for {set i 2} {$i < [llength $sorted]} {incr i} {
        set next [expr {[lindex $sorted $i] - [lindex $sorted [expr {$i - 1}]]}]
        if {abs($next - $step) > 1e-9 * max(1.0, abs($step))} {
            error "the grid $grid is not uniform"
        }
    }
    return [format %.9g [expr {round($step * 1e9) / 1e9}]]
}

# sentence on an optimum
proc summary::edge_sentence {name value grid {unit ""}} {
    set where [edge $value $grid]
    lassign [span $grid] low high
    switch $where {
        lowest { return "The optimum $name, $value$unit, is the lowest searched, so the search does not show whether a value below it would do better." }
        highest { return "The optimum $name, $value$unit, is the highest searched, so the search does not show whether a value above it would do better." }
        inside { return "The optimum $name, $value$unit, lies inside the range searched ($low$unit to $high$unit)." }
    }
}

# points past a limit
proc summary::beyond {points key limit} {
    number $limit
    set found {}
    foreach point $points {
        if {![dict exists $point $key]} {
            error "a point has no $key"
        }
        if {abs([number [dict get $point $key]]) > $limit} {
            lappend found $point
        }
    }
    return $found
}

# filtered column of points
proc summary::column {points key {filter {}}} {
    set values {}
    foreach point $points {
        set match 1
        dict for {name wanted} $filter {
            if {![dict exists $point $name] || [dict get $point $name] ne $wanted} { set match 0 }
        }
        if {!$match} continue
        if {![dict exists $point $key]} {
            error "a point has no $key"
        }
        lappend values [dict get $point $key]
    }
    return $values
}

# transient times, slowed
proc summary::tran_times {slow} {
    number $slow
    if {$slow <= 0.0} {
        error "time factor $slow is not positive"
    }
    set start [expr {$spectrum::start * $slow}]
    set step [expr {$spectrum::step * $slow}]
    set stop [expr {$start + ($spectrum::points - 1) * $step}]
    return [list [format %.15g $step] [format %.15g $stop] [format %.15g $start]]
}

# record of a slowed deck
proc summary::record {path slow} {
    number $slow
    set record [spectrum::read $path]
    if {$slow != 1} {
        dict set record time [lmap t [dict get $record time] {expr {$t / $slow}}]
    }
    return $record
}

# conversion loss of a record
proc summary::loss {record} {
    variable available_w
    set load_ohm $conductance::load_ohm
    set amplitude [lindex [spectrum::bins $record v(if) 2] 0]
    if {$amplitude <= 0.0} {
        error "the record has nothing at 10 MHz"
    }
    return [expr {10.0 * log10($available_w / ($amplitude * $amplitude / (2.0 * $load_ohm)))}]
}

# peak-to-peak of a column
proc summary::swing_of {record column} {
    lassign [span [spectrum::column $record $column]] low high
    return [expr {$high - $low}]
}

# charge-free pair from the table
proc summary::table_pair {table fingers} {
    number $fingers
    if {[llength $table] < 2} {
        error "the conductance table holds fewer than two points"
    }
    set points {}
    foreach entry $table {
        lassign $entry v g
        lappend points "[number $v], [expr {$fingers * [number $g]}]"
    }
    set lines [list ".subckt pair d s ga gb"]
    foreach side {a b} {
        lappend lines "B$side d s I = pwl(v(g$side), [join $points {, }]) * v(d, s)"
    }
    lappend lines ".ends pair"
    return "[join $lines \n]\n"
}
