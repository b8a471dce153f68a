# Dummy check

source [file join [file dirname [file normalize [info script]]] flat.tcl]
dict set flat::checks dummies dummies

namespace eval dummies {}

proc dummies::nm {rect} {
    set values {}
    foreach value $rect { lappend values [expr {round($value * 1000.0)}] }
    return $values
}

# Diffusion over the whole of a box
proc dummies::covered {box rects} {
    lassign $box bx1 by1 bx2 by2
    set xs [list $bx1 $bx2]
    set ys [list $by1 $by2]
    set inside {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 >= $bx2 || $x2 <= $bx1 || $y1 >= $by2 || $y2 <= $by1} continue
        lappend inside $rect
        if {$x1 > $bx1} { lappend xs $x1 }
        if {$x2 < $bx2} { lappend xs $x2 }
        if {$y1 > $by1} { lappend ys $y1 }
        if {$y2 < $by2} { lappend ys $y2 }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
            set found 0
            foreach rect $inside {
                lassign $rect rx1 ry1 rx2 ry2
                if {$rx1 <= $x1 && $x2 <= $rx2 && $ry1 <= $y1 && $y2 <= $ry2} {
                    set found 1
                    break
                }
            }
            if {!$found} { return 0 }
        }
    }
    return 1
}

# Two gates are neighbours in a row when their spans across the row overlap and diffusion
# fills the space between them over that overlap, with no other gate in it. A strip of
# diffusion that joins two rows elsewhere therefore leaves them two rows.
proc dummies::neighbours {gates diffusion} {
    set pairs {x {} y {}}
    set count [llength $gates]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $gates $i] ax1 ay1 ax2 ay2
            lassign [lindex $gates $j] bx1 by1 bx2 by2
            set across_y [expr {max($ay1, $by1) < min($ay2, $by2)}]
            set across_x [expr {max($ax1, $bx1) < min($ax2, $bx2)}]
            if {$across_y && !$across_x} {
                set axis x
                lassign [expr {$ax2 <= $bx1 ? [list $i $j] : [list $j $i]}] low high
                set gap [list [lindex $gates $low 2] [expr {max($ay1, $by1)}] \
                             [lindex $gates $high 0] [expr {min($ay2, $by2)}]]
            } elseif {$across_x && !$across_y} {
                set axis y
                lassign [expr {$ay2 <= $by1 ? [list $i $j] : [list $j $i]}] low high
                set gap [list [expr {max($ax1, $bx1)}] [lindex $gates $low 3] \
                             [expr {min($ax2, $bx2)}] [lindex $gates $high 1]]
            } else {
                continue
            }
            lassign $gap gx1 gy1 gx2 gy2
            set between 0
            for {set k 0} {$k < $count} {incr k} {
                if {$k == $i || $k == $j} continue
                lassign [lindex $gates $k] kx1 ky1 kx2 ky2
                if {$kx1 < $gx2 && $gx1 < $kx2 && $ky1 < $gy2 && $gy1 < $ky2} {
                    set between 1
                    break
                }
            }
            if {!$between && [covered $gap $diffusion]} {
                dict lappend pairs $axis [list $low $high]
            }
        }
    }
    return $pairs
}

# Rows as lists of device indices, each with its axis
proc dummies::rows {gates diffusion} {
    set pairs [neighbours $gates $diffusion]
    set rows {}
    set placed {}
    foreach axis {x y} {
        set parent {}
        for {set i 0} {$i < [llength $gates]} {incr i} { lappend parent $i }
        set linked {}
        foreach pair [dict get $pairs $axis] {
            lassign $pair low high
            set root_low [root $parent $low]
            set root_high [root $parent $high]
            if {$root_low != $root_high} { lset parent $root_low $root_high }
            lappend linked $low $high
        }
        set members [dict create]
        foreach i [lsort -integer -unique $linked] {
            dict lappend members [root $parent $i] $i
        }
        foreach row [dict values $members] {
            lappend rows [list $axis $row]
        }
        lappend placed {*}$linked
    }

    # a gate with no neighbour is a row of its own
    for {set i 0} {$i < [llength $gates]} {incr i} {
        if {$i ni $placed} { lappend rows [list x [list $i]] }
    }
    return [list $rows $pairs]
}

proc dummies::root {parent i} {
    while {[lindex $parent $i] != $i} { set i [lindex $parent $i] }
    return $i
}

# Gate size {w l} in nm, l along the row
proc dummies::size {gate axis} {
    lassign $gate x1 y1 x2 y2
    if {$axis eq "x"} {
        return [list [expr {$y2 - $y1}] [expr {$x2 - $x1}]]
    }
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc dummies::wl {size} {
    lassign $size w l
    return [format "w %.3f l %.3f" [expr {$w / 1000.0}] [expr {$l / 1000.0}]]
}

proc dummies::where {gate} {
    lassign $gate x1 y1 x2 y2
    return [format "(%.3f, %.3f)" [expr {($x1 + $x2) / 2000.0}] [expr {($y1 + $y2) / 2000.0}]]
}

proc dummies::check {layout} {
    set devices [dict get $layout devices]
    if {[catch {flat::family $devices} family]} {
        return [list fail [list "dummies: fail, $family"]]
    }
    if {$family eq "capacitor"} {
        return [units $devices]
    }
    set gates {}
    foreach device $devices { lappend gates [nm [lrange $device 1 4]] }
    set diffusion {}
    foreach rect [dict get $layout diff] { lappend diffusion [nm $rect] }
    lassign [rows $gates $diffusion] rows pairs

    # rows top to bottom, then left to right
    set keyed {}
    foreach row $rows {
        lassign $row axis members
        set xs {}
        set ys {}
        foreach i $members {
            lassign [lindex $gates $i] x1 y1 x2 y2
            lappend xs [expr {$x1 + $x2}]
            lappend ys [expr {$y1 + $y2}]
        }
        lappend keyed [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$ys] $row]
    }
    set keyed [lsort -integer -index 0 $keyed]
    set keyed [lsort -integer -decreasing -index 1 $keyed]

    set lines {}
    set verdict pass
    set index 0
    set placed {}
    foreach entry $keyed {
        lassign [lindex $entry 2] axis members
        set matched 0
        foreach i $members {
            if {![flat::dummy [lindex $devices $i 5]]} { set matched 1 }
        }
        if {!$matched} continue
        incr index
        lappend placed {*}$members

        # ends: a gate with no neighbour before it, or none after it
        set before {}
        set after {}
        foreach pair [dict get $pairs $axis] {
            lassign $pair low high
            if {$low in $members} {
                lappend before $high
                lappend after $low
            }
        }
        set key [expr {$axis eq "x" ? 0 : 1}]
        set ends {}
        foreach {end inner} [list first $before last $after] {
            set found {}
            foreach i $members {
                if {$i ni $inner} { lappend found [list [lindex $gates $i $key] $i] }
            }
            foreach item [lsort -integer -index 0 $found] {
                set i [lindex $item 1]
                set nets [lindex $devices $i 5]
                set place [where [lindex $gates $i]]
                if {[flat::dummy $nets]} {
                    lappend ends "$end is a dummy on [lindex $nets 0] at $place"
                } else {
                    lappend ends "$end is NOT a dummy, its gate is on [lindex $nets 0] at $place"
                    set verdict fail
                }
            }
        }
        if {[llength $members] == 1} {
            set i [lindex $members 0]
            lappend lines "dummies: row $index is one device with no neighbour, NOT a dummy, its gate is on [lindex $devices $i 5 0] at [where [lindex $gates $i]]"
        } else {
            lappend lines "dummies: row $index along $axis, [llength $members] devices: [join $ends {; }]"
        }

        # dummies against the matched fingers
        set matched_sizes {}
        foreach i $members {
            if {![flat::dummy [lindex $devices $i 5]]} {
                set size [size [lindex $gates $i] $axis]
                if {$size ni $matched_sizes} { lappend matched_sizes $size }
            }
        }
        set described {}
        foreach size $matched_sizes { lappend described [wl $size] }
        set described "[join $described { and }] um"
        set dummy_count 0
        set unlike 0
        foreach i $members {
            set nets [lindex $devices $i 5]
            if {![flat::dummy $nets]} continue
            incr dummy_count
            set size [size [lindex $gates $i] $axis]
            if {$matched_sizes ne [list $size]} {
                incr unlike
                lappend lines "dummies: row $index: the dummy on [lindex $nets 0] at [where [lindex $gates $i]] is [wl $size] um, but the matched fingers are $described"
                set verdict fail
            }
        }
        if {$unlike == 0} {
            set noun [expr {$dummy_count == 1 ? "dummy" : "dummies"}]
            lappend lines "dummies: row $index: $dummy_count $noun of $described, like its [expr {[llength $members] - $dummy_count}] matched fingers"
        }
    }
    set placed [lsort -integer -unique $placed]
    if {$index == 0} {
        lappend lines "dummies: no row holds a matched device"
        if {[llength $devices]} { set verdict fail }
    } elseif {[llength $placed] != [llength $devices]} {
        lappend lines "dummies: [expr {[llength $devices] - [llength $placed]}] devices lie in no row with matched devices"
    }
    lappend lines "dummies: $verdict"
    return [list $verdict $lines]
}

# MIM units

proc dummies::plates {nets} {
    return [join $nets /]
}

proc dummies::extent {rect} {
    lassign $rect x1 y1 x2 y2
    return [format "%.3f x %.3f" [expr {($x2 - $x1) / 1000.0}] [expr {($y2 - $y1) / 1000.0}]]
}

# The units at both ends of a line of units
proc dummies::ends {devices rects members key names} {
    set sorted {}
    foreach i $members { lappend sorted [list [lindex $rects $i $key] $i] }
    set sorted [lsort -integer -index 0 $sorted]
    set verdict pass
    set ends {}
    foreach name $names i [list [lindex $sorted 0 1] [lindex $sorted end 1]] {
        set nets [lindex $devices $i 5]
        set place [where [lindex $rects $i]]
        if {[flat::dummy $nets]} {
            lappend ends "$name is a dummy on [plates $nets] at $place"
        } else {
            lappend ends "$name is NOT a dummy, its plates are on [plates $nets] at $place"
            set verdict fail
        }
    }
    return [list $verdict [join $ends {; }]]
}

# MIM units have no diffusion, so a row is the units that share one y span and a column the
# units that share one x span. A row or column with a live unit must end in dummies both ways.
proc dummies::units {devices} {
    set rects {}
    foreach device $devices { lappend rects [nm [lrange $device 1 4]] }
    set lines {}
    set verdict pass

    set rows [dict create]
    set columns [dict create]
    set live {}
    set index 0
    foreach rect $rects device $devices {
        lassign $rect x1 y1 x2 y2
        dict lappend rows [list $y1 $y2] $index
        dict lappend columns [list $x1 $x2] $index
        if {![flat::dummy [lindex $device 5]]} { lappend live $index }
        incr index
    }
    if {[llength $live] == 0} {
        return [list fail [list "dummies: no MIM unit is live, every one has both plates on a supply" "dummies: fail"]]
    }

    # rows top to bottom, then columns left to right
    foreach {what groups order key names} [list \
        row $rows -decreasing 0 {left right} \
        column $columns -increasing 1 {bottom top}] {
        set number 0
        foreach span [lsort -integer $order -index 0 [dict keys $groups]] {
            set members [dict get $groups $span]
            set holds 0
            foreach i $members {
                if {$i in $live} { set holds 1 }
            }
            if {!$holds} continue
            incr number
            lassign [ends $devices $rects $members $key $names] result text
            if {$result ne "pass"} { set verdict fail }
            lassign $span low high
            lappend lines [format "dummies: MIM %s %d (%s %.3f to %.3f um), %d units: %s" \
                $what $number [expr {$what eq "row" ? "y" : "x"}] [expr {$low / 1000.0}] [expr {$high / 1000.0}] \
                [llength $members] $text]
        }
    }

    # dummies against the live units
    set sizes {}
    foreach i $live {
        set size [extent [lindex $rects $i]]
        if {$size ni $sizes} { lappend sizes $size }
    }
    set described "[join $sizes { and }] um"
    set dummy_count 0
    set unlike 0
    for {set i 0} {$i < [llength $devices]} {incr i} {
        if {$i in $live} continue
        incr dummy_count
        set size [extent [lindex $rects $i]]
        if {$sizes ne [list $size]} {
            incr unlike
            set verdict fail
            lappend lines "dummies: the dummy unit at [where [lindex $rects $i]] is $size um, but the live units are $described"
        }
    }
    if {$unlike == 0} {
        set noun [expr {$dummy_count == 1 ? "unit" : "units"}]
        lappend lines "dummies: $dummy_count dummy $noun of $described, like the [llength $live] live units"
    }
    lappend lines "dummies: $verdict"
    return [list $verdict $lines]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    flat::main dummies dummies $argv
}
