# Exchange-symmetry check

namespace eval symmetry {
    variable shown 8    ;# differences printed in full
}

source [file join [file dirname [file normalize [info script]]] flat.tcl]
dict set flat::checks symmetry symmetry

# Coordinates are compared in whole nm, so that a grid step is never lost to rounding
proc symmetry::nm {rect} {
    return [lmap value $rect { expr {round($value * 1000)} }]
}

proc symmetry::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc symmetry::um2 {area} {
    return [format %.6f [expr {$area / 1e6}]]
}

proc symmetry::place {rect} {
    lassign $rect x1 y1 x2 y2
    return "([um $x1], [um $y1])-([um $x2], [um $y2])"
}

proc symmetry::area {rect} {
    lassign $rect x1 y1 x2 y2
    return [expr {($x2 - $x1) * ($y2 - $y1)}]
}

# Image of a rectangle. The sums are twice the middle, so the image stays on whole nm.
proc symmetry::image {move sum_x sum_y rect} {
    lassign $rect x1 y1 x2 y2
    switch -- $move {
        rotation   { return [list [expr {$sum_x - $x2}] [expr {$sum_y - $y2}] [expr {$sum_x - $x1}] [expr {$sum_y - $y1}]] }
        horizontal { return [list $x1 [expr {$sum_y - $y2}] $x2 [expr {$sum_y - $y1}]] }
        vertical   { return [list [expr {$sum_x - $x2}] $y1 [expr {$sum_x - $x1}] $y2] }
    }
}

proc symmetry::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# Merged x spans of rectangles
proc symmetry::spans {rects} {
    set merged {}
    foreach rect [lsort -integer -index 0 $rects] {
        lassign $rect x1 - x2
        if {[llength $merged] && $x1 <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $x2)}]
        } else {
            lappend merged [list $x1 $x2]
        }
    }
    return $merged
}

proc symmetry::subtract {spans holes} {
    set left {}
    foreach span $spans {
        lassign $span x1 x2
        foreach hole $holes {
            lassign $hole h1 h2
            if {$h2 <= $x1 || $h1 >= $x2} continue
            if {$h1 > $x1} { lappend left [list $x1 $h1] }
            set x1 [expr {max($x1, $h2)}]
            if {$x1 >= $x2} break
        }
        if {$x1 < $x2} { lappend left [list $x1 $x2] }
    }
    return $left
}

# Area of the first set of rectangles that the second leaves uncovered, as rectangles. A scan
# in y over bands between the rectangles' edges merges each set, so the tiling cannot matter.
proc symmetry::difference {first second} {
    set ys {}
    foreach rect [concat $first $second] {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -integer -unique $ys]
    set first [lsort -integer -index 1 $first]
    set second [lsort -integer -index 1 $second]
    set next_first 0
    set next_second 0
    set active_first {}
    set active_second {}
    set open [dict create]
    set pieces {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        while {$next_first < [llength $first] && [lindex $first $next_first 1] <= $low} {
            lappend active_first [lindex $first $next_first]
            incr next_first
        }
        while {$next_second < [llength $second] && [lindex $second $next_second 1] <= $low} {
            lappend active_second [lindex $second $next_second]
            incr next_second
        }
        set active_first [lmap rect $active_first { if {[lindex $rect 3] <= $low} continue; set rect }]
        set active_second [lmap rect $active_second { if {[lindex $rect 3] <= $low} continue; set rect }]

        # pieces of one span in touching bands are joined
        set still [dict create]
        foreach span [subtract [spans $active_first] [spans $active_second]] {
            lassign $span x1 x2
            if {[dict exists $open $span] && [lindex $pieces [dict get $open $span] 3] == $low} {
                set index [dict get $open $span]
                lset pieces $index 3 $high
            } else {
                set index [llength $pieces]
                lappend pieces [list $x1 $low $x2 $high]
            }
            dict set still $span $index
        }
        set open $still
    }
    return $pieces
}

# Each net's image net: a partner, or the net itself. Magic names a net without a label after
# its position (a_120_45#), so such a net takes the net that its first shape's image lands on.
proc symmetry::net_map {partners shapes move sum_x sum_y} {
    set map [dict create]
    foreach pair $partners {
        lassign $pair first second
        dict set map $first $second
        dict set map $second $first
    }
    set first_shape [dict create]
    foreach shape $shapes {
        lassign $shape layer net
        if {![dict exists $map $net] && ![string match "*#*" $net]} {
            dict set map $net $net
        }
        if {![dict exists $first_shape $net]} { dict set first_shape $net $shape }
    }
    dict for {net shape} $first_shape {
        if {[dict exists $map $net]} continue
        set target [image $move $sum_x $sum_y [lrange $shape 2 5]]
        dict set map $net $net
        foreach other $shapes {
            if {[lindex $other 0] eq [lindex $shape 0] && [string match "*#*" [lindex $other 1]]
                && [overlap $target [lrange $other 2 5]]} {
                dict set map $net [lindex $other 1]
                break
            }
        }
    }
    return $map
}

proc symmetry::check {layout} {
    variable shown
    set exchange [dict get $layout exchange]
    if {$exchange eq ""} {
        return [list fail [list "symmetry: fail, the layout names no exchange, and a matched cell needs its move (rotation, horizontal or vertical) or none with a reason"]]
    }
    set move [lindex $exchange 0]
    if {$move eq "none"} {
        if {[llength $exchange] < 2} {
            return [list fail [list "symmetry: fail, exchange none gives no reason"]]
        }
        return [list pass [list "symmetry: pass, listed with exchange none: [join [lrange $exchange 1 end]]"]]
    }
    if {$move ni {rotation horizontal vertical}} {
        return [list fail [list "symmetry: fail, exchange '$exchange' is not one of: rotation, horizontal, vertical, none with a reason"]]
    }
    if {[llength $exchange] != 1} {
        return [list fail [list "symmetry: fail, exchange '$exchange' takes no words after the move"]]
    }

    # shapes in nm
    set shapes {}
    foreach shape [dict get $layout shapes] {
        lassign $shape layer net
        lappend shapes [list $layer $net {*}[nm [lrange $shape 2 5]]]
    }
    if {[llength $shapes] == 0} {
        return [list fail [list "symmetry: fail, the layout holds no shape lines"]]
    }
    set nets [lsort -unique [lmap shape $shapes { lindex $shape 1 }]]

    # partners
    set seen {}
    foreach pair [dict get $layout partners] {
        lassign $pair first second
        if {$first eq $second} {
            return [list fail [list "symmetry: fail, partners pair $first with itself"]]
        }
        foreach net $pair {
            if {$net in $seen} {
                return [list fail [list "symmetry: fail, partners name $net twice"]]
            }
            if {$net ni $nets} {
                return [list fail [list "symmetry: fail, partner net $net has no shape in the layout"]]
            }
            lappend seen $net
        }
    }
    if {[llength $seen] == 0} {
        return [list fail [list "symmetry: fail, exchange $move swaps no partners"]]
    }

    # middle of the drawn area
    set x1s [lmap shape $shapes { lindex $shape 2 }]
    set y1s [lmap shape $shapes { lindex $shape 3 }]
    set x2s [lmap shape $shapes { lindex $shape 4 }]
    set y2s [lmap shape $shapes { lindex $shape 5 }]
    set sum_x [expr {[tcl::mathfunc::min {*}$x1s] + [tcl::mathfunc::max {*}$x2s]}]
    set sum_y [expr {[tcl::mathfunc::min {*}$y1s] + [tcl::mathfunc::max {*}$y2s]}]
    set middle [format "(%.4f, %.4f)" [expr {$sum_x / 2000.0}] [expr {$sum_y / 2000.0}]]
    set map [net_map [dict get $layout partners] $shapes $move $sum_x $sum_y]

    # drawn shapes and images by layer and net
    set drawn [dict create]
    set imaged [dict create]
    foreach shape $shapes {
        lassign $shape layer net
        set rect [lrange $shape 2 5]
        dict lappend drawn [list $layer $net] $rect
        dict lappend imaged [list $layer [dict get $map $net]] [image $move $sum_x $sum_y $rect]
    }

    set differences {}
    set left_over 0
    foreach key [lsort -unique [concat [dict keys $drawn] [dict keys $imaged]]] {
        lassign $key layer net
        set mine [expr {[dict exists $drawn $key] ? [dict get $drawn $key] : {}}]
        set theirs [expr {[dict exists $imaged $key] ? [dict get $imaged $key] : {}}]
        set from [lindex [dict keys [dict filter $map value $net]] 0]
        foreach piece [difference $mine $theirs] {
            set area [area $piece]
            incr left_over $area
            lappend differences [list $area "$layer $net [place $piece] um, [um2 $area] um2, drawn where the image of $from is not"]
        }
        foreach piece [difference $theirs $mine] {
            set area [area $piece]
            lappend differences [list $area "$layer $net [place $piece] um, [um2 $area] um2, in the image of $from where $net is not drawn"]
        }
    }

    # a partnered net that touches its own image would be joined to its partner
    set joins {}
    dict for {key rects} $drawn {
        lassign $key layer net
        if {[dict get $map $net] eq $net} continue
        foreach rect $rects {
            foreach other $rects {
                set turned [image $move $sum_x $sum_y $other]
                if {[flat::touch $rect $turned]} {
                    lappend joins "$layer $net [place $rect] um touches its own image [place $turned] um, which would join $net to [dict get $map $net]"
                }
            }
        }
    }

    # devices
    set devices [dict create]
    foreach device [dict get $layout devices] {
        lassign $device model
        dict set devices [list $model {*}[nm [lrange $device 1 4]]] [lindex $device 5]
    }
    set device_misses {}
    dict for {key device_nets} $devices {
        set model [lindex $key 0]
        set rect [lrange $key 1 4]
        set target [list $model {*}[image $move $sum_x $sum_y $rect]]
        set wanted [lmap net $device_nets { expr {[dict exists $map $net] ? [dict get $map $net] : $net} }]
        set about "device $model [place $rect] um on $device_nets"
        if {![dict exists $devices $target]} {
            set found "no device"
            dict for {other other_nets} $devices {
                if {[lindex $other 0] eq $model && [overlap [lrange $other 1 4] [lrange $target 1 4]]} {
                    lassign [lrange $other 1 4] ox1 oy1 ox2 oy2
                    set found "a device [place [lrange $other 1 4]] um of [um [expr {$ox2 - $ox1}]] x [um [expr {$oy2 - $oy1}]] um"
                    break
                }
            }
            lassign $rect x1 y1 x2 y2
            lappend device_misses "$about, [um [expr {$x2 - $x1}]] x [um [expr {$y2 - $y1}]] um: its image [place [lrange $target 1 4]] um meets $found"
            continue
        }
        set found [dict get $devices $target]
        if {[llength $wanted] == 3} {
            set same [expr {[lindex $wanted 0] eq [lindex $found 0]
                && [lsort [lrange $wanted 1 2]] eq [lsort [lrange $found 1 2]]}]
        } else {
            set same [expr {$wanted eq $found}]
        }
        if {!$same} {
            lappend device_misses "$about: its image is a device on $found, not on $wanted"
        }
    }

    # port labels
    set labels [dict create]
    foreach label [dict get $layout labels] {
        lassign $label layer net
        dict lappend labels [list $layer {*}[nm [lrange $label 2 5]]] $net
    }
    set label_misses {}
    foreach label [dict get $layout labels] {
        lassign $label layer net
        set rect [nm [lrange $label 2 5]]
        set target [list $layer {*}[image $move $sum_x $sum_y $rect]]
        set partner [expr {[dict exists $map $net] ? [dict get $map $net] : $net}]
        set found [expr {[dict exists $labels $target] ? [dict get $labels $target] : {}}]
        if {$partner ni $found} {
            set held [expr {[llength $found] ? "a label of [join $found {, }]" : "no label"}]
            lappend label_misses "label $net on $layer [place $rect] um: its image [place [lrange $target 1 4]] um holds $held, not $partner"
        }
    }

    # report
    set lines {}
    set differences [lsort -integer -decreasing -index 0 $differences]
    foreach {kind found} [list shape [lmap entry $differences { lindex $entry 1 }] join $joins \
                              device $device_misses label $label_misses] {
        foreach line [lrange $found 0 [expr {$shown - 1}]] {
            lappend lines "symmetry: $line"
        }
        if {[llength $found] > $shown} {
            lappend lines "symmetry: and [expr {[llength $found] - $shown}] more $kind differences"
        }
    }
    set pairs [join [lmap pair [dict get $layout partners] { join $pair " with " }] ", "]
    set counts "[llength $shapes] shapes, [dict size $devices] devices and [llength [dict get $layout labels]] labels"
    if {[llength $differences] || [llength $joins] || [llength $device_misses] || [llength $label_misses]} {
        lappend lines "symmetry: fail, $move about $middle um swapping $pairs leaves [um2 $left_over] um2 of drawn area uncovered by its image, [llength $joins] join(s) to an own image, [llength $device_misses] device(s) and [llength $label_misses] label(s) without their partner, of $counts"
        return [list fail $lines]
    }
    lappend lines "symmetry: pass, $move about $middle um swapping $pairs maps $counts onto their partners"
    return [list pass $lines]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    flat::main symmetry symmetry $argv
}
