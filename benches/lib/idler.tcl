# Idler terminations of the mixer: the change of conversion loss from the idlers shorted to the
# idlers in 50 ohm, for the pair and for a single switch, from the records of the idler testbench

source [file join [file dirname [file normalize [info script]]] conversion.tcl]

# The deck's path is taken from the project's root, where the sign-off starts the post script.
# The project's own tolerances: the agreement of the port check, the short's resistance, and how
# far the 10 MHz product may move between the two halves of a record.
namespace eval idler {
    variable deck benches/idler.sp
    variable sidebands 24
    variable agree 0.01
    variable short_ohm 1.0
    variable port_ohm 50.0
    variable halves_db 0.05
    # the records' cases, in the deck's order: gate B held, idler short across the port
    variable cases {
        pair_short {0 1}
        pair_open {0 0}
        single_short {1 1}
        single_open {1 0}
    }
    # a held gate swings less than this, and an open branch carries less current
    variable held_v 1e-3
    variable open_a 1e-9
}

# The start of the deck's record, from its one 'set idler_start' line; its stop must lie the
# shared record's length after it.
proc idler::start {path} {
    set found {}
    foreach name {idler_start idler_stop} {
        set values {}
        foreach line [split [files::read $path] \n] {
            if {[regexp "^\\s*set\\s+$name\\s*=\\s*\"(\[^\"\]*)\"\\s*$" $line -> value]} {
                lappend values $value
            }
        }
        if {[llength $values] != 1} {
            error "$path has [llength $values] quoted lines 'set $name', not one"
        }
        if {[catch {spectrum::number [lindex $values 0]} seconds]} {
            error "$path: $name $seconds"
        }
        lappend found $seconds
    }
    lassign $found start stop
    set span [expr {($spectrum::points - 1) * $spectrum::step}]
    if {abs($stop - $start - $span) > $spectrum::step / 100.0} {
        error [format "%s: the record from %.9g ns to %.9g ns is not the shared record's %.9g ns" \
            $path [expr {$start * 1e9}] [expr {$stop * 1e9}] [expr {$span * 1e9}]]
    }
    return $start
}

# frequencies of the port check: those kept at 50 ohm, the sidebands fIF + n fLO with n even, and
# the idlers, those with n odd and the multiples of fLO
proc idler::frequencies {} {
    variable sidebands
    set lo [dict get $conversion::tones lo]
    set if [dict get $conversion::tones if2x]
    set keep {}
    set idlers {}
    for {set n [expr {-$sidebands}]} {$n <= $sidebands} {incr n} {
        set f [expr {abs($if + $n * $lo)}]
        if {$n % 2 == 0} {
            lappend keep $f
        } else {
            lappend idlers $f
        }
        if {$n > 0} {
            lappend idlers [expr {$n * $lo}]
        }
    }
    return [list [lsort -real -unique $keep] [lsort -real -unique $idlers]]
}

# The port check, from the AC table of the deck (frequency, then the real and imaginary parts of
# the shorted and of the open port): at every kept frequency the two agree within agree, and at
# every idler the open port is port_ohm within agree and the shorted one under short_ohm.
proc idler::ports {path} {
    variable agree
    variable short_ohm
    variable port_ohm
    set record [spectrum::read $path]
    set names [dict get $record names]
    if {$names ne {frequency short_re short_im open_re open_im}} {
        error "$path has the columns '$names', not frequency short_re short_im open_re open_im"
    }
    set table [dict create]
    set columns [dict get $record columns]
    set k 0
    foreach f [dict get $record time] {
        set key [expr {round($f)}]
        if {[dict exists $table $key]} {
            error "$path has two rows at [format %.6g [expr {$f / 1e6}]] MHz"
        }
        dict set table $key [lmap column $columns {
            set value [lindex $column $k]
            if {[catch {expr {abs($value) < 1e300}} finite] || !$finite} {
                error "$path: a port impedance at [format %.6g [expr {$f / 1e6}]] MHz is '$value'"
            }
            set value
        }]
        incr k
    }
    lassign [frequencies] keep idlers
    foreach f $keep {
        lassign [row $table $f $path] sr si or oi
        set open [expr {hypot($or, $oi)}]
        if {hypot($sr - $or, $si - $oi) > $agree * $open} {
            error [format "at %.6g MHz the shorted port (%.4g%+.4gj ohm) is not within %g %% of the open one (%.4g%+.4gj ohm)" \
                [expr {$f / 1e6}] $sr $si [expr {100 * $agree}] $or $oi]
        }
    }
    foreach f $idlers {
        lassign [row $table $f $path] sr si or oi
        if {hypot($or - $port_ohm, $oi) > $agree * $port_ohm} {
            error [format "at the idler %.6g MHz the open port is %.4g%+.4gj ohm, not %g ohm within %g %%" \
                [expr {$f / 1e6}] $or $oi $port_ohm [expr {100 * $agree}]]
        }
        if {hypot($sr, $si) >= $short_ohm} {
            error [format "at the idler %.6g MHz the shorted port is %.4g ohm, not under %g ohm" \
                [expr {$f / 1e6}] [expr {hypot($sr, $si)}] $short_ohm]
        }
    }
    return [list [llength $keep] [llength $idlers]]
}

# the row at a frequency, to the hertz
proc idler::row {table f path} {
    set key [expr {round($f)}]
    if {![dict exists $table $key]} {
        error "$path has no row at [format %.6g [expr {$f / 1e6}]] MHz"
    }
    return [dict get $table $key]
}

# Loss of one case's record, after its checks: the gates settled, the 10 MHz product the same in
# both halves, gate B held in a single case and swinging in a pair, and current in the branch
# only when it is across the port.
proc idler::loss {path name limit} {
    variable cases
    variable halves_db
    variable held_v
    variable open_a
    lassign [dict get $cases $name] held shorted
    set record [spectrum::read $path]
    lassign [drive::settled $path $record $limit it] gate_a gate_b
    set swing [drive::swing $gate_b]
    if {$held && $swing >= $held_v} {
        error [format "%s: gate B swings %.3g V, so it is not held for the case %s" $path $swing $name]
    }
    if {!$held && $swing < $drive::least_swing} {
        error [format "%s: gate B swings %.3g V, under %g V, so the case %s has no pair" $path $swing $drive::least_swing $name]
    }
    set branch [drive::mean [lmap i [drive::finite $record trap_current] {expr {abs($i)}}]]
    if {$shorted && $branch < $open_a} {
        error [format "%s: the idler branch carries %.3g A on average, so it is not across the port for the case %s" $path $branch $name]
    }
    if {!$shorted && $branch >= $open_a} {
        error [format "%s: the idler branch carries %.3g A on average, so it is not open for the case %s" $path $branch $name]
    }
    set if_out [drive::finite $record if_out]
    set half [expr {[llength $if_out] / 2}]
    set first [spectrum::amplitude [lrange $if_out 0 [expr {$half - 1}]] 1]
    set second [spectrum::amplitude [lrange $if_out $half end] 1]
    if {$first <= 0.0 || $second <= 0.0} {
        error "$path: a half of the record holds no 10 MHz product"
    }
    set moved [expr {20.0 * log10($first / $second)}]
    if {abs($moved) > $halves_db} {
        error [format "%s: the 10 MHz product differs by %.3g dB between the halves of the record, more than %g dB, so the port has not settled" \
            $path $moved $halves_db]
    }
    set tones $conversion::tones
    set rf [conversion::available [conversion::tone $record rf_open [dict get $tones rf2x]]]
    set if [conversion::delivered [conversion::tone $record if_out [dict get $tones if2x]]]
    return [conversion::ratio_db $rf $if "[conversion::megahertz [dict get $tones if2x]] product"]
}

# every figure of one run folder: the pair's change as a magnitude, the single switch's signed,
# positive when the loss grows with the idlers in 50 ohm
proc idler::measure {folder} {
    variable deck
    variable cases
    set spectrum::start [start $deck]
    ports [file join $folder idler_ports.txt]
    set limit [conversion::settle_limit $conversion::config]
    set k 0
    set losses [dict create]
    foreach name [dict keys $cases] {
        incr k
        set path [file join $folder idler$k.txt]
        if {![file isfile $path]} {
            error "no record $path of the case $name"
        }
        dict set losses $name [loss $path $name $limit]
    }
    set extra [file join $folder idler[incr k].txt]
    if {[file exists $extra]} {
        error "$extra is a record past the [dict size $cases] cases of the deck"
    }
    return [dict create \
        dcl_pair_db [expr {abs([dict get $losses pair_open] - [dict get $losses pair_short])}] \
        dcl_single_db [expr {[dict get $losses single_open] - [dict get $losses single_short]}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    drive::run_script idler idler::measure {} folder
}
