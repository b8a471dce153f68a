# The 1x rejection over mismatch: per sample, the gates' skew, width difference and duty difference
# against the rejection, and the rejection that the skew and width predict.
# Procedures only; analysis/rejection_study.tcl runs them on the conversion testbench.

namespace eval rejection {
    # The drive's timing error e = dt + j dw / (2 tan(pi D)) and the rejection it leaves: 47.5 dB
    # at 5 ps, falling 20 dB a decade (cuapair-cells architecture, its section on the mixer block: a 120 um
    # pair with ideal pulses at ss_1v10)
    variable reference_db 47.5
    variable reference_ps 5.0
    variable figures {cl_db rej1x_db lo_iso_db idd_ma duty_a duty_b overlap_ps skew_ps width_ps settle_mv}
}

# The figures a post.log of the conversion testbench prints, as a dict; any other line, a figure
# missing or one that is not a number is an error
proc rejection::read_sample {path} {
    variable figures
    if {![file exists $path]} {
        error "no sample log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "$path:$number: unreadable line '$line'"
        }
        dict set result $name $value
    }
    foreach name $figures {
        if {![dict exists $result $name]} {
            error "$path has no $name"
        }
    }
    return $result
}

# Rejection predicted from the skew and width difference (ps) at duty D
proc rejection::predict {skew_ps width_ps duty} {
    variable reference_db
    variable reference_ps
    if {$duty <= 0.0 || $duty >= 0.5} {
        error "duty $duty is outside 0 to 0.5"
    }
    set error_ps [expr {hypot($skew_ps, $width_ps / (2.0 * tan(acos(-1) * $duty)))}]
    if {$error_ps == 0.0} {
        return inf
    }
    return [expr {$reference_db - 20.0 * log10($error_ps / $reference_ps)}]
}

proc rejection::mean {values} {
    if {[llength $values] < 2} {
        error "fewer than two values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Sample standard deviation (n - 1)
proc rejection::sigma {values} {
    set m [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $m) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

proc rejection::statistic {values} {
    return [expr {[mean $values] - 3.0 * [sigma $values]}]
}

# Pearson correlation of two lists of equal length
proc rejection::correlation {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] values against [llength $ys]"
    }
    set mx [mean $xs]
    set my [mean $ys]
    set sxy 0.0
    set sxx 0.0
    set syy 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set syy [expr {$syy + ($y - $my) ** 2}]
    }
    if {$sxx == 0.0 || $syy == 0.0} {
        error "a list does not vary, so it has no correlation"
    }
    return [expr {$sxy / sqrt($sxx * $syy)}]
}

# Root mean square of the differences of two lists
proc rejection::rms {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] == 0} {
        error "[llength $xs] values against [llength $ys]"
    }
    set sum 0.0
    foreach x $xs y $ys {
        set sum [expr {$sum + ($x - $y) ** 2}]
    }
    return [expr {sqrt($sum / [llength $xs])}]
}

# A normal deviate of unit sigma from Tcl's own generator (Box-Muller); its seed is set by the caller
proc rejection::gauss {} {
    set u [expr {rand()}]
    while {$u == 0.0} {
        set u [expr {rand()}]
    }
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * rand())}]
}

# What the drive's sigmas predict: sets of samples with normal skew and width difference of the
# given sigmas (ps) at duty D, each sample's rejection from predict, and the median, 10th and 90th
# percentile of the sets' mean - 3 sigma. The seed fixes the draw.
proc rejection::model_statistic {sigma_skew sigma_width duty sets samples seed} {
    if {$sigma_skew < 0.0 || $sigma_width < 0.0 || $sigma_skew + $sigma_width == 0.0} {
        error "sigmas $sigma_skew and $sigma_width ps give no timing error"
    }
    if {$sets < 1 || $samples < 2} {
        error "$sets sets of $samples samples are too few"
    }
    expr {srand($seed)}
    set statistics {}
    for {set set 0} {$set < $sets} {incr set} {
        set values {}
        for {set n 0} {$n < $samples} {incr n} {
            lappend values [predict [expr {$sigma_skew * [gauss]}] [expr {$sigma_width * [gauss]}] $duty]
        }
        lappend statistics [statistic $values]
    }
    set sorted [lsort -real $statistics]
    set last [expr {$sets - 1}]
    return [list [lindex $sorted [expr {$last / 2}]] [lindex $sorted [expr {int(0.1 * $last)}]] \
        [lindex $sorted [expr {int(ceil(0.9 * $last))}]]]
}
