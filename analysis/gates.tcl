# The drive a record's gates show, in the terms of the conductance analysis

source [file join [file dirname [file normalize [info script]]] summary.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib drive.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] cells params.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] lib config.tcl]

namespace eval gates {
    variable here [file dirname [file normalize [info script]]]
}

# Switch pair placed by a schematic
proc gates::switch_pair {schematic params} {
    set names {}
    foreach line [split [files::read $schematic] \n] {
        if {[regexp -nocase {^\s*x\S*\s.*\s(cuapair_swpair_\w+)\s*$} $line -> name] && $name ni $names} {
            lappend names $name
        }
    }
    if {[llength $names] != 1} {
        error "$schematic places [llength $names] switch pairs ([join $names {, }]), not one"
    }
    set pair [params::load [file join $params [lindex $names 0].tcl]]
    foreach key {device w l fingers} {
        if {![dict exists $pair $key]} {
            error "[lindex $names 0] has no $key"
        }
    }
    foreach key {w l} {
        summary::number [dict get $pair $key]
    }
    set fingers [dict get $pair fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "[lindex $names 0] has '$fingers' fingers, not a whole number"
    }
    return [dict create name [lindex $names 0] device [dict get $pair device] \
        w [dict get $pair w] l [dict get $pair l] fingers $fingers]
}

# Switch pair of the signed-off block
proc gates::block_pair {config} {
    variable here
    set schematic [config::get [config::get $config library] schematic]
    return [switch_pair $schematic [file join [file dirname $here] params]]
}

# Least, greatest and mean
proc gates::levels {samples} {
    return [list {*}[summary::span $samples] [drive::mean $samples]]
}

# Models of a corner
proc gates::models {corner} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's models cannot be found"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    return ".lib $library [config::get $corner process]\n.temp [config::get $corner temp]\n"
}

# g(VGS) table at a corner
proc gates::table {dir corner switch} {
    variable here
    file mkdir $dir
    files::write $dir/models.sp [models $corner]
    files::write $dir/finger.sp [format "Xfinger d g 0 0 sky130_fd_pr__%s w=%s l=%s\n" \
        [dict get $switch device] [dict get $switch w] [dict get $switch l]]
    file copy -force [file join $here gvgs.sp] $dir/gvgs.sp
    if {[catch {exec sh -c "cd '$dir' && ngspice -b gvgs.sp > gvgs.log 2>&1"} message]} {
        error "ngspice failed on $dir/gvgs.sp: $message (see $dir/gvgs.log)"
    }
    return [conductance::read_table $dir/gvgs.txt]
}

# Crossings are interpolated on the record's grid, so an edge of a few steps reads long. A 100 ps
# linear edge (80 ps from 10 to 90 %) reads about 95 ps.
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

# The record holds whole LO periods, so LO harmonic k is bin k times the period count.
proc gates::recorded_terms {table gate_a gate_b fingers kmax} {
    set count [llength $gate_a]
    set g {}
    foreach a $gate_a b $gate_b {
        lappend g [expr {$fingers * ([conductance::lookup $table $a] + [conductance::lookup $table $b])}]
    }
    set periods $drive::periods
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

# Pair of the core deck (analysis/core.sp): each switch a number of the block's fingers
proc gates::device_pair {switch fingers} {
    set finger [format "sky130_fd_pr__%s w=%s l=%s" [dict get $switch device] [dict get $switch w] [dict get $switch l]]
    set lines [list ".subckt pair d s ga gb"]
    for {set i 1} {$i <= $fingers} {incr i} {
        lappend lines "XA$i d ga s 0 $finger"
        lappend lines "XB$i d gb s 0 $finger"
    }
    lappend lines ".ends pair"
    return "[join $lines \n]\n"
}

# Parameters and drive points of the core deck, its times multiplied by slow
proc gates::core_sweep {vdd bias edge slow ratios duties} {
    lassign [summary::tran_times $slow] step stop start
    return [join [list \
        ".param vdd=$vdd bias=$bias edge=$edge slow=$slow" \
        [format ".param f_lo=%.10g f_rf=%.10g" [dict get $conversion::tones lo] [dict get $conversion::tones rf2x]] \
        ".control" \
        "set ratios = ( $ratios )" \
        "set duties = ( $duties )" \
        "set tstep = $step" \
        "set tstop = $stop" \
        "set tstart = $start" \
        ".endc"] \n]\n
}

# Loss of the core deck with the kit's devices at one pulse drive, run in a folder of its own. The
# gate swing is the coupling ratio times vdd, so a swing is given as vdd with a ratio of one.
proc gates::core_loss {dir corner switch fingers swing bias edge duty} {
    variable here
    file delete -force $dir
    file mkdir $dir
    file copy [file join $here core.sp] $dir/core.sp
    files::write $dir/models.sp [models $corner]
    files::write $dir/pair.sp [device_pair $switch $fingers]
    files::write $dir/sweep.sp [core_sweep $swing $bias $edge 1 1 $duty]
    if {[catch {exec sh -c "cd '$dir' && ngspice -b core.sp > core.log 2>&1"} message]} {
        error "ngspice failed on $dir/core.sp: $message (see $dir/core.log)"
    }
    set record [summary::record $dir/core_1.txt 1]
    set applied [summary::swing_of $record v(ga)]
    if {abs($applied - $swing) > 1e-3} {
        error [format "the gate of %s swings %.4f V, not %.4f V" $dir $applied $swing]
    }
    return [summary::loss $record]
}
