# Layout checks on small flat layouts

source [file join [file dirname [file dirname [file normalize [info script]]]] lib files.tcl]
foreach part {flat centroid dummies ring flatten} {
    source checks/$part.tcl
}

proc run_check {check name} {
    if {[catch {[dict get $flat::checks $check]::check [flat::read tests/cases/$name.flat]} result]} {
        return [list error $result]
    }
    return $result
}

proc verdict {check name} {
    return [lindex [run_check $check $name] 0]
}

proc report {check name} {
    return [join [lindex [run_check $check $name] 1] \n]
}

# centroid
named_test centroid-clean "ABBA/BAAB has coinciding centroids" -body {
    verdict centroid centroid_clean
} -result pass

named_test centroid-hand "the centroid of ABBA/BAAB matches the hand calculation" -body {
    # Gates are 0.15 um wide at a 0.5 um pitch, rows at y 2..3 and 0..1, all of equal area.
    # A sits at x 0 and 1.5 in the top row and 0.5 and 1.0 in the bottom row, so its centres are
    # 0.075, 1.575, 0.575 and 1.075: mean 3.3 / 4 = 0.825. Its y centres are 2.5, 2.5, 0.5, 0.5: mean 1.5.
    set layout [flat::read tests/cases/centroid_clean.flat]
    lassign [centroid::of [dict get [centroid::groups [dict get $layout devices]] {GA D S}]] x y
    list [expr {abs($x - 0.825) < 0.001}] [expr {abs($y - 1.5) < 0.001}]
} -result {1 1}

named_test centroid-weighted "the centroid is weighted by gate area" -body {
    # A: a 0.15 x 1 gate centred at x 0.075 (area 0.15) and a 0.3 x 1 gate centred at 1.15 (area 0.3).
    # Weighted: (0.15 * 0.075 + 0.3 * 1.15) / 0.45 = 0.35625 / 0.45 = 0.79167; unweighted it would be 0.6125.
    set layout [flat::read tests/cases/centroid_weighted.flat]
    lassign [centroid::of [dict get [centroid::groups [dict get $layout devices]] {GA D S}]] x y
    list [expr {abs($x - 0.79167) < 0.001}] [expr {abs($y - 0.5) < 0.001}]
} -result {1 1}

named_test centroid-aabb "AABB/BBAA is common-centroid and passes" -body {
    verdict centroid centroid_aabb
} -result pass

named_test centroid-abba-baba "ABBA/BABA leaves the centroids half a pitch apart and fails" -body {
    list [verdict centroid centroid_abba_baba] [string match "*largest offset 0.2500 um*" [report centroid centroid_abba_baba]]
} -result {fail 1}

named_test centroid-at-limit "centroids 0.005 um apart are within the tolerance" -body {
    verdict centroid centroid_at_limit
} -result pass

named_test centroid-past-left "A 0.010 um to the left fails" -body {
    list [verdict centroid centroid_past_left] [string match "*largest offset 0.0100 um*" [report centroid centroid_past_left]]
} -result {fail 1}

named_test centroid-past-right "A 0.010 um to the right fails" -body {
    list [verdict centroid centroid_past_right] [string match "*largest offset 0.0100 um*" [report centroid centroid_past_right]]
} -result {fail 1}

named_test centroid-worst-x "the larger of the x and y offsets is judged when x is larger" -body {
    list [verdict centroid centroid_past_x] [string match "*largest offset 0.0100 um*" [report centroid centroid_past_x]]
} -result {fail 1}

named_test centroid-worst-y "the larger of the x and y offsets is judged when y is larger" -body {
    list [verdict centroid centroid_past_y] [string match "*largest offset 0.0100 um*" [report centroid centroid_past_y]]
} -result {fail 1}

named_test centroid-one-group "a single matched group fails" -body {
    list [verdict centroid centroid_one_group] [string match "*1 matched group(s) found*" [report centroid centroid_one_group]]
} -result {fail 1}

named_test centroid-mirror-rroo "a mirror drawn RROO fails, grouped by drain net" -body {
    verdict centroid centroid_mirror_rroo
} -result fail

named_test centroid-mirror-roor "a mirror drawn ROOR passes" -body {
    verdict centroid centroid_mirror_roor
} -result pass

named_test centroid-mim-aabb "MIM units drawn AABB fail, grouped by plate nets" -body {
    verdict centroid centroid_mim_aabb
} -result fail

named_test centroid-mim-abba "MIM units drawn ABBA pass, with the dummy units left out" -body {
    verdict centroid centroid_mim_abba
} -result pass

# a cell of transistors and MIM units
foreach check {centroid dummies ring} {
    named_test $check-mixed "$check fails on a cell of fingers and MIM units, although both are placed about one middle" -body {
        list [verdict $check mixed_fet_mim] \
            [string match "$check: fail, the layout holds 6 transistors and 12 MIM capacitors, and the checks take a cell of one or the other" \
                [report $check mixed_fet_mim]]
    } -result {fail 1}
}

# dummies
named_test dummies-clean "a row with a dummy at each end passes" -body {
    verdict dummies dummies_clean
} -result pass

named_test dummies-no-left "a row without its left dummy fails" -body {
    list [verdict dummies dummies_no_left] [string match "*first is NOT a dummy*" [report dummies dummies_no_left]]
} -result {fail 1}

named_test dummies-no-right "a row without its right dummy fails" -body {
    list [verdict dummies dummies_no_right] [string match "*last is NOT a dummy*" [report dummies dummies_no_right]]
} -result {fail 1}

named_test dummies-vertical "a row that runs along y is ordered along y" -body {
    list [verdict dummies dummies_vertical] [string match "*along y*" [report dummies dummies_vertical]]
} -result {pass 1}

named_test dummies-second-row "one bad row of two fails the cell" -body {
    verdict dummies dummies_second_row
} -result fail

named_test dummies-clean-size "a row whose dummies have the size of its matched fingers says so" -body {
    string match "*row 1: 2 dummies of w 1.000 l 0.150 um, like its 4 matched fingers*" [report dummies dummies_clean]
} -result 1

named_test dummies-long-left "a left dummy 0.02 um longer than the matched fingers fails, naming it and both sizes" -body {
    set text [report dummies dummies_long_left]
    list [verdict dummies dummies_long_left] \
        [string match "*the dummy on VSS at (0.325, 0.500) is w 1.000 l 0.170 um, but the matched fingers are w 1.000 l 0.150 um*" $text] \
        [string match "*(2.825, 0.500) is w*" $text]
} -result {fail 1 0}

named_test dummies-long-right "a right dummy 0.02 um longer than the matched fingers fails, naming it and both sizes" -body {
    set text [report dummies dummies_long_right]
    list [verdict dummies dummies_long_right] \
        [string match "*the dummy on VSS at (2.825, 0.500) is w 1.000 l 0.170 um, but the matched fingers are w 1.000 l 0.150 um*" $text] \
        [string match "*(0.325, 0.500) is w*" $text]
} -result {fail 1 0}

named_test dummies-wide "a dummy 0.02 um wider than the matched fingers fails" -body {
    set text [report dummies dummies_wide]
    list [verdict dummies dummies_wide] \
        [string match "*the dummy on VSS at (2.825, 0.510) is w 1.020 l 0.150 um, but the matched fingers are w 1.000 l 0.150 um*" $text]
} -result {fail 1}

named_test dummies-vertical-long "in a row along y, l is taken along y: a dummy 0.02 um longer in y fails" -body {
    set text [report dummies dummies_vertical_long]
    list [verdict dummies dummies_vertical_long] [string match "*along y*" $text] \
        [string match "*the dummy on VSS at (0.500, 0.325) is w 1.000 l 0.170 um, but the matched fingers are w 1.000 l 0.150 um*" $text]
} -result {fail 1 1}

named_test dummies-vertical-size "in a row along y, the dummies' w is taken across the row" -body {
    string match "*row 1: 2 dummies of w 1.000 l 0.150 um*" [report dummies dummies_vertical]
} -result 1

# rows joined by diffusion
proc rows_found {name} {
    return [regexp -all -line {^dummies: row \d+ along} [report dummies $name]]
}

named_test dummies-joined "two rows joined by a strip of diffusion at one end are two rows, and pass" -body {
    set text [report dummies dummies_joined]
    list [verdict dummies dummies_joined] [rows_found dummies_joined] \
        [string match "*row 1 along x, 6 devices*row 2 along x, 6 devices*" $text]
} -result {pass 2 1}

named_test dummies-joined-far-lower "joined rows whose lower row lacks its dummy at the far end fail, naming that end" -body {
    set text [report dummies dummies_joined_far_lower]
    list [verdict dummies dummies_joined_far_lower] [rows_found dummies_joined_far_lower] \
        [string match "*row 2 along x, 5 devices: first is a dummy on VSS at (0.325, 0.500); last is NOT a dummy, its gate is on GB at (2.325, 0.500)*" $text]
} -result {fail 2 1}

named_test dummies-joined-far-upper "joined rows whose upper row lacks its dummy at the far end fail, naming that end" -body {
    set text [report dummies dummies_joined_far_upper]
    list [verdict dummies dummies_joined_far_upper] [rows_found dummies_joined_far_upper] \
        [string match "*row 1 along x, 5 devices: first is a dummy on VSS at (0.325, 2.000); last is NOT a dummy, its gate is on GA at (2.325, 2.000)*" $text]
} -result {fail 2 1}

named_test dummies-joined-near "joined rows whose upper row lacks its dummy at the joined end fail" -body {
    set text [report dummies dummies_joined_near]
    list [verdict dummies dummies_joined_near] \
        [string match "*row 1 along x, 5 devices: first is NOT a dummy, its gate is on GA at (0.825, 2.000)*" $text]
} -result {fail 1}

named_test dummies-notch "diffusion that leaves one grid step of the space between two fingers open splits the row there" -body {
    set text [report dummies dummies_notch]
    list [verdict dummies dummies_notch] [rows_found dummies_notch] \
        [string match "*row 1 along x, 3 devices: first is a dummy on VSS at (0.325, 0.500); last is NOT a dummy, its gate is on GB at (1.325, 0.500)*" $text] \
        [string match "*row 2 along x, 3 devices: first is NOT a dummy, its gate is on GB at (1.825, 0.500); last is a dummy*" $text]
} -result {fail 2 1 1}

# MIM arrays: rows share a y span, columns an x span
proc dummy_sizes {name} {
    return [regexp -all -line {^dummies: the dummy unit at .* but the live units are} [report dummies $name]]
}

named_test dummies-mim-clean "a 4x6 pair array with dummy units all round passes, read as 4 rows and 6 columns" -body {
    set text [report dummies dummies_mim_clean]
    list [verdict dummies dummies_mim_clean] \
        [regexp -all -line {^dummies: MIM row \d+ .*: left is a dummy on VSS/VSS at .*; right is a dummy on VSS/VSS at } $text] \
        [regexp -all -line {^dummies: MIM column \d+ .*: bottom is a dummy on VSS/VSS at .*; top is a dummy on VSS/VSS at } $text] \
        [string match "*MIM row 1 (y 14.000 to 16.000 um), 8 units: left is a dummy on VSS/VSS at (3.000, 15.000); right is a dummy on VSS/VSS at (24.000, 15.000)*" $text] \
        [string match "*dummies: 24 dummy units of 2.000 x 2.000 um, like the 24 live units*" $text]
} -result {pass 4 6 1 1}

named_test dummies-mim-no-left "a pair array row without its left dummy unit fails, naming the live unit at that end" -body {
    set text [report dummies dummies_mim_no_left]
    list [verdict dummies dummies_mim_no_left] [regexp -all {NOT a dummy} $text] \
        [string match "*MIM row 2 (y 11.000 to 13.000 um), 7 units: left is NOT a dummy, its plates are on TB/BB at (6.000, 12.000); right is a dummy on VSS/VSS at (24.000, 12.000)*" $text]
} -result {fail 1 1}

named_test dummies-mim-no-right "a pair array row without its right dummy unit fails, naming the live unit at that end" -body {
    set text [report dummies dummies_mim_no_right]
    list [verdict dummies dummies_mim_no_right] [regexp -all {NOT a dummy} $text] \
        [string match "*MIM row 3 (y 8.000 to 10.000 um), 7 units: left is a dummy on VSS/VSS at (3.000, 9.000); right is NOT a dummy, its plates are on TA/BA at (21.000, 9.000)*" $text]
} -result {fail 1 1}

named_test dummies-mim-no-top "a pair array without its dummy row above fails in every column" -body {
    set text [report dummies dummies_mim_no_top]
    list [verdict dummies dummies_mim_no_top] [regexp -all -line {^dummies: MIM column .*; top is NOT a dummy} $text] \
        [regexp -all -line {bottom is NOT a dummy|left is NOT|right is NOT} $text] \
        [string match "*MIM column 1 (x 5.000 to 7.000 um), 5 units: bottom is a dummy on VSS/VSS at (6.000, 3.000); top is NOT a dummy, its plates are on TA/BA at (6.000, 15.000)*" $text]
} -result {fail 6 0 1}

named_test dummies-mim-no-bottom "a pair array without its dummy row below fails in every column" -body {
    set text [report dummies dummies_mim_no_bottom]
    list [verdict dummies dummies_mim_no_bottom] [regexp -all -line {^dummies: MIM column .*: bottom is NOT a dummy} $text] \
        [regexp -all -line {top is NOT a dummy|left is NOT|right is NOT} $text] \
        [string match "*MIM column 6 (x 20.000 to 22.000 um), 5 units: bottom is NOT a dummy, its plates are on TB/BB at (21.000, 3.000); top is a dummy*" $text]
} -result {fail 6 0 1}

foreach {name what line} {
    dummies_mim_wide   "one grid step wider"     "the dummy unit at (2.998, 12.000) is 2.005 x 2.000 um, but the live units are 2.000 x 2.000 um"
    dummies_mim_narrow "one grid step narrower"  "the dummy unit at (23.997, 9.000) is 1.995 x 2.000 um, but the live units are 2.000 x 2.000 um"
    dummies_mim_tall   "one grid step taller"    "the dummy unit at (12.000, 18.003) is 2.000 x 2.005 um, but the live units are 2.000 x 2.000 um"
    dummies_mim_short  "one grid step shorter"   "the dummy unit at (15.000, 3.002) is 2.000 x 1.995 um, but the live units are 2.000 x 2.000 um"
} {
    named_test [string map {_ -} $name] "a dummy unit $what than the live units fails, naming it and both sizes" -body {
        set text [report dummies $name]
        list [verdict dummies $name] [dummy_sizes $name] [string match "*dummies: $line*" $text] \
            [regexp -all {NOT a dummy} $text]
    } -result {fail 1 1 0}
}

named_test dummies-mim-hold "a single cap with dummy units all round passes" -body {
    set text [report dummies dummies_mim_hold]
    list [verdict dummies dummies_mim_hold] [regexp -all -line {^dummies: MIM (row|column) } $text] \
        [string match "*dummies: 16 dummy units of 2.000 x 2.000 um, like the 8 live units*" $text]
} -result {pass 6 1}

named_test dummies-mim-no-live "MIM units that are all dummies fail" -body {
    list [verdict dummies dummies_mim_no_live] \
        [string match "dummies: no MIM unit is live, every one has both plates on a supply*" [report dummies dummies_mim_no_live]]
} -result {fail 1}

# nets in pieces
proc whole_nets {name} {
    if {[catch {flatten::whole_nets tests/cases/$name.ext} message]} {
        return [list error $message]
    }
    return whole
}

named_test flatten-whole "an extraction with one node a net passes the net check" -body {
    whole_nets flatten_whole
} -result whole

named_test flatten-dummy-tie "a dummy's gate pad cut off from its tie and labelled VSS fails, naming the net and both pieces" -body {
    whole_nets flatten_dummy_tie
} -result {error {net VSS is in 2 unconnected pieces: a node at (4.185, 7.390) um on li, and the substrate at (0.000, 0.500) um on m1}}

named_test flatten-gate-stub "a gate stub cut below its bus, with GA on the cut-off piece, fails, naming the net and both pieces" -body {
    whole_nets flatten_gate_stub
} -result {error {net GA is in 2 unconnected pieces: a node at (0.000, 7.900) um on m2, and a node at (4.620, 7.415) um on m1}}

named_test flatten-two-nets "two nets in pieces are both named" -body {
    lassign [whole_nets flatten_two_nets] verdict message
    list $verdict [string match "net GA is in 2 unconnected pieces: *; net VSS is in 2 unconnected pieces: *" $message]
} -result {error 1}

foreach {name message} {
    flatten_garbled  "flatten_garbled.ext:10: unreadable node line*"
    flatten_no_node  "flatten_no_node.ext holds no node"
    flatten_no_scale "flatten_no_scale.ext has no scale line"
    flatten_absent   "couldn't open*"
} {
    named_test flatten-[string map {_ -} [string range $name 8 end]] "the net check fails on $name" -body {
        lassign [whole_nets $name] verdict text
        list $verdict [string match $message $text]
    } -result {error 1}
}

# ring
named_test ring-clean "a closed ring passes" -body {
    verdict ring ring_clean
} -result pass

named_test ring-gap-tap "a tap gap of one grid step fails, and the escape is at the gap" -body {
    set text [report ring ring_gap_tap]
    list [verdict ring ring_gap_tap] [string match "*p+ tap open*leaves the ring at (3.0025, 6.0000)*" $text] \
        [string match "*li strap of the p+ tap closed*" $text]
} -result {fail 1 1}

named_test ring-gap-li "a gap of one grid step in the li strap fails" -body {
    set text [report ring ring_gap_li]
    list [verdict ring ring_gap_li] [string match "*li strap of the p+ tap open*" $text] \
        [string match "*met1 band of the p+ tap closed*" $text]
} -result {fail 1 1}

named_test ring-gap-met1 "a gap of one grid step in the met1 band fails, and the escape is at the gap" -body {
    set text [report ring ring_gap_met1]
    list [verdict ring ring_gap_met1] \
        [string match "*met1 band of the p+ tap open*leaves the ring at (3.0025, 6.0000)*" $text] \
        [string match "*p+ tap closed*" $text] [string match "*li strap of the p+ tap closed*" $text]
} -result {fail 1 1 1}

named_test ring-no-met1 "a tap and li strap with no met1 over them fail" -body {
    list [verdict ring ring_no_met1] [string match "*met1 band of the p+ tap open*" [report ring ring_no_met1]]
} -result {fail 1}

named_test ring-cell-clean "a closed ring cell with no device passes, flooded from its middle" -body {
    list [verdict ring ring_cell_clean] [string match "*from (3.000, 3.000)*" [report ring ring_cell_clean]] \
        [string match "*p+ tap closed around 1 seed(s)*" [report ring ring_cell_clean]]
} -result {pass 0 1}

named_test ring-cell-gap-tap "a ring cell with no device and one tap segment removed fails" -body {
    set text [report ring ring_cell_gap_tap]
    list [verdict ring ring_cell_gap_tap] [string match "*p+ tap open: the fill from (3.000, 3.000)*" $text]
} -result {fail 1}

named_test ring-outside "a gate outside the ring fails" -body {
    verdict ring ring_outside
} -result fail

named_test ring-none "a layout with no tap fails" -body {
    list [verdict ring ring_none] [string match "*no tap in the layout*" [report ring ring_none]]
} -result {fail 1}

named_test ring-pn-open-n "an open n ring fails although the p ring inside it is closed" -body {
    set text [report ring ring_pn_open_n]
    list [verdict ring ring_pn_open_n] [string match "*p+ tap closed*" $text] [string match "*n+ tap open*" $text]
} -result {fail 1 1}

named_test ring-pn-open-p "an open p ring fails although the n ring around it is closed" -body {
    set text [report ring ring_pn_open_p]
    list [verdict ring ring_pn_open_p] [string match "*p+ tap open*" $text] [string match "*n+ tap closed*" $text] \
        [string match "*n-well of the n+ tap closed*" $text]
} -result {fail 1 1 1}

# MIM arrays in a ring
named_test ring-mim-clean "a closed ring around a MIM array passes, flooded from the middle of the array and each unit" -body {
    set text [report ring ring_mim_clean]
    list [verdict ring ring_mim_clean] \
        [regexp -all -line {^ring: .* closed around the middle of the MIM array at \(13\.500, 10\.500\) and its 48 units$} $text]
} -result {pass 3}

named_test ring-mim-gap "a tap gap of one grid step around a MIM array fails, the fill leaving from the middle of the array" -body {
    set text [report ring ring_mim_gap]
    list [verdict ring ring_mim_gap] \
        [string match "*ring: p+ tap open: the fill from the middle of the MIM array at (13.500, 10.500) leaves the ring at (13.5025, 21.0000) um*" $text] \
        [string match "*li strap of the p+ tap closed*" $text] [string match "*met1 band of the p+ tap closed*" $text]
} -result {fail 1 1 1}

named_test ring-mim-outside "a closed ring that leaves a column of MIM units outside fails, naming a unit outside" -body {
    set text [report ring ring_mim_outside]
    list [verdict ring ring_mim_outside] \
        [string match "*ring: p+ tap open: the fill from the MIM unit at (24.000, 18.000) starts outside the ring*" $text]
} -result {fail 1}

# bands that meet at a corner
named_test ring-corner-pinch "a p+ tap whose bands meet only at the four corners fails, naming a corner" -body {
    set text [report ring ring_corner_pinch]
    list [verdict ring ring_corner_pinch] \
        [string match "*p+ tap open: the fill from (2.575, 3.000) leaves the ring at (5.5000, 5.5000) um, where two of its rectangles meet only at a corner*" $text] \
        [string match "*li strap of the p+ tap closed*" $text] [string match "*met1 band of the p+ tap closed*" $text]
} -result {fail 1 1 1}

named_test ring-corner-pinch-one "a p+ tap pinched at one corner fails, and the report gives that corner" -body {
    set text [report ring ring_corner_pinch_one]
    list [verdict ring ring_corner_pinch_one] \
        [string match "*p+ tap open*leaves the ring at (0.5000, 5.5000) um, where two of its rectangles meet only at a corner*" $text] \
        [string match "*li strap of the p+ tap closed*" $text] [string match "*met1 band of the p+ tap closed*" $text]
} -result {fail 1 1 1}

named_test ring-corner-whole "the same bands with their corner squares drawn as rectangles of their own pass" -body {
    verdict ring ring_corner_whole
} -result pass

# n-well wall
named_test ring-n-clean "a closed n+ ring on a closed n-well passes, the well checked too" -body {
    list [verdict ring ring_n_clean] [string match "*n-well of the n+ tap closed around 1 seed(s)*" [report ring ring_n_clean]]
} -result {pass 1}

named_test ring-gap-well "an n-well gap of one grid step fails with the tap, li and met1 whole, and the escape is at the gap" -body {
    set text [report ring ring_gap_well]
    list [verdict ring ring_gap_well] \
        [string match "*n-well of the n+ tap open: the fill from (2.575, 3.000) leaves the ring at (3.0025, 7.0000) um*" $text] \
        [string match "*ring: n+ tap closed*" $text] [string match "*li strap of the n+ tap closed*" $text] \
        [string match "*met1 band of the n+ tap closed*" $text]
} -result {fail 1 1 1 1}

named_test ring-n-no-well "an n+ tap with no n-well under it fails" -body {
    set text [report ring ring_n_no_well]
    list [verdict ring ring_n_no_well] [string match "*n-well of the n+ tap open: no n-well lies under the n+ tap*" $text] \
        [string match "*ring: n+ tap closed*" $text]
} -result {fail 1 1}

# met1 gaps in the built cells
proc cut_met1 {layout box} {
    return [cut $layout met1 $box]
}

# Box removed from one key's rectangles
proc cut {layout key box} {
    set kept {}
    set cut 0
    lassign $box bx1 by1 bx2 by2
    foreach rect [dict get $layout $key] {
        lassign $rect x1 y1 x2 y2
        if {![closure::overlaps $rect $box]} {
            lappend kept $rect
            continue
        }
        incr cut
        set middle_x1 [expr {max($x1, $bx1)}]
        set middle_x2 [expr {min($x2, $bx2)}]
        foreach piece [list \
            [list $x1 $y1 $bx1 $y2] [list $bx2 $y1 $x2 $y2] \
            [list $middle_x1 $y1 $middle_x2 $by1] [list $middle_x1 $by2 $middle_x2 $y2]] {
            lassign $piece px1 py1 px2 py2
            if {$px2 > $px1 && $py2 > $py1} { lappend kept $piece }
        }
    }
    if {$cut == 0} {
        error "the box $box cuts no $key rectangle"
    }
    dict set layout $key $kept
    return $layout
}

foreach {cell side box type} {
    cuapair_swpair_w120  left            {0.000 3.885 0.500 4.025}   p
    cuapair_ring_p10x10  right           {10.500 5.360 11.000 6.125} p
    cuapair_ring_pn10x10 top-of-p-ring   {6.405 11.800 6.505 12.300} p
    cuapair_ring_n10x10  top             {3.245 11.250 3.815 11.750} n
    cuapair_swpair_w8    top             {8.855 9.400 9.515 9.900}   p
    cuapair_swpair_w8    right           {15.040 3.890 15.540 4.240} p
} {
    named_test ring-met1-$cell-$side "a met1 gap cut in the $side of $cell fails" -body {
        set layout [cut_met1 [flat::read build/checks/$cell.flat] $box]
        lassign [closure::check $layout] verdict lines
        set text [join $lines \n]
        list $verdict [string match "*met1 band of the $type+ tap open*" $text] \
            [string match "*ring: $type+ tap closed*" $text] [string match "*li strap of the $type+ tap closed*" $text]
    } -result {fail 1 1 1}
}

# n-well gaps in the built rings
foreach {cell side box} {
    cuapair_ring_n10x10  top    {6.000 10.900 6.005 12.100}
    cuapair_ring_n10x10  left   {-0.100 5.000 1.100 5.005}
    cuapair_ring_pn10x10 bottom {6.800 -0.100 6.805 1.100}
    cuapair_ring_pn10x10 right  {12.500 7.000 13.700 7.005}
} {
    named_test ring-well-$cell-$side "an n-well gap cut in the $side of $cell fails" -body {
        set layout [cut [flat::read build/checks/$cell.flat] well_n $box]
        lassign [closure::check $layout] verdict lines
        set text [join $lines \n]
        list $verdict [string match "*n-well of the n+ tap open*" $text] \
            [string match "*ring: n+ tap closed*" $text] [string match "*li strap of the n+ tap closed*" $text] \
            [string match "*met1 band of the n+ tap closed*" $text]
    } -result {fail 1 1 1 1}
}

# gaps of one grid step in the rings of the built MIM arrays
foreach {cell key side box layer} {
    cuapair_mim_pair2p tap_p top    {61.000 80.600 61.005 81.300}   "p+ tap"
    cuapair_mim_pair2p li    left   {-0.100 40.000 0.600 40.005}    "li strap of the p+ tap"
    cuapair_mim_pair2p met1  right  {121.900 40.000 122.600 40.005} "met1 band of the p+ tap"
    cuapair_mim_hold5p tap_p bottom {58.000 -0.100 58.005 0.600}    "p+ tap"
} {
    named_test ring-mim-[string map {_ -} $key]-$cell-$side "a gap of one grid step cut in the $layer on the $side of $cell fails, the fill leaving from the middle of the array" -body {
        set layout [cut [flat::read build/checks/$cell.flat] $key $box]
        lassign [closure::check $layout] verdict lines
        list $verdict [string match "*ring: $layer open: the fill from the middle of the MIM array at *" [join $lines \n]]
    } -result {fail 1}
}

named_test ring-met1-cut-misses "a cut that misses every met1 rectangle is an error, not a case" -body {
    catch {cut_met1 [flat::read tests/cases/ring_clean.flat] {2.0 2.0 3.0 3.0}} message
    set message
} -result "the box 2.0 2.0 3.0 3.0 cuts no met1 rectangle"

# unreadable input
foreach {name message} {
    flat_absent     "no flat layout*"
    flat_empty      "*no end line*"
    flat_garbled    "*'x' is not a number"
    flat_unknown    "*unknown line 'via*"
    flat_cut        "*no end line, so the file is cut short"
    flat_open_brace "*unreadable line*"
    flat_well_p     "*well line needs n and a rectangle"
    mim_three_nets  "*mim_three_nets.flat:4: a MIM capacitor needs two plate nets, top then bottom"
} {
    foreach check {centroid dummies ring} {
        named_test $check-[string map {_ -} $name] "$check fails on $name" -body {
            lassign [run_check $check $name] verdict text
            list $verdict [string match $message $text]
        } -result {error 1}
    }
}

# runner without a flat layout
named_test checks-run-missing "the check runner fails on a cell with no flat layout" -body {
    set dir $::scratch/checks_run
    file delete -force $dir
    file mkdir $dir
    foreach folder {cells checks lib} { file copy $folder $dir/$folder }
    set status [catch {exec sh -c "cd $dir && tclsh checks/run.tcl cuapair_swpair_absent" 2>@1} output]
    list $status [string match "*no params file */checks_run/params/cuapair_swpair_absent.tcl*" $output]
} -result {1 1}

# Folder entries, hidden ones too
proc entries {dir} {
    set found {}
    foreach path [glob -nocomplain -tails -directory $dir * .*] {
        if {$path ni {. ..}} { lappend found $path }
    }
    return [lsort $found]
}

# runs from another folder
named_test checks-run-elsewhere "the check runner takes every path from the project root, not the folder it runs in" -body {
    set dir $::scratch/checks_elsewhere
    file delete -force $dir
    file mkdir $dir/project/params $dir/project/build/checks $dir/project/build/extracted $dir/elsewhere
    foreach folder {cells checks lib} { file copy $folder $dir/project/$folder }
    set text [files::read params/cuapair_mim_pair2p.tcl]
    if {![regexp -line {^partners\s} $text]} { append text "partners {TA TB BA BB}\n" }
    files::write $dir/project/params/cuapair_mim_pair2p.tcl $text
    file copy build/checks/cuapair_mim_pair2p.flat $dir/project/build/checks/
    file copy build/extracted/cuapair_mim_pair2p.spice $dir/project/build/extracted/
    set status [catch {exec sh -c "cd $dir/elsewhere && tclsh $dir/project/checks/run.tcl cuapair_mim_pair2p" 2>@1} output]
    list $status [string match "*cuapair_mim_pair2p dummies: pass*cuapair_mim_pair2p balance: pass*" $output] \
        [file exists $dir/project/build/checks/cuapair_mim_pair2p.txt] \
        [entries $dir/elsewhere]
} -result {0 1 1 {}}

named_test flatten-elsewhere "flatten takes every path from the project root, not the folder Magic runs in" -body {
    set dir $::scratch/flatten_elsewhere
    file delete -force $dir
    file mkdir $dir/project/cells $dir/project/build/mag $dir/elsewhere
    file copy checks $dir/project/checks
    file copy cells/rules.tcl $dir/project/cells/
    file copy build/mag/cuapair_ring_n10x10.mag $dir/project/build/mag/
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set status [catch {
        exec env CUAPAIR_CELL=cuapair_ring_n10x10 PDK_ROOT=$kit sh -c \
            "cd $dir/elsewhere && magic -dnull -noconsole -rcfile $kit/sky130A/libs.tech/magic/sky130A.magicrc $dir/project/checks/flatten.tcl" 2>@1
    } output]
    set flat $dir/project/build/checks/cuapair_ring_n10x10.flat
    set same 0
    if {[file exists $flat]} {
        set same [expr {[files::read $flat] eq [files::read build/checks/cuapair_ring_n10x10.flat]}]
    }
    list $status $same [entries $dir/elsewhere]
} -result {0 1 {}}

named_test flatten-split-magic "flatten in Magic fails on a cell with a second, unconnected met1 piece labelled VSS, and writes no flat layout" -body {
    set dir $::scratch/flatten_split
    file delete -force $dir
    file mkdir $dir/cells $dir/build/mag
    file copy checks $dir/checks
    file copy cells/rules.tcl $dir/cells/
    set text [files::read build/mag/cuapair_ring_p10x10.mag]
    set text [string map [list "<< metal1 >>\n" "<< metal1 >>\nrect 1000 1000 1100 1100\n" \
        "<< labels >>\n" "<< labels >>\nrlabel metal1 1000 1000 1100 1100 0 VSS\n"] $text]
    files::write $dir/build/mag/cuapair_ring_p10x10.mag $text
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set status [catch {
        exec env CUAPAIR_CELL=cuapair_ring_p10x10 PDK_ROOT=$kit sh -c \
            "cd $dir && magic -dnull -noconsole -rcfile $kit/sky130A/libs.tech/magic/sky130A.magicrc checks/flatten.tcl < /dev/null" 2>@1
    } output]
    list $status [regexp -line {^flatten: cuapair_ring_p10x10: net VSS is in 2 unconnected pieces: .*\(5\.000, 5\.000\) um on m1} $output] \
        [file exists $dir/build/checks/cuapair_ring_p10x10.flat]
} -result {1 1 0}

# flatten without the tech
named_test flatten-no-tech "flatten fails, naming PDK_ROOT, when Magic has not loaded sky130A" -body {
    set dir $::scratch/flatten_tech
    file delete -force $dir
    file mkdir $dir/build/mag $dir/build/checks
    file copy checks $dir/checks
    file mkdir $dir/cells
    file copy cells/rules.tcl $dir/cells/
    file copy build/mag/cuapair_ring_p10x10.mag $dir/build/mag/
    close [open $dir/build/checks/cuapair_ring_p10x10.flat w]
    set status [catch {
        exec env CUAPAIR_CELL=cuapair_ring_p10x10 PDK_ROOT=$dir/nopdk sh -c \
            "cd $dir && magic -dnull -noconsole -rcfile nopdk/sky130A.magicrc checks/flatten.tcl" 2>@1
    } output]
    list $status [string match "*not sky130A, because PDK_ROOT ($dir/nopdk) holds no*" $output] \
        [file exists $dir/build/checks/cuapair_ring_p10x10.flat]
} -result {1 1 0}

# MIM units in Magic
proc flatten_mim {dir map} {
    file delete -force $dir
    file mkdir $dir/cells $dir/build/mag
    file copy checks $dir/checks
    file copy cells/rules.tcl $dir/cells/
    files::write $dir/build/mag/flatten_mim.mag [string map $map [files::read tests/cases/flatten_mim.mag]]
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set status [catch {
        exec env CUAPAIR_CELL=flatten_mim PDK_ROOT=$kit sh -c \
            "cd $dir && magic -dnull -noconsole -rcfile $kit/sky130A/libs.tech/magic/sky130A.magicrc checks/flatten.tcl < /dev/null" 2>@1
    } output]
    return [list $status $output $dir/build/checks/flatten_mim.flat]
}

named_test flatten-mim "flatten writes each MIM unit with its capm rectangle, top plate net first" -body {
    lassign [flatten_mim $::scratch/flatten_mim {}] status output flat
    set devices {}
    if {[file exists $flat]} {
        foreach line [split [files::read $flat] \n] {
            if {[string match "device *" $line]} { lappend devices $line }
        }
    }
    list $status [lsort $devices]
} -result {0 {{device sky130_fd_pr__cap_mim_m3_1 0.140 0.140 2.140 2.140 TA BA} {device sky130_fd_pr__cap_mim_m3_1 4.640 0.140 6.640 2.140 TB BB}}}

named_test flatten-mim-split "flatten fails on two MIM top plates labelled TA and not joined, and writes no flat layout" -body {
    lassign [flatten_mim $::scratch/flatten_mim_split {" 0 TB" " 0 TA"}] status output flat
    list $status [regexp -line {^flatten: flatten_mim: net TA is in 2 unconnected pieces: a node at \(\S+, \S+\) um on \S+, and a node at \(\S+, \S+\) um on \S+$} $output] \
        [file exists $flat]
} -result {1 1 0}
