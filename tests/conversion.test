# The conversion measurement, on records of the conversion testbench itself (benches/conversion.sp)
# with the block replaced by the stand-in tests/cases/conv_standin.spice

source benches/lib/conversion.tcl

# Runs the testbench on the stand-in with the given parameters; returns the record's path
proc conversion_record {name params} {
    set dir $::scratch/conversion/$name
    file delete -force $dir
    file mkdir $dir
    set channel [open benches/conversion.sp r]
    set lines [split [read $channel] \n]
    close $channel
    set deck [list [lindex $lines 0] \
        ".param vdd=1.2 k_2x=2.5 k_1x=1e-2 k_lo=1e-3 step=0 $params" \
        ".include [file normalize tests/cases/conv_standin.spice]" \
        {*}[lrange $lines 1 end]]
    set channel [open $dir/deck.sp w]
    puts $channel [join $deck \n]
    close $channel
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

# A copy of a record with one change made by a command on its lines
proc conversion_altered {path name script} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [apply [list lines $script] $lines]
    set altered [file join [file dirname $path] $name]
    set channel [open $altered w]
    puts $channel [join $lines \n]
    close $channel
    return $altered
}

# exit status, standard output and standard error of the script run as the sign-off runs it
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
        set channel [open $dir/$stream.txt r]
        lappend result [string trim [read $channel]]
        close $channel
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

# The stand-in has 1 kohm across the 1.2 V supply and nothing else on it
named_test conversion-idd "1 kohm across VDD reads 1.2 mA within 1 %" -body {
    near [dict get [conversion_figures hand] idd_ma] 1.2 0.012
} -result 1

# The drive figures come from the same record: the stand-in's gates are the drive measurement's
# own ideal case, A 5 ps wider than B and 3 ps late
named_test conversion-drive "the gates' skew, width and duty read from the conversion record" -body {
    set figures [conversion_figures hand]
    list [near [dict get $figures skew_ps] 3.0 0.2] [near [dict get $figures width_ps] 5.0 0.2] \
        [near [dict get $figures duty_a] 0.201 0.002] [near [dict get $figures duty_b] 0.200 0.002]
} -result {1 1 1 1}

# settling: gate A steps between points 2047 and 2048, so its two half means differ by the step
# An unsettled record prints its settling alone, which fails the drive_settle row by its value, so
# the sign-off's planted fault of a slow gate bias is caught there; every other row has no value
named_test conversion-settle-past "a gate that moves 2.02 mV between the halves gives its settling alone" -body {
    lassign [conversion_run [conversion_record settle_past "step=2.02m"]] status out err
    list $status [string match "*has not settled*" $err] $out
} -result {0 1 {settle_mv = 2.02}}

named_test conversion-settle-under "a gate that moves 1.98 mV gives its figures" -body {
    set figures [conversion_figures settle_under "step=1.98m"]
    list [near [dict get $figures settle_mv] 1.98 0.001] [dict exists $figures cl_db]
} -result {1 1}

# records that must fail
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
