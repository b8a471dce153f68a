# Coherent spectrum on the record of record.sp

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib files.tcl]

namespace eval spectrum {
    variable here [file dirname [file normalize [info script]]]
}

# SPICE number with an optional scale suffix. The digits are handed to expr with their exponent,
# so that 1.1p reads as exactly the double of 1.1e-12, which a product with 1e-12 would not.
proc spectrum::number {text} {
    set scales {t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:e([-+]?[0-9]+))?(meg|[tgkmunpf])?$} \
            $text -> digits exponent suffix]} {
        error "'$text' is not a number"
    }
    if {$exponent eq ""} { set exponent 0 }
    if {$suffix ne ""} {
        incr exponent [dict get $scales [string tolower $suffix]]
    }
    return [expr {double("${digits}e$exponent")}]
}

# record and tones of a record file
proc spectrum::record_file {path} {
    set text [files::read $path]
    set times {}
    set params {}
    set control 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        set where "$path:$number"
        if {$line eq "" || [string index $line 0] eq "*"} continue

        if {[string equal -nocase $line .control]} {
            set control 1
        } elseif {[string equal -nocase $line .endc]} {
            set control 0
        } elseif {$control && [regexp {^set\s+(record_(?:step|start|stop))\s*=\s*(.*)$} $line -> name value]} {
            if {![regexp {^"([^"]*)"$} $value -> value]} {
                error "$where: $name must be a quoted string, or ngspice rounds it to six digits"
            }
            if {[dict exists $times $name]} {
                error "$where: $name is set twice"
            }
            if {[catch {number $value} seconds]} {
                error "$where: $name $seconds"
            }
            dict set times $name $seconds
        } elseif {!$control && [regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} {
            regsub -all {\s*=\s*} $assignments = assignments
            foreach assignment [regexp -all -inline {\S+} $assignments] {
                if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $assignment -> name value]
                        || [catch {number $value} value]} {
                    error "$where: unreadable .param '$assignment'"
                }
                if {[dict exists $params $name]} {
                    error "$where: .param $name is given twice"
                }
                dict set params $name $value
            }
        } else {
            error "$where: unreadable line '$line'"
        }
    }
    if {$control} {
        error "$path: the control block is never closed"
    }
    foreach name {record_step record_start record_stop} {
        if {![dict exists $times $name]} {
            error "$path sets no $name"
        }
    }

    # points of the record
    set step [dict get $times record_step]
    set start [dict get $times record_start]
    set stop [dict get $times record_stop]
    set span [format "from %.9g ns to %.9g ns" [expr {$start * 1e9}] [expr {$stop * 1e9}]]
    if {$step <= 0.0 || $stop <= $start} {
        error "$path: the record $span is empty"
    }
    set count [expr {($stop - $start) / $step + 1.0}]
    if {abs($count - round($count)) > 1e-6} {
        error [format "%s: the record %s is %.9g steps of %.9g ns, not a whole number" \
            $path $span [expr {$count - 1.0}] [expr {$step * 1e9}]]
    }
    return [dict create step $step start $start stop $stop points [expr {round($count)}] params $params]
}

# one tone of a record file
proc spectrum::param {record name} {
    if {![dict exists $record params $name]} {
        error "the record file has no .param $name"
    }
    return [dict get $record params $name]
}

# wrdata file with optional header
proc spectrum::read {path} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set text [files::read $path]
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

# coherence of a time axis
proc spectrum::check {time} {
    variable points
    variable step
    variable start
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

# peak amplitude of bin k, mean at 0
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

# one column of a checked record
proc spectrum::column {record column} {
    check [dict get $record time]
    set index [lsearch -exact [dict get $record names] $column]
    if {$index < 1} {
        error "the record has no column '$column' (columns: [lrange [dict get $record names] 1 end])"
    }
    return [lindex [dict get $record columns] [expr {$index - 1}]]
}

proc spectrum::bins {record column args} {
    set samples [column $record $column]
    set result {}
    foreach k $args {
        lappend result [amplitude $samples $k]
    }
    return $result
}

# record of the mixer testbenches
namespace eval spectrum {
    variable shared [record_file [file join $here record.sp]]
    variable points [dict get $shared points]
    variable step [dict get $shared step]
    variable start [dict get $shared start]
}
