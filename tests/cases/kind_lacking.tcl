# made-up kind without devices and checks

namespace eval lacking {}

proc lacking::defaults {} {
    return {kind lacking name ""}
}

proc lacking::check {params} {}

proc lacking::ports {params} {
    return {A}
}

proc lacking::draw {params} {
    shapes::rect m1 0 0 500 500 A
}
