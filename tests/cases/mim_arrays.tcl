# Writes the MIM array cases beside it: tclsh tests/cases/mim_arrays.tcl

set here [file dirname [file normalize [info script]]]

# Units are 2 um squares on a 3 um pitch, the bottom left one at (2, 2) um. A pattern lists the
# rows top to bottom: D a dummy unit, A and B the two caps, and a dot for no unit.
set unit 2.0
set pitch 3.0
set origin 2.0
set plates {D {VSS VSS} A {TA BA} B {TB BB}}

set pair {DDDDDDDD DABBAABD DBAABBAD DBAABBAD DABBAABD DDDDDDDD}

# name, what it is, pattern, changed units {row column dx1 dy1 dx2 dy2}, ring
set cases [list \
    dummies_mim_clean     "a 4x6 pair array with dummy units all round" \
        $pair {} {} \
    dummies_mim_no_left   "the pair array with the left dummy of its third row left out" \
        [lreplace $pair 2 2 .BAABBAD] {} {} \
    dummies_mim_no_right  "the pair array with the right dummy of its fourth row left out" \
        [lreplace $pair 3 3 DBAABBA.] {} {} \
    dummies_mim_no_top    "the pair array without its dummy row above" \
        [lrange $pair 1 end] {} {} \
    dummies_mim_no_bottom "the pair array without its dummy row below" \
        [lrange $pair 0 end-1] {} {} \
    dummies_mim_wide      "the pair array whose third row's left dummy is one grid step wider" \
        $pair {{2 0 -0.005 0 0 0}} {} \
    dummies_mim_narrow    "the pair array whose fourth row's right dummy is one grid step narrower" \
        $pair {{3 7 0 0 -0.005 0}} {} \
    dummies_mim_tall      "the pair array with one dummy of the row above one grid step taller" \
        $pair {{0 3 0 0 0 0.005}} {} \
    dummies_mim_short     "the pair array with one dummy of the row below one grid step shorter" \
        $pair {{5 4 0 0.005 0 0}} {} \
    dummies_mim_hold      "a single cap of 2x4 units with dummy units all round" \
        {DDDDDD DAAAAD DAAAAD DDDDDD} {} {} \
    dummies_mim_no_live   "dummy units alone" \
        {DDD DDD} {} {} \
    ring_mim_clean        "the pair array in a closed p+ ring" \
        $pair {} {27.0 21.0 0} \
    ring_mim_gap          "the pair array in a p+ ring whose tap has a gap of one grid step above" \
        $pair {} {27.0 21.0 0.005} \
    ring_mim_outside      "the pair array in a closed p+ ring that leaves its right column out" \
        $pair {} {22.75 21.0 0} \
]

# p+ ring from (0, 0), bands 0.5 um wide, tap gap in the middle of the top band
proc ring {width height gap} {
    set band 0.5
    set bands [list \
        [list 0 0 $band $height] \
        [list [expr {$width - $band}] 0 $width $height] \
        [list $band 0 [expr {$width - $band}] $band]]
    set top [list $band [expr {$height - $band}] [expr {$width - $band}] $height]
    set lines {}
    foreach layer {li met1} {
        foreach rect [list {*}$bands $top] { lappend lines "$layer [format4 $rect]" }
    }
    if {$gap > 0} {
        lassign $top x1 y1 x2 y2
        set middle [expr {$width / 2.0}]
        set tap [list {*}$bands [list $x1 $y1 $middle $y2] [list [expr {$middle + $gap}] $y1 $x2 $y2]]
    } else {
        set tap [list {*}$bands $top]
    }
    set taps {}
    foreach rect $tap { lappend taps "tap p [format4 $rect]" }
    return [list {*}$taps {*}$lines]
}

proc format4 {values} {
    return [join [lmap value $values {format %.3f $value}]]
}

foreach {name about pattern changes ring} $cases {
    set lines [list "# $about, written by tests/cases/mim_arrays.tcl" "cell $name"]
    set rows [llength $pattern]
    for {set row 0} {$row < $rows} {incr row} {
        set letters [split [lindex $pattern $row] ""]
        for {set column 0} {$column < [llength $letters]} {incr column} {
            set letter [lindex $letters $column]
            if {$letter eq "."} continue
            set x1 [expr {$origin + $column * $pitch}]
            set y1 [expr {$origin + ($rows - 1 - $row) * $pitch}]
            set rect [list $x1 $y1 [expr {$x1 + $unit}] [expr {$y1 + $unit}]]
            foreach change $changes {
                lassign $change at_row at_column dx1 dy1 dx2 dy2
                if {$at_row == $row && $at_column == $column} {
                    set rect [lmap value $rect delta [list $dx1 $dy1 $dx2 $dy2] {expr {$value + $delta}}]
                }
            }
            lappend lines "device sky130_fd_pr__cap_mim_m3_1 [format4 $rect] [dict get $plates $letter]"
        }
    }
    if {$ring ne ""} {
        lappend lines {*}[ring {*}$ring]
    }
    lappend lines end
    set channel [open [file join $here $name.flat] w]
    puts $channel [join $lines \n]
    close $channel
}
