# The input 1 dB compression search, on tables and on the testbench with the stand-in block of
# compression_standin.spice

source benches/lib/compression.tcl

proc compression_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# error message of a search that stops, or the point of one that does not
proc compression_try {table} {
    if {[catch {compression::p1db $table} result]} {
        return [list error $result]
    }
    return [list point $result]
}

# Loss of 11 dB plus 10^((P - p1) / 10) dB, which rises by 1 dB above the small-signal loss at
# P = p1 (plus 0.001 dB, the rise already at -30 dBm: 10^(-2.6) dB moves it by that much).
proc compression_curve {steps p1} {
    lmap step $steps {list $step [expr {11.0 + pow(10.0, ($step - $p1) / 10.0)}]}
}

# tables

named_test compression-known "a table with its 1 dB point at -4 dBm, on the sweep's steps, gives it within 0.05 dB" -body {
    set point [compression::p1db [compression_curve [compression::steps benches/compression_sweep.sp] -4.0]]
    compression_near $point -4.0 0.05
} -result 1

# ref 11, then 11.5 at -10 and 12.5 at -5: the line between them meets 12 at -7.5 dBm
named_test compression-bracket "the point lies on the line between the two steps that bracket it" -body {
    compression::p1db {{-30 11} {-10 11.5} {-5 12.5} {0 14}}
} -result -7.5

named_test compression-never "a table that rises 0.99 dB at most fails" -body {
    compression_try {{-30 11} {-10 11.5} {-5 11.99} {0 11.8}}
} -result {error {the loss rises at most 0.99 dB above its 11.000 dB at -30 dBm, up to the last step at 0 dBm, so the sweep does not reach compression}}

# 12.01 at -5 dBm: 1 / 1.01 of the way from -10 to -5 dBm
named_test compression-just-past "a table that rises 1.01 dB crosses, between its last two steps" -body {
    compression_near [compression::p1db {{-30 11} {-10 11} {-5 12.01}}] [expr {-10 + 5 / 1.01}] 1e-9
} -result 1

named_test compression-at-target "a step exactly 1 dB up is the point" -body {
    compression::p1db {{-30 11} {-10 11.5} {-5 12} {0 13}}
} -result -5.0

# expands to 10.2 dB, then rises through 12 between -3 and -2 dBm: -3 + 0.5 / 0.9
named_test compression-expands "a table that first expands gives the first upward crossing of 1 dB" -body {
    compression_near [compression::p1db {{-30 11} {-10 10.5} {-5 10.2} {-3 11.5} {-2 12.4} {0 13}}] \
        [expr {-3 + 0.5 / 0.9}] 1e-9
} -result 1

# Two upward crossings of 12 dB, the first between -6 and -5 dBm and the second between -2 and
# -1 dBm; the larger rise follows the first crossing in one table and the second in the other.
named_test compression-two-larger-first "of two crossings, the first, when the larger rise follows it" -body {
    compression_near [compression::p1db {{-30 11} {-6 11.5} {-5 13.5} {-4 11.8} {-2 11.75} {-1 12.5}}] \
        [expr {-6 + 0.5 / 2.0}] 1e-9
} -result 1

named_test compression-two-larger-second "of two crossings, the first, when the larger rise follows the second" -body {
    compression_near [compression::p1db {{-30 11} {-6 11.5} {-5 12.25} {-4 11.8} {-2 11.75} {-1 13.5}}] \
        [expr {-6 + 0.5 / 0.75}] 1e-9
} -result 1

named_test compression-out-of-order "a step below the one before it fails" -body {
    compression_try {{-30 11} {-10 11.2} {-12 11.1} {0 13}}
} -result {error {step 3 at -12 dBm is not above the step before it at -10 dBm}}

named_test compression-out-of-order-late "a step out of order after the point fails too" -body {
    compression_try {{-30 11} {-10 11.2} {-5 12.5} {3 15} {0 14}}
} -result {error {step 5 at 0 dBm is not above the step before it at 3 dBm}}

named_test compression-repeated "a step at the power of the one before it fails" -body {
    compression_try {{-30 11} {-10 11.2} {-10 11.3} {0 13}}
} -result {error {step 3 at -10 dBm is not above the step before it at -10 dBm}}

named_test compression-no-reference "a table without its step at -30 dBm fails" -body {
    compression_try {{-20 11} {-10 11.2} {0 13}}
} -result {error {the sweep starts at -20 dBm, not at the reference step of -30 dBm}}

named_test compression-reference-tolerance "a first step 0.06 dB off -30 dBm fails, 0.04 dB off is read" -body {
    list [lindex [compression_try {{-30.06 11} {0 13}}] 0] [lindex [compression_try {{-29.94 11} {0 13}}] 0] \
        [lindex [compression_try {{-30.04 11} {0 13}}] 0] [lindex [compression_try {{-29.96 11} {0 13}}] 0]
} -result {error error point point}

named_test compression-one-step "a table of one step fails" -body {
    compression_try {{-30 11}}
} -result {error {the sweep has 1 steps, fewer than two}}

named_test compression-nan "a step whose loss is nan fails" -body {
    compression_try {{-30 11} {-10 nan} {0 13}}
} -result {error {step 2 is '-10 nan', not a power and a loss}}

# 12 dB is crossed halfway between -4.15 and -3.85 or -3.84 dBm
named_test compression-bracket-widest "steps 0.3 dB apart around the point are read, 0.31 dB apart fail" -body {
    set close [compression::p1db {{-30 11} {-12 11.1} {-4.15 11.9} {-3.85 12.1}} 0.3]
    set wide [catch {compression::p1db {{-30 11} {-12 11.1} {-4.15 11.9} {-3.84 12.1}} 0.3} message]
    list [compression_near $close -4.0 1e-9] $wide $message
} -result {1 1 {the steps that bracket the point, at -4.150 and -3.840 dBm, lie 0.310 dB apart, more than 0.3 dB}}

named_test compression-bracket-others "steps far apart away from the point do not count" -body {
    compression_near [compression::p1db {{-30 11} {-12 11.1} {-4.15 11.9} {-3.85 12.1} {4 16}} 0.3] -4.0 1e-9
} -result 1

# picks of the study

named_test compression-least-orders "the corner of the least point, whichever order the corners come in" -body {
    list [compression::least {tt -4.0 ss -7.7 ff -2.0}] [compression::least {ss -7.7 tt -4.0 ff -2.0}] \
        [compression::least {ff -2.0 tt -4.0 ss -7.7}]
} -result {ss ss ss}

named_test compression-least-none "no corners fail the least point" -body {
    list [catch {compression::least {}} message] $message
} -result {1 {no corner has a point}}

named_test compression-nearest-orders "the step nearest a power, below it or above it" -body {
    list [compression::nearest {{-30 11} {-5 11.6} {-4.75 11.8} {0 14}} -4.8] \
        [compression::nearest {{-30 11} {-5 11.6} {-4.75 11.8} {0 14}} -4.95]
} -result {2 1}

named_test compression-nearest-empty "an empty sweep has no nearest step" -body {
    list [catch {compression::nearest {} -4} message] $message
} -result {1 {the sweep has no steps}}

# the greatest IF power, -14 dBm, at the first, the middle and the last step
named_test compression-most-orders "the greatest IF power and its step, wherever it lies" -body {
    list [compression::most {{-10 4} {0 16} {3 20}}] [compression::most {{-10 9} {0 14} {3 19}}] \
        [compression::most {{-10 11} {-5 11.5} {3 17}}]
} -result {{-14 -10} {-14 0} {-14 3}}

named_test compression-most-empty "an empty sweep has no greatest IF power" -body {
    list [catch {compression::most {}} message] $message
} -result {1 {the sweep has no steps}}

# steps of a deck

named_test compression-deck-steps "the sweep's steps start at -30 dBm, rise, reach +6 dBm, and are 0.25 dB apart from -9 to -1.5 dBm" -body {
    set steps [compression::steps benches/compression_sweep.sp]
    set rising 1
    set fine {}
    foreach before [lrange $steps 0 end-1] after [lrange $steps 1 end] {
        if {$after <= $before} { set rising 0 }
        if {$before >= -9 && $after <= -1.5} { lappend fine [expr {$after - $before}] }
    }
    list [lindex $steps 0] [lindex $steps end] $rising [lsort -unique $fine] [llength $fine]
} -result {-30 6 1 0.25 30}

named_test compression-deck-none "a deck without a 'foreach dbm' line fails" -body {
    list [catch {compression::steps benches/conversion.sp} message] $message
} -result {1 {benches/conversion.sp has 0 lines 'foreach dbm', not one}}

named_test compression-deck-twice "a deck with two 'foreach dbm' lines fails" -body {
    list [catch {compression::steps tests/cases/compression_twice.sp} message] $message
} -result {1 {tests/cases/compression_twice.sp has 2 lines 'foreach dbm', not one}}

named_test compression-deck-word "a step that is not a number fails" -body {
    list [catch {compression::steps tests/cases/compression_word.sp} message] $message
} -result {1 {tests/cases/compression_word.sp:3: '-5dbm' is not a power in dBm}}

# the testbenches on the stand-in

# A testbench run on the stand-in: the sweep with its steps replaced by those given, or the
# search when no steps are given. Its folder holds the records and the deck.
proc compression_run {name steps params} {
    set dir $::scratch/compression/$name
    file delete -force $dir
    file mkdir $dir
    set deck [expr {$steps eq "" ? "benches/compression.sp" : "benches/compression_sweep.sp"}]
    set lines [split [files::read $deck] \n]
    set lines [lmap line $lines {
        if {[regexp {^foreach dbm } $line]} {
            set line "foreach dbm $steps"
        }
        string map [list ".include lib/record.sp" ".include [file normalize benches/lib/record.sp]"] $line
    }]
    set deck [list [lindex $lines 0] \
        ".param vdd=1.2 k_2x=2.5 step=0 $params" \
        ".include [file normalize tests/cases/compression_standin.spice]" \
        {*}[lrange $lines 1 end]]
    files::write $dir/deck.sp [join $deck \n]\n
    set status [catch {exec sh -c "cd $dir && ngspice -b deck.sp" 2>@1} output]
    if {$status} { error "ngspice failed on the compression testbench: $output" }
    return $dir
}

# measure of a run folder
proc compression_measure {dir} {
    if {[catch {compression::measure $dir} result]} {
        return [list error $result]
    }
    return [list point [dict get $result p1db_dbm]]
}

# the powers that a run's records ask for, in the order it took them
proc compression_asked {dir} {
    set count [compression::count $dir]
    set powers {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend powers [format %.2f [compression::asked $dir/compression$k.txt]]
    }
    return $powers
}

# a record's column asked set to a value, on every line
proc compression_ask {path value} {
    set lines [split [string trimright [files::read $path] \n] \n]
    set out [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lappend out "[lrange $line 0 end-1] $value"
    }
    files::write $path [join $out \n]\n
}

# status, output and errors of the script
proc compression_script {args} {
    set dir $::scratch/compression
    file mkdir $dir
    set status [catch {exec tclsh benches/lib/compression.tcl {*}$args > $dir/stdout.txt 2> $dir/stderr.txt} output options]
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

# With vc = 0.6 V the 10 MHz product falls by 1 dB more than at -30 dBm where
# 1 - A^2 / 1.44 = (1 - 0.0004 / 1.44) x 10^(-1/20), so A^2 = 0.156955 V^2 and
# P = A^2 / 400 = 3.92388e-4 W, -4.0628 dBm. Small signal: 2.5 x 0.4 / 2 = 0.5 V at 10 MHz a volt
# of RF, (1 / 400) / (0.25 / 2000) = 20, a loss of 13.0103 dB. The record reads the available
# power about 0.011 dB low (below), which the tolerance of the search's point takes in.
named_test compression-standin "the search reads the stand-in's point of -4.063 dBm within 0.02 dB" -body {
    lassign [compression_measure [compression_run standin "" "vc=0.6"]] kind point
    list $kind [compression_near $point -4.0628 0.02]
} -result {point 1}

named_test compression-search-steps "the search starts at -30 and -12 dBm and brackets the point in at most 7 steps, not in order of power" -body {
    set asked [compression_asked $::scratch/compression/standin]
    list [lrange $asked 0 1] [expr {[llength $asked] <= 7}] [expr {$asked ne [lsort -real $asked]}]
} -result {{-30.00 -12.00} 1 1}

named_test compression-standin-sweep "the sweep's own steps read the stand-in's point within 0.05 dB" -body {
    set steps [join [compression::steps benches/compression_sweep.sp] " "]
    lassign [compression_measure [compression_run sweep $steps "vc=0.6"]] kind point
    list $kind [compression_near $point -4.0628 0.05]
} -result {point 1}

# The record linearises steps of up to 48.828 ps, so the 410 MHz tone, 0.126 rad a step, reads
# about (0.126)^2 / 12 = 0.13 % low, 0.011 dB, in the available power and the loss alike.
named_test compression-standin-loss "the stand-in's first step reads -30 dBm and its small-signal loss of 13.01 dB within 0.02 dB" -body {
    set dir $::scratch/compression/standin
    lassign [compression::point $dir/compression1.txt 2] power loss
    list [compression_near $power -30 0.02] [compression_near $loss 13.0103 0.02]
} -result {1 1}

named_test compression-script "the post script prints p1db_dbm of a run folder" -body {
    lassign [compression_script $::scratch/compression/standin] status out err
    list $status [regexp {^p1db_dbm = (\S+)$} $out -> point] [compression_near $point -4.0628 0.02] $err
} -result {0 1 1 {}}

# vc = 60 V moves the point up by 40 dB, to +36 dBm, which 4 dB a step from -12 dBm cannot reach
named_test compression-standin-never "a search that does not reach compression in 12 steps fails" -body {
    set dir [compression_run linear "" "vc=60"]
    lassign [compression_measure $dir] kind message
    list $kind [string match "*does not reach compression*" $message] [compression::count $dir]
} -result {error 1 12}

named_test compression-sweep-coarse "a sweep whose steps around the point lie 5 dB apart fails" -body {
    lassign [compression_measure [compression_run coarse {-30 -5 0} "vc=0.6"]] kind message
    list $kind [string match "the steps that bracket the point, at -5.01? and -0.01? dBm, lie 5.000 dB apart, more than 0.3 dB" $message]
} -result {error 1}

named_test compression-record-missing "a run folder without one step's record fails" -body {
    set dir [compression_run missing {-30 -5 0} "vc=0.6"]
    file delete $dir/compression2.txt
    compression_measure $dir
} -result [list error "no record $::scratch/compression/missing/compression2.txt of step 2"]

named_test compression-record-garbled "a record with a garbled line fails the table" -body {
    set dir [compression_run garbled {-30 -5 0} "vc=0.6"]
    set lines [split [string trimright [files::read $dir/compression2.txt] \n] \n]
    lset lines 100 [string map {e- x-} [lindex $lines 100]]
    files::write $dir/compression2.txt [join $lines \n]\n
    lassign [compression_measure $dir] kind message
    list $kind [string match "*compression2.txt:* unreadable line*" $message]
} -result {error 1}

named_test compression-record-extra "a run folder with a record past its steps fails" -body {
    set dir [compression_run extra {-30 -5 0} "vc=0.6"]
    file copy $dir/compression3.txt $dir/compression4.txt
    compression_measure $dir
} -result [list error "$::scratch/compression/extra/compression4.txt is a record past the 3 steps of the deck"]

# A record that asks for a power 0.051 dB from its own fails, one 0.049 dB from it is read, on
# either side.
named_test compression-record-off "a record just past 0.05 dB off the power it asks for fails, just within is read" -body {
    set dir [compression_run off {-30 -5 0} "vc=0.6"]
    set power [lindex [compression::point $dir/compression2.txt 2] 0]
    set results {}
    set messages {}
    foreach offset {0.051 -0.051 0.049 -0.049} {
        compression_ask $dir/compression2.txt [expr {$power + $offset}]
        lappend results [catch {compression::table $dir 2} message]
        lappend messages $message
    }
    list $results [string match "step 2 reads * dBm available, not the * dBm that it asks for" [lindex $messages 0]]
} -result {{1 1 0 0} 1}

named_test compression-asked-none "a record without its column asked fails" -body {
    set dir [compression_run asked_none {-30 -5 0} "vc=0.6"]
    set lines [split [string trimright [files::read $dir/compression2.txt] \n] \n]
    files::write $dir/compression2.txt [join [lmap line $lines {lrange $line 0 end-1}] \n]\n
    compression_measure $dir
} -result [list error "$::scratch/compression/asked_none/compression2.txt has no column asked"]

named_test compression-asked-two "a record that asks for two powers fails" -body {
    set dir [compression_run asked_two {-30 -5 0} "vc=0.6"]
    set lines [split [string trimright [files::read $dir/compression2.txt] \n] \n]
    lset lines 50 "[lrange [lindex $lines 50] 0 end-1] -4.5"
    files::write $dir/compression2.txt [join $lines \n]\n
    compression_measure $dir
} -result [list error "$::scratch/compression/asked_two/compression2.txt asks for 2 powers, not one"]

named_test compression-count-none "a run folder without its count of steps fails" -body {
    set dir [compression_run count_none {-30 -5 0} "vc=0.6"]
    file delete $dir/compression_steps.txt
    compression_measure $dir
} -result [list error "no $::scratch/compression/count_none/compression_steps.txt, so the run did not finish its steps"]

named_test compression-count-garbled "a count of steps that is not 'steps N' with N of two or more fails" -body {
    set dir [compression_run count_garbled {-30 -5 0} "vc=0.6"]
    set results {}
    foreach text {"steps three" "steps 1" "steps 3 4" ""} {
        files::write $dir/compression_steps.txt $text\n
        lappend results [lindex [compression_measure $dir] 0]
    }
    set results
} -result {error error error error}

proc compression_step {fraction} {
    return [format %.6gm [expr {$fraction * [conversion::settle_limit signoff/shm2x.toml]}]]
}

named_test compression-settle-past "a step whose gate moves 1 % more than the limit fails" -body {
    lassign [compression_measure [compression_run settle_past {-30 -5 0} "vc=0.6 step=[compression_step 1.01]"]] kind message
    list $kind [string match "*compression1.txt: a gate's mean moves by * so the step has not settled" $message]
} -result {error 1}

named_test compression-settle-under "steps whose gate moves 1 % less than the limit are read" -body {
    lindex [compression_measure [compression_run settle_under "" "vc=0.6 step=[compression_step 0.99]"]] 0
} -result point

named_test compression-script-missing "the post script fails on a folder with no records" -body {
    lassign [compression_script $::scratch/compression/none] status out err
    list $status [string match "*no */compression_steps.txt, so the run did not finish its steps" $err] $out
} -result {1 1 {}}

named_test compression-script-usage "two arguments fail with the usage" -body {
    lassign [compression_script a b] status out err
    list $status [string match "*usage*" $err] $out
} -result {1 1 {}}
