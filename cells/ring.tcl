# Guard rings: closed tap bands with li and met1 on top, contacted all round

namespace eval ring {
    variable band 500        ;# tap, li and met1 width of a ring
    variable well_band 1000  ;# n-well width of an n ring
    variable corner_clear 100
    variable pn_gap 300      ;# p+ tap to the n ring's well
}

# Four overlapping bands of one layer around a box
proc ring::annulus {layer box width net} {
    lassign $box x1 y1 x2 y2
    shapes::rect $layer [expr {$x1 - $width}] [expr {$y1 - $width}] $x1 [expr {$y2 + $width}] $net
    shapes::rect $layer $x2 [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}] $net
    shapes::rect $layer $x1 [expr {$y1 - $width}] $x2 $y1 $net
    shapes::rect $layer $x1 $y2 $x2 [expr {$y2 + $width}] $net
}

# Contact strips along the middle of each side; corners are left without cuts
proc ring::contacts {layer box width net} {
    variable corner_clear
    lassign $box x1 y1 x2 y2
    set half [expr {[shapes::nm $rules::licon_1] / 2}]
    set middle [expr {$width / 2}]
    set xl [expr {$x1 - $middle}]
    set xr [expr {$x2 + $middle}]
    set yb [expr {$y1 - $middle}]
    set yt [expr {$y2 + $middle}]
    shapes::rect $layer [expr {$xl - $half}] [expr {$y1 + $corner_clear}] [expr {$xl + $half}] [expr {$y2 - $corner_clear}] $net
    shapes::rect $layer [expr {$xr - $half}] [expr {$y1 + $corner_clear}] [expr {$xr + $half}] [expr {$y2 - $corner_clear}] $net
    shapes::rect $layer [expr {$x1 + $corner_clear}] [expr {$yb - $half}] [expr {$x2 - $corner_clear}] [expr {$yb + $half}] $net
    shapes::rect $layer [expr {$x1 + $corner_clear}] [expr {$yt - $half}] [expr {$x2 - $corner_clear}] [expr {$yt + $half}] $net
}

# One tap ring whose inside edge is box
proc ring::tap {box tap contact net} {
    variable band
    annulus $tap $box $band $net
    annulus li $box $band $net
    annulus m1 $box $band $net
    contacts $contact $box $band $net
    contacts mcon $box $band $net
}

proc ring::grow {box by} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

# Draw the ring of a type (p, n, pn) around an inside box. Returns the outer box.
proc ring::draw {type box} {
    variable band
    variable well_band
    variable pn_gap
    lassign $box x1 y1 x2 y2
    set shortest [expr {min($x2 - $x1, $y2 - $y1)}]
    set needed [expr {2 * $ring::corner_clear + [shapes::nm $rules::licon_1]}]
    if {$shortest < $needed} {
        error "ring inside of [shapes::um $shortest] um is below [shapes::um $needed] um"
    }
    set outer $box
    if {$type in {p pn}} {
        tap $outer psd psc VSS
        set outer [grow $outer $band]
    }
    if {$type in {n pn}} {
        if {$type eq "pn"} {
            set outer [grow $outer $pn_gap]
        }
        annulus nwell $outer $well_band VDD
        set inset [expr {($well_band - $band) / 2}]
        tap [grow $outer $inset] nsd nsc VDD
        set outer [grow $outer $well_band]
    }
    return $outer
}
