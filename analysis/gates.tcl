# The drive that a record's gates show, in the terms of the conductance analysis: levels, edge
# times, the switches' g(VGS) table at a corner, and the pair's conductance terms from the
# recorded waveforms. Used by analysis/block.tcl and analysis/rejection_study.tcl.

source [file join [file dirname [file normalize [info script]]] summary.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib drive.tcl]

namespace eval gates {}

# Least, greatest and mean of a gate's samples
proc gates::levels {samples} {
    return [list {*}[summary::span $samples] [drive::mean $samples]]
}

# g(VGS) of one switch finger at a process and temperature, from analysis/gvgs.sp run in dir
proc gates::table {dir process temp} {
    global env
    file mkdir $dir
    set channel [open $dir/models.sp w]
    puts $channel ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process"
    puts $channel ".temp $temp"
    close $channel
    file copy -force analysis/gvgs.sp $dir/gvgs.sp
    if {[catch {exec sh -c "cd $dir && ngspice -b gvgs.sp > gvgs.log 2>&1"} message]} {
        error "ngspice failed on $dir/gvgs.sp: $message"
    }
    return [conductance::read_table $dir/gvgs.txt]
}

# Mean 10-90 % rise and 90-10 % fall times of a gate, each from a crossing of one level to the
# next crossing of the other in the same direction. Crossings are placed by linear interpolation
# on the record's 48.8 ps grid, so an edge of a few steps reads long where a step spans the bend
# at its top or bottom: a 100 ps linear edge (80 ps from 10 to 90 %) reads about 95 ps.
proc gates::edges {time samples} {
    lassign [gates::levels $samples] low high
    if {$high - $low < $drive::least_swing} {
        error [format "the gate swings %.3g V, under %g V, so it has no edges to read" [expr {$high - $low}] $drive::least_swing]
    }
    set lower [expr {$low + 0.1 * ($high - $low)}]
    set upper [expr {$low + 0.9 * ($high - $low)}]
    set events {}
    foreach crossing [drive::crossings $time $samples $lower] {
        lappend events [list [lindex $crossing 1] [lindex $crossing 0] lower]
    }
    foreach crossing [drive::crossings $time $samples $upper] {
        lappend events [list [lindex $crossing 1] [lindex $crossing 0] upper]
    }
    set events [lsort -real -index 0 $events]
    set rises {}
    set falls {}
    set pending ""
    foreach event $events {
        lassign $event t direction level
        if {$direction eq "rise" && $level eq "lower"} {
            set pending [list rise $t]
        } elseif {$direction eq "fall" && $level eq "upper"} {
            set pending [list fall $t]
        } elseif {$pending ne "" && [lindex $pending 0] eq $direction} {
            set span [expr {$t - [lindex $pending 1]}]
            if {$direction eq "rise"} { lappend rises $span } else { lappend falls $span }
            set pending ""
        }
    }
    if {[llength $rises] < 30 || [llength $falls] < 30} {
        error "the gate has [llength $rises] whole rises and [llength $falls] whole falls, too few to read its edges"
    }
    return [list [drive::mean $rises] [drive::mean $falls]]
}

# Fourier terms G(k), k = -kmax..kmax, of the pair's conductance from the recorded gate waveforms:
# the record holds 40 LO periods, so LO harmonic k is bin 40 k of the whole record
proc gates::recorded_terms {table gate_a gate_b fingers kmax} {
    set count [llength $gate_a]
    set g {}
    foreach a $gate_a b $gate_b {
        lappend g [expr {$fingers * ([conductance::lookup $table $a] + [conductance::lookup $table $b])}]
    }
    set periods [expr {round($spectrum::points * $spectrum::step * $conductance::f_lo)}]
    set terms [dict create]
    for {set k 0} {$k <= $kmax} {incr k} {
        set omega [expr {2.0 * $conductance::pi * $k * $periods / $count}]
        set re 0.0
        set im 0.0
        set n 0
        foreach value $g {
            set re [expr {$re + $value * cos($omega * $n)}]
            set im [expr {$im - $value * sin($omega * $n)}]
            incr n
        }
        dict set terms $k [list [expr {$re / $count}] [expr {$im / $count}]]
        dict set terms [expr {-$k}] [list [expr {$re / $count}] [expr {-$im / $count}]]
    }
    return $terms
}
