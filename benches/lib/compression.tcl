# Input 1 dB compression point of the mixer, from the records of the compression testbench

source [file join [file dirname [file normalize [info script]]] conversion.tcl]

# The point is where the loss has risen 1 dB above its value at the reference step. The two steps
# that bracket it may lie bracket_db apart at most, so that the line between them stays within a
# few thousandths of a dB of the curve. A record's available RF power may lie tolerance_db from
# the power that its step asks for.
namespace eval compression {
    variable reference_dbm -30.0
    variable rise_db 1.0
    variable bracket_db 0.3
    variable tolerance_db 0.05
}

proc compression::dbm {watts} {
    return [expr {10.0 * log10($watts / 1e-3)}]
}

# the powers of the deck's one 'foreach dbm' line, in its order
proc compression::steps {path} {
    set found {}
    set number 0
    foreach line [split [files::read $path] \n] {
        incr number
        if {[regexp {^\s*foreach\s+dbm\s+(.*)$} $line -> list]} {
            lappend found $number $list
        }
    }
    if {[llength $found] != 2} {
        error "$path has [expr {[llength $found] / 2}] lines 'foreach dbm', not one"
    }
    lassign $found number list
    set steps [regexp -all -inline {\S+} $list]
    foreach step $steps {
        if {![string is double -strict $step]} {
            error "$path:$number: '$step' is not a power in dBm"
        }
    }
    if {[llength $steps] < 2} {
        error "$path:$number: a sweep needs two steps or more"
    }
    return $steps
}

# available RF power and conversion loss of one step's record, in dBm and dB
proc compression::point {path limit} {
    set record [spectrum::read $path]
    drive::settled $path $record $limit "the step"
    set tones $conversion::tones
    set rf [conversion::available [conversion::tone $record rf_open [dict get $tones rf2x]]]
    set if [conversion::delivered [conversion::tone $record if_out [dict get $tones if2x]]]
    set loss [conversion::ratio_db $rf $if "[conversion::megahertz [dict get $tones if2x]] product"]
    return [list [dbm $rf] $loss]
}

# One row a step, from the records PREFIX1.txt onwards of a run folder, each read by the command
# prefix point with the settling limit; a row's first value is the power read, which must lie
# within tolerance_db of its step. A record missing, one more than the steps, or a power off its
# step stops the table. What names the power in the message.
proc compression::records {folder prefix steps point limit what} {
    variable tolerance_db
    set table {}
    set k 0
    foreach step $steps {
        incr k
        set path [file join $folder $prefix$k.txt]
        if {![file isfile $path]} {
            error "no record $path of step $k at $step dBm"
        }
        set row [{*}$point $path $limit]
        set power [lindex $row 0]
        if {abs($power - $step) > $tolerance_db} {
            error [format "step %d reads %.3f dBm %s, not the %g dBm that it asks for" $k $power $what $step]
        }
        lappend table $row
    }
    set extra [file join $folder $prefix[incr k].txt]
    if {[file exists $extra]} {
        error "$extra is a record past the [llength $steps] steps of the deck"
    }
    return $table
}

# steps that a run wrote, from the line 'steps N' of its compression_steps.txt
proc compression::count {folder} {
    set path [file join $folder compression_steps.txt]
    if {![file isfile $path]} {
        error "no $path, so the run did not finish its steps"
    }
    set text [string trim [files::read $path]]
    if {![regexp {^steps (\d+)$} $text -> count] || $count < 2} {
        error "$path reads '$text', not 'steps N' with two steps or more"
    }
    return $count
}

# the power that a record's step asks for, its column asked, one value throughout
proc compression::asked {path} {
    set record [spectrum::read $path]
    set index [lsearch -exact [dict get $record names] asked]
    if {$index < 1} {
        error "$path has no column asked"
    }
    set values [lsort -unique -real [lindex [dict get $record columns] $index-1]]
    if {[llength $values] != 1} {
        error "$path asks for [llength $values] powers, not one"
    }
    return [lindex $values 0]
}

# One row a step, power and loss, in order of power, whatever order the run took them in
proc compression::table {folder limit} {
    set steps {}
    for {set k 1} {$k <= [count $folder]} {incr k} {
        set path [file join $folder compression$k.txt]
        if {![file isfile $path]} {
            error "no record $path of step $k"
        }
        lappend steps [asked $path]
    }
    return [lsort -real -index 0 [records $folder compression $steps compression::point $limit available]]
}

proc compression::finite {value} {
    return [expr {![catch {expr {abs($value) < 1e300}} finite] && $finite}]
}

# A sweep's table: two steps or more, each row of size values of which those at the indices
# numbers are finite, and each step's power, its first value, above the one before. What names
# the values of a row in the message.
proc compression::check {table size what numbers} {
    if {[llength $table] < 2} {
        error "the sweep has [llength $table] steps, fewer than two"
    }
    set k 0
    set before ""
    foreach row $table {
        incr k
        if {[llength $row] != $size} {
            error "step $k is '$row', not $what"
        }
        foreach index $numbers {
            if {![finite [lindex $row $index]]} {
                error "step $k is '$row', not $what"
            }
        }
        set power [lindex $row 0]
        if {$before ne "" && $power <= $before} {
            error [format "step %d at %g dBm is not above the step before it at %g dBm" $k $power $before]
        }
        set before $power
    }
}

# Index of the step at which the loss first rises through its value at the first step plus
# rise_db, coming from below; a table in order of power, whose first step is the reference
proc compression::crossing {table} {
    variable rise_db
    lassign [lindex $table 0] first reference
    set target [expr {$reference + $rise_db}]
    set most $reference
    for {set k 1} {$k < [llength $table]} {incr k} {
        set loss [lindex $table $k 1]
        if {[lindex $table $k-1 1] < $target && $loss >= $target} {
            return $k
        }
        set most [expr {max($most, $loss)}]
    }
    error [format "the loss rises at most %.3g dB above its %.3f dB at %g dBm, up to the last step at %g dBm, so the sweep does not reach compression" \
        [expr {$most - $reference}] $reference $first [lindex $table end 0]]
}

# The available power at which the loss first rises through its value at the reference step plus
# rise_db, linear between the two steps that bracket it, which may lie widest dB apart at most
# when widest is given. The first step must be the reference, and each step's power above the one
# before.
proc compression::p1db {table {widest ""}} {
    variable reference_dbm
    variable rise_db
    variable tolerance_db
    # every step, also those past the point, before the search
    check $table 2 "a power and a loss" {0 1}
    set first [lindex $table 0 0]
    if {abs($first - $reference_dbm) > $tolerance_db} {
        error [format "the sweep starts at %g dBm, not at the reference step of %g dBm" $first $reference_dbm]
    }
    set k [crossing $table]
    lassign [lindex $table $k-1] before_power before_loss
    lassign [lindex $table $k] power loss
    if {$widest ne "" && $power - $before_power > $widest + 1e-9} {
        error [format "the steps that bracket the point, at %.3f and %.3f dBm, lie %.3f dB apart, more than %g dB" \
            $before_power $power [expr {$power - $before_power}] $widest]
    }
    set target [expr {[lindex $table 0 1] + $rise_db}]
    return [expr {$before_power + ($target - $before_loss) * ($power - $before_power) / ($loss - $before_loss)}]
}

# Corner of the least point, of a dict of points by corner; the first of equal ones
proc compression::least {points} {
    set worst ""
    dict for {corner point} $points {
        if {$worst eq "" || $point < [dict get $points $worst]} {
            set worst $corner
        }
    }
    if {$worst eq ""} {
        error "no corner has a point"
    }
    return $worst
}

# index of the step whose power lies nearest a power; the first of two as near
proc compression::nearest {table power} {
    if {[llength $table] == 0} {
        error "the sweep has no steps"
    }
    set best 0
    for {set k 1} {$k < [llength $table]} {incr k} {
        if {abs([lindex $table $k 0] - $power) < abs([lindex $table $best 0] - $power)} {
            set best $k
        }
    }
    return $best
}

# greatest IF power of a table, power less loss, with the available power of its step
proc compression::most {table} {
    if {[llength $table] == 0} {
        error "the sweep has no steps"
    }
    set result ""
    foreach row $table {
        lassign $row power loss
        set output [expr {$power - $loss}]
        if {$result eq "" || $output > [lindex $result 0]} {
            set result [list $output $power]
        }
    }
    return $result
}

# every figure of one run folder
proc compression::measure {folder} {
    variable bracket_db
    set limit [conversion::settle_limit $conversion::config]
    return [dict create p1db_dbm [p1db [table $folder $limit] $bracket_db]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    drive::run_script compression compression::measure {} folder
}
