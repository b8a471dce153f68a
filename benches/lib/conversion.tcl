# Conversion and drive figures of the mixer

source [file join [file dirname [file normalize [info script]]] drive.tcl]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib config.tcl]

# Terminations and configuration. The configuration's path, and the path of the limits file it
# includes, are taken from the project's root, where the sign-off starts the post script.
namespace eval conversion {
    variable source_ohm 50.0
    variable load_ohm 1000.0
    variable config signoff/shm2x.toml
}

# tones and products in Hz
proc conversion::tones_of {record} {
    set lo [spectrum::param $record f_lo]
    set rf2x [spectrum::param $record f_rf2x]
    set rf1x [spectrum::param $record f_rf1x]
    return [dict create lo $lo rf2x $rf2x rf1x $rf1x \
        if2x [expr {abs($rf2x - 2.0 * $lo)}] if1x [expr {abs($rf1x - $lo)}]]
}

namespace eval conversion {
    variable tones [tones_of $spectrum::shared]
}

proc conversion::megahertz {frequency} {
    return "[format %.9g [expr {$frequency / 1e6}]] MHz"
}

# bin of a tone, which must be whole
proc conversion::bin {record frequency} {
    set length [expr {[dict get $record points] * [dict get $record step]}]
    set k [expr {$frequency * $length}]
    if {abs($k - round($k)) > 1e-9} {
        error "[megahertz $frequency] is not on a bin of the record, whose bins are [megahertz [expr {1.0 / $length}]] apart"
    }
    set k [expr {round($k)}]
    if {$k < 0 || 2 * $k >= [dict get $record points]} {
        error "[megahertz $frequency] is outside the record's spectrum"
    }
    return $k
}

# settling limit of the configuration
proc conversion::settle_limit {path} {
    set row [config::entry [config::load $path] spec drive_settle]
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    if {$unit ne "mV"} {
        error "the drive_settle row of $path is in '$unit', not mV"
    }
    set most [config::get $row max]
    if {![string is double -strict $most]} {
        error "the drive_settle row of $path has max '$most', not a number"
    }
    return $most
}

# tone powers
proc conversion::available {v} {
    variable source_ohm
    return [expr {$v * $v / (8.0 * $source_ohm)}]
}

proc conversion::delivered {v} {
    variable load_ohm
    return [expr {$v * $v / (2.0 * $load_ohm)}]
}

# power ratio in dB
proc conversion::ratio_db {numerator denominator what} {
    if {$denominator <= 0.0} {
        error "the record holds no $what"
    }
    if {$numerator <= 0.0} {
        error "the record holds no source tone for $what"
    }
    return [expr {10.0 * log10($numerator / $denominator)}]
}

proc conversion::tone {record column frequency} {
    return [spectrum::amplitude [drive::finite $record $column] [bin $spectrum::shared $frequency]]
}

# conversion figures
proc conversion::figures {record} {
    variable tones
    foreach name {lo rf2x rf1x if2x if1x} {
        set $name [dict get $tones $name]
    }

    set rf2x_w [available [tone $record rf_open $rf2x]]
    set rf1x_w [available [tone $record rf_open $rf1x]]
    set lo_w [expr {[available [tone $record lop_open $lo]] + [available [tone $record lon_open $lo]]}]

    set if2x_w [delivered [tone $record if_out $if2x]]
    set if1x_w [delivered [tone $record if_out $if1x]]
    set leak_w [delivered [tone $record if_out $lo]]

    set cl [ratio_db $rf2x_w $if2x_w "[megahertz $if2x] product"]
    set cl1 [ratio_db $rf1x_w $if1x_w "[megahertz $if1x] product"]
    return [dict create \
        cl_db $cl \
        rej1x_db [expr {$cl1 - $cl}] \
        lo_iso_db [ratio_db $lo_w $leak_w "[megahertz $lo] leakage"]]
}

# Every figure of one record, the conversion's and then the drive's. A record whose gates are
# still moving gives its settling alone, which fails the drive_settle row. The other rows then
# have no value and fail too, and the reason is kept in withheld.
proc conversion::measure {path} {
    variable config
    variable withheld ""
    set most [settle_limit $config]
    set record [spectrum::read $path]
    set drive [drive::figures $record]
    set settle [dict get $drive settle_mv]
    if {$settle > $most} {
        set withheld [format "a gate's mean moves by %.3g mV between the halves of the record, more than %g mV, so it has not settled and the other figures are withheld" \
            $settle $most]
        return [dict create settle_mv $settle]
    }
    set result [figures $record]
    dict set result idd_ma [dict get $drive idd_ma]
    foreach name {duty_a duty_b overlap_ps skew_ps width_ps settle_mv} {
        dict set result $name [dict get $drive $name]
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    drive::run_script conversion conversion::measure {
        if {$conversion::withheld ne ""} {
            puts stderr "conversion: $conversion::withheld"
        }
    }
}
