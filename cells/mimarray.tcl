# Array of cap_mim_m3_1 units

# guard ring procs
generate::kind ring

namespace eval mimarray {
    variable track 1000      ;# plate stubs, tracks and spines in met3 and met4
    variable tie_gap 200     ;# via3 to via2 along a dummy's tie, which no rule relates
    variable letters {A B}   ;# cap letters, in port order
}

proc mimarray::numbers {} {
    return {w length l length dummies count}
}

proc mimarray::defaults {} {
    return {kind mimarray name "" device cap_mim_m3_1 w "" l "" pattern "" dummies 1 ring p
            exchange none partners none}
}

proc mimarray::check {params} {
    variable letters
    set device [dict get $params device]
    if {![params::kit_device $device]} {
        error "device '$device' is not a device of the kit (no sky130_fd_pr__$device model under PDK_ROOT)"
    }
    if {$device ne "cap_mim_m3_1"} {
        error "device '$device' cannot be drawn as a MIM array (allowed: cap_mim_m3_1)"
    }

    foreach key {w l} {
        set value [params::number $params $key]
        if {$value < $rules::capm_1 - 1e-9} {
            error "$key $value um is below $rules::capm_1 um, the least MIM width (capm.1)"
        }
    }

    set pattern [dict get $params pattern]
    if {![regexp {^[A-Z]+(/[A-Z]+)*$} $pattern]} {
        error "pattern '$pattern' may hold only capital letters, one a unit, rows split by /"
    }
    foreach letter [lsort -unique [split [string map {/ ""} $pattern] ""]] {
        if {$letter ni $letters && $letter ne "D"} {
            error "pattern '$pattern' holds $letter, which is neither a cap letter ([join $letters {, }]) nor D"
        }
    }
    set rows [split $pattern /]
    foreach row $rows {
        if {[string length $row] != [string length [lindex $rows 0]]} {
            error "pattern '$pattern' has rows of different lengths"
        }
    }
    set caps [caps $pattern]
    if {[llength $caps] == 0} {
        error "pattern '$pattern' holds no cap letter ([join $letters {, }])"
    }
    if {$caps ne [lrange $letters 0 [llength $caps]-1]} {
        error "pattern '$pattern' holds [join $caps { and }], but caps are lettered from A"
    }

    set dummies [dict get $params dummies]
    if {$dummies < 1} {
        error "dummies '$dummies' must be at least 1, so that a ring of dummy units surrounds the caps"
    }
    set ring [dict get $params ring]
    if {$ring ni {p n pn none}} {
        error "ring '$ring' is not one of: p n pn none"
    }

    # every dummy of the pattern reaches the ring through dummies
    set units [units $pattern $dummies]
    dict for {place link} [links $units] {
        if {$link eq ""} {
            lassign $place column row
            set row [expr {[llength $rows] + $dummies - $row}]
            set column [expr {$column - $dummies + 1}]
            error "pattern '$pattern' has a D at row $row, column $column that no chain of D units joins to the dummy ring, so its plates cannot reach VSS"
        }
    }
    params::exchange $params [ports $params] [expr {[llength $caps] > 1}]
}

# Cap letters of a pattern, in port order
proc mimarray::caps {pattern} {
    variable letters
    set caps {}
    foreach letter $letters {
        if {[string first $letter $pattern] >= 0} { lappend caps $letter }
    }
    return $caps
}

# The layout checks read the dict as written, so the defaults fill it first
proc mimarray::checks {params} {
    set params [dict merge [defaults] $params]
    set checks [expr {[llength [caps [dict get $params pattern]]] > 1 ? {centroid dummies symmetry} : {dummies}}]
    if {[dict get $params ring] ne "none"} { lappend checks ring }
    return $checks
}

# Top plates, bottom plates, then the supplies. The dummies need VSS whatever the ring.
proc mimarray::ports {params} {
    set caps [caps [dict get $params pattern]]
    set ports [concat [lmap letter $caps { string cat T $letter }] [lmap letter $caps { string cat B $letter }] VSS]
    if {[dict get $params ring] in {n pn}} { lappend ports VDD }
    return $ports
}

proc mimarray::devices {params} {
    set model sky130_fd_pr__[dict get $params device]
    set size "w=[dict get $params w] l=[dict get $params l]"
    set units [units [dict get $params pattern] [dict get $params dummies]]
    set lines {}
    foreach letter [concat [caps [dict get $params pattern]] D] {
        set count 0
        dict for {place unit} $units {
            if {$unit ne $letter} continue
            if {$letter eq "D"} {
                lappend lines "XD[incr count] VSS VSS $model $size"
            } else {
                lappend lines "X$letter[incr count] T$letter B$letter $model $size"
            }
        }
    }
    return $lines
}

# Letter of every unit by {column row}, row 0 at the bottom, the dummy rings included. The
# pattern's first row is the top row.
proc mimarray::units {pattern dummies} {
    set rows [split $pattern /]
    set columns [expr {[string length [lindex $rows 0]] + 2 * $dummies}]
    set count [expr {[llength $rows] + 2 * $dummies}]
    set units [dict create]
    for {set row 0} {$row < $count} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set letter D
            set index [expr {[llength $rows] - 1 - ($row - $dummies)}]
            if {$index >= 0 && $index < [llength $rows]} {
                set text [lindex $rows $index]
                set position [expr {$column - $dummies}]
                if {$position >= 0 && $position < [string length $text]} {
                    set letter [string index $text $position]
                }
            }
            dict set units [list $column $row] $letter
        }
    }
    return $units
}

proc mimarray::size {units} {
    set columns 0
    set rows 0
    foreach place [dict keys $units] {
        lassign $place column row
        set columns [expr {max($columns, $column + 1)}]
        set rows [expr {max($rows, $row + 1)}]
    }
    return [list $columns $rows]
}

# Where each dummy ties to VSS: a side of the array's edge for the outer ring, else the side of
# a neighbouring dummy one step nearer the edge, across the channel between them. A dummy that no
# chain of dummies joins to the edge gets an empty link.
proc mimarray::links {units} {
    lassign [size $units] columns rows
    set steps {left {-1 0} right {1 0} down {0 -1} up {0 1}}
    set distance [dict create]
    set links [dict create]
    set queue {}
    dict for {place letter} $units {
        if {$letter ne "D"} continue
        lassign $place column row
        set side ""
        if {$column == 0} {
            set side left
        } elseif {$column == $columns - 1} {
            set side right
        } elseif {$row == 0} {
            set side down
        } elseif {$row == $rows - 1} {
            set side up
        }
        dict set links $place ""
        if {$side ne ""} {
            dict set links $place [list ring $side]
            dict set distance $place 0
            lappend queue $place
        }
    }

    # Breadth first from the edge. A dummy steps sideways before it steps up or down, and toward
    # the nearer edge, so that the ties of a pattern that turns into itself are turned too, but
    # on the middle column or row, which has no nearer edge.
    while {[llength $queue]} {
        set queue [lassign $queue place]
        lassign $place column row
        foreach side {left right down up} {
            lassign [dict get $steps $side] dx dy
            set next [list [expr {$column + $dx}] [expr {$row + $dy}]]
            if {![dict exists $units $next] || [dict get $units $next] ne "D"} continue
            if {[dict exists $distance $next]} continue
            dict set distance $next [expr {[dict get $distance $place] + 1}]
            lappend queue $next
        }
    }
    dict for {place link} $links {
        if {$link ne "" || ![dict exists $distance $place]} continue
        lassign $place column row
        set horizontal [expr {2 * $column < $columns - 1 ? {left right} : {right left}}]
        set vertical [expr {2 * $row < $rows - 1 ? {down up} : {up down}}]
        foreach side [concat $horizontal $vertical] {
            lassign [dict get $steps $side] dx dy
            set next [list [expr {$column + $dx}] [expr {$row + $dy}]]
            if {[dict exists $distance $next] && [dict get $distance $next] == [dict get $distance $place] - 1} {
                dict set links $place [list $next $side]
                break
            }
        }
    }
    return $links
}

# Lengths in nm. Nothing but a unit's own plate comes nearer to its capm than the clearance, on
# met3 or met4, so that one channel width serves every track.
proc mimarray::metrics {params} {
    variable track
    set clearance [expr {[shapes::nm $rules::capm_2b] + [shapes::nm $rules::capm_3]}]
    set space [expr {max([shapes::nm $rules::met3_2], [shapes::nm $rules::met4_2])}]
    set channel [expr {2 * $clearance + 2 * $track + $space}]
    set w [shapes::nm [dict get $params w]]
    set l [shapes::nm [dict get $params l]]
    return [dict create w $w l $l clearance $clearance channel $channel \
                pitch_x [expr {$w + $channel}] pitch_y [expr {$l + $channel}]]
}

# capm of a unit
proc mimarray::box {metrics place} {
    lassign $place column row
    set x [expr {$column * [dict get $metrics pitch_x]}]
    set y [expr {$row * [dict get $metrics pitch_y]}]
    return [list $x $y [expr {$x + [dict get $metrics w]}] [expr {$y + [dict get $metrics l]}]]
}

# Track span in a channel: above a row or right of a column, near its low or high side
proc mimarray::slot {metrics index axis near} {
    variable track
    set clearance [dict get $metrics clearance]
    set size [dict get $metrics [expr {$axis eq "x" ? "w" : "l"}]]
    set low [expr {$index * [dict get $metrics pitch_$axis] + $size}]
    set high [expr {$low + [dict get $metrics channel]}]
    if {$near eq "low"} {
        return [list [expr {$low + $clearance}] [expr {$low + $clearance + $track}]]
    }
    return [list [expr {$high - $clearance - $track}] [expr {$high - $clearance}]]
}

proc mimarray::draw {params} {
    set metrics [metrics $params]
    set units [units [dict get $params pattern] [dict get $params dummies]]
    set caps [caps [dict get $params pattern]]

    dict for {place letter} $units {
        plates $metrics $place [expr {$letter eq "D" ? "VSS" : "T$letter"}] [expr {$letter eq "D" ? "VSS" : "B$letter"}]
    }

    lassign [size $units] columns rows
    set corner [box $metrics [list [expr {$columns - 1}] [expr {$rows - 1}]]]
    set inner [ring::grow [list 0 0 [lindex $corner 2] [lindex $corner 3]] [dict get $metrics clearance]]
    set outer [enclose [dict get $params ring] $inner]

    route $metrics $units $caps [dict get $params dummies] $outer
    dict for {place link} [links $units] {
        tie $metrics $place $link
    }
}

# One unit: met3 bottom plate, capm, its via3 and the met4 over it
proc mimarray::plates {metrics place top bottom} {
    set box [box $metrics $place]
    set plate [shapes::nm $rules::capm_3]
    set inset [expr {[shapes::nm $rules::capm_4] - [shapes::nm $rules::via3_4]}]
    shapes::rect m3 {*}[ring::grow $box $plate] $bottom
    shapes::rect mimcap {*}$box $top
    shapes::rect mimcc {*}[ring::grow $box -$inset] $top
    shapes::rect m4 {*}$box $top
}

# Ring, or for none a met1 frame, that the dummies tie to; returns the outer box
proc mimarray::enclose {type inner} {
    if {$type in {p pn}} {
        set outer [ring::around $type $inner]
        ring::labels $type $inner 1
        return $outer
    }
    foreach side {left right bottom top} {
        shapes::rect m1 {*}[ring::side $inner $ring::band $side] VSS
    }
    ring::labels p $inner 1
    set outer [ring::grow $inner $ring::band]
    if {$type eq "n"} {
        ring::labels n $outer 1
        set outer [ring::around n $outer]
    }
    return $outer
}

# Plate wiring. A unit of A takes its top plate up and its bottom plate left to the nearer track
# of the channel there, and a unit of B down and right, so every unit has stubs of the same
# length on the same layers. Between two rows the channel holds TA near the lower row and TB near
# the upper one, and between two columns BB near the left and BA near the right. The spines take
# the free tracks of the channels around the caps: TA at the left, TB at the right, BA below and
# BB above, and each net leaves the cell at its spine's side.
#
# Equal wiring ends at the stubs. Along the tracks and spines a unit further from its cap's pin
# sees more wire than a nearer one. For a pattern that turns into itself under 180 degrees with
# A and B swapped (ABBA/BAAB), B's tracks and spines are A's turned, so the two caps see the same
# wiring as a whole, unit for unit.
proc mimarray::route {metrics units caps dummies outer} {
    variable track
    lassign [size $units] columns rows
    set first $dummies
    set last_column [expr {$columns - 1 - $dummies}]
    set last_row [expr {$rows - 1 - $dummies}]
    lassign [box $metrics [list $first $first]] x_low y_low
    lassign [box $metrics [list $last_column $last_row]] - - x_high y_high
    lassign $outer outer_left - outer_right

    # stubs, and the channels each letter uses
    set plate [shapes::nm $rules::capm_3]
    set used [dict create A {rows {} columns {}} B {rows {} columns {}}]
    dict for {place letter} $units {
        if {$letter eq "D"} continue
        lassign $place column row
        set box [box $metrics $place]
        lassign $box x1 y1 x2 y2
        if {$letter eq "A"} {
            lassign [slot $metrics $row y low] - top
            lassign [slot $metrics [expr {$column - 1}] x high] left
            shapes::rect m4 {*}[outside $box up 0 [expr {$top - $y2}] $track] TA
            shapes::rect m3 {*}[outside $box left $plate [expr {$x1 - $left}] $track] BA
        } else {
            lassign [slot $metrics [expr {$row - 1}] y high] bottom
            lassign [slot $metrics $column x low] - right
            shapes::rect m4 {*}[outside $box down 0 [expr {$y1 - $bottom}] $track] TB
            shapes::rect m3 {*}[outside $box right $plate [expr {$right - $x2}] $track] BB
        }
        dict set used $letter rows [lsort -unique -integer [concat [dict get $used $letter rows] $row]]
        dict set used $letter columns [lsort -unique -integer [concat [dict get $used $letter columns] $column]]
    }

    # A: tracks from the TA spine and the BA spine, which leave at the left
    if {"A" in $caps} {
        set spine [slot $metrics [expr {$first - 1}] x low]
        set exit [slot $metrics $last_row y low]
        set ys $exit
        foreach row [dict get $used A rows] {
            set span [slot $metrics $row y low]
            shapes::rect m4 [lindex $spine 0] [lindex $span 0] $x_high [lindex $span 1] TA
            lappend ys {*}$span
        }
        set ys [lsort -integer $ys]
        shapes::rect m4 [lindex $spine 0] [lindex $ys 0] [lindex $spine 1] [lindex $ys end] TA
        shapes::rect m4 $outer_left [lindex $exit 0] [lindex $spine 1] [lindex $exit 1] TA
        shapes::label TA m4 $outer_left [lindex $exit 0] [expr {$outer_left + $route::label}] [lindex $exit 1]

        set spine [slot $metrics [expr {$first - 1}] y low]
        set xs {}
        foreach column [dict get $used A columns] {
            set span [slot $metrics [expr {$column - 1}] x high]
            shapes::rect m3 [lindex $span 0] [lindex $spine 0] [lindex $span 1] $y_high BA
            lappend xs {*}$span
        }
        shapes::rect m3 $outer_left [lindex $spine 0] [tcl::mathfunc::max {*}$xs] [lindex $spine 1] BA
        shapes::label BA m3 $outer_left [lindex $spine 0] [expr {$outer_left + $route::label}] [lindex $spine 1]
    }

    # B: the same turned, leaving at the right
    if {"B" in $caps} {
        set spine [slot $metrics $last_column x high]
        set exit [slot $metrics [expr {$first - 1}] y high]
        set ys $exit
        foreach row [dict get $used B rows] {
            set span [slot $metrics [expr {$row - 1}] y high]
            shapes::rect m4 $x_low [lindex $span 0] [lindex $spine 1] [lindex $span 1] TB
            lappend ys {*}$span
        }
        set ys [lsort -integer $ys]
        shapes::rect m4 [lindex $spine 0] [lindex $ys 0] [lindex $spine 1] [lindex $ys end] TB
        shapes::rect m4 [lindex $spine 0] [lindex $exit 0] $outer_right [lindex $exit 1] TB
        shapes::label TB m4 [expr {$outer_right - $route::label}] [lindex $exit 0] $outer_right [lindex $exit 1]

        set spine [slot $metrics $last_row y high]
        set xs {}
        foreach column [dict get $used B columns] {
            set span [slot $metrics $column x low]
            shapes::rect m3 [lindex $span 0] $y_low [lindex $span 1] [lindex $spine 1] BB
            lappend xs {*}$span
        }
        shapes::rect m3 [tcl::mathfunc::min {*}$xs] [lindex $spine 0] $outer_right [lindex $spine 1] BB
        shapes::label BB m3 [expr {$outer_right - $route::label}] [lindex $spine 0] $outer_right [lindex $spine 1]
    }
}

# Box from distance near to far outside a unit's side, of the given width across the middle of
# that side. A side of an odd number of grid steps has its middle between two steps, so the
# width grows by one step there to stay on the grid and centred.
proc mimarray::outside {box side near far width} {
    lassign $box x1 y1 x2 y2
    if {$side in {left right}} {
        lassign [centred $y1 $y2 $width] low high
    } else {
        lassign [centred $x1 $x2 $width] low high
    }
    switch $side {
        left  { return [list [expr {$x1 - $far}] $low [expr {$x1 - $near}] $high] }
        right { return [list [expr {$x2 + $near}] $low [expr {$x2 + $far}] $high] }
        down  { return [list $low [expr {$y1 - $far}] $high [expr {$y1 - $near}]] }
        up    { return [list $low [expr {$y2 + $near}] $high [expr {$y2 + $far}]] }
    }
}

proc mimarray::centred {low high width} {
    set grid [shapes::grid]
    if {(($low + $high - $width) / $grid) % 2} { incr width $grid }
    set start [expr {($low + $high - $width) / 2}]
    return [list $start [expr {$start + $width}]]
}

# Tie of a dummy at one side: its top plate to its bottom plate by via3, and the bottom plate by
# via2 to met2, all outside the capm. Returns where the met2 over the via2 begins and ends, out
# from the capm.
proc mimarray::tab {box side} {
    variable tie_gap
    lassign [vias] via3 via2
    set width [width]
    set enclosure [expr {($width - $via2) / 2}]

    set via3_near [expr {[shapes::nm $rules::capm_5] - [shapes::nm $rules::via3_4]}]
    set via3_far [expr {$via3_near + $via3}]
    set via2_near [expr {max([shapes::nm $rules::capm_8] - [shapes::nm $rules::via2_4], $via3_far + $tie_gap)}]
    set via2_far [expr {$via2_near + $via2}]

    shapes::rect m4 {*}[outside $box $side 0 [expr {$via3_far + ($width - $via3) / 2}] $width] VSS
    shapes::rect via3 {*}[outside $box $side $via3_near $via3_far $via3] VSS
    shapes::rect m3 {*}[outside $box $side 0 [expr {$via2_far + $enclosure}] $width] VSS
    shapes::rect via2 {*}[outside $box $side $via2_near $via2_far $via2] VSS
    return [list [expr {$via2_near - $enclosure}] [expr {$via2_far + $enclosure}]]
}

# via3 and via2 as drawn, with the enclosure that Magic counts in
proc mimarray::vias {} {
    return [list [expr {[shapes::nm $rules::via3_1] + 2 * [shapes::nm $rules::via3_4]}] \
                 [expr {[shapes::nm $rules::via2_1a] + 2 * [shapes::nm $rules::via2_4]}]]
}

# Width of a tie, enclosing each of its vias by its own rules
proc mimarray::width {} {
    lassign [vias] via3 via2
    return [expr {max($via3 + 2 * ([shapes::nm $rules::via3_5] - [shapes::nm $rules::via3_4]),
                      $via2 + 2 * ([shapes::nm $rules::via2_4a] - [shapes::nm $rules::via2_4]),
                      $via2 + 2 * ([shapes::nm $rules::met3_4] - [shapes::nm $rules::via2_4]),
                      $via3 + 2 * ([shapes::nm $rules::met4_3] - [shapes::nm $rules::via3_4]))}]
}

# A dummy tied to its neighbour by met2 across the channel, or to the ring by met2 and via1 on
# a met1 stub of the ring, whose inside lies the clearance away
proc mimarray::tie {metrics place link} {
    lassign $link target side
    set box [box $metrics $place]
    lassign [tab $box $side] near
    set width [width]
    if {$target ne "ring"} {
        set facing [dict get {left right right left down up up down} $side]
        set other [box $metrics $target]
        tab $other $facing
        shapes::rect m2 {*}[outside $box $side $near [expr {[dict get $metrics channel] - $near}] $width] VSS
        return
    }
    set far [dict get $metrics clearance]
    set inset [expr {($width - $route::via) / 2}]
    shapes::rect m2 {*}[outside $box $side $near $far $width] VSS
    shapes::rect m1 {*}[outside $box $side [expr {$far - $width}] $far $width] VSS
    shapes::rect via1 {*}[outside $box $side [expr {$far - $width + $inset}] [expr {$far - $inset}] $route::via] VSS
}
