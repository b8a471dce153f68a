# Reading the sign-off configurations

source lib/config.tcl

proc config_error {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return "no error"
}

named_test config-include "the included limits come first, and arrays of both files add up" -body {
    set config [config::load tests/cases/config_clean.toml]
    list [dict get $config kind] [config::corner_names $config] [lmap spec [config::entries $config spec] {dict get $spec name}]
} -result {analog {tt ss_cold} {gain settle}}

named_test config-values "strings, numbers, booleans, arrays over lines and inline tables are read" -body {
    set config [config::load tests/cases/config_clean.toml]
    set spec [config::entry $config spec settle]
    list [dict get $config library cells] [dict get $config library layout] [config::get $spec max] \
        [config::get $spec about] [config::get $spec stretch] [config::get $spec corners] \
        [dict get [config::entry $config corner ss_cold] params]
} -result {{cuapair_a cuapair_b} {} 2 {a "quoted" word and a # that is no comment} 0 {tt ss_cold} {vbias 0.5 mode fast}}

named_test config-missing "a missing configuration stops" -body {
    config_error { config::load tests/cases/config_none.toml }
} -result {error: no file tests/cases/config_none.toml}

named_test config-garbled "a line that is not key = value stops with its line" -body {
    config_error { config::load tests/cases/config_garbled.toml }
} -result {error: tests/cases/config_garbled.toml:3: unreadable line 'max 2'}

named_test config-open "an array that is never closed stops" -body {
    config_error { config::load tests/cases/config_open.toml }
} -result {error: tests/cases/config_open.toml:2: a value is never closed}

named_test config-trailing "text after a value stops" -body {
    config_error { config::load tests/cases/config_trailing.toml }
} -result {error: tests/cases/config_trailing.toml:2: '"again"' after the value of name}

named_test config-key-twice "a key given twice in one table stops" -body {
    config_error { config::load tests/cases/config_twice.toml }
} -result {error: tests/cases/config_twice.toml:4: key 'max' is given twice}

named_test config-clash "a key given in a configuration and in its limits stops" -body {
    config_error { config::load tests/cases/config_clash.toml }
} -result {error: tests/cases/config_clash.toml: 'kind' is given there and in tests/cases/config_limits.toml}

named_test config-named-twice "two entries of one name are no answer" -body {
    config_error { config::entry [config::load tests/cases/config_named_twice.toml] spec settle }
} -result {error: the configuration has 2 [[spec]] named 'settle', not one}

named_test config-no-entry "a row that is not there stops" -body {
    config_error { config::entry [config::load tests/cases/config_clean.toml] spec noise }
} -result {error: the configuration has 0 [[spec]] named 'noise', not one}

named_test config-no-key "a key that a row lacks stops" -body {
    config_error { config::get [config::entry [config::load tests/cases/config_clean.toml] spec gain] max }
} -result {error: 'gain' has no 'max'}

named_test config-project "the project's own configurations are read whole" -body {
    set names {}
    foreach path [lsort [glob signoff/*.toml]] {
        if {[string match *.limits.toml $path]} continue
        lappend names [llength [config::corner_names [config::load $path]]]
    }
    expr {[llength $names] == 2 && [::tcl::mathfunc::min {*}$names] >= 3}
} -result 1

named_test config-inline-twice "an inline table that gives a key twice stops" -body {
    config_error { config::parse case.toml "params = {vbias = 0.5, vbias = 0.6}" }
} -result {error: case.toml:1: an inline table gives key 'vbias' twice}

named_test config-array-comma "array items without a comma between them stop" -body {
    config_error { config::parse case.toml {corners = ["tt" "ss"]} }
} -result {error: case.toml:1: an array item is not followed by a comma or ']'}
