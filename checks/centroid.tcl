# Centroid check

namespace eval centroid {
    variable tolerance 0.005
}

source [file join [file dirname [file normalize [info script]]] flat.tcl]
dict set flat::checks centroid centroid

# Transistors are grouped by their drain nets as well as the gate net, because the reference
# and output fingers of a mirror share one gate net.
proc centroid::groups {devices} {
    set groups [dict create]
    foreach device $devices {
        lassign $device model x1 y1 x2 y2 nets
        if {[flat::dummy $nets]} continue
        if {[llength $nets] == 3} {
            set key "[lindex $nets 0] [lsort [lrange $nets 1 2]]"
        } else {
            set key $nets
        }
        dict lappend groups $key [list $x1 $y1 $x2 $y2]
    }
    return $groups
}

proc centroid::of {rects} {
    set area 0.0
    set sum_x 0.0
    set sum_y 0.0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set a [expr {($x2 - $x1) * ($y2 - $y1)}]
        set area [expr {$area + $a}]
        set sum_x [expr {$sum_x + $a * ($x1 + $x2) / 2.0}]
        set sum_y [expr {$sum_y + $a * ($y1 + $y2) / 2.0}]
    }
    return [list [expr {$sum_x / $area}] [expr {$sum_y / $area}]]
}

# Verdict and report lines
proc centroid::check {layout} {
    variable tolerance
    if {[catch {flat::family [dict get $layout devices]} family]} {
        return [list fail [list "centroid: fail, $family"]]
    }
    set groups [groups [dict get $layout devices]]
    set lines {}
    if {[dict size $groups] < 2} {
        return [list fail [list "centroid: [dict size $groups] matched group(s) found, and a matched primitive needs at least two"]]
    }
    set centroids {}
    dict for {key rects} $groups {
        lassign [of $rects] x y
        lappend centroids [list $key $x $y]
        lappend lines [format "centroid: group {%s} of %d devices at (%.4f, %.4f) um" $key [llength $rects] $x $y]
    }
    set verdict pass
    set worst 0.0
    for {set i 0} {$i < [llength $centroids]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $centroids]} {incr j} {
            set first [lindex $centroids $i]
            set second [lindex $centroids $j]
            set dx [expr {[lindex $second 1] - [lindex $first 1]}]
            set dy [expr {[lindex $second 2] - [lindex $first 2]}]
            set offset [expr {max(abs($dx), abs($dy))}]
            set worst [expr {max($worst, $offset)}]
            set miss [expr {$offset > $tolerance + 1e-9}]
            lappend lines [format "centroid: {%s} to {%s}: dx %.4f dy %.4f um%s" \
                [lindex $first 0] [lindex $second 0] $dx $dy [expr {$miss ? ", more than $tolerance um" : ""}]]
            if {$miss} { set verdict fail }
        }
    }
    lappend lines [format "centroid: %s, largest offset %.4f um against %s um" $verdict $worst $tolerance]
    return [list $verdict $lines]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    flat::main centroid centroid $argv
}
