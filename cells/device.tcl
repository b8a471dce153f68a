# Finger rows

namespace eval device {}

# Row offsets in nm
proc device::metrics {w l} {
    set contact [shapes::nm $rules::licon_1]
    set pad [expr {max($l, $contact + 2 * [shapes::nm $rules::licon_8])}]
    set needed [expr {($pad + [shapes::nm $rules::poly_2] - $contact - $l) / 2.0}]
    set gap [shapes::grid_up [expr {max([shapes::nm $rules::licon_11], $needed)}]]
    set pitch [expr {$contact + $l + 2 * $gap}]

    # The gate contact's li pad must clear the strip li by li.3, and the strip li ends li.5
    # past its contacts, so the gate contacts can sit higher than licon.14 alone puts them.
    set strip_top [expr {[shapes::nm $rules::li_5] - [shapes::nm $rules::licon_5c]}]
    set pad_li [expr {$contact / 2}]
    set poly_contact [shapes::grid_up [expr {$strip_top + [shapes::nm $rules::li_3] + $pad_li}]]
    set poly_contact [expr {max($poly_contact, [shapes::nm $rules::licon_14])}]

    return [dict create w $w l $l pitch $pitch gap $gap contact $contact pad $pad \
                strip_top $strip_top poly_contact $poly_contact pad_li $pad_li \
                diff_end [expr {$contact / 2 + [shapes::nm $rules::licon_5c]}]]
}

# One row and its placement
proc device::row {metrics index gates strips base mirrored layer} {
    set w [dict get $metrics w]
    set count [llength $gates]
    if {[llength $strips] != $count + 1} {
        error "row $index: [llength $strips] strips for $count gates"
    }

    set x_left [expr {-[dict get $metrics diff_end]}]
    set x_right [expr {$count * [dict get $metrics pitch] + [dict get $metrics diff_end]}]
    set contact_low [expr {$w + [dict get $metrics poly_contact]}]
    set place [dict create base $base mirrored $mirrored w $w gates $gates strips $strips \
                   x_left $x_left x_right $x_right contact_low $contact_low \
                   contact_high [expr {$contact_low + [dict get $metrics contact]}]]

    row_rect $place ndiff $x_left 0 $x_right $w ""
    row_strips $place $metrics
    dict set place gate_x [row_gates $place $metrics $layer]
    return $place
}

# Contacted S/D strips
proc device::row_strips {place metrics} {
    set w [dict get $place w]
    set pitch [dict get $metrics pitch]
    set strip_top [dict get $metrics strip_top]
    set half [expr {[dict get $metrics contact] / 2}]
    set strap_half [expr {$route::via / 2}]
    set enclosure [shapes::nm $rules::licon_5c]
    set k 0
    foreach net [dict get $place strips] {
        set x [expr {$k * $pitch}]
        row_rect $place ndc [expr {$x - $half}] $enclosure [expr {$x + $half}] [expr {$w - $enclosure}] $net
        row_rect $place li [expr {$x - $half}] [expr {-$strip_top}] [expr {$x + $half}] [expr {$w + $strip_top}] $net
        row_rect $place mcon [expr {$x - $half}] $enclosure [expr {$x + $half}] [expr {$w - $enclosure}] $net
        row_rect $place m1 [expr {$x - $strap_half}] 0 [expr {$x + $strap_half}] $w $net
        incr k
    }
}

# Gates and their contacts
proc device::row_gates {place metrics layer} {
    set w [dict get $place w]
    set l [dict get $metrics l]
    set pitch [dict get $metrics pitch]
    set contact [dict get $metrics contact]
    set pad_li [dict get $metrics pad_li]
    set first [expr {$contact / 2 + [dict get $metrics gap]}]
    set cap [shapes::nm $rules::poly_8]
    set pad_enclosure [shapes::nm $rules::licon_8]
    set poly_enclosure [shapes::nm $rules::licon_8a]
    set contact_low [dict get $place contact_low]
    set contact_high [dict get $place contact_high]
    set contacts {}
    set i 0
    foreach net [dict get $place gates] {
        set x1 [expr {$i * $pitch + $first}]
        set x2 [expr {$x1 + $l}]
        set contact_x1 [shapes::grid_down [expr {($x1 + $x2 - $contact) / 2}]]
        set contact_x2 [expr {$contact_x1 + $contact}]
        set pad_x1 [expr {min($x1, $contact_x1 - $pad_enclosure)}]
        set pad_x2 [expr {max($x2, $contact_x2 + $pad_enclosure)}]
        lappend contacts [list $contact_x1 $contact_x2]

        row_rect $place poly $x1 [expr {-$cap}] $x2 [expr {$contact_low - $poly_enclosure}] $net
        row_rect $place poly $pad_x1 [expr {$contact_low - $poly_enclosure}] $pad_x2 [expr {$contact_high + $poly_enclosure}] $net
        row_rect $place $layer $x1 0 $x2 $w $net
        row_rect $place pc $contact_x1 $contact_low $contact_x2 $contact_high $net
        row_rect $place li $contact_x1 [expr {$contact_low - $pad_li}] $contact_x2 [expr {$contact_high + $pad_li}] $net
        incr i
    }
    return $contacts
}

# Row-local to global
proc device::row_y {place y} {
    if {[dict get $place mirrored]} {
        return [expr {[dict get $place base] + [dict get $place w] - $y}]
    }
    return [expr {[dict get $place base] + $y}]
}

proc device::row_span {place y1 y2} {
    return [lsort -integer [list [row_y $place $y1] [row_y $place $y2]]]
}

proc device::row_rect {place layer x1 y1 x2 y2 net} {
    shapes::rect $layer $x1 [row_y $place $y1] $x2 [row_y $place $y2] $net
}
