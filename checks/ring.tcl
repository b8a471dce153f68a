# Ring check

source [file join [file dirname [file normalize [info script]]] flat.tcl]

# The namespace ring belongs to the ring kind of cells/, which checks/run.tcl loads as well
dict set flat::checks ring closure

namespace eval closure {
    variable margin 0.5
}

proc closure::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# The grid is compressed to the edges of the walls, so a gap of one grid step is one column.
# Magic joins rectangles only along an edge, so the fill also steps diagonally between two wall
# cells that meet only at a corner.
proc closure::flood {walls seed box} {
    lassign $box bx1 by1 bx2 by2
    set xs [list $bx1 $bx2]
    set ys [list $by1 $by2]
    foreach wall $walls {
        lassign $wall x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    set blocked [dict create]
    for {set i 0} {$i < $columns} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
        for {set j 0} {$j < $rows} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
            foreach wall $walls {
                lassign $wall x1 y1 x2 y2
                if {$cx > $x1 && $cx < $x2 && $cy > $y1 && $cy < $y2} {
                    dict set blocked $i,$j 1
                    break
                }
            }
        }
    }

    lassign $seed sx sy
    for {set i 0} {$i < $columns} {incr i} {
        if {$sx >= [lindex $xs $i] && $sx <= [lindex $xs [expr {$i + 1}]]} { set si $i; break }
    }
    for {set j 0} {$j < $rows} {incr j} {
        if {$sy >= [lindex $ys $j] && $sy <= [lindex $ys [expr {$j + 1}]]} { set sj $j; break }
    }

    set parent [dict create $si,$sj ""]
    set queue [list [list $si $sj]]
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        lassign $cell i j
        if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
            return [escape $blocked $parent $i $j $xs $ys $sx $sy]
        }
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {[dict exists $blocked $ni,$nj] || [dict exists $parent $ni,$nj]} continue
            # a diagonal step only between two wall cells that meet at a corner; past an open
            # side cell the straight steps reach the same cell
            if {$di != 0 && $dj != 0 && !([dict exists $blocked $ni,$j] && [dict exists $blocked $i,$nj])} continue
            dict set parent $ni,$nj $i,$j
            lappend queue [list $ni $nj]
        }
    }
    return ""
}

# Where the fill leaves the ring
proc closure::escape {blocked parent i j xs ys sx sy} {
    set spans [dict create]
    foreach key [dict keys $blocked] {
        lassign [split $key ,] bi bj
        foreach {axis index value} [list row $bj $bi column $bi $bj] {
            if {[dict exists $spans $axis,$index]} {
                lassign [dict get $spans $axis,$index] low high
                dict set spans $axis,$index [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
            } else {
                dict set spans $axis,$index [list $value $value]
            }
        }
    }

    set next ""
    set cell $i,$j
    while {$cell ne ""} {
        lassign [split $cell ,] i j
        set between 0
        foreach {axis index value} [list row $j $i column $i $j] {
            if {[dict exists $spans $axis,$index]} {
                lassign [dict get $spans $axis,$index] low high
                if {$low < $value && $value < $high} { set between 1 }
            }
        }
        if {$next ne ""} {
            lassign [split $next ,] ni nj
            if {$ni != $i && $nj != $j} {
                return [list [lindex $xs [expr {max($i, $ni)}]] [lindex $ys [expr {max($j, $nj)}]] corner]
            }
            if {$between} {
                if {$ni == $i} {
                    set x [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
                    set y [lindex $ys [expr {max($j, $nj)}]]
                } else {
                    set x [lindex $xs [expr {max($i, $ni)}]]
                    set y [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
                }
                return [list $x $y gap]
            }
        }
        set next $cell
        set cell [dict get $parent $cell]
    }
    return [list $sx $sy seed]
}

# Rectangles joined to a tap
proc closure::joined {rects taps} {
    set band {}
    set rest {}
    foreach rect $rects {
        set over 0
        foreach tap $taps {
            if {[overlaps $rect $tap]} { set over 1; break }
        }
        if {$over} { lappend band $rect } else { lappend rest $rect }
    }
    set grown 1
    while {$grown && [llength $rest]} {
        set grown 0
        set left {}
        foreach rect $rest {
            set joins 0
            foreach part $band {
                if {[flat::touch $rect $part]} { set joins 1; break }
            }
            if {$joins} { lappend band $rect; set grown 1 } else { lappend left $rect }
        }
        set rest $left
    }
    return $band
}

# Middle and bounds of rectangles
proc closure::middle {rects} {
    lassign [lindex $rects 0] bx1 by1 bx2 by2
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set bx1 [expr {min($bx1, $x1)}]
        set by1 [expr {min($by1, $y1)}]
        set bx2 [expr {max($bx2, $x2)}]
        set by2 [expr {max($by2, $y2)}]
    }
    return [list [expr {($bx1 + $bx2) / 2.0}] [expr {($by1 + $by2) / 2.0}] $bx1 $by1 $bx2 $by2]
}

proc closure::check {layout} {
    variable margin
    set lines {}
    set verdict pass

    set devices [dict get $layout devices]
    if {[catch {flat::family $devices} family]} {
        return [list fail [list "ring: fail, $family"]]
    }

    # seeds, each a point and how it is named: gate centres, the middle of a MIM array and then
    # each unit, or the middle of a cell that has no device
    set all {}
    foreach key {tap_p tap_n well_n diff li met1} { lappend all {*}[dict get $layout $key] }
    set seeds {}
    set units {}
    foreach device $devices {
        lassign $device model x1 y1 x2 y2
        set centre [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        if {$family eq "capacitor"} {
            lappend units [list {*}$centre "the MIM unit at "]
        } else {
            lappend seeds [list {*}$centre ""]
        }
        lappend all [list $x1 $y1 $x2 $y2]
    }
    if {[llength $all] == 0} {
        return [list fail [list "ring: fail, the layout is empty"]]
    }
    if {[llength $units]} {
        set middle [list {*}[lrange [middle [lmap device $devices {lrange $device 1 4}]] 0 1] \
            "the middle of the MIM array at "]
        set seeds [list $middle {*}$units]
    }
    lassign [middle $all] mx my bx1 by1 bx2 by2
    if {[llength $seeds] == 0} {
        set seeds [list [list $mx $my ""]]
    }
    set box [list [expr {$bx1 - $margin}] [expr {$by1 - $margin}] [expr {$bx2 + $margin}] [expr {$by2 + $margin}]]

    set rings 0
    foreach type {p n} {
        set taps [dict get $layout tap_$type]
        if {[llength $taps] == 0} continue
        incr rings
        # walls of the tap type
        set bands [list "$type+ tap" $taps ""]
        foreach {metal name} [list li "li strap" met1 "met1 band"] {
            set band {}
            foreach rect [dict get $layout $metal] {
                foreach tap $taps {
                    if {[overlaps $rect $tap]} { lappend band $rect; break }
                }
            }
            lappend bands "$name of the $type+ tap" $band "no $metal lies over the $type+ tap"
        }
        # the n-well under an n+ tap is what isolates the devices inside, so it must close too
        if {$type eq "n"} {
            lappend bands "n-well of the n+ tap" [joined [dict get $layout well_n] $taps] \
                "no n-well lies under the n+ tap"
        }
        foreach {layer walls missing} $bands {
            set open ""
            if {[llength $walls] == 0} {
                set open "open: $missing"
            }
            foreach seed $seeds {
                if {$open ne ""} break
                lassign $seed sx sy named
                set point [flood $walls [list $sx $sy] $box]
                if {$point ne ""} {
                    lassign $point x y how
                    if {$how eq "seed"} {
                        set open [format "open: the fill from %s(%.3f, %.3f) starts outside the ring" $named $sx $sy]
                    } else {
                        set open [format "open: the fill from %s(%.3f, %.3f) leaves the ring at (%.4f, %.4f) um" \
                            $named $sx $sy $x $y]
                    }
                    if {$how eq "corner"} {
                        append open ", where two of its rectangles meet only at a corner"
                    }
                }
            }
            if {$open eq "" && [llength $units]} {
                lassign $middle sx sy named
                lappend lines [format "ring: %s closed around %s(%.3f, %.3f) and its %d units" \
                    $layer $named $sx $sy [llength $units]]
            } elseif {$open eq ""} {
                lappend lines "ring: $layer closed around [llength $seeds] seed(s)"
            } else {
                lappend lines "ring: $layer $open"
                set verdict fail
            }
        }
    }
    if {$rings == 0} {
        lappend lines "ring: no tap in the layout, so there is no guard ring"
        set verdict fail
    }
    lappend lines "ring: $verdict"
    return [list $verdict $lines]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    flat::main ring closure $argv
}
