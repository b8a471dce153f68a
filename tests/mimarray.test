# MIM unit arrays: dict checks and drawn shapes, in plain tclsh

source cells/generate.tcl
generate::kind mimarray

proc mim_case {name} {
    if {[catch {params::check [params::load tests/cases/$name.tcl] $name} message]} {
        return "error: $message"
    }
    return ok
}

# Shapes of a case, moved to the origin as the generator moves them
proc mim_draw {name} {
    set params [params::check [params::load tests/cases/$name.tcl] $name]
    shapes::reset
    mimarray::draw $params
    lassign [shapes::bbox] x1 y1
    shapes::shift [expr {-$x1}] [expr {-$y1}]
    return $params
}

proc mim_rects {layer} {
    set found {}
    foreach rect $shapes::rects {
        if {[lindex $rect 0] eq $layer} { lappend found $rect }
    }
    return $found
}

# Gap between two boxes, 0 where they touch or overlap
proc mim_gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {hypot($dx, $dy)}]
}

proc mim_overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# Faults against the MIM rules in the drawn shapes: a layer under or across a capm other than its
# own plates and via, a via3 or via2 nearer a capm than capm.5 or capm.8, and met3 of another net
# nearer than the bottom plate spacing
proc mim_faults {} {
    set faults {}
    set plate [shapes::nm $rules::capm_3]
    set bottom_plates [dict create]
    foreach rect [mim_rects m3] {
        lassign $rect - x1 y1 x2 y2 net
        dict set bottom_plates [list [expr {$x1 + $plate}] [expr {$y1 + $plate}] [expr {$x2 - $plate}] [expr {$y2 - $plate}]] $net
    }
    set via3 [expr {[shapes::nm $rules::capm_5] - [shapes::nm $rules::via3_4]}]
    set via2 [expr {[shapes::nm $rules::capm_8] - [shapes::nm $rules::via2_4]}]
    set spacing [expr {[shapes::nm $rules::capm_2b] + $plate}]
    foreach cap [mim_rects mimcap] {
        set box [lrange $cap 1 4]
        if {![dict exists $bottom_plates $box]} {
            lappend faults "no bottom plate under the capm at $box"
            continue
        }
        set bottom [dict get $bottom_plates $box]
        foreach rect $shapes::rects {
            lassign $rect layer x1 y1 x2 y2 net
            set other [list $x1 $y1 $x2 $y2]
            set gap [mim_gap $box $other]
            if {$layer in {m3 m4 mimcap mimcc}} {
                if {$layer eq "m3" && $net ne $bottom && $gap < $spacing} {
                    lappend faults "m3 of $net at $other is [expr {round($gap)}] nm from the capm at $box"
                }
            } elseif {$layer eq "via3" && $gap < $via3} {
                lappend faults "via3 at $other is [expr {round($gap)}] nm from the capm at $box"
            } elseif {$layer eq "via2" && $gap < $via2} {
                lappend faults "via2 at $other is [expr {round($gap)}] nm from the capm at $box"
            } elseif {[mim_overlap $box $other]} {
                lappend faults "$layer at $other lies under the capm at $box"
            }
        }
    }
    return $faults
}

# Stubs of every cap unit as {letter layer width length offset}: the met4 rect from the capm's top
# or bottom edge and the met3 rect from the bottom plate's side, each across its track, with the
# offset of the stub's middle from the unit's middle (in nm, doubled)
proc mim_stubs {} {
    set plate [shapes::nm $rules::capm_3]
    set stubs {}
    foreach cap [mim_rects mimcap] {
        lassign $cap - cx1 cy1 cx2 cy2 net
        if {$net eq "VSS"} continue
        set letter [string index $net 1]
        foreach rect [mim_rects m4] {
            lassign $rect - x1 y1 x2 y2
            if {$x1 > $cx1 && $x2 < $cx2 && ($y1 == $cy2 || $y2 == $cy1)} {
                lappend stubs [list $letter m4 [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {$x1 + $x2 - $cx1 - $cx2}]]
            }
        }
        foreach rect [mim_rects m3] {
            lassign $rect - x1 y1 x2 y2
            if {$y1 > $cy1 && $y2 < $cy2 && ($x1 == $cx2 + $plate || $x2 == $cx1 - $plate)} {
                lappend stubs [list $letter m3 [expr {$y2 - $y1}] [expr {$x2 - $x1}] [expr {$y1 + $y2 - $cy1 - $cy2}]]
            }
        }
    }
    return $stubs
}

# Shapes and port labels turned by 180 degrees about the cell's middle, A and B swapped
proc mim_turned {} {
    lassign [shapes::bbox] - - width height
    set swap {TA TB TB TA BA BB BB BA}
    set turned {}
    foreach rect $shapes::rects {
        lassign $rect layer x1 y1 x2 y2 net
        lappend turned [list $layer [expr {$width - $x2}] [expr {$height - $y2}] [expr {$width - $x1}] \
                            [expr {$height - $y1}] [string map $swap $net]]
    }
    set labels {}
    foreach label $shapes::labels {
        lassign $label net layer x1 y1 x2 y2
        if {$net in {VSS VDD}} continue
        lappend labels [list [string map $swap $net] $layer [expr {$width - $x2}] [expr {$height - $y2}] \
                            [expr {$width - $x1}] [expr {$height - $y1}]]
    }
    return [list [lsort $turned] [lsort $labels]]
}

proc mim_labels {} {
    set labels {}
    foreach label $shapes::labels {
        if {[lindex $label 0] ni {VSS VDD}} { lappend labels $label }
    }
    return [lsort $labels]
}

# accepted dicts
named_test mim-example "the coupling pair's dict is accepted, with the defaults filled in" -body {
    set full [params::check [params::load tests/cases/cuapair_mim_example.tcl] cuapair_mim_example]
    list [dict get $full device] [dict get $full dummies] [dict get $full ring] [dict get $full w]
} -result {cap_mim_m3_1 1 p 15.65}

foreach {case about} {
    least  "units of 1.0 um, the least capm width"
    reach  "D units that reach the ring through other D units, with no ring"
    odd    "sides of an odd number of grid steps with two rings of dummies"
    single "a single cap with an n ring"
} {
    named_test mim-accepts-$case "a dict of $about is accepted" -body {
        mim_case cuapair_mim_$case
    } -result ok
}

# refused dicts
foreach {case message} {
    narrow      "w 0.995 um is below 1.0 um, the least MIM width (capm.1)"
    short       "l 0.995 um is below 1.0 um, the least MIM width (capm.1)"
    offgrid     "w 15.652 is off the 0.005 um manufacturing grid"
    rows        "pattern 'ABBA/BAA' has rows of different lengths"
    unknown_key "unknown key 'fingers' for kind mimarray (keys: kind name device w l pattern dummies ring exchange partners)"
    letter      "pattern 'ACCA/CAAC' holds C, which is neither a cap letter (A, B) nor D"
    small       "pattern 'abba/baab' may hold only capital letters, one a unit, rows split by /"
    nocap       "pattern 'DD/DD' holds no cap letter (A, B)"
    noa         "pattern 'BB/BB' holds B, but caps are lettered from A"
    cap2        "device 'cap_mim_m3_2' cannot be drawn as a MIM array (allowed: cap_mim_m3_1)"
    nokit       "device 'nokit' is not a device of the kit (no sky130_fd_pr__nokit model under PDK_ROOT)"
    nodummy     "dummies '0' must be at least 1, so that a ring of dummy units surrounds the caps"
    ringx       "ring 'x' is not one of: p n pn none"
    island      "pattern 'AAA/ADA/AAA' has a D at row 2, column 2 that no chain of D units joins to the dummy ring, so its plates cannot reach VSS"
} {
    named_test mim-refuses-$case "the dict cuapair_mim_$case is refused by its key and limit" -body {
        mim_case cuapair_mim_$case
    } -result "error: $message"
}

# layout checks, ports and the SPICE view
named_test mim-checks "two caps take the centroid check and one does not, and ring none drops the ring check" -body {
    lmap name {example single reach} {
        mimarray::checks [params::load tests/cases/cuapair_mim_$name.tcl]
    }
} -result {{centroid dummies symmetry ring} {dummies ring} {centroid dummies symmetry}}

named_test mim-ports "top plates, then bottom plates, then VSS, and VDD for an n ring" -body {
    lmap name {example single odd reach} {
        mimarray::ports [params::check [params::load tests/cases/cuapair_mim_$name.tcl] cuapair_mim_$name]
    }
} -result {{TA TB BA BB VSS} {TA BA VSS VDD} {TA TB BA BB VSS VDD} {TA TB BA BB VSS}}

named_test mim-spice "the SPICE view holds one unit an instance, top plate first, dummies on VSS" -body {
    views::spice [params::check [params::load tests/cases/cuapair_mim_least.tcl] cuapair_mim_least]
} -result [join [list \
    "* generated by cells/generate.tcl from params/cuapair_mim_least.tcl; edit the params, not this file" \
    ".subckt cuapair_mim_least TA TB BA BB VSS" \
    {*}[lmap letter {A A B B} index {1 2 1 2} { string cat "X$letter$index T$letter B$letter sky130_fd_pr__cap_mim_m3_1 w=1 l=1" }] \
    {*}[lmap index {1 2 3 4 5 6 7 8 9 10 11 12} { string cat "XD$index VSS VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1" }] \
    ".ends cuapair_mim_least" ""] \n]

named_test mim-spice-reach "D units of the pattern are dummies of the SPICE view too" -body {
    set spice [views::spice [params::check [params::load tests/cases/cuapair_mim_reach.tcl] cuapair_mim_reach]]
    list [regexp -all -line {^XA\d+ TA BA } $spice] [regexp -all -line {^XB\d+ TB BB } $spice] \
        [regexp -all -line {^XD\d+ VSS VSS } $spice]
} -result {4 4 22}

# drawn shapes
foreach case {example least odd reach single} {
    named_test mim-clear-$case "in cuapair_mim_$case nothing but a unit's own plates and via lie under its capm, and vias and other met3 keep the kit's distances" -body {
        mim_draw cuapair_mim_$case
        mim_faults
    } -result {}
}

named_test mim-clear-fault "the rule faults are found when a met1 strip crosses a capm and a via2 stands next to it" -body {
    mim_draw cuapair_mim_least
    lassign [lindex [mim_rects mimcap] 0] - x1 y1 x2 y2
    shapes::rect m1 $x1 $y1 [expr {$x1 + 500}] $y2 VSS
    shapes::rect via2 [expr {$x2 + 95}] $y1 [expr {$x2 + 375}] [expr {$y1 + 280}] VSS
    llength [mim_faults]
} -result 2

foreach case {example odd reach} {
    named_test mim-stubs-$case "in cuapair_mim_$case every unit of A and B has a met4 and a met3 stub of one size, at its middle" -body {
        mim_draw cuapair_mim_$case
        set stubs [mim_stubs]
        list [llength $stubs] [lsort -unique [lmap stub $stubs { lrange $stub 1 end }]]
    } -result [dict get {
        example {16 {{m3 1000 2200 0} {m4 1000 2340 0}}}
        odd     {16 {{m3 1005 2200 0} {m4 1005 2340 0}}}
        reach   {16 {{m3 1000 2200 0} {m4 1000 2340 0}}}
    } $case]
}

foreach case {example odd reach} {
    named_test mim-turned-$case "cuapair_mim_$case turned by 180 degrees with A and B swapped is itself, its cap pins too" -body {
        mim_draw cuapair_mim_$case
        lassign [mim_turned] turned labels
        list [expr {$turned eq [lsort $shapes::rects]}] [expr {$labels eq [mim_labels]}]
    } -result {1 1}
}

named_test mim-turned-fault "a shape of TA moved by one grid step breaks the turn" -body {
    mim_draw cuapair_mim_example
    set first [lsearch -exact -index 5 $shapes::rects TA]
    lset shapes::rects $first 1 [expr {[lindex $shapes::rects $first 1] + 5}]
    expr {[lindex [mim_turned] 0] eq [lsort $shapes::rects]}
} -result 0

named_test mim-links "a row of pattern dummies ties to the ring through its outer neighbours, each toward its nearer side" -body {
    set links [mimarray::links [mimarray::units ABBA/DDDD/BAAB 1]]
    lmap column {1 2 3 4} { dict get $links [list $column 2] }
} -result {{{0 2} left} {{1 2} left} {{4 2} right} {{5 2} right}}

named_test mim-lef "the cap pins lie on met4 for the top plates and met3 for the bottom plates" -body {
    set params [mim_draw cuapair_mim_example]
    set lef [views::lef $params]
    set layers {}
    foreach pin {TA TB BA BB VSS} {
        regexp "  PIN $pin\n(.*?)  END $pin" $lef -> body
        lappend layers $pin [regexp -all -inline {met\d} $body]
    }
    set layers
} -result {TA met4 TB met4 BA met3 BB met3 VSS {met1 met2 met3 met4}}

# exchange and partners
foreach {case message} {
    noexchange      "key 'exchange' is missing: a matched cell names its move (rotation) or none with a reason"
    single_rotation "exchange and partners name the move of matched devices, and this cell holds one device alone"
} {
    named_test mim-exchange-$case "the dict cuapair_mim_$case is refused by its exchange" -body {
        mim_case cuapair_mim_$case
    } -result "error: $message"
}

named_test mim-exchange-single "a single cap needs no exchange" -body {
    mim_case cuapair_mim_single
} -result ok
