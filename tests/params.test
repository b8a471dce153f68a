# Dict checks of the generator, run in plain tclsh

source cells/generate.tcl
generate::kind swpair

proc check_case {name} {
    if {[catch {params::check [params::load tests/cases/$name.tcl] $name} message]} {
        return "error: $message"
    }
    return ok
}

# accepted dicts
named_test params-example "the example dict, ABBAABBA/BAABBAAB with 8 fingers, is accepted" -body {
    check_case cuapair_swpair_example
} -result ok

named_test params-least-width "w of 1.12 um, the switch pair's least, is accepted" -body {
    check_case cuapair_swpair_w1p12
} -result ok

named_test params-least-ring "a ring of 0.37 um inside, its least, is accepted" -body {
    check_case cuapair_ring_least
} -result ok

named_test params-defaults "defaults fill the keys that a dict leaves out" -body {
    set full [params::check [params::load tests/cases/cuapair_swpair_w1p12.tcl] cuapair_swpair_w1p12]
    list [dict get $full device] [dict get $full l] [dict get $full dummies] [dict get $full ring]
} -result {nfet_01v8_lvt 0.15 1 p}

# refused dicts
named_test params-unknown-key "an unknown key is refused by name" -body {
    check_case cuapair_swpair_unknown_key
} -match glob -result "error: unknown key 'colour' for kind swpair*"

named_test params-nokit "a device that the kit lacks is refused" -body {
    check_case cuapair_swpair_nokit
} -match glob -result "error: device 'nokit' is not a device of the kit*"

named_test params-pfet "a kit device that a switch pair cannot use is refused" -body {
    check_case cuapair_swpair_pfet
} -match glob -result "error: device 'pfet_01v8_lvt' cannot be drawn as a switch pair*"

named_test params-narrow "w just below the model's 0.42 um bin is refused" -body {
    check_case cuapair_swpair_narrow
} -result "error: w 0.415 um is below the nfet_01v8_lvt model's least width of 0.42 um"

named_test params-bus-room "w just below 1.12 um leaves no room for via1 on the buses" -body {
    check_case cuapair_swpair_busroom
} -match glob -result "error: w 1.115 um is below 1.120 um*"

named_test params-short "l just below 0.15 um is refused" -body {
    check_case cuapair_swpair_short
} -result "error: l 0.145 um is below the nfet_01v8_lvt model's least length of 0.15 um"

named_test params-off-grid "a width off the 5 nm grid is refused" -body {
    check_case cuapair_swpair_offgrid
} -result "error: w 2.002 is off the 0.005 um manufacturing grid"

named_test params-count "a pattern whose letter count differs from fingers is refused" -body {
    check_case cuapair_swpair_count
} -result "error: pattern 'ABBA/BAAB' has 4 fingers of A, but fingers is 3"

named_test params-odd-rows "a 2D pattern with an odd row count is refused" -body {
    check_case cuapair_swpair_oddrows
} -result "error: pattern 'AB/BA/AB' has 3 rows; a 2D common centroid needs an even row count"

named_test params-letters "a pattern with a letter other than A and B is refused" -body {
    check_case cuapair_swpair_letters
} -match glob -result "error: pattern 'ACCA' may hold only the letters A and B*"

named_test params-no-dummy "zero dummies is refused" -body {
    check_case cuapair_swpair_nodummy
} -match glob -result "error: dummies '0' must be an integer of at least 1*"

named_test params-n-ring "an n ring alone leaves the nfet bodies untied" -body {
    check_case cuapair_swpair_nring
} -match glob -result "error: ring 'n' leaves the nfet bodies without a p+ tap*"

named_test params-renamed "a name that differs from its file is refused" -body {
    check_case cuapair_swpair_renamed
} -result "error: name 'cuapair_swpair_other' differs from its params file 'cuapair_swpair_renamed'"

named_test params-kind-not-built "a kind that is not built yet is refused, naming the kinds there are" -body {
    check_case cuapair_diffpair_early
} -result "error: kind 'diffpair' is not built, as cells/diffpair.tcl does not exist (kinds: mimarray ring swpair)"

named_test params-kind-missing "a dict without a kind names the kinds there are" -body {
    check_case cuapair_swpair_nokind
} -result "error: key 'kind' is missing (one of: mimarray ring swpair)"

named_test params-kind-unknown "an unknown kind names the kinds there are" -body {
    check_case cuapair_swpair_opamp
} -result "error: kind 'opamp' is not built, as cells/opamp.tcl does not exist (kinds: mimarray ring swpair)"

named_test params-ring-small "a ring just below its least inside is refused" -body {
    check_case cuapair_ring_small
} -result "error: w 0.365 um is below 0.37 um, the least inside of a contacted ring"

named_test params-ring-type "an unknown ring type is refused" -body {
    check_case cuapair_ring_kind
} -result "error: ring 'x' is not one of: p n pn"

# plain decimals
named_test params-decimal-form "a plain decimal is written without leading zeros, trailing fraction zeros or a bare point" -body {
    set written {}
    foreach value {2.0 7.5 0.15 010 0 0.0 00.50 12.3450 120} {
        lappend written [params::decimal w $value]
    }
    set written
} -result {2 7.5 0.15 10 0 0 0.5 12.345 120}

named_test params-decimal-dict "leading and trailing zeros reach the checked dict as decimals, so 010 fingers are ten" -body {
    set full [params::check [params::load tests/cases/cuapair_swpair_leading.tcl] cuapair_swpair_leading]
    list [dict get $full w] [dict get $full l] [dict get $full fingers] [dict get $full dummies]
} -result {2.5 0.15 10 1}

named_test params-decimal-spice "the SPICE view of 010 fingers of 02.50/0.150 um holds ten switches a side at w=2.5 l=0.15" -body {
    set spice [views::spice [params::check [params::load tests/cases/cuapair_swpair_leading.tcl] cuapair_swpair_leading]]
    list [regexp -all -line {^XA\d+ D GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15$} $spice] \
        [regexp -all -line {^XB\d+ D GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15$} $spice] \
        [regexp -all -line {^XDUM\d+ S VSS S VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15$} $spice] \
        [regexp -all {w=|l=} $spice]
} -result {10 10 4 48}

named_test params-decimal-ring "a ring of 10.0 by 010 um is read as 10 by 10" -body {
    set full [params::check [params::load tests/cases/cuapair_ring_leading.tcl] cuapair_ring_leading]
    list [dict get $full w] [dict get $full h]
} -result {10 10}

foreach {case key value} {
    hex            fingers 0x10
    plus           w       +2
    exponent       w       2e0
    point          w       2.
    bare_fraction  l       .15
    comma          w       2,5
} {
    named_test params-decimal-$case "$key '$value' is not a plain decimal and is refused by its key" -body {
        check_case cuapair_swpair_$case
    } -result "error: $key '$value' is not a plain decimal number (digits with an optional fraction, such as 7.5)"
}

named_test params-decimal-ring-hex "a ring's h of 0x0a is refused by its key" -body {
    check_case cuapair_ring_hex
} -result "error: h '0x0a' is not a plain decimal number (digits with an optional fraction, such as 7.5)"

named_test params-half-dummy "dummies of 1.5 is refused as not a whole number" -body {
    check_case cuapair_swpair_half_dummy
} -result "error: dummies '1.5' is not a whole number"

# unreadable input
named_test params-missing "a missing params file is refused" -body {
    check_case cuapair_swpair_absent
} -result "error: no params file tests/cases/cuapair_swpair_absent.tcl"

named_test params-garbled "a file that is no dict is refused" -body {
    check_case cuapair_swpair_garbled
} -result "error: tests/cases/cuapair_swpair_garbled.tcl is not a dict of key and value pairs"

named_test params-empty "an empty file is refused" -body {
    check_case cuapair_swpair_empty
} -result "error: tests/cases/cuapair_swpair_empty.tcl is empty"

# dummy nets
named_test swpair-row-nets "a row's dummies take the net of the strip beside them" -body {
    swpair::row_nets ABBA 1
} -result {{VSS GA GB GB GA VSS} {S S D S D S S}}

named_test swpair-row-nets-odd "with an odd row length the right dummy sits on D" -body {
    swpair::row_nets ABA 2
} -result {{VSS VSS GA GB GA VSS VSS} {S S S D S D D D}}

# manufacturing grid
named_test grid-on "a length on the grid converts to nm" -body {
    list [shapes::nm 0.005] [shapes::nm 12.345] [params::number {w 12.345} w]
} -result {5 12345 12.345}

named_test grid-off "a length one nm off the grid is refused" -body {
    list [catch {shapes::nm 0.006} message] $message
} -result {1 {0.006 um is off the 0.005 um manufacturing grid}}

named_test grid-round "rounding to the grid goes to the next step up or down, and keeps a length on it" -body {
    list [shapes::grid_up 145] [shapes::grid_up 146] [shapes::grid_up 145.5] \
        [shapes::grid_down 150] [shapes::grid_down 149]
} -result {145 150 150 150 145}

named_test grid-shape "a shape one nm off the grid is refused" -body {
    list [catch {shapes::rect m1 0 0 5 11 VSS} message] $message
} -result {1 {shape on m1 at (0 0 5 11) is off the 5 nm grid}}

named_test grid-garbled "a length that is no number is refused" -body {
    list [catch {params::number {w 2.0um} w} message] $message
} -result {1 {w '2.0um' is not a positive number}}

# exchange and partners
named_test params-exchange-none "exchange none with a reason is accepted, and the partners may be left out" -body {
    check_case cuapair_swpair_none
} -result ok

foreach {case message} {
    noexchange    "key 'exchange' is missing: a matched cell names its move (rotation) or none with a reason"
    mirror        "exchange 'horizontal' cannot serve a common-centroid cell, whose devices lie on both sides of any mirror line; use rotation"
    spin          "exchange 'spin' is not one of: rotation, horizontal, vertical, none with a reason"
    nopartners    "partners 'none' must list the swapped nets in pairs, such as {GA GB}"
    odd_partners  "partners 'GA GB S' must list the swapped nets in pairs, such as {GA GB}"
    self_partner  "partners pairs GA with itself"
    twice_partner "partners names GA twice"
    stranger      "partners names GC, which is not a port of the cell (ports: D S GA GB VSS)"
} {
    named_test params-exchange-$case "the dict cuapair_swpair_$case is refused by its exchange or partners" -body {
        check_case cuapair_swpair_$case
    } -result "error: $message"
}
