# Finger rows: one diffusion strip a row, gates contacted on one side, S/D strips strapped in met1

namespace eval device {}

# Fixed offsets of a row, in nm, from the finger size
proc device::metrics {w l} {
    set contact [shapes::nm $rules::licon_1]
    set pad [expr {max($l, $contact + 2 * [shapes::nm $rules::licon_8])}]
    set gap [shapes::nm $rules::licon_11]
    set needed [expr {($pad + [shapes::nm $rules::poly_2] - $contact - $l) / 2.0}]
    set gap [shapes::grid_up [expr {max($gap, $needed)}]]
    set pitch [expr {$contact + $l + 2 * $gap}]

    # Contact rows above the diffusion: strip li ends 80 nm past its contacts, and the gate
    # contact's li pad must clear it by li.3.
    set strip_li [shapes::nm $rules::li_5]
    set strip_top [expr {$strip_li - [shapes::nm $rules::licon_5c]}]
    set pad_li [expr {$contact / 2}]
    set poly_contact [shapes::grid_up [expr {$strip_top + [shapes::nm $rules::li_3] + $pad_li}]]
    set poly_contact [expr {max($poly_contact, [shapes::nm $rules::licon_14])}]

    return [dict create w $w l $l pitch $pitch gap $gap contact $contact pad $pad \
                strip_top $strip_top poly_contact $poly_contact pad_li $pad_li \
                strap 260 stub 260 bus 400 bus_space 300 \
                gate_bus1 700 gate_bus2 1400 gate_region 1800 \
                diff_end [expr {$contact / 2 + [shapes::nm $rules::licon_5c]}]]
}

# Draw one row. gates: net of each gate, left to right (dummies on VSS);
# strips: net of each S/D strip, one more than gates. Returns the row's placement.
proc device::row {metrics index gates strips base mirrored layer} {
    dict with metrics {}
    set count [llength $gates]
    if {[llength $strips] != $count + 1} {
        error "row $index: [llength $strips] strips for $count gates"
    }

    set place [dict create base $base mirrored $mirrored w $w]

    # diffusion
    set x_left [expr {-$diff_end}]
    set x_right [expr {$count * $pitch + $diff_end}]
    row_rect $place ndiff $x_left 0 $x_right $w ""

    # S/D strips
    set half [expr {$contact / 2}]
    set strap_half [expr {$strap / 2}]
    set enclosure [shapes::nm $rules::licon_5c]
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$k * $pitch}]
        set net [lindex $strips $k]
        row_rect $place ndc [expr {$x - $half}] $enclosure [expr {$x + $half}] [expr {$w - $enclosure}] $net
        row_rect $place li [expr {$x - $half}] [expr {-$strip_top}] [expr {$x + $half}] [expr {$w + $strip_top}] $net
        row_rect $place mcon [expr {$x - $half}] $enclosure [expr {$x + $half}] [expr {$w - $enclosure}] $net
        row_rect $place m1 [expr {$x - $strap_half}] 0 [expr {$x + $strap_half}] $w $net
    }

    # gates, each with its contact above the diffusion
    set cap [shapes::nm $rules::poly_8]
    set pad_half [expr {$pad / 2}]
    set poly_enclosure [shapes::nm $rules::licon_8a]
    set li_enclosure [expr {$pad_li}]
    set contact_low [expr {$w + $poly_contact}]
    set contact_high [expr {$contact_low + $contact}]
    set gate_x {}
    for {set i 0} {$i < $count} {incr i} {
        set net [lindex $gates $i]
        set x1 [expr {$i * $pitch + $half + $gap}]
        set x2 [expr {$x1 + $l}]
        set center2 [expr {$x1 + $x2}]
        set contact_x1 [expr {($center2 - $contact) / 2}]
        set contact_x1 [shapes::grid_down $contact_x1]
        set contact_x2 [expr {$contact_x1 + $contact}]
        set pad_x1 [expr {min($x1, $contact_x1 - [shapes::nm $rules::licon_8])}]
        set pad_x2 [expr {max($x2, $contact_x2 + [shapes::nm $rules::licon_8])}]
        lappend gate_x [list $contact_x1 $contact_x2]

        row_rect $place poly $x1 [expr {-$cap}] $x2 [expr {$contact_low - $poly_enclosure}] $net
        row_rect $place poly $pad_x1 [expr {$contact_low - $poly_enclosure}] $pad_x2 [expr {$contact_high + $poly_enclosure}] $net
        row_rect $place $layer $x1 0 $x2 $w $net
        row_rect $place pc $contact_x1 $contact_low $contact_x2 $contact_high $net
        row_rect $place li $contact_x1 [expr {$contact_low - $li_enclosure}] $contact_x2 [expr {$contact_high + $li_enclosure}] $net
    }

    dict set place gate_x $gate_x
    dict set place x_left $x_left
    dict set place x_right $x_right
    dict set place contact_low $contact_low
    dict set place contact_high $contact_high
    return $place
}

# Global y of a row-local y
proc device::row_y {place y} {
    if {[dict get $place mirrored]} {
        return [expr {[dict get $place base] + [dict get $place w] - $y}]
    }
    return [expr {[dict get $place base] + $y}]
}

proc device::row_rect {place layer x1 y1 x2 y2 net} {
    shapes::rect $layer $x1 [row_y $place $y1] $x2 [row_y $place $y2] $net
}
