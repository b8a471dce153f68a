# made-up kind that lists no layout check

namespace eval unchecked {}

proc unchecked::defaults {} {
    return {kind unchecked name ""}
}

proc unchecked::numbers {} {
    return {}
}

proc unchecked::check {params} {}

proc unchecked::checks {params} {
    return {}
}

proc unchecked::ports {params} {
    return {}
}

proc unchecked::devices {params} {
    return {}
}

proc unchecked::draw {params} {}
