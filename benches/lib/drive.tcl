# LO drive figures of the mixer

source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval drive {}

# LO periods in a record file's dict
proc drive::lo_periods {record} {
    set count [expr {[dict get $record points] * [dict get $record step] * [spectrum::param $record f_lo]}]
    if {abs($count - round($count)) > 1e-6} {
        error [format "the record holds %.9g LO periods, not a whole number" $count]
    }
    return [expr {round($count)}]
}

# LO period and pulse counts. Either end of the record can cut a pulse, so two complete pulses
# fewer than its periods and one rise more are allowed.
namespace eval drive {
    variable period [expr {1.0 / [spectrum::param $spectrum::shared f_lo]}]
    variable periods [lo_periods $spectrum::shared]
    variable least_swing 0.1
    variable least_pulses [expr {$periods - 2}]
    variable most_rises [expr {$periods + 1}]
}

proc drive::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# midpoint of the swing
proc drive::half {samples} {
    set sorted [lsort -real $samples]
    return [expr {([lindex $sorted 0] + [lindex $sorted end]) / 2.0}]
}

proc drive::swing {samples} {
    set sorted [lsort -real $samples]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# interpolated crossings of a level
proc drive::crossings {time samples level} {
    set result {}
    set before [lindex $samples 0]
    set then [lindex $time 0]
    foreach now [lrange $time 1 end] value [lrange $samples 1 end] {
        if {$before < $level && $value >= $level} {
            set direction rise
        } elseif {$before >= $level && $value < $level} {
            set direction fall
        } else {
            set direction ""
        }
        if {$direction ne ""} {
            set fraction [expr {($level - $before) / ($value - $before)}]
            lappend result [list $direction [expr {$then + $fraction * ($now - $then)}]]
        }
        set before $value
        set then $now
    }
    return $result
}

# complete pulses of one gate
proc drive::pulses {name time samples} {
    variable least_swing
    variable least_pulses
    variable most_rises

    set swing [swing $samples]
    if {$swing < $least_swing} {
        error "$name has no pulse: its swing is [format %.3g $swing] V, under $least_swing V"
    }

    set crossings [crossings $time $samples [half $samples]]
    set rises 0
    foreach crossing $crossings {
        if {[lindex $crossing 0] eq "rise"} { incr rises }
    }
    if {$rises == 0} {
        error "$name has no pulse: it never rises through half its swing"
    }
    if {$rises > $most_rises} {
        error "$name rises $rises times in the record, more than once a period"
    }

    set result {}
    set rise ""
    foreach crossing $crossings {
        lassign $crossing direction t
        if {$direction eq "rise"} {
            set rise $t
        } elseif {$rise ne ""} {
            lappend result [list $rise $t]
            set rise ""
        }
    }
    if {[llength $result] < $least_pulses} {
        error "$name has [llength $result] complete pulses in the record, fewer than $least_pulses"
    }
    return $result
}

proc drive::width {pulses} {
    return [mean [lmap pulse $pulses {expr {[lindex $pulse 1] - [lindex $pulse 0]}}]]
}

proc drive::centres {pulses} {
    return [lmap pulse $pulses {expr {([lindex $pulse 0] + [lindex $pulse 1]) / 2.0}}]
}

# Mean of A's centre minus B's centre minus half a period, each A pulse against the B pulse
# nearest half a period before it. The first A pulse can have no B pulse before it, so pairs
# more than a quarter period off are dropped rather than read as a whole period of skew.
proc drive::skew {pulses_a pulses_b} {
    variable period
    set offsets {}
    foreach centre_a [centres $pulses_a] {
        set best ""
        foreach centre_b [centres $pulses_b] {
            set offset [expr {$centre_a - $centre_b - $period / 2.0}]
            if {$best eq "" || abs($offset) < abs($best)} {
                set best $offset
            }
        }
        if {abs($best) <= $period / 4.0} {
            lappend offsets $best
        }
    }
    if {[llength $offsets] == 0} {
        error "no pulse of gate_b lies near half a period before a pulse of gate_a"
    }
    return [mean $offsets]
}

# Intervals above level, with those cut by the ends of the record. The first sample is placed
# again one step after the last, which closes the record of whole LO periods without losing its
# final step.
proc drive::highs {time samples level} {
    set end [expr {[lindex $time 0] + $spectrum::points * $spectrum::step}]
    lappend time $end
    lappend samples [lindex $samples 0]
    set result {}
    set start [expr {[lindex $samples 0] >= $level ? [lindex $time 0] : ""}]
    foreach crossing [crossings $time $samples $level] {
        lassign $crossing direction t
        if {$direction eq "rise"} {
            set start $t
        } else {
            lappend result [list $start $t]
            set start ""
        }
    }
    if {$start ne ""} {
        lappend result [list $start $end]
    }
    return $result
}

# overlap a period
proc drive::overlap {time samples_a samples_b} {
    variable period
    set highs_a [highs $time $samples_a [half $samples_a]]
    set highs_b [highs $time $samples_b [half $samples_b]]
    set total 0.0
    foreach high_a $highs_a {
        lassign $high_a start_a end_a
        foreach high_b $highs_b {
            lassign $high_b start_b end_b
            set shared [expr {min($end_a, $end_b) - max($start_a, $start_b)}]
            if {$shared > 0.0} {
                set total [expr {$total + $shared}]
            }
        }
    }
    variable periods
    return [expr {$total / $periods}]
}

# first half's mean against the second's
proc drive::settling {samples} {
    set middle [expr {[llength $samples] / 2}]
    set first [mean [lrange $samples 0 [expr {$middle - 1}]]]
    set last [mean [lrange $samples $middle end]]
    return [expr {abs($first - $last)}]
}

# Both gates of a sweep's record, after a check that neither mean moves between the record's
# halves by more than the limit in mV; what names the record in the message
proc drive::settled {path record limit what} {
    set gate_a [finite $record gate_a]
    set gate_b [finite $record gate_b]
    set settle [expr {1e3 * max([settling $gate_a], [settling $gate_b])}]
    if {$settle > $limit} {
        error [format "%s: a gate's mean moves by %.3g mV between the halves of the record, more than %g mV, so %s has not settled" \
            $path $settle $limit $what]
    }
    return [list $gate_a $gate_b]
}

# spectrum::read takes nan and inf for numbers, as a diverged run can write them, so they are
# stopped here before they print as a figure.
proc drive::finite {record name} {
    set samples [spectrum::column $record $name]
    set index 0
    foreach value $samples {
        if {[catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "$name is not a finite number at point $index ($value)"
        }
        incr index
    }
    return $samples
}

# figures in their printed order
proc drive::figures {record} {
    variable period
    set time [dict get $record time]
    set gate_a [finite $record gate_a]
    set gate_b [finite $record gate_b]
    set supply [finite $record supply]

    set pulses_a [pulses gate_a $time $gate_a]
    set pulses_b [pulses gate_b $time $gate_b]

    set idd [mean $supply]
    if {$idd <= 0.0} {
        error "the mean supply current is [format %.6g $idd] A, not a current drawn from VDD"
    }

    set width_a [width $pulses_a]
    set width_b [width $pulses_b]
    return [dict create \
        duty_a [expr {$width_a / $period}] \
        duty_b [expr {$width_b / $period}] \
        overlap_ps [expr {[overlap $time $gate_a $gate_b] * 1e12}] \
        skew_ps [expr {[skew $pulses_a $pulses_b] * 1e12}] \
        width_ps [expr {($width_a - $width_b) * 1e12}] \
        settle_mv [expr {max([settling $gate_a], [settling $gate_b]) * 1e3}] \
        idd_ma [expr {$idd * 1e3}]]
}

proc drive::measure {path} {
    return [figures [spectrum::read $path]]
}

proc drive::lines {figures} {
    set result {}
    dict for {name value} $figures {
        lappend result [format "%s = %.6g" $name $value]
    }
    return $result
}

# Command line of a script that reads one record (kind file, SIGNOFF_DIR/NAME.txt by default) or
# a whole run folder (kind folder, SIGNOFF_DIR by default), as the sweeps' scripts do
proc drive::run_script {name measure {after ""} {kind file}} {
    global argv env
    if {[catch {
        if {$kind ni {file folder}} {
            error "the input of $name is a file or a folder, not '$kind'"
        }
        if {[llength $argv] > 1} {
            error "usage: tclsh benches/lib/$name.tcl ?[string toupper $kind]?"
        } elseif {[llength $argv] == 1} {
            set path [lindex $argv 0]
        } elseif {[info exists env(SIGNOFF_DIR)]} {
            set path $env(SIGNOFF_DIR)
            if {$kind eq "file"} {
                set path [file join $path $name.txt]
            }
        } else {
            error "no [expr {$kind eq "file" ? "record" : "run folder"}] given and SIGNOFF_DIR is not set"
        }
        set lines [drive::lines [{*}$measure $path]]
    } message]} {
        puts stderr "$name: $message"
        exit 1
    }
    puts [join $lines \n]
    if {$after ne ""} {
        uplevel #0 $after
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    drive::run_script drive drive::measure
}
