# via1 stacks, met2 buses and met1 spines

namespace eval route {
    variable via [expr {[shapes::nm $rules::via_1a] + 2 * [shapes::nm $rules::via_4a]}]   ;# with its enclosure
    variable label 400   ;# pin label length along its bus or band
}

# via1 across a bus
proc route::via1 {x y1 y2 net} {
    variable via
    set half [expr {$via / 2}]
    shapes::rect via1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 $net
}

# Magic fills a wide via1 area with an array of cuts
proc route::via1_area {x1 y1 x2 y2 net} {
    shapes::rect via1 $x1 $y1 $x2 $y2 $net
}

proc route::bus {x1 x2 y1 y2 net} {
    shapes::rect m2 $x1 $y1 $x2 $y2 $net
}

proc route::spine {x1 x2 y1 y2 net} {
    shapes::rect m1 $x1 $y1 $x2 $y2 $net
}
