# Coherent spectrum of a linearised transient: 4096 points at 48.828125 ps from 100 ns, so every
# tone on a 5 MHz grid falls on one bin with no window and no leakage.

namespace eval spectrum {
    variable points 4096
    variable step 48.828125e-12
    variable start 100e-9
}

# Reads a wrdata file (time, then one column a vector) into a dict: time and one list a column.
# wr_vecnames headers are allowed; any other line that is not all numbers is an error.
proc spectrum::read {path} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set names {}
    set columns {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        set numeric 1
        foreach field $fields {
            if {![string is double -strict $field]} { set numeric 0 }
        }
        if {!$numeric} {
            if {[llength $names] == 0 && [llength $columns] == 0} {
                set names $fields
                continue
            }
            error "$path:$number: unreadable line '$line'"
        }
        if {[llength $columns] == 0} {
            set columns [lrepeat [llength $fields] {}]
        } elseif {[llength $fields] != [llength $columns]} {
            error "$path:$number: [llength $fields] columns where earlier lines have [llength $columns]"
        }
        for {set i 0} {$i < [llength $fields]} {incr i} {
            lset columns $i end+1 [lindex $fields $i]
        }
    }
    if {[llength $columns] < 2} {
        error "$path holds no waveform"
    }
    return [dict create names $names time [lindex $columns 0] columns [lrange $columns 1 end]]
}

# Stops unless the record is the coherent one: exactly 4096 points, a uniform step, the right start.
# A testbench whose bias settles slower than 20 ns gives its own later start.
proc spectrum::check {time {start ""}} {
    variable points
    variable step
    if {$start eq ""} {
        set start $spectrum::start
    }
    set count [llength $time]
    if {$count != $points} {
        error "the record holds $count points, not $points, so its bins are not coherent"
    }
    if {abs([lindex $time 0] - $start) > $step / 100.0} {
        error "the record starts at [format %.6g [lindex $time 0]] s, not [format %.6g $start] s"
    }
    for {set i 1} {$i < $count} {incr i} {
        set delta [expr {[lindex $time $i] - [lindex $time [expr {$i - 1}]]}]
        if {abs($delta - $step) > $step / 100.0} {
            error "the record is not linearised: step $delta s at point $i"
        }
    }
}

# Amplitude of bin k (k times 5 MHz): the peak of the sine there, or the mean for k = 0
proc spectrum::amplitude {samples k} {
    set count [llength $samples]
    set re 0.0
    set im 0.0
    set omega [expr {2.0 * acos(-1) * $k / $count}]
    set n 0
    foreach value $samples {
        set re [expr {$re + $value * cos($omega * $n)}]
        set im [expr {$im - $value * sin($omega * $n)}]
        incr n
    }
    set scale [expr {$k == 0 ? 1.0 / $count : 2.0 / $count}]
    return [expr {$scale * hypot($re, $im)}]
}

# Samples of one column of a checked record
proc spectrum::column {record column {start ""}} {
    check [dict get $record time] $start
    set index [lsearch -exact [dict get $record names] $column]
    if {$index < 1} {
        error "the record has no column '$column' (columns: [lrange [dict get $record names] 1 end])"
    }
    return [lindex [dict get $record columns] [expr {$index - 1}]]
}

# Bins of the named column of a checked record
proc spectrum::bins {record column args} {
    set samples [column $record $column]
    set result {}
    foreach k $args {
        lappend result [amplitude $samples $k]
    }
    return $result
}
