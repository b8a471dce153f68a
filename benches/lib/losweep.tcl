# LO drive sweep of the mixer: conversion loss, pulse duty and supply current against LO power,
# from the records of the LO sweep testbench

source [file join [file dirname [file normalize [info script]]] compression.tcl]

# The specified drive is the specification's 0 dBm of LO, and the span of 1 dB around the least
# loss is the project's own measure of the optimum's width. A record's available LO power must
# lie within compression::tolerance_db of its step's. The deck's path
# is taken from the project's root, where the sign-off starts the post script.
namespace eval losweep {
    variable deck benches/losweep.sp
    variable specified_dbm 0.0
    variable within_db 1.0
}

# least and greatest duty of the drive_duty rows, which must agree for the two gates
proc losweep::window {path} {
    set config [config::load $path]
    set window ""
    foreach name {drive_duty_a drive_duty_b} {
        set row [config::entry $config spec $name]
        set bounds {}
        foreach key {min max} {
            set value [config::get $row $key]
            if {![string is double -strict $value]} {
                error "the $name row of $path has $key '$value', not a number"
            }
            lappend bounds $value
        }
        if {$window ne "" && $bounds != $window} {
            error "the rows drive_duty_a and drive_duty_b of $path ask for different duties"
        }
        set window $bounds
    }
    lassign $window least most
    if {$least >= $most} {
        error "the drive_duty rows of $path ask for a duty from $least to $most, which holds none"
    }
    return $window
}

# Duty of one gate's pulses, or "none" when drive::pulses finds no pulse a period (too small a
# swing, no rise, more rises than periods, or too few whole pulses); its reason goes to the caller.
proc losweep::duty {name time samples reason} {
    upvar 1 $reason why
    if {[catch {drive::pulses $name $time $samples} pulses]} {
        set why $pulses
        return none
    }
    set why ""
    return [expr {[drive::width $pulses] / $drive::period}]
}

# Available LO power in dBm, both sources together, conversion loss in dB, the duty of each gate
# and the mean supply current in mA of one step's record
proc losweep::point {path limit} {
    set record [spectrum::read $path]
    set time [dict get $record time]
    lassign [drive::settled $path $record $limit "the step"] gate_a gate_b
    set lo [dict get $conversion::tones lo]
    set lo_w [expr {[conversion::available [conversion::tone $record lop_open $lo]] \
        + [conversion::available [conversion::tone $record lon_open $lo]]}]
    if {$lo_w <= 0.0} {
        error "$path holds no LO tone"
    }
    set loss [dict get [conversion::figures $record] cl_db]
    set idd [drive::mean [drive::finite $record supply]]
    return [list [compression::dbm $lo_w] $loss [duty gate_a $time $gate_a why] [duty gate_b $time $gate_b why] \
        [expr {1e3 * $idd}]]
}

# One row a step, from the records losweep1.txt onwards of a run folder, as compression::records
# reads them
proc losweep::table {folder steps limit} {
    return [compression::records $folder losweep $steps losweep::point $limit "of LO available"]
}

# Every row holds a power, a loss, two duties (a number or "none") and a current, each power
# above the one before.
proc losweep::check {table} {
    compression::check $table 5 "a power, a loss, two duties and a current" {0 1 4}
    set k 0
    foreach row $table {
        incr k
        foreach value [lrange $row 2 3] {
            if {$value ne "none" && (![compression::finite $value] || $value <= 0.0 || $value >= 1.0)} {
                error "step $k has a duty '$value', neither a fraction of the period nor none"
            }
        }
    }
}

# Power where the loss crosses a level between two steps, on the line between them
proc losweep::crossing {inside outside level} {
    lassign $inside power_in loss_in
    lassign $outside power_out loss_out
    return [expr {$power_in + ($level - $loss_in) * ($power_out - $power_in) / ($loss_out - $loss_in)}]
}

# The step of least loss (the first of equal ones), and the span around it over which the loss
# stays within within_db of it. An end of the span is the crossing on the line between the last
# step inside and the first outside, or the end of the sweep, which is then marked open.
proc losweep::optimum {table} {
    variable within_db
    check $table
    set best 0
    for {set k 1} {$k < [llength $table]} {incr k} {
        if {[lindex $table $k 1] < [lindex $table $best 1]} {
            set best $k
        }
    }
    set least [lindex $table $best 1]
    set level [expr {$least + $within_db}]
    set result [dict create power [lindex $table $best 0] loss $least index $best]
    foreach {side way end} [list low -1 0 high 1 [expr {[llength $table] - 1}]] {
        set k $best
        while {$k != $end && [lindex $table [expr {$k + $way}] 1] <= $level} {
            incr k $way
        }
        if {$k == $end} {
            dict set result $side [lindex $table $k 0]
            dict set result ${side}_open 1
        } else {
            dict set result $side [crossing [lindex $table $k] [lindex $table [expr {$k + $way}]] $level]
            dict set result ${side}_open 0
        }
    }
    return $result
}

# Where a row stands against the duty window: "under" when a gate makes no pulse a period or a
# duty below the window's least, "over" when a duty lies above its most, "within" otherwise.
proc losweep::place {row window} {
    lassign $window least most
    set place within
    foreach duty [lrange $row 2 3] {
        if {$duty eq "none" || $duty < $least} {
            return under
        }
        if {$duty > $most} {
            set place over
        }
    }
    return $place
}

# index of the step at a power, which must be one of the sweep's
proc losweep::at {table power} {
    set k 0
    foreach row $table {
        if {abs([lindex $row 0] - $power) <= $compression::tolerance_db} {
            return $k
        }
        incr k
    }
    error [format "the sweep has no step at %g dBm" $power]
}

# The knee: the lowest step of the run of steps that holds the specified drive and in which no
# step is under the duty window. Below it the buffer stops making pulses, or makes them narrower
# than the window. The knee is open when the run reaches the sweep's first step. Steps over the
# window are counted, not cut out of the run, since the buffer still makes pulses there.
proc losweep::knee {table window} {
    variable specified_dbm
    check $table
    set places [lmap row $table {place $row $window}]
    if {[lsearch -exact $places within] < 0 && [lsearch -exact $places over] < 0} {
        error "the buffer makes no pulse of [lindex $window 0] duty or more at any step of the sweep"
    }
    set specified [at $table $specified_dbm]
    if {[lindex $places $specified] eq "under"} {
        lassign [lindex $table $specified] power loss duty_a duty_b
        error [format "at the specified %g dBm the buffer makes no pulses of %g duty or more (duties %s and %s)" \
            $power [lindex $window 0] $duty_a $duty_b]
    }
    set low $specified
    while {$low > 0 && [lindex $places [expr {$low - 1}]] ne "under"} {
        incr low -1
    }
    return [dict create knee [lindex $table $low 0] index $low open [expr {$low == 0}] \
        margin [expr {$specified_dbm - [lindex $table $low 0]}] \
        over [llength [lsearch -all -exact $places over]]]
}

# every figure of one run folder
proc losweep::measure {folder} {
    variable deck
    variable specified_dbm
    set limit [conversion::settle_limit $conversion::config]
    set table [table $folder [compression::steps $deck] $limit]
    set optimum [optimum $table]
    set knee [knee $table [window $conversion::config]]
    set specified [lindex $table [at $table $specified_dbm]]
    set best [lindex $table [dict get $optimum index]]
    return [dict create \
        optimum_dbm [dict get $optimum power] \
        least_loss_db [dict get $optimum loss] \
        within_low_dbm [dict get $optimum low] \
        within_high_dbm [dict get $optimum high] \
        knee_dbm [dict get $knee knee] \
        margin_db [dict get $knee margin] \
        loss_specified_db [lindex $specified 1] \
        idd_specified_ma [lindex $specified 4] \
        idd_optimum_ma [lindex $best 4]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    drive::run_script losweep losweep::measure {} folder
}
