# The conductance analysis and the coherent spectrum

source analysis/conductance.tcl
source benches/lib/spectrum.tcl

proc predict_case {table drive size_a size_b} {
    return [conductance::predict [conductance::read_table tests/cases/$table.txt] $drive $size_a $size_b]
}

named_test analysis-constant "a pair whose total conductance never changes gives no conversion" -body {
    # g = 0.01 (v + 1) is linear, so anti-phase sines keep gA + gB at 2 g(bias) at every instant
    set figures [predict_case gvgs_linear {shape sine duty 0.5 edge 0 swing 1.0 bias 0.5} 1 1]
    list [dict get $figures cl_db] [dict get $figures ratio_1x_2x_db]
} -result {inf none}

named_test analysis-ideal-switch "an ideal switch at a 40 degree conduction angle gives the hand value" -body {
    # Each switch is on for 40 of 360 degrees, so the pair's switching function s(t) repeats at
    # 2 fLO with duty d = 80/360 = 0.2222. The source is 50 ohm at every sideband and the IF port
    # sees 1 kohm at fIF and a short elsewhere. With Ron = 1/1000 S, i(t) = s(t) (vs - vif) / (Rs + Ron),
    # so Vif = S1 Vs RL / (Rs + Ron + d RL) with |S1| = sin(pi d) / pi = sin(40 deg) / pi = 0.20461.
    # Vif / Vs = 0.20461 * 1000 / (50.001 + 222.22) = 0.75163.
    # Loss = (RL / 4 Rs) / 0.75163^2 = 5 / 0.56495 = 8.8503, or 9.470 dB.
    set conductance::sidebands 48
    set conductance::samples 4096
    set table [conductance::read_table tests/cases/gvgs_ideal.txt]
    set drive [dict create shape pulse duty [expr {40.0 / 360.0}] edge 1e-15 swing 2.0 bias 0.5]
    set cl [conductance::loss [conductance::terms $table $drive 1 1 96] 10e6 2 ideal]
    set conductance::sidebands 24
    set conductance::samples 1024
    expr {abs($cl - 9.470) < 0.1}
} -result 1

named_test analysis-mismatch-orders "switch A stronger and switch B stronger give the same 1x term" -body {
    set drive {shape pulse duty 0.25 edge 50e-12 swing 1.0 bias 0.5}
    set a [predict_case gvgs_linear $drive 1.1 1.0]
    set b [predict_case gvgs_linear $drive 1.0 1.1]
    list [expr {abs([dict get $a ratio_1x_2x_db] - [dict get $b ratio_1x_2x_db]) < 1e-6}] \
        [expr {abs([dict get $a rej1x_db] - [dict get $b rej1x_db]) < 1e-6}] \
        [expr {[dict get $a rej1x_db] < 60}]
} -result {1 1 1}

named_test analysis-matched-pair "a matched pair has no 1x term" -body {
    dict get [predict_case gvgs_linear {shape pulse duty 0.25 edge 50e-12 swing 1.0 bias 0.5} 1 1] rej1x_db
} -result inf

named_test analysis-missing-table "a missing table fails" -body {
    catch {conductance::read_table tests/cases/gvgs_absent.txt} message
    set message
} -result "no conductance table tests/cases/gvgs_absent.txt"

named_test analysis-garbled-table "a line with a third field fails" -body {
    catch {conductance::read_table tests/cases/gvgs_garbled.txt} message
    set message
} -result "tests/cases/gvgs_garbled.txt:3: unreadable line '0.5 0.002 extra'"

named_test analysis-word-table "a line with a word for a number fails" -body {
    catch {conductance::read_table tests/cases/gvgs_word.txt} message
    set message
} -result "tests/cases/gvgs_word.txt:3: unreadable line '0.5 lots'"

named_test analysis-outside-table "a gate voltage beyond the table fails rather than clamping" -body {
    catch {predict_case gvgs_linear {shape pulse duty 0.25 edge 50e-12 swing 4.0 bias 0.5} 1 1} message
    string match "VGS * V is outside the table*" $message
} -result 1

# coherent spectrum
proc record {deck} {
    set dir $::scratch/spectrum
    file mkdir $dir
    set status [catch {exec sh -c "cd $dir && ngspice -b [file normalize tests/cases/$deck.sp]" 2>@1} output]
    if {$status} { error "ngspice failed on $deck.sp: $output" }
    return [spectrum::read $dir/$deck.txt]
}

named_test spectrum-two-tones "10 mV at 10 MHz and 0.1 mV at 15 MHz read 40.0 dB apart" -body {
    lassign [spectrum::bins [record twotone] v(b) 2 3 40] ten fifteen lo
    list [expr {abs(20.0 * log10($ten / $fifteen) - 40.0) < 0.05}] [expr {$lo < 1e-9}]
} -result {1 1}

named_test spectrum-amplitude "the bin reads the tone's peak amplitude" -body {
    # a sine of 10 mV peak must read 0.010 V, so a factor of 2 in the scale would show
    lassign [spectrum::bins [record twotone] v(b) 2] ten
    expr {abs($ten - 0.010) < 1e-5}
} -result 1

named_test spectrum-4097 "a record of 4097 points fails" -body {
    catch {spectrum::bins [record twotone_4097] v(b) 2} message
    set message
} -result "the record holds 4097 points, not 4096, so its bins are not coherent"

named_test spectrum-raw "a record that was not linearised fails" -body {
    catch {spectrum::bins [record twotone_raw] v(b) 2} message
    string match "the record*" $message
} -result 1

named_test spectrum-missing "a missing waveform file fails" -body {
    catch {spectrum::read $::scratch/spectrum/absent.txt} message
    set message
} -result "no waveform file $::scratch/spectrum/absent.txt"

named_test spectrum-garbled "a waveform line with a word in it fails" -body {
    catch {spectrum::read tests/cases/wave_garbled.txt} message
    set message
} -result "tests/cases/wave_garbled.txt:3: unreadable line '1.1e-7 oops'"

# time axes bent past 1 % of a step
proc bent_time {start jump} {
    set time {}
    for {set i 0} {$i < 4096} {incr i} {
        set t [expr {$start + $i * $spectrum::step}]
        if {$i >= 2048} { set t [expr {$t + $jump}] }
        lappend time $t
    }
    return $time
}

named_test spectrum-start-late "a record that starts 2 % of a step late fails" -body {
    catch {spectrum::check [bent_time [expr {$spectrum::start + 0.02 * $spectrum::step}] 0.0]} message
    string match "the record starts at *" $message
} -result 1

named_test spectrum-start-near "a record that starts 0.5 % of a step late passes" -body {
    spectrum::check [bent_time [expr {$spectrum::start + 0.005 * $spectrum::step}] 0.0]
} -result {}

named_test spectrum-step-bent "a record with one step 2 % long fails" -body {
    catch {spectrum::check [bent_time $spectrum::start [expr {0.02 * $spectrum::step}]]} message
    string match "the record is not linearised: step * at point 2048" $message
} -result 1

named_test spectrum-no-column "asking for a column the record lacks fails" -body {
    catch {spectrum::bins [record twotone] v(if) 2} message
    string match "the record has no column 'v(if)'*" $message
} -result 1

# study figures and statements
source analysis/summary.tcl

named_test summary-swing "a coupling ratio of 1 gives the whole supply" -body {
    summary::swing 1.0 1.1
} -result 1.1

named_test summary-swing-past "a coupling ratio just above 1 fails rather than clamping" -body {
    list [catch {summary::swing 1.001 1.1} message] $message
} -result {1 {coupling ratio 1.001 is outside 0 to 1}}

named_test summary-swing-zero "a coupling ratio of 0 fails" -body {
    catch {summary::swing 0 1.1}
} -result 1

named_test summary-swing-word "a supply that is not a number fails" -body {
    list [catch {summary::swing 1.0 vdd} message] $message
} -result {1 {'vdd' is not a number}}

named_test summary-span-orders "the span is the same whichever end comes first" -body {
    list [summary::span {10.5 9.5 10.0}] [summary::span {9.5 10.5 10.0}]
} -result {{9.5 10.5} {9.5 10.5}}

named_test summary-span-empty "no values fail" -body {
    list [catch {summary::span {}} message] $message
} -result {1 {no values}}

named_test summary-span-word "a word among the values fails" -body {
    list [catch {summary::span {1.0 inf? 2.0}} message] $message
} -result {1 {'inf?' is not a number}}

named_test summary-range-text "a range reads as one figure only when both ends format alike" -body {
    list [summary::range_text {10.004 9.996} %.2f] [summary::range_text {10.01 9.99} %.2f]
} -result {10.00 {9.99 to 10.01}}

named_test summary-least-orders "the least loss is picked whichever point comes first" -body {
    set low {width 480 cl 10.05}
    set high {width 120 cl 10.06}
    list [dict get [summary::least [list $low $high] cl] width] [dict get [summary::least [list $high $low] cl] width]
} -result {480 480}

named_test summary-least-equal "of two equal points the first is picked" -body {
    dict get [summary::least {{width 120 cl 10.0} {width 480 cl 10.0}} cl] width
} -result 120

named_test summary-least-empty "no points fail" -body {
    list [catch {summary::least {} cl} message] $message
} -result {1 {no points to choose from}}

named_test summary-least-missing "a point without the key fails" -body {
    list [catch {summary::least {{width 120 cl 10.0} {width 240}} cl} message] $message
} -result {1 {a point has no cl}}

named_test summary-least-garbled "a point whose value is a word fails" -body {
    list [catch {summary::least {{width 120 cl 10.0} {width 240 cl low}} cl} message] $message
} -result {1 {'low' is not a number}}

named_test summary-edge-lowest "the first step of a grid is its lowest edge" -body {
    summary::edge 0.0 {0.0 0.05 0.1}
} -result lowest

named_test summary-edge-highest "the last step of a grid is its highest edge" -body {
    summary::edge 0.1 {0.0 0.05 0.1}
} -result highest

named_test summary-edge-inside "a step between the ends is inside" -body {
    summary::edge 0.05 {0.0 0.05 0.1}
} -result inside

named_test summary-edge-descending "a grid given from the top down has the same edges" -body {
    list [summary::edge 0.1 {0.1 0.05 0.0}] [summary::edge 0.0 {0.1 0.05 0.0}]
} -result {highest lowest}

named_test summary-edge-computed "a step reached by arithmetic still matches its grid value" -body {
    summary::edge [expr {0.1 + 0.2}] {0.1 0.2 0.3 0.4}
} -result inside

named_test summary-edge-off-grid "a value that is not a step of the grid fails" -body {
    list [catch {summary::edge 0.07 {0.0 0.05 0.1}} message] $message
} -result {1 {0.07 is not in the grid 0.0 0.05 0.1}}

named_test summary-edge-one-step "a grid of one step has no inside and fails" -body {
    list [catch {summary::edge 0.3 {0.3}} message] $message
} -result {1 {a grid of 1 values has no inside}}

named_test summary-edge-sentences "each edge gets its own sentence" -body {
    list [summary::edge_sentence bias 0.0 {0.0 0.05 0.1} { V}] \
        [summary::edge_sentence bias 0.1 {0.0 0.05 0.1} { V}] \
        [summary::edge_sentence bias 0.05 {0.0 0.05 0.1} { V}]
} -result {{The optimum bias, 0.0 V, is the lowest searched, so the search does not show whether a value below it would do better.} {The optimum bias, 0.1 V, is the highest searched, so the search does not show whether a value above it would do better.} {The optimum bias, 0.05 V, lies inside the range searched (0.0 V to 0.1 V).}}

named_test summary-beyond "differences just past the limit are listed on both sides, those just inside are not" -body {
    set points {{name a difference 1.51} {name b difference 1.49} {name c difference -1.51} {name d difference -1.49}}
    lmap point [summary::beyond $points difference 1.5] {dict get $point name}
} -result {a c}

named_test summary-beyond-missing "a point without the key fails" -body {
    list [catch {summary::beyond {{name a difference 2.0} {name b}} difference 1.5} message] $message
} -result {1 {a point has no difference}}

named_test summary-column "a column is read only from the points that match the filter" -body {
    set points {{corner tt duty 0.5 cl 50} {corner ss duty 0.5 cl 52} {corner tt duty 0.15 cl 10}}
    list [summary::column $points cl {duty 0.5}] [summary::column $points cl {corner tt}]
} -result {{50 52} {50 10}}

named_test summary-tran-times "the slowed transient keeps the coherent step count" -body {
    set result {}
    foreach slow {1 1000} {
        lassign [summary::tran_times $slow] step stop start
        lappend result [expr {abs($step - $slow * $spectrum::step) < 1e-6 * $step}] \
            [expr {abs($start - $slow * $spectrum::start) < 1e-6 * $start}] \
            [expr {round(($stop - $start) / $step)}]
    }
    set result
} -result {1 1 4095 1 1 4095}

named_test summary-tran-times-zero "a time factor of 0 fails" -body {
    catch {summary::tran_times 0}
} -result 1

# a 10 mV tone at 10 MHz in 1 kohm against 1 uW available: (1e-6) / (0.01^2 / 2000) = 20, or 13.010 dB
named_test summary-loss "a 10 mV tone at 10 MHz reads 13.01 dB of loss" -body {
    record iftone
    set loss [summary::loss [summary::record $::scratch/spectrum/iftone.txt 1]]
    expr {abs($loss - 13.0103) < 0.01}
} -result 1

named_test summary-loss-slow "the slowed record read with its factor gives the same loss" -body {
    record iftone_slow
    set loss [summary::loss [summary::record $::scratch/spectrum/iftone_slow.txt 1000]]
    expr {abs($loss - 13.0103) < 0.01}
} -result 1

named_test summary-loss-slow-unscaled "the slowed record read without its factor fails" -body {
    record iftone_slow
    catch {summary::loss [summary::record $::scratch/spectrum/iftone_slow.txt 1]} message
    string match "the record starts at *" $message
} -result 1

named_test summary-loss-silent "a record with nothing at 10 MHz fails" -body {
    set time {}
    set zero {}
    for {set i 0} {$i < 4096} {incr i} {
        lappend time [expr {$spectrum::start + $i * $spectrum::step}]
        lappend zero 0.0
    }
    list [catch {summary::loss [dict create names {time v(if)} time $time columns [list $zero]]} message] $message
} -result {1 {the record has nothing at 10 MHz}}

named_test summary-loss-missing "a missing record fails" -body {
    list [catch {summary::record $::scratch/spectrum/absent.txt 1} message] $message
} -result [list 1 "no waveform file $::scratch/spectrum/absent.txt"]

named_test summary-swing-of "the gate swing reads back from the record" -body {
    record iftone
    expr {abs([summary::swing_of [summary::record $::scratch/spectrum/iftone.txt 1] v(ga)] - 1.1) < 1e-6}
} -result 1

named_test summary-swing-of-missing "a record without the gate column fails" -body {
    record twotone
    catch {summary::swing_of [summary::record $::scratch/spectrum/twotone.txt 1] v(ga)} message
    set message
} -result "the record has no column 'v(ga)' (columns: v(b))"

# behavioural pair from the linear table, g = 0.01 (v + 1) a finger, three fingers, 1 mV across:
# gate B at -1 V gives 3 * 0.015 * 1 mV = 45 uA, then gate B at 1 V adds 3 * 0.02 * 1 mV = 60 uA
named_test summary-table-pair "the behavioural pair carries the table's current times the fingers" -body {
    set dir $::scratch/table_pair
    file mkdir $dir
    file copy -force tests/cases/table_pair.sp $dir/table_pair.sp
    set channel [open $dir/pair.sp w]
    puts -nonewline $channel [summary::table_pair [conductance::read_table tests/cases/gvgs_linear.txt] 3]
    close $channel
    set status [catch {exec sh -c "cd $dir && ngspice -b table_pair.sp" 2>@1} output]
    if {$status} { error "ngspice failed on table_pair.sp: $output" }
    set currents [regexp -all -inline {\-i\(vd\) = (\S+)} $output]
    list [llength $currents] [expr {abs([lindex $currents 1] - 45e-6) < 1e-9}] [expr {abs([lindex $currents 3] - 105e-6) < 1e-9}]
} -result {4 1 1}

named_test summary-table-pair-short "a table of one point fails" -body {
    list [catch {summary::table_pair {{0.5 0.01}} 3} message] $message
} -result {1 {the conductance table holds fewer than two points}}

named_test summary-table-pair-garbled "a table with a word for a conductance fails" -body {
    list [catch {summary::table_pair {{0.0 0.01} {0.5 lots}} 3} message] $message
} -result {1 {'lots' is not a number}}

named_test summary-step "a uniform grid gives its step in either order" -body {
    list [summary::step {0.0 0.05 0.1 0.15}] [summary::step {0.15 0.1 0.05 0.0}]
} -result {0.05 0.05}

named_test summary-step-uneven "a grid with one step 10 % long fails" -body {
    list [catch {summary::step {0.0 0.05 0.1 0.155}} message] $message
} -result {1 {the grid 0.0 0.05 0.1 0.155 is not uniform}}

named_test summary-step-one "a grid of one value has no step" -body {
    catch {summary::step {0.3}}
} -result 1

# command line of the analysis
proc analysis_command {args} {
    set status [catch {exec [info nameofexecutable] analysis/conductance.tcl {*}$args 2>@1} output]
    return [list $status [lindex [split $output \n] 0]]
}

named_test analysis-command "the command line prints the figures of a drive point" -body {
    lassign [analysis_command -table tests/cases/gvgs_linear.txt -fingers 16 -bias 0.5] status first
    list $status [string match "cl_db = *" $first]
} -result {0 1}

named_test analysis-command-no-fingers "the command line without a finger count fails" -body {
    analysis_command -table tests/cases/gvgs_linear.txt
} -result {1 {conductance: -fingers takes the finger count of a switch, not ''}}

named_test analysis-command-word-fingers "a finger count that is a word fails" -body {
    lindex [analysis_command -table tests/cases/gvgs_linear.txt -fingers many] 0
} -result 1
