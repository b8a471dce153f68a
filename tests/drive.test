# LO-drive measurement and the record file, on records made by ngspice

source benches/lib/drive.tcl
source lib/config.tcl

# The deck is run where it lies, so that its include of the record file is found, and writes
# its record under scratch.
proc drive_record {deck} {
    set dir $::scratch/drive
    file mkdir $dir
    set status [catch {exec sh -c "cd $dir && ngspice -b [file normalize tests/cases/$deck.sp]" 2>@1} output]
    if {$status} { error "ngspice failed on $deck.sp: $output" }
    return $dir/$deck.txt
}

proc drive_figures {deck} {
    return [drive::measure [drive_record $deck]]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# status, output and errors of the script
proc drive_run {args} {
    set dir $::scratch/drive
    file mkdir $dir
    set status [catch {exec tclsh benches/lib/drive.tcl {*}$args > $dir/stdout.txt 2> $dir/stderr.txt} output options]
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

# duty, skew and width
# With edges of 300 ps each way, a pulse is above half its swing for PW + 300 ps, from
# TD + 150 ps, so its centre lies at TD + 150 ps + (PW + 300 ps) / 2. In drive_ideal.sp, A has
# TD 0.5005 ns and PW 0.705 ns (width 1.005 ns, centre 1.153 ns) and B has TD 3 ns and PW 0.7 ns
# (width 1.000 ns, centre 3.650 ns). The B pulse half a period before A is centred at -1.350 ns,
# so skew = 1.153 + 1.350 - 2.5 = +3 ps, width = +5 ps and duty is 0.201 and 0.200.
named_test drive-ideal "A 5 ps wider and 3 ps late reads +5 ps, +3 ps and its duty" -body {
    set figures [drive_figures drive_ideal]
    list [near [dict get $figures duty_a] 0.201 0.002] [near [dict get $figures duty_b] 0.200 0.002] \
        [near [dict get $figures skew_ps] 3.0 0.2] [near [dict get $figures width_ps] 5.0 0.2]
} -result {1 1 1 1}

# drive_swapped.sp gives A TD 0.4995 ns and PW 0.7 ns (width 1.000 ns, centre 1.1495 ns) and B
# TD 3 ns and PW 0.705 ns (width 1.005 ns, centre 3.6525 ns): skew = 1.1495 + 1.3475 - 2.5 = -3 ps
named_test drive-swapped "B 5 ps wider and A 3 ps early reads -5 ps and -3 ps" -body {
    set figures [drive_figures drive_swapped]
    list [near [dict get $figures duty_a] 0.200 0.002] [near [dict get $figures duty_b] 0.201 0.002] \
        [near [dict get $figures skew_ps] -3.0 0.2] [near [dict get $figures width_ps] -5.0 0.2]
} -result {1 1 1 1}

# overlap
# Each gate is above half its swing for 2.6 ns a period, A from 4.95 ns to 7.55 ns and B from
# 2.45 ns to 5.05 ns, so they overlap from 2.45 to 2.55 ns and from 4.95 to 5.05 ns: 200 ps a
# period. The second overlap spans the ends of the record, which are whole periods.
named_test drive-overlap "pulses that overlap by 100 ps at each end read 200 ps a period" -body {
    near [dict get [drive_figures drive_overlap] overlap_ps] 200.0 0.2
} -result 1

named_test drive-overlap-none "pulses that do not overlap read 0, also when 10 ps apart" -body {
    list [dict get [drive_figures drive_ideal] overlap_ps] [dict get [drive_figures drive_near] overlap_ps]
} -result {0.0 0.0}

# settling
# Each gate steps between samples 2047 and 2048, so its two half means differ by the step. The
# decks' 2.02 and 1.98 mV lie 1 % either side of the drive_settle row.
proc drive_settle_limit {} {
    config::get [config::entry [config::load signoff/shm2x.toml] spec drive_settle] max
}

named_test drive-settle-a "A settling 2.02 mV against B 1 mV reads 2.02 mV, just past the row" -body {
    set settle [dict get [drive_figures drive_settle_a] settle_mv]
    set limit [drive_settle_limit]
    list [near $settle 2.02 0.001] [expr {$settle > $limit && $settle < 1.02 * $limit}]
} -result {1 1}

named_test drive-settle-b "B settling -2.02 mV against A 1 mV reads 2.02 mV, just past the row" -body {
    set settle [dict get [drive_figures drive_settle_b] settle_mv]
    set limit [drive_settle_limit]
    list [near $settle 2.02 0.001] [expr {$settle > $limit && $settle < 1.02 * $limit}]
} -result {1 1}

named_test drive-settle-under "A settling 1.98 mV against B 1 mV reads 1.98 mV, just under the row" -body {
    set settle [dict get [drive_figures drive_settle_under] settle_mv]
    set limit [drive_settle_limit]
    list [near $settle 1.98 0.001] [expr {$settle < $limit && $settle > 0.98 * $limit}]
} -result {1 1}

# supply current
named_test drive-idd "7.25 mA drawn from VDD reads 7.25 mA" -body {
    near [dict get [drive_figures drive_ideal] idd_ma] 7.25 1e-6
} -result 1

named_test drive-idd-negative "a supply column with the branch current's sign fails" -body {
    drive_run [drive_record drive_returned]
} -result {1 {} {drive: the mean supply current is -0.00725 A, not a current drawn from VDD}}

# dead and doubled buffers
named_test drive-dead "a gate with only 20 mV of LO coupling fails and prints no figure" -body {
    drive_run [drive_record drive_dead]
} -result {1 {} {drive: gate_b has no pulse: its swing is 0.04 V, under 0.1 V}}

named_test drive-stuck "a gate that falls once and never rises fails and prints no figure" -body {
    drive_run [drive_record drive_stuck]
} -result {1 {} {drive: gate_b has no pulse: it never rises through half its swing}}

named_test drive-double "a gate with two pulses a period fails" -body {
    drive_run [drive_record drive_double]
} -result {1 {} {drive: gate_a rises 80 times in the record, more than once a period}}

named_test drive-slow "a gate pulsing every 6 ns has too few pulses and fails" -body {
    drive_run [drive_record drive_slow]
} -result {1 {} {drive: gate_a has 33 complete pulses in the record, fewer than 38}}

# unreadable records
named_test drive-missing "a missing record fails" -body {
    drive_run $::scratch/drive/absent.txt
} -result [list 1 {} "drive: no waveform file $::scratch/drive/absent.txt"]

named_test drive-garbled "a record line with a malformed number fails" -body {
    drive_run tests/cases/drive_garbled.txt
} -result {1 {} {drive: tests/cases/drive_garbled.txt:4: unreadable line '1.00097656e-07 0 0.0.9 0.00725'}}

# ngspice writes nan for a run that diverged
named_test drive-nan "a record with nan in a gate column fails" -body {
    set path [drive_record drive_ideal]
    set lines [split [string trimright [files::read $path]] \n]
    set fields [regexp -all -inline {\S+} [lindex $lines 1000]]
    lset fields 2 nan
    lset lines 1000 [join $fields " "]
    files::write $::scratch/drive/drive_nan.txt [join $lines \n]\n
    drive_run $::scratch/drive/drive_nan.txt
} -result {1 {} {drive: gate_b is not a finite number at point 999 (nan)}}

named_test drive-4097 "a record of 4097 points fails" -body {
    drive_run [drive_record drive_4097]
} -result {1 {} {drive: the record holds 4097 points, not 4096, so its bins are not coherent}}

named_test drive-early "a record that starts at the spectrum's 100 ns, before the mixer's squarers have settled, fails" -body {
    drive_run [drive_record drive_early]
} -result {1 {} {drive: the record starts at 1e-07 s, not 2e-07 s}}

named_test drive-no-column "a record without the supply column fails" -body {
    drive_run [drive_record drive_nosupply]
} -result {1 {} {drive: the record has no column 'supply' (columns: gate_a gate_b)}}

# the command line
named_test drive-command-line "the script prints the seven figures as the procs compute them" -body {
    set path [drive_record drive_ideal]
    lassign [drive_run $path] status printed errors
    list $status $errors [expr {$printed eq [join [drive::lines [drive::measure $path]] \n]}] \
        [lmap line [split $printed \n] {lindex $line 0}]
} -result {0 {} 1 {duty_a duty_b overlap_ps skew_ps width_ps settle_mv idd_ma}}

named_test drive-signoff-dir "without a file the script reads drive.txt in SIGNOFF_DIR" -setup {
    set saved [array get ::env SIGNOFF_DIR]
} -body {
    set dir $::scratch/drive/signoff
    file mkdir $dir
    file copy -force [drive_record drive_ideal] $dir/drive.txt
    set ::env(SIGNOFF_DIR) $dir
    lassign [drive_run] status printed errors
    list $status $errors [llength [split $printed \n]]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {0 {} 7}

named_test drive-no-record "without a file or SIGNOFF_DIR the script fails" -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    drive_run
} -cleanup {
    array set ::env $saved
} -result {1 {} {drive: no record given and SIGNOFF_DIR is not set}}

# record file
named_test record-shared "the shared record is 4096 points over 200 ns from 200 ns" -body {
    set record [spectrum::record_file benches/lib/record.sp]
    list [dict get $record points] [expr {[dict get $record points] * [dict get $record step] == 200e-9}] \
        [expr {[dict get $record start] == 200e-9}] [expr {$spectrum::points == [dict get $record points]}]
} -result {4096 1 1 1}

named_test record-numbers "SPICE suffixes read as the written digits" -body {
    list [expr {[spectrum::number 1.1p] == 1.1e-12}] [spectrum::number 200meg] [spectrum::number 20m] \
        [spectrum::number 2.5e3k] [catch {spectrum::number 200mhz}]
} -result {1 200000000.0 0.02 2500000.0 1}

named_test record-derived "a record file of 50 ps steps from 200 ns to 399.95 ns holds 4000 points" -body {
    dict get [spectrum::record_file tests/cases/record_offgrid.sp] points
} -result 4000

proc record_error {name} {
    list [catch {spectrum::record_file tests/cases/$name.sp} message] $message
}

named_test record-missing "a missing record file stops" -body {
    record_error record_absent
} -result {1 {no file tests/cases/record_absent.sp}}

named_test record-garbled "a step with two decimal points stops" -body {
    record_error record_garbled
} -result {1 {tests/cases/record_garbled.sp:4: record_step '50.0.5p' is not a number}}

named_test record-nostop "a record file without its stop stops" -body {
    record_error record_nostop
} -result {1 {tests/cases/record_nostop.sp sets no record_stop}}

named_test record-unquoted "an unquoted step stops" -body {
    record_error record_unquoted
} -result {1 {tests/cases/record_unquoted.sp:4: record_step must be a quoted string, or ngspice rounds it to six digits}}

named_test record-partial "a span that is not a whole number of steps stops" -body {
    record_error record_partial
} -result {1 {tests/cases/record_partial.sp: the record from 200 ns to 399.96 ns is 3999.2 steps of 0.05 ns, not a whole number}}

named_test record-past-whole "a span 2e-6 steps past a whole number stops, 2e-7 steps past reads as whole" -body {
    list [lindex [record_error record_past_whole] 0] [dict get [spectrum::record_file tests/cases/record_near_whole.sp] points]
} -result {1 4000}

named_test record-lo-periods "a record file of 200 ns holds 40 periods of 200 MHz, and 40.2 of 201 MHz stops" -body {
    list [drive::lo_periods [spectrum::record_file tests/cases/record_offgrid.sp]] \
        [catch {drive::lo_periods [spectrum::record_file tests/cases/record_lo_off.sp]} message] $message
} -result {40 1 {the record holds 40.2 LO periods, not a whole number}}

named_test record-open "a control block that is never closed stops" -body {
    record_error record_open
} -result {1 {tests/cases/record_open.sp: the control block is never closed}}

named_test record-badparam "a tone in unknown units stops" -body {
    record_error record_badparam
} -result {1 {tests/cases/record_badparam.sp:3: unreadable .param 'f_lo=200mhz'}}

named_test record-stray "an element line stops" -body {
    record_error record_stray
} -result {1 {tests/cases/record_stray.sp:3: unreadable line 'V1 a 0 1'}}

named_test record-twice "a step set twice stops" -body {
    record_error record_twice
} -result {1 {tests/cases/record_twice.sp:7: record_step is set twice}}
