# The LO sweep's finders of least loss and knee, on tables and on the testbench with the stand-in
# block of losweep_standin.spice

source benches/lib/losweep.tcl

proc losweep_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# error message of a finder that stops, or its result
proc losweep_try {args} {
    if {[catch {{*}$args} result]} {
        return [list error $result]
    }
    return [list ok $result]
}

# rows of power, loss, duty of A and B, current: duties of 0.2 unless given
proc losweep_rows {pairs} {
    lmap pair $pairs {list {*}$pair 0.2 0.2 0.5}
}

# duty rows: power and the duty of both gates, at a flat loss of 11 dB
proc losweep_duties {pairs} {
    lmap pair $pairs {
        lassign $pair power a b
        if {$b eq ""} { set b $a }
        list $power 11.0 $a $b 0.5
    }
}

set losweep_window {0.15 0.25}

# least loss and its span

named_test losweep-least-middle "the least loss inside the table, with the crossings of 1 dB above it on both sides" -body {
    set result [losweep::optimum [losweep_rows {{-4 13} {-3 11.5} {-2 10.5} {-1 10.8} {0 12.5}}]]
    list [dict get $result power] [dict get $result loss] [dict get $result low] [dict get $result low_open] \
        [dict get $result high] [dict get $result high_open]
} -result [list -2 10.5 [expr {-3 + (11.5 - 11.5) / (13 - 11.5) * -1}] 0 [expr {-1 + (11.5 - 10.8) / (12.5 - 10.8)}] 0]

named_test losweep-least-first "a least loss at the first step, its span open below" -body {
    set result [losweep::optimum [losweep_rows {{-4 10} {-3 10.5} {-2 12} {-1 13}}]]
    list [dict get $result power] [dict get $result low] [dict get $result low_open] [dict get $result high_open]
} -result {-4 -4 1 0}

named_test losweep-least-last "a least loss at the last step, its span open above" -body {
    set result [losweep::optimum [losweep_rows {{-4 13} {-3 12} {-2 10.5} {-1 10}}]]
    list [dict get $result power] [dict get $result high] [dict get $result high_open] [dict get $result low_open]
} -result {-1 -1 1 0}

named_test losweep-least-equal "of two equal least losses the first, in either place" -body {
    list [dict get [losweep::optimum [losweep_rows {{-4 12} {-3 10} {-2 11} {-1 10}}]] power] \
        [dict get [losweep::optimum [losweep_rows {{-4 10} {-3 11} {-2 10} {-1 12}}]] power]
} -result {-3 -4}

named_test losweep-flat "a flat table reports its whole range, open at both ends" -body {
    set result [losweep::optimum [losweep_rows {{-4 11} {-3 11} {-2 11} {-1 11}}]]
    list [dict get $result power] [dict get $result low] [dict get $result low_open] [dict get $result high] [dict get $result high_open]
} -result {-4 -4 1 -1 1}

# 1.001 dB above the least ends the span, 0.999 dB and exactly 1 dB keep it
named_test losweep-span-limit "a step just past 1 dB above the least ends the span, one just within does not" -body {
    set past [losweep::optimum [losweep_rows {{-3 11.001} {-2 10} {-1 10.999}}]]
    set at [losweep::optimum [losweep_rows {{-3 11} {-2 10} {-1 11}}]]
    list [dict get $past low_open] [dict get $past high_open] [dict get $at low_open] [dict get $at high_open]
} -result {0 1 1 1}

named_test losweep-span-dip "the span ends at the first step past 1 dB, though the loss falls again beyond it" -body {
    set result [losweep::optimum [losweep_rows {{-4 10.2} {-3 12} {-2 10} {-1 10.5}}]]
    list [dict get $result low_open] [losweep_near [dict get $result low] [expr {-2 - 1.0 / 2.0}] 1e-9]
} -result {0 1}

named_test losweep-one-step "a table of one step fails" -body {
    losweep_try losweep::optimum [losweep_rows {{0 11}}]
} -result {error {the sweep has 1 steps, fewer than two}}

named_test losweep-empty "an empty table fails" -body {
    losweep_try losweep::optimum {}
} -result {error {the sweep has 0 steps, fewer than two}}

named_test losweep-short-row "a row with four values fails" -body {
    losweep_try losweep::optimum {{-1 11 0.2 0.2 0.5} {0 11 0.2 0.5}}
} -result {error {step 2 is '0 11 0.2 0.5', not a power, a loss, two duties and a current}}

named_test losweep-nan "a step whose loss is nan fails" -body {
    losweep_try losweep::optimum {{-1 11 0.2 0.2 0.5} {0 nan 0.2 0.2 0.5}}
} -result {error {step 2 is '0 nan 0.2 0.2 0.5', not a power, a loss, two duties and a current}}

named_test losweep-duty-word "a duty that is neither a fraction nor none fails, as does one of a whole period" -body {
    list [losweep_try losweep::optimum {{-1 11 0.2 x 0.5} {0 11 0.2 0.2 0.5}}] \
        [lindex [losweep_try losweep::optimum {{-1 11 0.2 1.0 0.5} {0 11 0.2 0.2 0.5}}] 0]
} -result {{error {step 1 has a duty 'x', neither a fraction of the period nor none}} error}

named_test losweep-out-of-order "a step below the one before it fails" -body {
    losweep_try losweep::optimum [losweep_rows {{-2 11} {-1 11} {-3 11}}]
} -result {error {step 3 at -3 dBm is not above the step before it at -1 dBm}}

# knee

named_test losweep-knee-known "the knee is the lowest step of the run that holds 0 dBm, no pulse and a narrow one below it" -body {
    set result [losweep::knee [losweep_duties {{-5 none} {-4 0.1} {-3 0.16} {-2 0.2} {-1 0.2} {0 0.2} {1 0.2}}] $losweep_window]
    list [dict get $result knee] [dict get $result margin] [dict get $result open] [dict get $result over]
} -result {-3 3.0 0 0}

named_test losweep-knee-gap "a step under the window below 0 dBm ends the run, though pulses come back under it" -body {
    dict get [losweep::knee [losweep_duties {{-4 0.2} {-3 0.2} {-2 0.1} {-1 0.2} {0 0.2}}] $losweep_window] knee
} -result -1

named_test losweep-knee-open "a buffer that pulses down to the first step gives an open knee there" -body {
    set result [losweep::knee [losweep_duties {{-3 0.16} {-2 0.2} {-1 0.2} {0 0.2}}] $losweep_window]
    list [dict get $result knee] [dict get $result open]
} -result {-3 1}

named_test losweep-knee-limits "a duty of 0.1499 is under the window and 0.15 within; 0.25 is within and 0.2501 over" -body {
    list [losweep::place {0 11 0.1499 0.2 0.5} $losweep_window] [losweep::place {0 11 0.15 0.2 0.5} $losweep_window] \
        [losweep::place {0 11 0.25 0.2 0.5} $losweep_window] [losweep::place {0 11 0.2501 0.2 0.5} $losweep_window]
} -result {under within within over}

named_test losweep-knee-one-gate "one gate under the window is under, whichever gate it is" -body {
    list [losweep::place {0 11 0.1 0.2 0.5} $losweep_window] [losweep::place {0 11 0.2 0.1 0.5} $losweep_window] \
        [losweep::place {0 11 none 0.2 0.5} $losweep_window] [losweep::place {0 11 0.2 none 0.5} $losweep_window] \
        [losweep::place {0 11 0.3 0.1 0.5} $losweep_window] [losweep::place {0 11 0.1 0.3 0.5} $losweep_window]
} -result {under under under under under under}

named_test losweep-knee-over "steps over the window are counted and do not cut the run" -body {
    set result [losweep::knee [losweep_duties {{-3 0.1} {-2 0.2} {-1 0.26} {0 0.27} {1 0.3}}] $losweep_window]
    list [dict get $result knee] [dict get $result over]
} -result {-2 3}

named_test losweep-knee-never "a table in which the buffer never pulses fails with a message" -body {
    losweep_try losweep::knee [losweep_duties {{-2 none} {-1 none} {0 none} {1 0.1}}] $losweep_window
} -result {error {the buffer makes no pulse of 0.15 duty or more at any step of the sweep}}

named_test losweep-knee-specified-under "a table whose 0 dBm step is under the window fails" -body {
    losweep_try losweep::knee [losweep_duties {{-2 0.2} {-1 0.2} {0 0.12} {1 0.2}}] $losweep_window
} -result {error {at the specified 0 dBm the buffer makes no pulses of 0.15 duty or more (duties 0.12 and 0.12)}}

named_test losweep-knee-no-specified "a table without a step at 0 dBm fails" -body {
    losweep_try losweep::knee [losweep_duties {{-2 0.2} {-1 0.2} {1 0.2}}] $losweep_window
} -result {error {the sweep has no step at 0 dBm}}

named_test losweep-at-tolerance "a step 0.049 dB from 0 dBm is found, one 0.051 dB from it is not" -body {
    list [losweep::at [losweep_rows {{-1 11} {-0.049 11}}] 0] [lindex [losweep_try losweep::at [losweep_rows {{-1 11} {0.051 11}}] 0] 0]
} -result {1 error}

named_test losweep-knee-garbled "a garbled row fails the knee too" -body {
    losweep_try losweep::knee {{-1 11 0.2 0.2} {0 11 0.2 0.2 0.5}} $losweep_window
} -result {error {step 1 is '-1 11 0.2 0.2', not a power, a loss, two duties and a current}}

# the duty window of a configuration

named_test losweep-window "the window is that of the drive_duty rows" -body {
    losweep::window signoff/shm2x.toml
} -result {0.15 0.25}

named_test losweep-window-differ "rows that ask different duties of the two gates fail" -body {
    losweep_try losweep::window tests/cases/losweep_window_differ.toml
} -result {error {the rows drive_duty_a and drive_duty_b of tests/cases/losweep_window_differ.toml ask for different duties}}

named_test losweep-window-word "a bound that is not a number fails" -body {
    losweep_try losweep::window tests/cases/losweep_window_word.toml
} -result {error {the drive_duty_a row of tests/cases/losweep_window_word.toml has min 'low', not a number}}

named_test losweep-window-empty "a window whose least is above its most fails" -body {
    losweep_try losweep::window tests/cases/losweep_window_empty.toml
} -result {error {the drive_duty rows of tests/cases/losweep_window_empty.toml ask for a duty from 0.25 to 0.15, which holds none}}

named_test losweep-window-missing "a configuration without the row of gate B fails" -body {
    lindex [losweep_try losweep::window tests/cases/losweep_window_none.toml] 0
} -result error

# steps of the deck

named_test losweep-deck-steps "the testbench's steps run from -30 to +6 dBm, 1 dB apart, and hold 0 dBm" -body {
    set steps [compression::steps benches/losweep.sp]
    set gaps [lsort -unique [lmap before [lrange $steps 0 end-1] after [lrange $steps 1 end] {expr {$after - $before}}]]
    list [lindex $steps 0] [lindex $steps end] $gaps [expr {"0" in $steps}]
} -result {-30 6 1 1}

# the testbench on the stand-in

# The testbench with its steps replaced by those given, run on the stand-in. Its folder holds the
# records and the deck, whose steps the measurement reads.
proc losweep_run {name steps params} {
    set dir $::scratch/losweep/$name
    file delete -force $dir
    file mkdir $dir
    set lines [split [files::read benches/losweep.sp] \n]
    set lines [lmap line $lines {
        if {[regexp {^foreach dbm } $line]} {
            set line "foreach dbm $steps"
        }
        string map [list ".include lib/record.sp" ".include [file normalize benches/lib/record.sp]"] $line
    }]
    set deck [list [lindex $lines 0] \
        ".param vdd=1.2 th=0.7236 k_2x=1 k_1x=0.1 step=0 $params" \
        ".include [file normalize tests/cases/losweep_standin.spice]" \
        {*}[lrange $lines 1 end]]
    files::write $dir/deck.sp [join $deck \n]\n
    set status [catch {exec sh -c "cd $dir && ngspice -b deck.sp" 2>@1} output]
    if {$status} { error "ngspice failed on the LO sweep testbench: $output" }
    return $dir
}

# measure of a run folder with its own deck
proc losweep_measure {dir} {
    set saved $losweep::deck
    set losweep::deck $dir/deck.sp
    set status [catch {losweep::measure $dir} result]
    set losweep::deck $saved
    if {$status} {
        return [list error $result]
    }
    return [list ok $result]
}

# status, output and errors of the script
proc losweep_script {args} {
    set dir $::scratch/losweep
    file mkdir $dir
    set status [catch {exec tclsh benches/lib/losweep.tcl {*}$args > $dir/stdout.txt 2> $dir/stderr.txt} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "tclsh did not run: $output"
        }
        set status [lindex $code 2]
    }
    set result [list $status]
    foreach stream {stdout stderr} {
        lappend result [string trim [files::read $dir/$stream.txt]]
    }
    return $result
}

# The stand-in's duty is 1/2 - asin(0.7236 / 2a) / pi. At 0 dBm a = 0.4472 V, so the duty is 0.200;
# at +1 dBm 0.244, at +2 dBm 0.278, over the window; at -1 dBm 0.138, under it; at -2 dBm and below
# 2a < 0.7236 V and the gates make no pulse. So the knee is 0 dBm, and the steps from +2 dBm up are
# over. Hand calculation of the loss at 0 dBm: each gate's 400 MHz term is (2 x 1.2 / (2 pi))
# sin(0.4 pi) = 0.3633 V and the two add, 0.7266 V; 1 x 20 mV x 0.7266 / 2 = 7.266 mV at 10 MHz
# into 1 kohm is 26.39 nW against 1 uW available, a loss of 15.785 dB. The loss follows
# 1 / sin(2 pi duty)^2, least at +1 dBm; it is 0.55 dB above that at +3 dBm (duty 0.306) and
# 1.13 dB at +4 dBm (0.329), so the span ends between them. The supply current is 1.2 V over the
# stand-in's 1 kohm, 1.2 mA. The run takes the testbench's own steps, which the post script reads.
named_test losweep-standin "the stand-in's knee, margin, least loss, loss at 0 dBm, span and current" -body {
    set steps [join [compression::steps benches/losweep.sp] " "]
    lassign [losweep_measure [losweep_run standin $steps ""]] kind figures
    set high [dict get $figures within_high_dbm]
    list $kind [losweep_near [dict get $figures knee_dbm] 0 0.02] [losweep_near [dict get $figures margin_db] 0 0.02] \
        [losweep_near [dict get $figures optimum_dbm] 1 0.02] [losweep_near [dict get $figures loss_specified_db] 15.785 0.05] \
        [losweep_near [dict get $figures idd_specified_ma] 1.2 1e-3] [expr {$high > 3 && $high < 4}]
} -result {ok 1 1 1 1 1 1}

named_test losweep-standin-rows "the stand-in's duties against the hand calculation, and its places" -body {
    set dir $::scratch/losweep/standin
    set table [losweep::table $dir [compression::steps benches/losweep.sp] 2]
    set rows [lmap power {-3 -2 -1 0 1 2} {lindex $table [losweep::at $table $power]}]
    set duties [lmap row $rows {lindex $row 2}]
    list [lrange $duties 0 1] [losweep_near [lindex $duties 2] 0.1376 0.003] [losweep_near [lindex $duties 3] 0.2 0.003] \
        [losweep_near [lindex $duties 4] 0.2436 0.003] [losweep_near [lindex $duties 5] 0.2780 0.003] \
        [lmap row $rows {losweep::place $row $::losweep_window}]
} -result {{none none} 1 1 1 1 {under under under within within over}}

named_test losweep-script "the post script prints the figures of a run folder" -body {
    lassign [losweep_script $::scratch/losweep/standin] status out err
    list $status [regexp {knee_dbm = (\S+)} $out -> knee] [losweep_near $knee 0 0.02] [llength [split $out \n]] $err
} -result {0 1 1 9 {}}

# th = 5 V keeps both gates low at every step
named_test losweep-standin-never "a stand-in whose buffer never pulses fails with a message" -body {
    losweep_measure [losweep_run never {-1 0 1} "th=5"]
} -result {error {the buffer makes no pulse of 0.15 duty or more at any step of the sweep}}

named_test losweep-record-missing "a run folder without one step's record fails" -body {
    set dir [losweep_run missing {-1 0 1} ""]
    file delete $dir/losweep2.txt
    losweep_measure $dir
} -result [list error "no record $::scratch/losweep/missing/losweep2.txt of step 2 at 0 dBm"]

named_test losweep-record-garbled "a record with a garbled line fails the table" -body {
    set dir [losweep_run garbled {-1 0 1} ""]
    set lines [split [string trimright [files::read $dir/losweep2.txt] \n] \n]
    lset lines 100 [string map {e- x-} [lindex $lines 100]]
    files::write $dir/losweep2.txt [join $lines \n]\n
    lassign [losweep_measure $dir] kind message
    list $kind [string match "*losweep2.txt:* unreadable line*" $message]
} -result {error 1}

named_test losweep-record-extra "a run folder with a record past its steps fails" -body {
    set dir [losweep_run extra {-1 0 1} ""]
    file copy $dir/losweep3.txt $dir/losweep4.txt
    losweep_measure $dir
} -result [list error "$::scratch/losweep/extra/losweep4.txt is a record past the 3 steps of the deck"]

named_test losweep-record-off "a record just past 0.05 dB off its step fails, just within is read" -body {
    set dir [losweep_run off {-1 0 1} ""]
    set power [lindex [losweep::point $dir/losweep2.txt 2] 0]
    set results {}
    set messages {}
    foreach offset {0.051 -0.051 0.049 -0.049} {
        lappend results [catch {losweep::table $dir [list -1 [expr {$power + $offset}] 1] 2} message]
        lappend messages $message
    }
    list $results [string match "step 2 reads * dBm of LO available, not the * dBm that it asks for" [lindex $messages 0]]
} -result {{1 1 0 0} 1}

proc losweep_step {fraction} {
    return [format %.6gm [expr {$fraction * [conversion::settle_limit signoff/shm2x.toml]}]]
}

named_test losweep-settle-past "a step whose gate moves 1 % more than the limit fails" -body {
    lassign [losweep_measure [losweep_run settle_past {-1 0 1} "step=[losweep_step 1.01]"]] kind message
    list $kind [string match "*losweep1.txt: a gate's mean moves by * so the step has not settled" $message]
} -result {error 1}

named_test losweep-settle-under "steps whose gate moves 1 % less than the limit are read" -body {
    lindex [losweep_measure [losweep_run settle_under {-1 0 1} "step=[losweep_step 0.99]"]] 0
} -result ok

named_test losweep-script-missing "the post script fails on a folder with no records" -body {
    lassign [losweep_script $::scratch/losweep/none] status out err
    list $status [string match "*no record*losweep1.txt*" $err] $out
} -result {1 1 {}}

named_test losweep-script-usage "two arguments fail with the usage" -body {
    lassign [losweep_script a b] status out err
    list $status [string match "*usage*" $err] $out
} -result {1 1 {}}
