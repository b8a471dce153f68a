# made-up kind that asks for a layout check that checks/ does not hold

namespace eval spacing {}

proc spacing::defaults {} {
    return {kind spacing name ""}
}

proc spacing::numbers {} {
    return {}
}

proc spacing::check {params} {}

proc spacing::checks {params} {
    return {ring spacing}
}

proc spacing::ports {params} {
    return {}
}

proc spacing::devices {params} {
    return {}
}

proc spacing::draw {params} {}
