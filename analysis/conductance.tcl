# Conversion loss of the switch pair from the Fourier terms of its conductance

source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib conversion.tcl]

namespace eval conductance {
    variable pi [expr {acos(-1)}]
    # tones of the mixer testbenches
    variable f_lo [dict get $conversion::tones lo]
    variable f_if2x [dict get $conversion::tones if2x]
    variable f_if1x [dict get $conversion::tones if1x]
    variable source_ohm 50.0
    variable load_ohm 1000.0
    variable hold_farad 5e-12
    variable samples 1024
    variable sidebands 24
    variable least_gain 1e-10
}

# g(VGS) table of one finger
proc conductance::read_table {path} {
    if {![file exists $path]} {
        error "no conductance table $path"
    }
    set record [spectrum::read $path]
    if {[llength [dict get $record columns]] != 1} {
        error "$path holds [llength [dict get $record columns]] value columns, not one of g"
    }
    set table {}
    foreach v [dict get $record time] g [lindex [dict get $record columns] 0] {
        lappend table [list $v $g]
    }
    set table [lsort -real -index 0 -unique $table]
    if {[llength $table] < 2} {
        error "$path holds fewer than two points"
    }
    return $table
}

# A voltage outside the table stops rather than clamps.
proc conductance::lookup {table v} {
    set low 0
    set high [expr {[llength $table] - 1}]
    if {$v < [lindex $table 0 0] || $v > [lindex $table end 0]} {
        error "VGS $v V is outside the table ([lindex $table 0 0] to [lindex $table end 0] V)"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $table $middle 0] <= $v} { set low $middle } else { set high $middle }
    }
    lassign [lindex $table $low] v1 g1
    lassign [lindex $table $high] v2 g2
    return [expr {$g1 + ($g2 - $g1) * ($v - $v1) / ($v2 - $v1)}]
}

# Gate voltage of switch A
proc conductance::gate {drive t} {
    variable pi
    variable f_lo
    set period [expr {1.0 / $f_lo}]
    dict with drive {}
    set phase [expr {fmod($t, $period)}]
    if {$phase < 0} { set phase [expr {$phase + $period}] }
    if {$shape eq "sine"} {
        return [expr {$bias + $swing / 2.0 * sin(2.0 * $pi * $phase / $period)}]
    }
    set width [expr {$duty * $period - $edge}]
    if {$width <= 0} {
        error "duty $duty is too short for an edge of $edge s"
    }
    if {$phase < $edge} {
        set level [expr {$phase / $edge}]
    } elseif {$phase < $edge + $width} {
        set level 1.0
    } elseif {$phase < 2 * $edge + $width} {
        set level [expr {1.0 - ($phase - $edge - $width) / $edge}]
    } else {
        set level 0.0
    }
    return [expr {$bias + $swing * ($level - $duty)}]
}

# Fourier terms of the pair
proc conductance::terms {table drive size_a size_b kmax} {
    variable pi
    variable f_lo
    variable samples
    set period [expr {1.0 / $f_lo}]
    set g {}
    for {set p 0} {$p < $samples} {incr p} {
        set t [expr {$period * $p / $samples}]
        set a [lookup $table [gate $drive $t]]
        set b [lookup $table [gate $drive [expr {$t + $period / 2.0}]]]
        lappend g [expr {$size_a * $a + $size_b * $b}]
    }
    set terms [dict create]
    for {set k [expr {-$kmax}]} {$k <= $kmax} {incr k} {
        set re 0.0
        set im 0.0
        set p 0
        foreach value $g {
            set angle [expr {2.0 * $pi * $k * $p / $samples}]
            set re [expr {$re + $value * cos($angle)}]
            set im [expr {$im - $value * sin($angle)}]
            incr p
        }
        dict set terms $k [list [expr {$re / $samples}] [expr {$im / $samples}]]
    }
    return $terms
}

# complex arithmetic
proc conductance::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc conductance::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc conductance::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Gaussian elimination, partial pivoting
proc conductance::solve {matrix vector} {
    set size [llength $vector]
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            if {[cabs [lindex $matrix $row $col]] > [cabs [lindex $matrix $pivot $col]]} { set pivot $row }
        }
        if {[cabs [lindex $matrix $pivot $col]] == 0.0} {
            error "the conversion matrix is singular"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $col]
            lset vector $col [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        set head [lindex $matrix $col $col]
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            set factor [cdiv [lindex $matrix $row $col] $head]
            if {[cabs $factor] == 0.0} continue
            for {set k $col} {$k < $size} {incr k} {
                lassign [lindex $matrix $row $k] rr ri
                lassign [cmul $factor [lindex $matrix $col $k]] pr pi
                lset matrix $row $k [list [expr {$rr - $pr}] [expr {$ri - $pi}]]
            }
            lassign [lindex $vector $row] rr ri
            lassign [cmul $factor [lindex $vector $col]] pr pi
            lset vector $row [list [expr {$rr - $pr}] [expr {$ri - $pi}]]
        }
    }
    set x [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            lassign $sum sr si
            lassign [cmul [lindex $matrix $row $k] [lindex $x $k]] pr pi
            set sum [list [expr {$sr - $pr}] [expr {$si - $pi}]]
        }
        lset x $row [cdiv $sum [lindex $matrix $row $row]]
    }
    return $x
}

# With hold "ideal" the IF port sees the load at fIF and a short at every other sideband.
proc conductance::load {f sideband hold} {
    variable pi
    variable load_ohm
    if {$hold eq "ideal"} {
        return [expr {$sideband == 0 ? [list $load_ohm 0.0] : {0.0 0.0}}]
    }
    return [cdiv {1.0 0.0} [list [expr {1.0 / $load_ohm}] [expr {2.0 * $pi * $f * $hold}]]]
}

# The loss is "inf" when the pair's conductance does not vary. A source, when given, is a command
# prefix called with a sideband's index and frequency that returns the RF source's impedance there
# as {re im}; without it the source is source_ohm at every sideband.
proc conductance::loss {terms f_if order {hold ""} {source ""}} {
    variable f_lo
    variable source_ohm
    variable load_ohm
    variable sidebands
    if {$hold eq ""} { variable hold_farad; set hold $hold_farad }

    set largest 0.0
    dict for {k term} $terms {
        if {$k != 0} { set largest [expr {max($largest, [cabs $term])}] }
    }
    if {$largest <= $conductance::least_gain * [cabs [dict get $terms 0]]} {
        return inf
    }

    set n $sidebands
    if {2 * $n > [llength [dict keys $terms]] - 1} {
        error "the conductance needs terms up to [expr {2 * $n}] for $n sidebands"
    }
    set size [expr {2 * $n + 1}]
    set matrix {}
    set vector {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set col 0} {$col < $size} {incr col} {
            set m [expr {$col - $n}]
            set f [expr {$f_if + $m * $f_lo}]
            lassign [load $f $m $hold] zr zi
            if {$source eq ""} {
                set z [list [expr {$source_ohm + $zr}] $zi]
            } else {
                lassign [{*}$source $m $f] sr si
                set z [list [expr {$sr + $zr}] [expr {$si + $zi}]]
            }
            set entry [cmul [dict get $terms [expr {$row - $col}]] $z]
            if {$row == $col} { lset entry 0 [expr {[lindex $entry 0] + 1.0}] }
            lappend line $entry
        }
        lappend matrix $line
        # source at its own sideband
        lappend vector [dict get $terms [expr {$row - $n - $order}]]
    }
    set current [lindex [solve $matrix $vector] $n]
    set v_if [cmul [load $f_if 0 $hold] $current]
    set gain [cabs $v_if]

    # A gain this small is the solver's roundoff, as for 1x mixing in an exactly matched pair
    if {$gain < $conductance::least_gain} {
        return inf
    }
    # available against delivered power
    return [expr {10.0 * log10(($load_ohm / (4.0 * $source_ohm)) / ($gain * $gain))}]
}

# Terms below least_gain of the mean conductance count as zero.
proc conductance::predict {table drive size_a size_b} {
    variable sidebands
    variable least_gain
    variable f_if2x
    variable f_if1x
    set terms [terms $table $drive $size_a $size_b [expr {2 * $sidebands}]]
    set cl [loss $terms $f_if2x 2]
    set cl1 [loss $terms $f_if1x 1]
    set floor [expr {$least_gain * [cabs [dict get $terms 0]]}]
    set g1 [cabs [dict get $terms 1]]
    set g2 [cabs [dict get $terms 2]]
    if {$g2 <= $floor} {
        set ratio [expr {$g1 <= $floor ? "none" : "inf"}]
    } elseif {$g1 <= $floor} {
        set ratio -inf
    } else {
        set ratio [expr {20.0 * log10($g1 / $g2)}]
    }
    if {$cl eq "inf"} {
        set rejection none
    } elseif {$cl1 eq "inf"} {
        set rejection inf
    } else {
        set rejection [expr {$cl1 - $cl}]
    }
    return [dict create cl_db $cl cl1x_db $cl1 rej1x_db $rejection ratio_1x_2x_db $ratio]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create table "" fingers "" mismatch 0.0 shape pulse duty 0.25 edge 50e-12 swing 1.0 bias 0.4]
    foreach {key value} $argv {
        set key [string trimleft $key -]
        if {![dict exists $options $key]} {
            puts stderr "conductance: unknown option -$key (options: [dict keys $options])"
            exit 2
        }
        dict set options $key $value
    }
    if {[catch {
        set table [conductance::read_table [dict get $options table]]
        set drive [dict filter $options key shape duty edge swing bias]
        set fingers [dict get $options fingers]
        if {![string is double -strict $fingers] || $fingers <= 0} {
            error "-fingers takes the finger count of a switch, not '$fingers'"
        }
        set figures [conductance::predict $table $drive $fingers [expr {$fingers * (1.0 + [dict get $options mismatch])}]]
    } message]} {
        puts stderr "conductance: $message"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
