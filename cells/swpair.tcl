# Common-centroid switch pair

# guard ring procs
generate::kind ring

namespace eval swpair {
    variable bus_pitch 2500         ;# finger width for each D/S bus pair over a row
    variable bus_inset 150          ;# D/S bus inside its share of the finger width
    variable bus_overhang 100       ;# D/S bus past the straps at the row ends
    variable gate_bus 400           ;# GA and GB bus width
    variable gate_bus_rise {near 700 far 1400}  ;# gate buses above the diffusion
    variable back_space 500         ;# diffusion to diffusion of two rows back to back
    variable region_space 300       ;# gate region to gate region of two row pairs
    variable gate_spine 400         ;# GA and GB spine width
    variable current_spine 2000     ;# D and S spine width
    variable spine_space 300        ;# spine to spine, and spine to the row-end straps
    variable spine_via_inset 70     ;# via1 area inside a D or S spine
    variable clearance 400          ;# content to the ring's inside edge
}

# lengths in um, and counts
proc swpair::numbers {} {
    return {w length l length fingers count dummies count}
}

proc swpair::defaults {} {
    set device nfet_01v8_lvt
    return [dict create kind swpair name "" device $device w "" \
                l [dict get $rules::devices $device lmin] fingers "" pattern "" dummies 1 ring p]
}

# Least width in um for two buses with via1
proc swpair::least_width {} {
    variable bus_inset
    return [shapes::um [expr {2 * ($route::via + 2 * $bus_inset)}]]
}

proc swpair::check {params} {
    set wmin [least_width]
    set device [dict get $params device]
    if {![params::kit_device $device]} {
        error "device '$device' is not a device of the kit (no sky130_fd_pr__$device model under PDK_ROOT)"
    }
    set allowed {}
    dict for {name limits} $rules::devices {
        if {[dict get $limits type] eq "n"} { lappend allowed $name }
    }
    if {$device ni $allowed} {
        error "device '$device' cannot be drawn as a switch pair (allowed: $allowed)"
    }
    set limits [dict get $rules::devices $device]

    set w [params::number $params w]
    set l [params::number $params l]
    if {$w < [dict get $limits wmin] - 1e-9} {
        error "w $w um is below the $device model's least width of [dict get $limits wmin] um"
    }
    if {$w < $wmin - 1e-9} {
        error "w $w um is below $wmin um, which a switch pair needs for its D and S buses over each row"
    }
    if {$l < [dict get $limits lmin] - 1e-9} {
        error "l $l um is below the $device model's least length of [dict get $limits lmin] um"
    }

    set fingers [dict get $params fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "fingers '$fingers' is not a positive integer"
    }
    set dummies [dict get $params dummies]
    if {![string is integer -strict $dummies] || $dummies < 1} {
        error "dummies '$dummies' must be an integer of at least 1, so that every row ends in a dummy"
    }

    set pattern [dict get $params pattern]
    if {![regexp {^[AB]+(/[AB]+)*$} $pattern]} {
        error "pattern '$pattern' may hold only the letters A and B, rows split by /"
    }
    set rows [split $pattern /]
    set length [string length [lindex $rows 0]]
    foreach row $rows {
        if {[string length $row] != $length} {
            error "pattern '$pattern' has rows of different lengths"
        }
    }
    if {[llength $rows] > 1 && [llength $rows] % 2} {
        error "pattern '$pattern' has [llength $rows] rows; a 2D common centroid needs an even row count"
    }
    foreach letter {A B} {
        set count [regexp -all $letter $pattern]
        if {$count != $fingers} {
            error "pattern '$pattern' has $count fingers of $letter, but fingers is $fingers"
        }
    }

    set ring [dict get $params ring]
    if {$ring ni {p pn}} {
        error "ring '$ring' leaves the nfet bodies without a p+ tap (allowed: p pn)"
    }
}

proc swpair::checks {params} {
    return {centroid dummies ring}
}

proc swpair::ports {params} {
    return [concat {D S GA GB} [ring::supplies [dict get $params ring]]]
}

# A dummy is shorted onto the strip beside it. The first strip of a row is S, and the last is S
# for an even row length and D for an odd one.
proc swpair::devices {params} {
    set model sky130_fd_pr__[dict get $params device]
    set size "w=[dict get $params w] l=[dict get $params l]"
    set fingers [dict get $params fingers]
    set lines {}
    foreach letter {A B} {
        for {set i 1} {$i <= $fingers} {incr i} {
            lappend lines "X$letter$i D G$letter S VSS $model $size"
        }
    }

    set rows [split [dict get $params pattern] /]
    set far [expr {[string length [lindex $rows 0]] % 2 ? "D" : "S"}]
    set index 0
    foreach row $rows {
        for {set i 0} {$i < [dict get $params dummies]} {incr i} {
            lappend lines "XDUM[incr index] S VSS S VSS $model $size"
            lappend lines "XDUM[incr index] $far VSS $far VSS $model $size"
        }
    }
    return $lines
}

proc swpair::draw {params} {
    variable clearance
    set metrics [device::metrics [shapes::nm [dict get $params w]] [shapes::nm [dict get $params l]]]
    set places [rows $params $metrics]
    set spines [spines $metrics [llength [dict get [lindex $places 0] gates]]]

    set routed {}
    foreach place $places {
        set buses [source_drain_buses $place $metrics $spines]
        lappend buses {*}[gate_buses $place $metrics $spines]
        gate_stubs $place $metrics
        dict set place buses $buses
        lappend routed $place
    }
    draw_spines $routed $spines

    set inner [ring::grow [shapes::bbox] $clearance]
    set outer [ring::around [dict get $params ring] $inner]
    tie_dummies $routed $metrics $inner [dict get $params dummies]
    pins $routed $spines $outer
    ring::labels [dict get $params ring] $inner 1
}

# Gate and strip nets of a row
proc swpair::row_nets {letters dummies} {
    set gates [lrepeat $dummies VSS]
    foreach letter [split $letters ""] {
        lappend gates G$letter
    }
    lappend gates {*}[lrepeat $dummies VSS]

    set active [string length $letters]
    set strips {}
    for {set k 0} {$k <= $active} {incr k} {
        lappend strips [expr {$k % 2 ? "D" : "S"}]
    }
    set strips [concat [lrepeat $dummies [lindex $strips 0]] $strips \
                    [lrepeat $dummies [lindex $strips end]]]
    return [list $gates $strips]
}

# Rows are placed bottom-up and returned top row first. Every other row is mirrored, so that two
# rows sit back to back with their gate regions (contacts and both gate buses) outside. The two
# middle rows are always such a pair, which leaves the gap between them at the middle of the cell
# for the D and S pins.
proc swpair::rows {params metrics} {
    variable gate_bus
    variable gate_bus_rise
    variable back_space
    variable region_space
    set w [dict get $metrics w]
    set dummies [dict get $params dummies]
    set layer [dict get $rules::devices [dict get $params device] layer]
    set region [expr {[dict get $gate_bus_rise far] + $gate_bus}]
    set patterns [split [dict get $params pattern] /]
    set count [llength $patterns]

    set places {}
    set cursor 0
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        set mirrored [expr {$count > 1 && ($index + $count / 2 + 1) % 2}]
        if {$mirrored} {
            set base [expr {$cursor + $region}]
            set cursor [expr {$base + $w + $back_space}]
        } else {
            set base $cursor
            set cursor [expr {$base + $w + $region + $region_space}]
        }
        lassign [row_nets [lindex $patterns $index] $dummies] gates strips
        set places [linsert $places 0 [device::row $metrics $index $gates $strips $base $mirrored $layer]]
    }
    return $places
}

# Spine spans of each net, from the rows outward GA, S and D on the left and GB, S and D on the
# right. D and S have a spine on each side because the rotation takes each side onto the other.
proc swpair::spines {metrics count} {
    variable gate_spine
    variable current_spine
    variable spine_space
    set strap_half [expr {$route::via / 2}]
    set left [expr {-$strap_half - $spine_space}]
    set right [expr {$count * [dict get $metrics pitch] + $strap_half + $spine_space}]
    set spines [dict create]
    foreach {net width} [list G $gate_spine S $current_spine D $current_spine] {
        set left_span [list [expr {$left - $width}] $left]
        set right_span [list $right [expr {$right + $width}]]
        if {$net eq "G"} {
            dict set spines GA [list $left_span]
            dict set spines GB [list $right_span]
        } else {
            dict set spines $net [list $left_span $right_span]
        }
        set left [expr {$left - $width - $spine_space}]
        set right [expr {$right + $width + $spine_space}]
    }
    return $spines
}

# Gate bus heights of a row. The rotation takes a row onto a mirrored one with A and B swapped,
# so GA runs nearer in an unmirrored row and GB in a mirrored one.
proc swpair::rises {place} {
    variable gate_bus_rise
    set near [dict get $gate_bus_rise near]
    set far [dict get $gate_bus_rise far]
    if {[dict get $place mirrored]} {
        return [dict create GA $far GB $near]
    }
    return [dict create GA $near GB $far]
}

# D and S buses over a row, each from its left spine to its right one
proc swpair::source_drain_buses {place metrics spines} {
    variable bus_pitch
    variable bus_inset
    variable spine_via_inset
    set w [dict get $metrics w]
    set pitch [dict get $metrics pitch]
    set strips [dict get $place strips]
    set count [expr {2 * max(1, $w / $bus_pitch)}]
    set share [shapes::grid_down [expr {$w / $count}]]

    set buses {}
    for {set i 0} {$i < $count} {incr i} {
        set net [expr {$i % 2 ? "D" : "S"}]
        lassign [device::row_span $place [expr {$i * $share + $bus_inset}] [expr {($i + 1) * $share - $bus_inset}]] y1 y2
        set spans [dict get $spines $net]
        route::bus [lindex $spans 0 0] [lindex $spans end 1] $y1 $y2 $net
        foreach span $spans {
            lassign $span x1 x2
            route::via1_area [expr {$x1 + $spine_via_inset}] $y1 [expr {$x2 - $spine_via_inset}] $y2 $net
        }
        set k 0
        foreach strip $strips {
            if {$strip eq $net} {
                route::via1 [expr {$k * $pitch}] $y1 $y2 $net
            }
            incr k
        }
        lappend buses [list $net $y1 $y2]
    }
    return $buses
}

# GA and GB buses
proc swpair::gate_buses {place metrics spines} {
    variable gate_bus
    set w [dict get $metrics w]
    set via_half [expr {$route::via / 2}]

    set buses {}
    dict for {net rise} [rises $place] {
        lassign [device::row_span $place [expr {$w + $rise}] [expr {$w + $rise + $gate_bus}]] y1 y2
        lassign [lindex [dict get $spines $net] 0] x1 x2
        set stubs {}
        foreach gate [dict get $place gates] contact [dict get $place gate_x] {
            if {$gate eq $net} {
                lappend stubs [expr {([lindex $contact 0] + [lindex $contact 1]) / 2}]
            }
        }
        route::bus [expr {min($x1, [lindex $stubs 0] - $via_half)}] \
            [expr {max($x2, [lindex $stubs end] + $via_half)}] $y1 $y2 $net
        route::via1 [expr {($x1 + $x2) / 2}] $y1 $y2 $net
        set middle [expr {($y1 + $y2) / 2}]
        foreach x $stubs {
            route::via1 $x [expr {$middle - $via_half}] [expr {$middle + $via_half}] $net
        }
        lappend buses [list $net $y1 $y2]
    }
    return $buses
}

# Gate stubs in met1
proc swpair::gate_stubs {place metrics} {
    variable gate_bus
    set w [dict get $metrics w]
    set via_half [expr {$route::via / 2}]
    set low [dict get $place contact_low]
    set high [dict get $place contact_high]
    set enclosure [shapes::nm $rules::met1_5]
    set rises [rises $place]
    foreach gate [dict get $place gates] contact [dict get $place gate_x] {
        if {$gate eq "VSS"} continue
        lassign $contact x1 x2
        device::row_rect $place mcon $x1 $low $x2 $high $gate
        set top [expr {$w + [dict get $rises $gate] + $gate_bus}]
        set middle [expr {($x1 + $x2) / 2}]
        device::row_rect $place m1 [expr {$middle - $via_half}] [expr {$low - $enclosure}] \
            [expr {$middle + $via_half}] $top $gate
    }
}

# Spines across their buses
proc swpair::draw_spines {places spines} {
    foreach net {GA GB D S} {
        set ys {}
        foreach place $places {
            foreach bus [dict get $place buses] {
                lassign $bus bus_net y1 y2
                if {$bus_net eq $net} { lappend ys $y1 $y2 }
            }
        }
        set ys [lsort -integer $ys]
        foreach span [dict get $spines $net] {
            route::spine {*}$span [lindex $ys 0] [lindex $ys end] $net
        }
    }
}

# Dummy gates to the ring
proc swpair::tie_dummies {places metrics inner dummies} {
    lassign $inner inner_left - inner_right
    set band_middle [expr {$ring::band / 2}]
    set pad_li [dict get $metrics pad_li]
    foreach place $places {
        set contacts [dict get $place gate_x]
        set low [expr {[dict get $place contact_low] - $pad_li}]
        set high [expr {[dict get $place contact_high] + $pad_li}]
        set left_dummy [lindex $contacts [expr {$dummies - 1}] 1]
        set right_dummy [lindex $contacts end-[expr {$dummies - 1}] 0]
        device::row_rect $place li [expr {$inner_left - $band_middle}] $low $left_dummy $high VSS
        device::row_rect $place li $right_dummy $low [expr {$inner_right + $band_middle}] $high VSS
    }
}

# Pins. GA leaves on the left at the top row's GA bus and GB on the right at the bottom row's GB
# bus, each the other's image. The S buses on either side of the gap between the two middle rows
# are joined across it into one plate, labelled S at the middle of the cell, and D leaves on both
# sides along the middle line. The horizontal mirror also swaps A and B, and it leaves every D and
# S label in place, so the extracted A and B on-resistances come out equal.
proc swpair::pins {places spines outer} {
    variable spine_via_inset
    set top [lindex $places 0]
    set bottom [lindex $places end]
    foreach {net place side} [list GA $top left GB $bottom right] {
        edge_pin $net $side {*}[first_bus $place $net] [lindex [dict get $spines $net] 0] $outer
    }

    # A single row has no middle gap, and no image either
    set count [llength $places]
    if {$count == 1} {
        edge_pin D left {*}[first_bus $top D] [lindex [dict get $spines D] 0] $outer
        edge_pin S right {*}[first_bus $top S] [lindex [dict get $spines S] end] $outer
        return
    }

    # S plate across the middle gap
    set upper [lindex $places [expr {$count / 2 - 1}]]
    set lower [lindex $places [expr {$count / 2}]]
    set low [lindex [first_bus $lower S] 0]
    set high [lindex [first_bus $upper S] 1]
    set spans [dict get $spines S]
    set left [lindex $spans 0 0]
    set right [lindex $spans end 1]
    route::bus $left $right $low $high S
    foreach span $spans {
        lassign $span x1 x2
        route::via1_area [expr {$x1 + $spine_via_inset}] $low [expr {$x2 - $spine_via_inset}] $high S
    }
    set middle_x [expr {($left + $right) / 2}]
    set middle_y [expr {($low + $high) / 2}]
    set half [expr {$route::label / 2}]
    shapes::label S m2 [expr {$middle_x - $half}] [expr {$middle_y - $half}] \
        [expr {$middle_x + $half}] [expr {$middle_y + $half}]

    # D plates from the edges over the D spines, joining the D buses beside the S plate
    set low [lindex [first_bus $lower D] 0]
    set high [lindex [first_bus $upper D] 1]
    lassign $outer outer_left - outer_right
    lassign [dict get $spines D] left_span right_span
    route::bus $outer_left [lindex $left_span 1] $low $high D
    route::bus [lindex $right_span 0] $outer_right $low $high D
    foreach span [list $left_span $right_span] {
        lassign $span x1 x2
        route::via1_area [expr {$x1 + $spine_via_inset}] $low [expr {$x2 - $spine_via_inset}] $high D
    }
    set y1 [expr {$middle_y - $half}]
    set y2 [expr {$middle_y + $half}]
    shapes::label D m2 $outer_left $y1 [expr {$outer_left + $route::label}] $y2
    shapes::label D m2 [expr {$outer_right - $route::label}] $y1 $outer_right $y2
}

proc swpair::first_bus {place net} {
    foreach bus [dict get $place buses] {
        lassign $bus bus_net y1 y2
        if {$bus_net eq $net} { return [list $y1 $y2] }
    }
    error "a row has no $net bus"
}

# met2 from across a spine to the cell edge, labelled at the edge
proc swpair::edge_pin {net side y1 y2 span outer} {
    lassign $outer outer_left - outer_right
    lassign $span spine_left spine_right
    if {$side eq "left"} {
        route::bus $outer_left $spine_right $y1 $y2 $net
        shapes::label $net m2 $outer_left $y1 [expr {$outer_left + $route::label}] $y2
    } else {
        route::bus $spine_left $outer_right $y1 $y2 $net
        shapes::label $net m2 [expr {$outer_right - $route::label}] $y1 $outer_right $y2
    }
}
