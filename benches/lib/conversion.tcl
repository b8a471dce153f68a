# Conversion loss, 1x rejection, LO leakage and supply current of the mixer, with the drive figures
# of its gates, from the coherent record of benches/conversion.sp

source [file join [file dirname [file normalize [info script]]] drive.tcl]

# The testbench's terminations, and the bins (5 MHz apart) of its tones and products
namespace eval conversion {
    variable source_ohm 50.0
    variable load_ohm 1000.0
    variable bin_rf2x 82
    variable bin_rf1x 43
    variable bin_lo 40
    variable bin_if2x 2
    variable bin_if1x 3
    # the most that either gate's mean may move between the two halves of the record, in mV
    variable most_settle_mv 2.0
}

# Power in watts of a tone of peak amplitude v: available from an open-circuit source behind
# source_ohm, or delivered into load_ohm
proc conversion::available {v} {
    variable source_ohm
    return [expr {$v * $v / (8.0 * $source_ohm)}]
}

proc conversion::delivered {v} {
    variable load_ohm
    return [expr {$v * $v / (2.0 * $load_ohm)}]
}

# Ratio of two powers in dB; a tone that is not in the record at all is an error, not a figure
proc conversion::ratio_db {numerator denominator what} {
    if {$denominator <= 0.0} {
        error "the record holds no $what"
    }
    if {$numerator <= 0.0} {
        error "the record holds no source tone for $what"
    }
    return [expr {10.0 * log10($numerator / $denominator)}]
}

proc conversion::tone {record column bin} {
    return [spectrum::amplitude [drive::finite $record $column] $bin]
}

# The four figures of the specification's rows from a record read by spectrum::read
proc conversion::figures {record} {
    variable bin_rf2x
    variable bin_rf1x
    variable bin_lo
    variable bin_if2x
    variable bin_if1x

    set rf2x [available [tone $record rf_open $bin_rf2x]]
    set rf1x [available [tone $record rf_open $bin_rf1x]]
    set lo [expr {[available [tone $record lop_open $bin_lo]] + [available [tone $record lon_open $bin_lo]]}]

    set if2x [delivered [tone $record if_out $bin_if2x]]
    set if1x [delivered [tone $record if_out $bin_if1x]]
    set leak [delivered [tone $record if_out $bin_lo]]

    set cl [ratio_db $rf2x $if2x "10 MHz product"]
    set cl1 [ratio_db $rf1x $if1x "15 MHz product"]
    return [dict create \
        cl_db $cl \
        rej1x_db [expr {$cl1 - $cl}] \
        lo_iso_db [ratio_db $lo $leak "200 MHz leakage"]]
}

# Every figure of one record: the specification's, then the drive's. A record whose gates are
# still moving gives its settling alone, which fails the drive_settle row; the other figures are
# withheld, so their rows have no value and fail too, and the reason is kept in withheld.
proc conversion::measure {path} {
    variable most_settle_mv
    variable withheld ""
    set record [spectrum::read $path]
    set drive [drive::figures $record]
    set settle [dict get $drive settle_mv]
    if {$settle > $most_settle_mv} {
        set withheld [format "a gate's mean moves by %.3g mV between the halves of the record, more than %g mV, so it has not settled and the other figures are withheld" \
            $settle $most_settle_mv]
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
