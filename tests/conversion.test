# Conversion measurement on the testbench itself, with the stand-in block of conv_standin.spice

source benches/lib/conversion.tcl

# testbench record on the stand-in
proc conversion_record {name params} {
    set dir $::scratch/conversion/$name
    file delete -force $dir
    file mkdir $dir
    set lines [split [files::read benches/conversion.sp] \n]
    set lines [lmap line $lines {
        string map [list ".include lib/record.sp" ".include [file normalize benches/lib/record.sp]"] $line
    }]
    set deck [list [lindex $lines 0] \
        ".param vdd=1.2 k_2x=2.5 k_1x=1e-2 k_lo=1e-3 step=0 $params" \
        ".include [file normalize tests/cases/conv_standin.spice]" \
        {*}[lrange $lines 1 end]]
    files::write $dir/deck.sp [join $deck \n]\n
    set status [catch {exec sh -c "cd $dir && ngspice -b deck.sp" 2>@1} output]
    if {$status} { error "ngspice failed on the conversion testbench: $output" }
    return $dir/conversion.txt
}

proc conversion_figures {name {params ""}} {
    return [conversion::measure [conversion_record $name $params]]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# copy of a record with its lines changed
proc conversion_altered {path name script} {
    set lines [split [string trimright [files::read $path] \n] \n]
    set lines [apply [list lines $script] $lines]
    set altered [file join [file dirname $path] $name]
    files::write $altered [join $lines \n]\n
    return $altered
}

# status, output and errors of the script
proc conversion_run {args} {
    set dir $::scratch/conversion
    file mkdir $dir
    set status [catch {exec tclsh benches/lib/conversion.tcl {*}$args > $dir/stdout.txt 2> $dir/stderr.txt} output options]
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

# The figures against a calculation from the stand-in's coefficients. RF: each tone is 20 mV peak
# open-circuit behind 50 ohm, 0.02^2 / 400 = 1e-6 W available. LO: 0.4472 V a side,
# 2 x 0.4472^2 / 400 = 9.99968e-4 W available from both sides. D = V(LOP) - V(LON) has a peak of
# 0.8944 V, so D^2 - 0.4 has a 400 MHz term of 0.8944^2 / 2 = 0.399975 V^2.
#   10 MHz: 2.5 x 0.02 x 0.399975 / 2 = 9.99938e-3 V, 4.99938e-8 W in 1 kohm; cl = 13.0108 dB.
#   15 MHz: 1e-2 x 0.02 x 0.8944 / 2 = 8.944e-5 V, 3.99976e-12 W; 1x loss 53.9797 dB, rej1x 40.9689 dB.
#   200 MHz: 1e-3 x 0.8944 = 8.944e-4 V, 3.99976e-10 W; lo_iso = 63.9795 dB. Counting one LO side
#   only would read 60.969 dB.
named_test conversion-hand "the three dB figures within 0.05 dB of a calculation from known tones" -body {
    set figures [conversion_figures hand]
    list [near [dict get $figures cl_db] 13.0108 0.05] [near [dict get $figures rej1x_db] 40.9689 0.05] \
        [near [dict get $figures lo_iso_db] 63.9795 0.05]
} -result {1 1 1}

# With k_1x = 10 the 15 MHz product is 10 x 0.02 x 0.8944 / 2 = 0.08944 V, larger than the 10 mV
# at 10 MHz: 1x loss 10 log10(1e-6 / 3.99976e-6) = -6.0203 dB, so rej1x = -6.0203 - 13.0108 = -19.0311 dB.
named_test conversion-rej-negative "a 15 MHz product larger than the 10 MHz one reads a negative rejection" -body {
    near [dict get [conversion_figures larger_1x "k_1x=10"] rej1x_db] -19.0311 0.05
} -result 1

named_test conversion-rej-positive "a 10 MHz product larger than the 15 MHz one reads a positive rejection" -body {
    expr {[dict get [conversion_figures hand] rej1x_db] > 0}
} -result 1

# 1 kohm across 1.2 V
named_test conversion-idd "1 kohm across VDD reads 1.2 mA within 1 %" -body {
    near [dict get [conversion_figures hand] idd_ma] 1.2 0.012
} -result 1

# gates of the drive's ideal case
named_test conversion-drive "the gates' skew, width and duty read from the conversion record" -body {
    set figures [conversion_figures hand]
    list [near [dict get $figures skew_ps] 3.0 0.2] [near [dict get $figures width_ps] 5.0 0.2] \
        [near [dict get $figures duty_a] 0.201 0.002] [near [dict get $figures duty_b] 0.200 0.002]
} -result {1 1 1 1}

# tones and bins
# 410 MHz - 2 x 200 MHz = 10 MHz and 215 MHz - 200 MHz = 15 MHz; the bins of a 200 ns record are
# 5 MHz apart, so 10 MHz is bin 2
named_test conversion-tones "the products of the record file's tones are 10 and 15 MHz" -body {
    list [expr {[dict get $conversion::tones if2x] == 10e6}] [expr {[dict get $conversion::tones if1x] == 15e6}] \
        [expr {[dict get $conversion::tones lo] == 200e6}] [lsort [dict keys $conversion::tones]]
} -result {1 1 1 {if1x if2x lo rf1x rf2x}}

named_test conversion-bin-hand "10 MHz is bin 2 of the 200 ns record" -body {
    list [expr {$spectrum::points * $spectrum::step == 200e-9}] [conversion::bin $spectrum::shared 10e6]
} -result {1 2}

named_test conversion-bin-off "a tone 1 Hz off its bin stops" -body {
    list [catch {conversion::bin $spectrum::shared [expr {10e6 + 1.0}]} message] $message
} -result {1 {10.000001 MHz is not on a bin of the record, whose bins are 5 MHz apart}}

named_test conversion-bin-tolerance "a tone 0.01 Hz off its bin stops, 0.001 Hz off reads the bin" -body {
    list [catch {conversion::bin $spectrum::shared [expr {10e6 + 0.01}]}] \
        [conversion::bin $spectrum::shared [expr {10e6 + 0.001}]]
} -result {1 2}

# record_offgrid.sp moves the 2x tone to 412 MHz, so its product falls at 12 MHz, 2.4 bins
named_test conversion-bin-offgrid-tone "a record file whose 2x product lies between bins stops" -body {
    set record [spectrum::record_file tests/cases/record_offgrid.sp]
    set tones [conversion::tones_of $record]
    list [conversion::bin $record [dict get $tones if1x]] \
        [catch {conversion::bin $record [dict get $tones if2x]} message] $message
} -result {3 1 {12 MHz is not on a bin of the record, whose bins are 5 MHz apart}}

named_test conversion-bin-nyquist "bin 2047 of 4096 is read, bin 2048 stops" -body {
    set spacing [expr {1.0 / ($spectrum::points * $spectrum::step)}]
    list [conversion::bin $spectrum::shared [expr {2047 * $spacing}]] \
        [catch {conversion::bin $spectrum::shared [expr {2048 * $spacing}]} message] $message
} -result {2047 1 {10240 MHz is outside the record's spectrum}}

named_test conversion-tones-missing "a record file without the 1x tone stops" -body {
    list [catch {conversion::tones_of [spectrum::record_file tests/cases/record_no_rf1x.sp]} message] $message
} -result {1 {the record file has no .param f_rf1x}}

# settling limit
named_test conversion-settle-row "the limit is the drive_settle row's max of 2 mV" -body {
    conversion::settle_limit signoff/shm2x.toml
} -result 2

named_test conversion-settle-norow "a configuration without the drive_settle row stops" -body {
    list [catch {conversion::settle_limit tests/cases/conv_settle_norow.toml} message] $message
} -result {1 {the configuration has 0 [[spec]] named 'drive_settle', not one}}

named_test conversion-settle-nomax "a drive_settle row without max stops" -body {
    list [catch {conversion::settle_limit tests/cases/conv_settle_nomax.toml} message] $message
} -result {1 {'drive_settle' has no 'max'}}

named_test conversion-settle-volts "a drive_settle row in V stops" -body {
    list [catch {conversion::settle_limit tests/cases/conv_settle_volts.toml} message] $message
} -result {1 {the drive_settle row of tests/cases/conv_settle_volts.toml is in 'V', not mV}}

named_test conversion-settle-nounit "a drive_settle row without a unit stops" -body {
    list [catch {conversion::settle_limit tests/cases/conv_settle_nounit.toml} message] $message
} -result {1 {the drive_settle row of tests/cases/conv_settle_nounit.toml is in '', not mV}}

named_test conversion-settle-garbled "a drive_settle row whose max is a word stops" -body {
    list [catch {conversion::settle_limit tests/cases/conv_settle_word.toml} message] $message
} -result {1 {the drive_settle row of tests/cases/conv_settle_word.toml has max 'two', not a number}}

named_test conversion-settle-missing-config "a missing configuration stops the measurement" -setup {
    set saved $conversion::config
    set conversion::config tests/cases/conv_absent.toml
} -body {
    list [catch {conversion::measure [conversion_record missing_config ""]} message] $message
} -cleanup {
    set conversion::config $saved
} -result {1 {no file tests/cases/conv_absent.toml}}

# Gate A steps between points 2047 and 2048, so its two half means differ by the step. An
# unsettled record prints its settling alone, which fails the drive_settle row by its value, so
# the planted fault of a slow gate bias is caught there.
proc conversion_step {fraction} {
    return [format %.6gm [expr {$fraction * [conversion::settle_limit signoff/shm2x.toml]}]]
}

named_test conversion-settle-past "a gate that moves 1 % more than the limit gives its settling alone" -body {
    set limit [conversion::settle_limit signoff/shm2x.toml]
    lassign [conversion_run [conversion_record settle_past "step=[conversion_step 1.01]"]] status out err
    list $status [string match "*has not settled*" $err] [regexp {^settle_mv = (\S+)$} $out -> settle] \
        [near $settle [expr {1.01 * $limit}] 0.001] [expr {$settle > $limit}]
} -result {0 1 1 1 1}

named_test conversion-settle-under "a gate that moves 1 % less than the limit gives its figures" -body {
    set limit [conversion::settle_limit signoff/shm2x.toml]
    set figures [conversion_figures settle_under "step=[conversion_step 0.99]"]
    set settle [dict get $figures settle_mv]
    list [near $settle [expr {0.99 * $limit}] 0.001] [expr {$settle < $limit}] [dict exists $figures cl_db]
} -result {1 1 1}

# a row of 3 mV passes the record that the row of 2 mV withholds
named_test conversion-settle-wide "the limit follows the configuration's row" -setup {
    set saved $conversion::config
    set conversion::config tests/cases/conv_settle_wide.toml
} -body {
    set figures [conversion_figures settle_wide "step=[conversion_step 1.01]"]
    list [dict exists $figures cl_db] [expr {[dict get $figures settle_mv] > [conversion::settle_limit signoff/shm2x.toml]}]
} -cleanup {
    set conversion::config $saved
} -result {1 1}

# records that stop
named_test conversion-missing "a missing record fails" -body {
    lassign [conversion_run $::scratch/conversion/none.txt] status out err
    list $status [string match "*no waveform file*" $err] $out
} -result {1 1 {}}

named_test conversion-short "a record one point short fails" -body {
    set path [conversion_altered [conversion_record short ""] short.txt {lrange $lines 0 end-1}]
    lassign [conversion_run $path] status out err
    list $status [string match "*4095 points*" $err] $out
} -result {1 1 {}}

named_test conversion-garbled "a record with a garbled number fails" -body {
    set path [conversion_altered [conversion_record garbled ""] garbled.txt {
        lset lines 100 [string map {e- x-} [lindex $lines 100]]
        return $lines
    }]
    lassign [conversion_run $path] status out err
    list $status [string match "*unreadable line*" $err] $out
} -result {1 1 {}}

named_test conversion-nan "a record with nan in the IF column fails" -body {
    set path [conversion_altered [conversion_record nan ""] nan.txt {
        set fields [regexp -all -inline {\S+} [lindex $lines 500]]
        lset fields 1 nan
        lset lines 500 [join $fields " "]
        return $lines
    }]
    lassign [conversion_run $path] status out err
    list $status [string match "*if_out is not a finite number*" $err] $out
} -result {1 1 {}}

named_test conversion-no-lo-side "a record without one LO source's column fails" -body {
    set path [conversion_altered [conversion_record no_lon ""] no_lon.txt {
        lmap line $lines {join [lrange [regexp -all -inline {\S+} $line] 0 end-1] " "}
    }]
    lassign [conversion_run $path] status out err
    list $status [string match "*no column 'lon_open'*" $err] $out
} -result {1 1 {}}

named_test conversion-usage "two arguments fail with the usage" -body {
    lassign [conversion_run a.txt b.txt] status out err
    list $status [string match "*usage*" $err] $out
} -result {1 1 {}}
