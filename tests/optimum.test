# The grid search of analysis/optimum.tcl, on functions whose least is known

source analysis/optimum.tcl

# (x - x0)^2 + (y - y0)^2, counted
proc optimum_bowl {x0 y0 point} {
    incr ::optimum_calls
    expr {pow([dict get $point x] - $x0, 2) + pow([dict get $point y] - $y0, 2)}
}

proc optimum_try {evaluate axes} {
    set ::optimum_calls 0
    if {[catch {optimum::search $evaluate $axes} result]} {
        return [list error $result]
    }
    return [list ok $result]
}

proc optimum_summary {result} {
    list [dict get $result point] [dict get $result places]
}

named_test optimum-inside "a least inside the first ranges is found with no extension" -body {
    lassign [optimum_try {optimum_bowl 0.2 1.0} {x {{0.1 0.2 0.3} 0.1 "" ""} y {{0.9 1.0 1.1} 0.1 "" ""}}] kind result
    list $kind {*}[optimum_summary $result] [dict get $result rounds] [dict get $result evaluated]
} -result {ok {x 0.2 y 1} {x inside y inside} 0 9}

named_test optimum-extend-up "a least above the first range is reached by extending it" -body {
    lassign [optimum_try {optimum_bowl 0.6 1.0} {x {{0.1 0.2 0.3} 0.1 "" ""} y {{0.9 1.0 1.1} 0.1 "" ""}}] kind result
    list $kind {*}[optimum_summary $result] [dict get $result ranges x]
} -result {ok {x 0.6 y 1} {x inside y inside} {0.1 0.2 0.3 0.4 0.5 0.6 0.7}}

named_test optimum-extend-down "a least below the first range is reached by extending it" -body {
    lassign [optimum_try {optimum_bowl 0.2 0.6} {x {{0.1 0.2 0.3} 0.1 "" ""} y {{0.9 1.0 1.1} 0.1 "" ""}}] kind result
    list $kind {*}[optimum_summary $result] [lindex [dict get $result ranges y] 0]
} -result {ok {x 0.2 y 0.6} {x inside y inside} 0.5}

named_test optimum-ceiling "a least past a ceiling stops at the ceiling and says so" -body {
    lassign [optimum_try {optimum_bowl 0.2 2.0} {x {{0.1 0.2 0.3} 0.1 "" ""} y {{0.9 1.0 1.1} 0.1 "" 1.2}}] kind result
    list $kind {*}[optimum_summary $result]
} -result {ok {x 0.2 y 1.2} {x inside y ceiling}}

named_test optimum-floor "a least past a floor stops at the floor and says so" -body {
    lassign [optimum_try {optimum_bowl -1.0 1.0} {x {{0.1 0.2 0.3} 0.1 0.0 ""} y {{0.9 1.0 1.1} 0.1 "" ""}}] kind result
    list $kind {*}[optimum_summary $result]
} -result {ok {x 0 y 1} {x floor y inside}}

# a ceiling of 1.15 leaves no room for a step of 0.1 from 1.1, and one of 1.2 leaves it exactly
named_test optimum-ceiling-limit "a step just past the ceiling is not taken, one that reaches it is" -body {
    set past [lindex [optimum_try {optimum_bowl 0.2 2.0} {x {{0.2} 0.1 "" ""} y {{1.0 1.1} 0.1 "" 1.15}}] 1]
    set at [lindex [optimum_try {optimum_bowl 0.2 2.0} {x {{0.2} 0.1 "" ""} y {{1.0 1.1} 0.1 "" 1.2}}] 1]
    list [dict get $past point y] [dict get $past places y] [dict get $at point y] [dict get $at places y]
} -result {1.1 ceiling 1.2 ceiling}

# the least of 0.4 and -0.2, whichever comes first
proc optimum_two {first second point} {
    set x [dict get $point x]
    expr {$x == $first ? 0.0 : ($x == $second ? 1.0 : 2.0)}
}

named_test optimum-orders "the least is found whether it lies below or above the other low value" -body {
    list [dict get [lindex [optimum_try {optimum_two 0.3 0.1} {x {{0.1 0.2 0.3 0.4} 0.1 0.1 0.4}}] 1] point x] \
        [dict get [lindex [optimum_try {optimum_two 0.1 0.3} {x {{0.1 0.2 0.3 0.4} 0.1 0.1 0.4}}] 1] point x]
} -result {0.3 0.1}

named_test optimum-equal "of two equal values the first in grid order, in either order of the values given" -body {
    list [dict get [lindex [optimum_try {optimum_two 9 9} {x {{0.2 0.1 0.3} 0.1 0.1 0.3}}] 1] point x] \
        [dict get [lindex [optimum_try {optimum_two 9 9} {x {{0.3 0.2 0.1} 0.1 0.1 0.3}}] 1] point x]
} -result {0.1 0.1}

proc optimum_word {point} {
    return "nan"
}

named_test optimum-garbled-value "an evaluator that returns nan fails" -body {
    lassign [optimum_try optimum_word {x {{0.1 0.2} 0.1 "" ""}}] kind message
    list $kind [string match "the point * gives 'nan', not a number" $message]
} -result {error 1}

proc optimum_inf {point} {
    return inf
}

named_test optimum-all-inf "a grid that gives inf everywhere fails" -body {
    optimum_try optimum_inf {x {{0.1 0.2} 0.1 0.1 0.2}}
} -result {error {every point of the grid gives inf}}

proc optimum_slope {point} {
    return [dict get $point x]
}

named_test optimum-rounds "a least that runs away past the rounds allowed fails" -body {
    set saved $optimum::most_rounds
    set optimum::most_rounds 5
    set result [optimum_try optimum_slope {x {{0.1 0.2} 0.1 "" ""}}]
    set optimum::most_rounds $saved
    set result
} -result {error {the least still lies on an edge of the grid after 5 extensions}}

named_test optimum-bad-axis "an axis without its four parts, a step of zero, or a start outside its bounds fails" -body {
    list [optimum_try optimum_slope {x {{0.1 0.2} 0.1 ""}}] \
        [optimum_try optimum_slope {x {{0.1 0.2} 0 "" ""}}] \
        [optimum_try optimum_slope {x {{0.1 0.2} 0.1 0.15 ""}}] \
        [optimum_try optimum_slope {x {{0.1 two} 0.1 "" ""}}] \
        [optimum_try optimum_slope {}]
} -result {{error {axis x is '{0.1 0.2} 0.1 ""', not values, a step, a floor and a ceiling}} {error {the step of axis x is 0, not above zero}} {error {axis x starts at 0.1, outside its bounds 0.15 to }} {error {a value of axis x 'two' is not a number}} {error {the search has no axes}}}

named_test optimum-evaluator-error "an evaluator's error stops the search" -body {
    lindex [optimum_try {optimum_missing_proc} {x {{0.1 0.2} 0.1 "" ""}}] 0
} -result error

named_test optimum-cache "each point is evaluated once, however many rounds see it" -body {
    lassign [optimum_try {optimum_bowl 0.5 1.0} {x {{0.1 0.2 0.3} 0.1 "" ""} y {{0.9 1.0 1.1} 0.1 "" ""}}] kind result
    list [dict get $result evaluated] $::optimum_calls
} -result {18 18}
