# The idler testbench's network, its port check and its records, on tables and on the testbench
# with the stand-in block of idler_standin.spice

source benches/lib/idler.tcl
source analysis/idler_network.tcl
cd $harness::root

proc idler_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc idler_try {args} {
    if {[catch {{*}$args} result]} {
        return [list error $result]
    }
    return [list ok $result]
}

# the network

named_test idler-network-committed "the committed idler short is what its generator writes" -body {
    set path $::scratch/idler/trap.sp
    file mkdir [file dirname $path]
    files::write $path [network::text]
    expr {[files::read $path] eq [files::read benches/lib/idler_trap.sp]}
} -result 1

# the network's greatest reactance at an idler is 0.79 ohm
named_test idler-network-flat "a short asked to stay under 0.5 ohm at the idlers fails, one under 0.8 ohm does not" -body {
    set saved $network::flat_ohm
    set network::flat_ohm 0.5
    set strict [idler_try network::text]
    set network::flat_ohm $saved
    list [lindex $strict 0] [string match "the reactance at * MHz is * ohm, not under 0.5 ohm" [lindex $strict 1]] \
        [lindex [idler_try network::text] 0]
} -result {error 1 ok}

named_test idler-frequencies "25 sidebands are kept at 50 ohm and 48 idlers are shorted, up to 24 fLO + fIF" -body {
    lassign [idler::frequencies] keep idlers
    list [llength $keep] [llength $idlers] [lrange $keep 0 2] [lrange $idlers 0 3] [lindex $keep end]
} -result {25 48 {10000000.0 390000000.0 410000000.0} {190000000.0 200000000.0 210000000.0 400000000.0} 4810000000.0}

# the port check on written tables: the shorted port 0 ohm at the idlers and 50 ohm at the kept
# sidebands, and 25 ohm elsewhere; the open port 50 ohm everywhere; changes by frequency in MHz
proc idler_ports {name {changes {}} {drop ""}} {
    lassign [idler::frequencies] keep idlers
    set keep [lmap f $keep {expr {round($f / 1e6)}}]
    set idlers [lmap f $idlers {expr {round($f / 1e6)}}]
    set lines [list "frequency short_re short_im open_re open_im"]
    for {set mhz 10} {$mhz <= 4810} {incr mhz 10} {
        if {$mhz == $drop} continue
        set row [expr {$mhz in $keep ? {50 0 50 0} : ($mhz in $idlers ? {0 0 50 0} : {25 0 50 0})}]
        if {[dict exists $changes $mhz]} {
            set row [dict get $changes $mhz]
        }
        lappend lines "[expr {$mhz * 1e6}] [join $row { }]"
    }
    set path $::scratch/idler/$name.txt
    file mkdir [file dirname $path]
    files::write $path "[join $lines \n]\n"
    return [idler_try idler::ports $path]
}

named_test idler-ports-clean "a port that meets every condition passes, with 25 kept and 48 idler frequencies" -body {
    idler_ports clean
} -result {ok {25 48}}

named_test idler-ports-rf "the shorted port 1.01 % off the open one at the RF fails, 0.99 % off passes, on either side" -body {
    list [lindex [idler_ports rf_high {410 {50.505 0 50 0}}] 0] [lindex [idler_ports rf_low {410 {49.495 0 50 0}}] 0] \
        [lindex [idler_ports rf_in {410 {50.495 0 50 0}}] 0] [lindex [idler_ports rf_phase {410 {50 0.505 50 0}}] 0]
} -result {error error ok error}

named_test idler-ports-if "the shorted port 1.01 % off the open one at the IF fails" -body {
    lindex [idler_ports if_off {10 {50.51 0 50 0}}] 1
} -result {at 10 MHz the shorted port (50.51+0j ohm) is not within 1 % of the open one (50+0j ohm)}

named_test idler-ports-short "a shorted idler at 1.0 ohm fails, at 0.99 ohm passes" -body {
    list [idler_ports short_at {210 {0.6 0.8 50 0}}] [lindex [idler_ports short_under {210 {0.99 0 50 0}}] 0]
} -result {{error {at the idler 210 MHz the shorted port is 1 ohm, not under 1 ohm}} ok}

named_test idler-ports-open "an open idler 1.01 % off 50 ohm fails, 0.99 % off passes" -body {
    list [lindex [idler_ports open_off {190 {0 0 50.505 0}}] 0] [lindex [idler_ports open_in {190 {0 0 49.505 0}}] 0]
} -result {error ok}

named_test idler-ports-missing "a table without the row of an idler fails" -body {
    lindex [idler_ports missing {} 4790] 1
} -result "$::scratch/idler/missing.txt has no row at 4790 MHz"

named_test idler-ports-shifted "a table whose idler row lies 0.5 MHz off its frequency fails" -body {
    set path $::scratch/idler/shifted.txt
    idler_ports shifted_base
    set lines [split [string trimright [files::read $::scratch/idler/shifted_base.txt] \n] \n]
    set index [lsearch -glob $lines "2200000000.0 *"]
    lset lines $index [string map {2200000000.0 2200500000.0} [lindex $lines $index]]
    files::write $path "[join $lines \n]\n"
    idler_try idler::ports $path
} -result [list error "$::scratch/idler/shifted.txt has no row at 2200 MHz"]

named_test idler-ports-twice "a table with two rows at one frequency fails" -body {
    set path $::scratch/idler/twice.txt
    idler_ports twice_base
    set lines [split [string trimright [files::read $::scratch/idler/twice_base.txt] \n] \n]
    lappend lines [lindex $lines end]
    files::write $path "[join $lines \n]\n"
    idler_try idler::ports $path
} -result [list error "$::scratch/idler/twice.txt has two rows at 4810 MHz"]

named_test idler-ports-nan "a table with a nan impedance fails" -body {
    lindex [idler_ports nan {600 {nan 0 50 0}}] 1
} -result "$::scratch/idler/nan.txt: a port impedance at 600 MHz is 'nan'"

named_test idler-ports-columns "a table with other columns fails" -body {
    set path $::scratch/idler/columns.txt
    files::write $path "frequency a b\n1e7 1 2\n"
    idler_try idler::ports $path
} -result [list error "$::scratch/idler/columns.txt has the columns 'frequency a b', not frequency short_re short_im open_re open_im"]

# the record's start

named_test idler-start "the deck's record starts at 400 ns" -body {
    idler_near [idler::start benches/idler.sp] 400e-9 1e-15
} -result 1

named_test idler-start-none "a deck without its start fails" -body {
    idler_try idler::start tests/cases/idler_nostart.sp
} -result {error {tests/cases/idler_nostart.sp has 0 quoted lines 'set idler_start', not one}}

named_test idler-start-short "a deck whose record is shorter than the shared one fails" -body {
    lindex [idler_try idler::start tests/cases/idler_short_record.sp] 0
} -result error

# the testbench on the stand-in

proc idler_run {name params} {
    set dir $::scratch/idler/$name
    file delete -force $dir
    file mkdir $dir
    set lines [lmap line [split [files::read benches/idler.sp] \n] {
        string map [list ".include lib/record.sp" ".include [file normalize benches/lib/record.sp]" \
            ".include lib/idler_trap.sp" ".include [file normalize benches/lib/idler_trap.sp]"] $line
    }]
    set deck [list [lindex $lines 0] \
        ".param vdd=1.2 th=0.7236 k_2x=1 step=0 if_gain=1 $params" \
        ".include [file normalize tests/cases/idler_standin.spice]" \
        {*}[lrange $lines 1 end]]
    files::write $dir/deck.sp [join $deck \n]\n
    set status [catch {exec sh -c "cd $dir && ngspice -b deck.sp" 2>@1} output]
    if {$status} { error "ngspice failed on the idler testbench: $output" }
    return $dir
}

proc idler_measure {dir} {
    set saved $idler::deck
    set idler::deck $dir/deck.sp
    set status [catch {idler::measure $dir} result]
    set idler::deck $saved
    set spectrum::start [dict get $spectrum::shared start]
    if {$status} {
        return [list error $result]
    }
    return [list ok $result]
}

# The stand-in draws no RF current, so neither termination changes its loss, and both changes
# are zero; that the transient sees the idler short as open at 410 MHz rests on that. Hand
# calculation of the losses: as in the LO sweep's stand-in, rectangular pulses put 0.7266 V at
# 400 MHz for the pair, a loss of 15.785 dB. The tanh edge is the step smoothed by a sech^2 of
# sigma = 30 mV / (0.8944 V x 2 pi 200 MHz x cos(0.3 pi)) = 45.4 ps, which scales the 400 MHz term
# by x / sinh(x), x = pi x 2 pi 400 MHz x sigma / 2 = 0.179: 0.99466, +0.046 dB, so 15.831 dB.
# With gate B held only gate A's half is left, 6.021 dB more, 21.852 dB.
named_test idler-standin "the stand-in's changes are zero, and its losses those of the hand calculation" -body {
    set dir [idler_run standin ""]
    lassign [idler_measure $dir] kind figures
    set spectrum::start [idler::start $dir/deck.sp]
    set limit [conversion::settle_limit signoff/shm2x.toml]
    set pair [idler::loss $dir/idler1.txt pair_short $limit]
    set single [idler::loss $dir/idler4.txt single_open $limit]
    set spectrum::start [dict get $spectrum::shared start]
    list $kind [idler_near [dict get $figures dcl_pair_db] 0 0.01] [idler_near [dict get $figures dcl_single_db] 0 0.01] \
        [idler_near $pair 15.831 0.02] [idler_near $single 21.852 0.02]
} -result {ok 1 1 1 1}

named_test idler-script "the post script prints both changes of a run folder" -body {
    set dir $::scratch/idler/standin
    set status [catch {exec tclsh benches/lib/idler.tcl $dir 2>@1} output]
    list $status [regexp {dcl_pair_db = \S+\ndcl_single_db = \S+} $output]
} -result {0 1}

named_test idler-record-missing "a run folder without one case's record fails" -body {
    set dir $::scratch/idler/missing_case
    file delete -force $dir
    file copy $::scratch/idler/standin $dir
    file delete $dir/idler3.txt
    idler_measure $dir
} -result [list error "no record $::scratch/idler/missing_case/idler3.txt of the case single_short"]

named_test idler-record-extra "a run folder with a record past the four cases fails" -body {
    set dir $::scratch/idler/extra_case
    file delete -force $dir
    file copy $::scratch/idler/standin $dir
    file copy $dir/idler4.txt $dir/idler5.txt
    idler_measure $dir
} -result [list error "$::scratch/idler/extra_case/idler5.txt is a record past the 4 cases of the deck"]

# the pair shorted read as the single switch shorted, and the other way round
named_test idler-record-swapped "records of the pair and the single switch swapped fail, either way" -body {
    set dir $::scratch/idler/swapped
    file delete -force $dir
    file copy $::scratch/idler/standin $dir
    file rename $dir/idler1.txt $dir/held.txt
    file rename $dir/idler3.txt $dir/idler1.txt
    file rename $dir/held.txt $dir/idler3.txt
    lassign [idler_measure $dir] kind message
    list $kind [string match "*idler1.txt: gate B swings * so it is not held*" $message] \
        [string match "*idler1.txt: gate B swings *, under 0.1 V, so the case pair_short has no pair" $message]
} -result {error 0 1}

named_test idler-record-open-swapped "records of the short and the open port swapped fail" -body {
    set dir $::scratch/idler/open_swapped
    file delete -force $dir
    file copy $::scratch/idler/standin $dir
    file rename $dir/idler1.txt $dir/held.txt
    file rename $dir/idler2.txt $dir/idler1.txt
    file rename $dir/held.txt $dir/idler2.txt
    lassign [idler_measure $dir] kind message
    list $kind [string match "*idler1.txt: the idler branch carries * so it is not across the port for the case pair_short" $message]
} -result {error 1}

named_test idler-record-garbled "a record with a garbled line fails" -body {
    set dir $::scratch/idler/garbled
    file delete -force $dir
    file copy $::scratch/idler/standin $dir
    set lines [split [string trimright [files::read $dir/idler2.txt] \n] \n]
    lset lines 100 [string map {e- x-} [lindex $lines 100]]
    files::write $dir/idler2.txt [join $lines \n]\n
    lassign [idler_measure $dir] kind message
    list $kind [string match "*idler2.txt:* unreadable line*" $message]
} -result {error 1}

# the 10 MHz product steps halfway through the record by 0.051 dB or 0.049 dB
named_test idler-halves "a product that moves 0.051 dB between the halves fails, 0.049 dB passes" -body {
    set past [idler_measure [idler_run halves_past "if_gain=[expr {pow(10.0, -0.051 / 20.0)}]"]]
    set within [idler_measure [idler_run halves_within "if_gain=[expr {pow(10.0, -0.049 / 20.0)}]"]]
    list [lindex $past 0] [string match "*the 10 MHz product differs by * dB between the halves*" [lindex $past 1]] [lindex $within 0]
} -result {error 1 ok}

# The stand-in's gate A reads a little lower in the second half of its record with no step, as
# the record's grid samples its sharp edges, so the step is set from that offset, read from the
# stand-in's run, to read 1 % past the limit and 1 % under it.
proc idler_step {fraction} {
    set spectrum::start [idler::start benches/idler.sp]
    set record [spectrum::read $::scratch/idler/standin/idler1.txt]
    set samples [drive::finite $record gate_a]
    set spectrum::start [dict get $spectrum::shared start]
    set half [expr {[llength $samples] / 2}]
    set offset [expr {[drive::mean [lrange $samples 0 [expr {$half - 1}]]] - [drive::mean [lrange $samples $half end]]}]
    return [format %.6gm [expr {$fraction * [conversion::settle_limit signoff/shm2x.toml] + 1e3 * $offset}]]
}

named_test idler-settle "a gate that moves 1 % more than the settling limit fails, 1 % less passes" -body {
    set past [idler_measure [idler_run settle_past "step=[idler_step 1.01]"]]
    set under [idler_measure [idler_run settle_under "step=[idler_step 0.99]"]]
    list [lindex $past 0] [string match "*idler1.txt: a gate's mean moves by * so it has not settled" [lindex $past 1]] [lindex $under 0]
} -result {error 1 ok}

# the conductance analysis with a source of its own

proc idler_fifty {m f} {
    return [list $conductance::source_ohm 0.0]
}

proc idler_odd_short {m f} {
    if {$m % 2} {
        return {0.0 0.0}
    }
    return [list $conductance::source_ohm 0.0]
}

# a table whose conductance is zero up to 0.4 V and linear above it
set idler_table {{-0.5 0.0} {0.4 0.0} {3.0 0.035}}
set idler_drive [dict create shape pulse duty 0.2 edge 100e-12 swing 1.1 bias 0.45]

named_test idler-analysis-source "a source of 50 ohm at every sideband gives the loss of the default source" -body {
    set terms [conductance::terms $idler_table $idler_drive 16 16 48]
    expr {abs([conductance::loss $terms $conductance::f_if2x 2 "" idler_fifty] - [conductance::loss $terms $conductance::f_if2x 2]) < 1e-9}
} -result 1

# The pair's conductance holds only even harmonics of fLO, so no current flows at the sidebands
# with n odd and their short changes nothing; switch A alone carries current there.
named_test idler-analysis-pair "shorting the odd sidebands leaves the pair's loss, and changes switch A's alone" -body {
    set pair [conductance::terms $idler_table $idler_drive 16 16 48]
    set single [conductance::terms $idler_table $idler_drive 16 0 48]
    set f $conductance::f_if2x
    list [expr {abs([conductance::loss $pair $f 2 "" idler_odd_short] - [conductance::loss $pair $f 2]) < 1e-6}] \
        [expr {abs([conductance::loss $single $f 2 "" idler_odd_short] - [conductance::loss $single $f 2]) > 0.1}]
} -result {1 1}
