# Dummy check

source [file join [file dirname [file normalize [info script]]] flat.tcl]
dict set flat::checks dummies dummies

namespace eval dummies {}

# Connected diffusion pieces
proc dummies::rows {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} { lappend parent $i }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[flat::touch [lindex $rects $i] [lindex $rects $j]]} {
                set root_i [root $parent $i]
                set root_j [root $parent $j]
                if {$root_i != $root_j} { lset parent $root_i $root_j }
            }
        }
    }
    set pieces [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend pieces [root $parent $i] [lindex $rects $i]
    }
    return [dict values $pieces]
}

proc dummies::root {parent i} {
    while {[lindex $parent $i] != $i} { set i [lindex $parent $i] }
    return $i
}

# Gate size {w l} in nm, l along the row
proc dummies::size {device axis} {
    lassign $device model x1 y1 x2 y2
    set along_x [expr {round(($x2 - $x1) * 1000.0)}]
    set along_y [expr {round(($y2 - $y1) * 1000.0)}]
    if {$axis eq "x"} {
        return [list $along_y $along_x]
    }
    return [list $along_x $along_y]
}

proc dummies::wl {size} {
    lassign $size w l
    return [format "w %.3f l %.3f" [expr {$w / 1000.0}] [expr {$l / 1000.0}]]
}

proc dummies::check {layout} {
    set lines {}
    set verdict pass
    set index 0
    set placed 0
    foreach row [rows [dict get $layout diff]] {
        set members {}
        foreach device [dict get $layout devices] {
            lassign $device model x1 y1 x2 y2 nets
            foreach rect $row {
                if {[flat::touch $rect [list $x1 $y1 $x2 $y2]]} {
                    lappend members $device
                    break
                }
            }
        }
        set matched 0
        foreach device $members {
            if {![flat::dummy [lindex $device 5]]} { set matched 1 }
        }
        if {!$matched} continue
        incr index
        incr placed [llength $members]

        # order along the row
        set xs {}
        set ys {}
        foreach device $members {
            lassign $device model x1 y1 x2 y2
            lappend xs [expr {($x1 + $x2) / 2.0}]
            lappend ys [expr {($y1 + $y2) / 2.0}]
        }
        set spread_x [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
        set spread_y [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
        set axis [expr {$spread_x >= $spread_y ? "x" : "y"}]
        set key [expr {$axis eq "x" ? 1 : 2}]
        set ordered [lsort -real -index $key $members]

        set ends {}
        foreach {end device} [list first [lindex $ordered 0] last [lindex $ordered end]] {
            lassign $device model x1 y1 x2 y2 nets
            set where [format "(%.3f, %.3f)" [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            if {[flat::dummy $nets]} {
                lappend ends "$end is a dummy on [lindex $nets 0] at $where"
            } else {
                lappend ends "$end is NOT a dummy, its gate is on [lindex $nets 0] at $where"
                set verdict fail
            }
        }
        lappend lines "dummies: row $index along $axis, [llength $members] devices: [join $ends {; }]"

        # dummies against the matched fingers
        set matched_sizes {}
        set dummy_count 0
        foreach device $ordered {
            if {![flat::dummy [lindex $device 5]]} {
                set size [size $device $axis]
                if {$size ni $matched_sizes} { lappend matched_sizes $size }
            }
        }
        set described {}
        foreach size $matched_sizes { lappend described [wl $size] }
        set described "[join $described { and }] um"
        set unlike 0
        foreach device $ordered {
            lassign $device model x1 y1 x2 y2 nets
            if {![flat::dummy $nets]} continue
            incr dummy_count
            set size [size $device $axis]
            if {$matched_sizes ne [list $size]} {
                incr unlike
                lappend lines [format "dummies: row %d: the dummy on %s at (%.3f, %.3f) is %s um, but the matched fingers are %s" \
                    $index [lindex $nets 0] [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [wl $size] $described]
                set verdict fail
            }
        }
        if {$unlike == 0} {
            set noun [expr {$dummy_count == 1 ? "dummy" : "dummies"}]
            lappend lines "dummies: row $index: $dummy_count $noun of $described, like its [expr {[llength $members] - $dummy_count}] matched fingers"
        }
    }
    if {$index == 0} {
        lappend lines "dummies: no diffusion row holds a matched device"
        if {[llength [dict get $layout devices]]} { set verdict fail }
    } elseif {$placed != [llength [dict get $layout devices]]} {
        lappend lines "dummies: [expr {[llength [dict get $layout devices]] - $placed}] devices lie in no row with matched devices"
    }
    lappend lines "dummies: $verdict"
    return [list $verdict $lines]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    flat::main dummies dummies $argv
}
