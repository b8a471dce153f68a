# The 1x rejection over mismatch, and what the gates' skew and width predict

source [file join [file dirname [file dirname [file normalize [info script]]]] lib files.tcl]

namespace eval rejection {
    # 47.5 dB at 5 ps of timing error, falling 20 dB a decade, for a 120 um pair with ideal pulses
    # at ss_1v10 (cuapair-cells architecture, its section on the mixer block)
    variable reference_db 47.5
    variable reference_ps 5.0
}

# Samples kept for --reuse
proc rejection::kept {path corners samples} {
    set text [files::read $path]
    if {[catch {dict size $text}] || ![dict exists $text origin target] || ![dict exists $text origin commit]
            || ![dict exists $text corners] || [catch {dict size [dict get $text corners]}]} {
        error "$path is not the samples file of a whole run"
    }
    set data [dict get $text corners]
    if {[lsort [dict keys $data]] ne [lsort $corners]} {
        error "$path holds the corners [dict keys $data], not those of the rej1x row ($corners)"
    }
    foreach corner $corners {
        set rows [dict get $data $corner]
        if {[llength $rows] != $samples} {
            error "$path holds [llength $rows] samples at $corner, not $samples"
        }
    }
    return [list [dict get $text origin] $data]
}

# Rejection from skew and width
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

# Sample sigma (n - 1)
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

# Pearson correlation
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

# RMS difference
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

# Unit normal deviate (Box-Muller)
proc rejection::gauss {} {
    set u [expr {rand()}]
    while {$u == 0.0} {
        set u [expr {rand()}]
    }
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * rand())}]
}

# The median, 10th and 90th percentile of mean - 3 sigma over sets of samples drawn with the
# given skew and width sigmas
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
