# Common-centroid switch pair: rows of shared diffusion, gates to GA/GB buses, D/S buses in met2

namespace eval swpair {
    variable clearance 400   ;# inside content to the ring
    variable bus_pitch 2500  ;# diffusion height for each D/S bus pair over a row
}

# Net of each gate and strip of one row; the dummies' strips take the net of their
# neighbour, so every dummy is a shorted device with its gate on VSS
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

proc swpair::draw {params} {
    variable clearance
    variable bus_pitch
    set w [shapes::nm [dict get $params w]]
    set l [shapes::nm [dict get $params l]]
    set dummies [dict get $params dummies]
    set layer [dict get $rules::devices [dict get $params device] layer]
    set metrics [device::metrics $w $l]
    dict with metrics {}

    set rows [split [dict get $params pattern] /]
    set count [expr {[string length [lindex $rows 0]] + 2 * $dummies}]
    set pairs [expr {max(1, $w / $bus_pitch)}]
    set buses [expr {2 * $pairs}]
    set slot [shapes::grid_down [expr {$w / $buses}]]

    # rows bottom-up; row 0 is the top row and has its gate contacts above it
    set places {}
    set cursor 0
    for {set r [expr {[llength $rows] - 1}]} {$r >= 0} {incr r -1} {
        set mirrored [expr {$r % 2}]
        if {$mirrored} {
            set base [expr {$cursor + $gate_region}]
            set cursor [expr {$base + $w + 500}]
        } else {
            set base $cursor
            set cursor [expr {$base + $w + $gate_region + $bus_space}]
        }
        lassign [row_nets [lindex $rows $r] $dummies] gates strips
        set place [device::row $metrics $r $gates $strips $base $mirrored $layer]
        dict set place gates $gates
        dict set place strips $strips
        set places [linsert $places 0 $place]
    }

    # spines beside the rows: D and GA on the left, GB and S on the right; the D and S
    # spines carry the switch current and are wide
    set strap_half [expr {$strap / 2}]
    set last [expr {$count * $pitch}]
    set space $route::spine_space
    set gate $route::spine
    set wide $route::current_spine
    set left [expr {-$strap_half - $space}]
    set right [expr {$last + $strap_half + $space}]
    set spine_x [dict create \
        GA [list [expr {$left - $gate}] $left] \
        D  [list [expr {$left - $gate - $space - $wide}] [expr {$left - $gate - $space}]] \
        GB [list $right [expr {$right + $gate}]] \
        S  [list [expr {$right + $gate + $space}] [expr {$right + $gate + $space + $wide}]]]
    set spans [dict create]

    set half_via [expr {$route::via / 2}]
    set routed {}
    foreach place $places {
        set gates [dict get $place gates]
        set strips [dict get $place strips]

        # D and S buses over the diffusion, alternating from the bottom edge
        for {set i 0} {$i < $buses} {incr i} {
            set net [expr {$i % 2 ? "D" : "S"}]
            set y1 [device::row_y $place [expr {$i * $slot + 150}]]
            set y2 [device::row_y $place [expr {($i + 1) * $slot - 150}]]
            if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
            lassign [dict get $spine_x $net] sx1 sx2
            route::bus [expr {min($sx1, -$strap_half - 100)}] [expr {max($sx2, $last + $strap_half + 100)}] $y1 $y2 $net
            route::via1_area [expr {$sx1 + 70}] $y1 [expr {$sx2 - 70}] $y2 $net
            dict lappend spans $net $y1 $y2
            for {set k 0} {$k < [llength $strips]} {incr k} {
                if {[lindex $strips $k] eq $net} {
                    route::via1 [expr {$k * $pitch}] $y1 $y2 $net
                }
            }
            dict lappend place buses [list $net $y1 $y2]
        }

        # gate buses, GA nearer the row
        foreach net {GA GB} offset [list $gate_bus1 $gate_bus2] {
            set y1 [device::row_y $place [expr {$w + $offset}]]
            set y2 [device::row_y $place [expr {$w + $offset + $bus}]]
            if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
            lassign [dict get $spine_x $net] sx1 sx2
            set xs {}
            foreach gate $gates x [dict get $place gate_x] {
                if {$gate eq $net} { lappend xs [expr {([lindex $x 0] + [lindex $x 1]) / 2}] }
            }
            set bx1 [expr {min($sx1, [lindex $xs 0] - $strap_half)}]
            set bx2 [expr {max($sx2, [lindex $xs end] + $strap_half)}]
            route::bus $bx1 $bx2 $y1 $y2 $net
            route::via1 [expr {($sx1 + $sx2) / 2}] $y1 $y2 $net
            dict lappend spans $net $y1 $y2
            set middle [expr {($y1 + $y2) / 2}]
            foreach x $xs {
                route::via1 $x [expr {$middle - $half_via}] [expr {$middle + $half_via}] $net
            }
            dict lappend place buses [list $net $y1 $y2]
        }

        # gate stubs from each contact to its bus
        set contact_low [dict get $place contact_low]
        set contact_high [dict get $place contact_high]
        foreach gate $gates x [dict get $place gate_x] {
            lassign $x cx1 cx2
            if {$gate eq "VSS"} continue
            device::row_rect $place mcon $cx1 $contact_low $cx2 $contact_high $gate
            set top [expr {$w + ($gate eq "GA" ? $gate_bus1 : $gate_bus2) + $bus}]
            set middle [expr {($cx1 + $cx2) / 2}]
            device::row_rect $place m1 [expr {$middle - $strap_half}] \
                [expr {$contact_low - [shapes::nm $rules::met1_5]}] \
                [expr {$middle + $strap_half}] $top $gate
        }
        lappend routed $place
    }
    set places $routed

    foreach net {GA D GB S} {
        set ys [lsort -integer [dict get $spans $net]]
        lassign [dict get $spine_x $net] sx1 sx2
        route::spine $sx1 $sx2 [lindex $ys 0] [lindex $ys end] $net
    }

    # ring
    set inner [ring::grow [shapes::bbox] $clearance]
    set outer [ring::draw [dict get $params ring] $inner]
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2
    set band_middle [expr {$ring::band / 2}]

    # dummy gates: li from their contacts to the ring
    foreach place $places {
        set gates [dict get $place gates]
        set gate_x [dict get $place gate_x]
        set low [expr {[dict get $place contact_low] - $pad_li}]
        set high [expr {[dict get $place contact_high] + $pad_li}]
        set left [lindex $gate_x [expr {$dummies - 1}] 1]
        set right [lindex $gate_x end-[expr {$dummies - 1}] 0]
        device::row_rect $place li [expr {$ix1 - $band_middle}] $low $left $high VSS
        device::row_rect $place li $right $low [expr {$ix2 + $band_middle}] $high VSS
    }

    # pins: the top row's buses run out to the cell edge
    set top [lindex $places 0]
    foreach entry [dict get $top buses] {
        lassign $entry net y1 y2
        dict set top_bus $net [list $y1 $y2]
    }
    foreach net {GA D} {
        lassign [dict get $top_bus $net] y1 y2
        lassign [dict get $spine_x $net] sx1
        route::bus $ox1 $sx1 $y1 $y2 $net
        shapes::label $net m2 $ox1 $y1 [expr {$ox1 + 400}] $y2
    }
    foreach net {GB S} {
        lassign [dict get $top_bus $net] y1 y2
        lassign [dict get $spine_x $net] sx1 sx2
        route::bus $sx2 $ox2 $y1 $y2 $net
        shapes::label $net m2 [expr {$ox2 - 400}] $y1 $ox2 $y2
    }
    ring_labels [dict get $params ring] $inner
}

# VSS on the p ring's met1, VDD on the n ring's
proc swpair::ring_labels {type inner} {
    lassign $inner x1 y1 x2 y2
    set band $ring::band
    if {$type in {p pn}} {
        shapes::label VSS m1 [expr {$x1 - $band}] $y1 $x1 [expr {$y1 + 400}]
        set inner [ring::grow $inner $band]
    }
    if {$type in {n pn}} {
        if {$type eq "pn"} { set inner [ring::grow $inner $ring::pn_gap] }
        set inset [expr {($ring::well_band - $band) / 2}]
        lassign [ring::grow $inner $inset] x1 y1 x2 y2
        shapes::label VDD m1 [expr {$x1 - $band}] $y1 $x1 [expr {$y1 + 400}]
    }
}
