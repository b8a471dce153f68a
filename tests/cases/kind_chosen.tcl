# made-up kind whose layout checks are the ones its dict names under 'checked'

namespace eval chosen {}

proc chosen::defaults {} {
    return {kind chosen name "" checked ring}
}

proc chosen::numbers {} {
    return {}
}

proc chosen::check {params} {}

proc chosen::checks {params} {
    return [dict get [dict merge [defaults] $params] checked]
}

proc chosen::ports {params} {
    return {}
}

proc chosen::devices {params} {
    return {}
}

proc chosen::draw {params} {}
